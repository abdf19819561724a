import math
import os

import numpy as np
import pytest

from fleqo import noise
from fleqo.benches import vco_noise
from fleqo.waves import MeasureError, Waves
from signals import sine, uneven_time

K = noise.BOLTZMANN
TEMP_C = 16.85  # 290 K


def kt4(temp_c=TEMP_C):
    return 4 * K * (temp_c + noise.KELVIN)


def write_raw(path, columns, plot="Noise Spectral Density Curves"):
    """An ascii raw file as ngspice writes it, from {name: values}."""
    names = list(columns)
    values = [np.atleast_1d(columns[name]) for name in names]
    complex_data = any(np.iscomplexobj(column) for column in values)
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(values[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(values[0])):
        for index, column in enumerate(values):
            value = column[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value.real:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    path.write_text("\n".join(lines) + "\n")


# hand-worked cases

def test_leeson_hand_case():
    # F = 2, 290 K, 1 mW, Q = 10: 2FkT/Ps = 1.6015e-17 and (f0 / 2 Q fm)^2 = 1250^2
    assert noise.leeson_dbc(1e6, 25e9, 10, 1e-3, 2, TEMP_C) == pytest.approx(-106.016, abs=0.005)


def test_fm_hand_case():
    # 10 GHz/V on 100 ohm at 290 K: 1e20 * 1.6016e-18 / 2e12
    density = noise.thermal_density(100, TEMP_C)
    assert density == pytest.approx(1.6016e-18, rel=1e-4)
    assert noise.fm_dbc(1e6, 10e9, density) == pytest.approx(-100.965, abs=0.005)


def test_terms_add_as_powers():
    assert noise.power_sum_dbc(-100, -100) == pytest.approx(-96.990, abs=0.005)
    assert noise.power_sum_dbc(-90, -110) == pytest.approx(noise.power_sum_dbc(-110, -90))


def test_kvco_in_either_order():
    assert noise.kvco((0.3, 24.5e9), (0.4, 26.0e9)) == pytest.approx(15e9)
    assert noise.kvco((0.4, 26.0e9), (0.3, 24.5e9)) == pytest.approx(15e9)
    with pytest.raises(MeasureError):
        noise.kvco((0.3, 26.0e9), (0.4, 24.5e9))
    with pytest.raises(MeasureError):
        noise.kvco((0.3, 24.5e9), (0.3, 26.0e9))


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        noise.leeson_dbc(1e6, 25e9, 10, 1e-3, 0.8, TEMP_C)
    with pytest.raises(MeasureError):
        noise.leeson_dbc(1e6, 25e9, 0, 1e-3, 2, TEMP_C)
    with pytest.raises(MeasureError):
        noise.leeson_dbc(1e6, 25e9, 10, float("nan"), 2, TEMP_C)
    with pytest.raises(MeasureError):
        noise.fm_dbc(1e6, 10e9, 0)
    with pytest.raises(MeasureError):
        noise.power_sum_dbc(-100, None)
    with pytest.raises(MeasureError):
        noise.leeson_inputs(1e-22, 2e-22, 2e-13, 1.0, 25e9, TEMP_C)


def test_tank_slope_of_an_lc():
    freq = np.linspace(20e9, 30e9, 101)
    omega = 2 * np.pi * freq
    cap = 100e-15
    inductance = 1 / ((2 * np.pi * 25e9) ** 2 * cap)
    impedance = 1 / (2e-3 + 1j * omega * cap + 1 / (1j * omega * inductance))
    assert noise.susceptance_slope(freq, impedance, 25e9) == pytest.approx(2 * cap, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.susceptance_slope(freq, impedance, 31e9)
    with pytest.raises(MeasureError):
        noise.susceptance_slope(freq, impedance.conj(), 25e9)


def test_devices_and_instances():
    names = ["frequency", "inoise_spectrum", "onoise_n.xcore.xrtune.nr1", "onoise_n.xcore.xrtune.nr1_body thermal noise",
             "onoise_q.xcore.xq_p.qnpn13g2", "onoise_q.xcore.xq_p.qnpn13g2_ib", "onoise_r.xcore.xq_p.rt", "onoise_rloop",
             "onoise_rloop_thermal", "onoise_spectrum"]
    spectra = noise.Spectra(names, [np.ones(2)] * len(names))
    devices = spectra.devices()
    assert devices == ["onoise_n.xcore.xrtune.nr1", "onoise_q.xcore.xq_p.qnpn13g2", "onoise_r.xcore.xq_p.rt", "onoise_rloop"]
    assert [noise.instance(device) for device in devices] == ["xcore.xrtune", "xcore.xq_p", "xcore.xq_p", "rloop"]


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "fm.raw"
    write_raw(path, {"frequency": np.array([1e6, 2e6]), "onoise_spectrum": np.array([1e-9, 1e-9])})
    assert noise.read_spectra(path).at("onoise_spectrum", 1.5e6) == pytest.approx(1e-9)
    text = path.read_text()
    path.write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        noise.read_spectra(path)
    path.write_text(text.replace("1.000000000000000e-09", "1.0e-09x", 1))
    with pytest.raises(MeasureError):
        noise.read_spectra(path)
    with pytest.raises(MeasureError):
        noise.read_spectra(tmp_path / "absent.raw")


# the kit's rppd in ngspice

def kit_models(*libraries):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice"
    lines = [f".lib {models}/models/{library}" for library in libraries]
    return "\n".join(lines), f"pre_osdi {models}/osdi/r3_cmc.osdi"


def test_rppd_makes_thermal_noise(ngspice):
    # XRtune alone: its output noise must be 4kTR of the resistance that .ac sees
    library, osdi = kit_models("cornerRES.lib res_typ")
    folder = ngspice(f"""rppd noise
{library}
.temp {TEMP_C}
Vend top 0 dc 0
XR top out 0 rppd w=10u l=3.3u b=0
Iin 0 out dc 0 ac 1
.control
{osdi}
set filetype=ascii
ac lin 2 1meg 1.01meg
write ac.raw v(out)
noise v(out) Iin lin 2 1meg 1.01meg 1
setplot previous
write noise.raw
.endc
.end
""")
    resistance = noise.read_spectra(folder / "ac.raw")["v(out)"][0].real
    assert resistance == pytest.approx(93, rel=0.05)
    spectra = noise.read_spectra(folder / "noise.raw")
    densities, total = noise.densities_at(spectra, 1e6)
    assert total == pytest.approx(kt4() * resistance, rel=1e-3)
    assert densities["xr"] == pytest.approx(total, rel=1e-6)


def test_control_voltage_weights_each_gate_by_a_quarter(ngspice):
    # Tune minus the mean gate, as the bench builds it: 4kT (93 + 1000/4 + 1000/4)
    folder = ngspice(f"""control voltage
.temp {TEMP_C}
Vtune pin 0 dc 0.3
Rtune pin tune 93
Vvar vvar 0 dc 0.65
Rgate_p gate_p vvar 1k
Rgate_n gate_n vvar 1k
Iin 0 tune dc 0 ac 1
Egate_p gate_half 0 gate_p 0 0.5
Egate_n gate_mean gate_half gate_n 0 0.5
.control
set filetype=ascii
noise v(tune, gate_mean) Iin lin 2 1meg 1.01meg 1
setplot previous
write noise.raw
.endc
.end
""")
    densities, total = noise.densities_at(noise.read_spectra(folder / "noise.raw"), 1e6)
    assert total == pytest.approx(kt4() * (93 + 500), rel=1e-3)
    assert densities["rgate_p"] == pytest.approx(kt4() * 250, rel=1e-3)
    assert densities["rtune"] == pytest.approx(kt4() * 93, rel=1e-3)


# the post script on synthetic runs

LOSS = 2e-3
CAP = 100e-15
GAIN = 100.0


def synthetic_point(freq, tune):
    t = uneven_time(vco_noise.STOP, 40000, seed=int(freq / 1e8))
    tank = sine(t, freq, 0.5)
    vectors = {
        "tx_p": sine(t, freq, 0.3) + 2.2,
        "tx_n": -sine(t, freq, 0.3) + 2.2,
        "xcore.base_p": tank + 1.4,
        "xcore.base_n": -tank + 1.4,
        "xcore.tune": 0 * t + tune,
        "xcore.emit_p": 0 * t + 0.6,
        "xcore.emit_n": 0 * t + 0.6,
    }
    return Waves(["time", *vectors], [t, *vectors.values()])


def write_runs(folder, fm_ohms):
    freq = np.linspace(20e9, 30e9, 101)
    omega = 2 * np.pi * freq
    inductance = 1 / ((2 * np.pi * 25e9) ** 2 * CAP)
    impedance = 1 / (LOSS + 1j * omega * CAP + 1 / (1j * omega * inductance))
    write_raw(folder / "vco_noise_ac.raw", {"frequency": freq + 0j, "v(xcore.base_p)": impedance / 2, "v(xcore.base_n)": -impedance / 2})

    # tank noise, input-referred: loss 4kTG, core 0.6 of it, tails 0.4, induced gate noise 0.5 a side
    loss = kt4() * LOSS
    parts = {
        "onoise_r.xcore.xbase_p.r1": loss,
        "onoise_q.xcore.xq_p.qnpn13g2": 0.3 * loss,
        "onoise_q.xcore.xq_n.qnpn13g2": 0.3 * loss,
        "onoise_n.xcore.xrtail_p.nr1": 0.2 * loss,
        "onoise_n.xcore.xrtail_n.nr1": 0.2 * loss,
        "onoise_n.xcore.xvarp.nsg13_lv_nmos": 0.5 * loss,
        "onoise_n.xcore.xvarp.nsg13_lv_nmos_igig": 0.5 * loss,
        "onoise_n.xcore.xvarn.nsg13_lv_nmos": 0.5 * loss,
        "onoise_n.xcore.xvarn.nsg13_lv_nmos_igig": 0.5 * loss,
    }
    flat = np.ones(41)
    columns = {"frequency": np.linspace(20e9, 30e9, 41), "inoise_spectrum": math.sqrt(3 * loss) * flat}
    columns.update({name: math.sqrt(value) * GAIN * flat for name, value in parts.items()})
    columns["onoise_spectrum"] = math.sqrt(3 * loss) * GAIN * flat
    write_raw(folder / "vco_noise_tank.raw", columns)

    # control voltage at 1 MHz, with a base-current 1/f corner of 0.5 MHz
    fm = {f"onoise_n.xcore.{name}.nr1": kt4() * ohms for name, ohms in fm_ohms.items()}
    fm["onoise_rloop"] = kt4() * 1000
    fm["onoise_q.xcore.xq_p.qnpn13g2"] = 3e-30
    fm["onoise_q.xcore.xq_p.qnpn13g2_1overfbe"] = 1e-30
    fm["onoise_q.xcore.xq_p.qnpn13g2_ib"] = 2e-30
    flat = np.ones(2)
    columns = {"frequency": np.array([1e6, 1.01e6]), "inoise_spectrum": flat}
    columns.update({name: math.sqrt(value) * flat for name, value in fm.items()})
    columns["onoise_spectrum"] = math.sqrt(sum(value for name, value in fm.items() if not name.endswith(("_1overfbe", "_ib")))) * flat
    write_raw(folder / "vco_noise_fm.raw", columns)

    write_raw(folder / "vco_noise_op.raw", {"v(xcore.emit_p)": 0.5, "v(n.xcore.xrtail_p.nr1#flow(b_re1))": 6.25e-3}, "Operating Point")


def run(tmp_path, monkeypatch, capsys, pair=((24.5e9, 0.30), (25.5e9, 0.40)), fm_ohms=None, temp=str(TEMP_C), missing=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    runs = {"vco_noise_below.raw": synthetic_point(*pair[0]), "vco_noise_above.raw": synthetic_point(*pair[1])}
    monkeypatch.setattr(vco_noise, "load", lambda name, stop: runs[name])
    write_runs(tmp_path, fm_ohms or {"xrtune": 100, "xrgate_p": 250, "xrgate_n": 250, "xrvar_top": 200, "xrvar_bot": 200})
    if missing:
        (tmp_path / missing).unlink()
    assert vco_noise.main() == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    return figures, out


def test_post_script_known_answer(tmp_path, monkeypatch, capsys):
    figures, out = run(tmp_path, monkeypatch, capsys)
    q_loaded = 2 * math.pi * 25e9 * 2 * CAP / (2 * LOSS)
    leeson = 10 * math.log10(2 * 3 * K * 290 / 1e-3 * (1 + (25e9 / (2 * q_loaded * 1e6)) ** 2))
    fm = 10 * math.log10(1e20 * kt4() * 1000 / 2e12)
    assert figures["f0_ghz"] == pytest.approx(25.0, abs=1e-3)
    assert figures["kvco_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    assert figures["tank_swing_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["q_loaded"] == pytest.approx(q_loaded, rel=2e-3)
    assert figures["noise_factor"] == pytest.approx(3.0, rel=1e-4)
    assert figures["p_carrier_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["pn_leeson_dbc"] == pytest.approx(leeson, abs=0.02)
    assert figures["pn_fm_dbc"] == pytest.approx(fm, abs=0.01)
    assert figures["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(10 ** (leeson / 10) + 10 ** (fm / 10)), abs=0.02)
    assert figures["fm_r_ohm"] == pytest.approx(1000, rel=1e-4)
    assert figures["fm_share_tune_pct"] == pytest.approx(10, abs=0.01)
    assert figures["fm_share_gate_pct"] == pytest.approx(50, abs=0.01)
    assert figures["fm_share_vvar_pct"] == pytest.approx(40, abs=0.01)
    assert figures["flicker_corner_mhz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["i_tail_dc_ma"] == pytest.approx(6.25, rel=1e-4)
    assert figures["i_tail_ma"] == pytest.approx(7.5, rel=1e-4)
    lines = out.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(("pn_1mhz_dbc =", "pn_fm_dbc =")):
            assert "estimate" in lines[number + 1]
    assert "FM term the larger" in out


def test_post_script_names_the_larger_term_either_way(tmp_path, monkeypatch, capsys):
    figures, out = run(tmp_path, monkeypatch, capsys, fm_ohms={"xrtune": 0.01, "xrgate_p": 0.01, "xrgate_n": 0.01, "xrvar_top": 0.01, "xrvar_bot": 0.01})
    assert figures["pn_leeson_dbc"] > figures["pn_fm_dbc"]
    assert "Leeson term the larger" in out


def test_post_script_same_figures_with_the_pair_swapped(tmp_path, monkeypatch, capsys):
    forward, _ = run(tmp_path, monkeypatch, capsys)
    backward, _ = run(tmp_path, monkeypatch, capsys, pair=((25.5e9, 0.40), (24.5e9, 0.30)))
    assert backward == pytest.approx(forward)


def test_post_script_refuses_a_pair_far_from_25ghz(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, pair=((23.0e9, 0.0), (23.8e9, 0.1)))


def test_post_script_fails_without_the_fm_run(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, missing="vco_noise_fm.raw")


def test_post_script_needs_the_corner_temperature(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, temp="hot")
