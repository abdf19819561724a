import math
import os

import numpy as np
import pytest

from fleqo import noise, stress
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
GATES = {1: ("xcore.gate_p1", "xcore.gate_n1"), 2: ("xcore.gate_p2", "xcore.gate_n2")}
SOURCES = ["xbias.xrvar_bot", "xcore.xrgate_n1", "xcore.xrgate_p1", "xcore.xrtune"]


def reading(freq, tune, supply=2.5):
    return {"freq": freq, "supply": supply, "tune": tune, "tank": 1.0, "emitter": 0.6, "gates": {}}


def write_runs(folder, fm_ohms):
    freq = np.linspace(20e9, 30e9, 101)
    omega = 2 * np.pi * freq
    inductance = 1 / ((2 * np.pi * 25e9) ** 2 * CAP)
    impedance = 1 / (LOSS + 1j * omega * CAP + 1 / (1j * omega * inductance))
    write_raw(folder / "vco_noise_ac.raw", {"frequency": freq + 0j, "v(xcore.base_p)": impedance / 2, "v(xcore.base_n)": -impedance / 2})

    # tank noise, input-referred: loss 4kTG, core 0.6 of it, tails 0.4, induced gate noise 0.25 a varactor
    loss = kt4() * LOSS
    parts = {
        "onoise_r.xcore.xbase_p.r1": loss,
        "onoise_q.xcore.xq_p.qnpn13g2": 0.3 * loss,
        "onoise_q.xcore.xq_n.qnpn13g2": 0.3 * loss,
        "onoise_n.xcore.xrtail_p.nr1": 0.2 * loss,
        "onoise_n.xcore.xrtail_n.nr1": 0.2 * loss,
    }
    for k in GATES:
        for side in "pn":
            parts[f"onoise_n.xcore.xvar{side}{k}.nsg13_lv_nmos"] = 0.25 * loss
            parts[f"onoise_n.xcore.xvar{side}{k}.nsg13_lv_nmos_igig"] = 0.25 * loss
    flat = np.ones(41)
    columns = {"frequency": np.linspace(20e9, 30e9, 41), "inoise_spectrum": math.sqrt(3 * loss) * flat}
    columns.update({name: math.sqrt(value) * GAIN * flat for name, value in parts.items()})
    columns["onoise_spectrum"] = math.sqrt(3 * loss) * GAIN * flat
    write_raw(folder / "vco_noise_tank.raw", columns)

    # control voltage at 1 MHz, with a base-current 1/f corner of 0.5 MHz
    fm = {f"onoise_n.{name}.nr1": kt4() * ohms for name, ohms in fm_ohms.items()}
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

    # each bias node at 1 MHz: its sources in V^2/Hz, and the bench's loop filter, which is left out
    for key, parts in BIAS_NOISE.items():
        columns = {"frequency": np.array([1e6, 1.01e6]), "inoise_spectrum": np.ones(2)}
        columns.update({f"onoise_n.{name}.nr1": math.sqrt(value) * np.ones(2) for name, value in parts.items()})
        columns["onoise_rloop"] = math.sqrt(1e-18) * np.ones(2)
        columns["onoise_spectrum"] = math.sqrt(sum(parts.values()) + 1e-18) * np.ones(2)
        write_raw(folder / f"vco_noise_bias_{key}.raw", columns)


FM_OHMS = {"xcore.xrtune": 100, "xcore.xrgate_p1": 250, "xcore.xrgate_n1": 250, "xbias.xrvar_bot": 200, "xbias.xrvar_top": 200}

# 5 nV/rtHz on the core base in all, 1 nV/rtHz on the CB base
BIAS_NOISE = {"core": {"xbias.xrmult_top": 9e-18, "xbias.xrmult_bot": 16e-18}, "cb": {"xbias.xrcb_top": 1e-18}}
BIAS_SOURCES = {"core": ["xbias.xrmult_bot", "xbias.xrmult_top"], "cb": ["xbias.xrcb_top"]}


def bias_reading(freq, core, cb):
    return {"freq": freq, "bias": {"core": core, "cb": cb}}


# -1 GHz/V on the core base and +0.1 GHz/V on the CB base; each injection moves the other node by a tenth
BIAS_RUNS = {"centre": bias_reading(25e9, 1.28, 2.44),
             "inject_core": bias_reading(25e9 - 1e9 * 0.02 + 0.1e9 * 0.002, 1.30, 2.442),
             "inject_cb": bias_reading(25e9 - 1e9 * 0.001 + 0.1e9 * 0.01, 1.281, 2.45)}


def run(tmp_path, capsys, pair=((24.5e9, 0.30), (25.5e9, 0.40)), fm_ohms=None, temp=TEMP_C, missing=None,
        push=(24.99e9, 25.01e9), sources=SOURCES, bias_runs=None, bias_sources=None):
    runs = {"below": reading(*pair[0]), "above": reading(*pair[1]),
            "supply_low": reading(push[0], 0.35, 2.45), "supply_high": reading(push[1], 0.35, 2.55),
            **(BIAS_RUNS if bias_runs is None else bias_runs)}
    write_runs(tmp_path, FM_OHMS if fm_ohms is None else fm_ohms)
    if missing:
        (tmp_path / missing).unlink()
    vco_noise.figures(tmp_path, temp, GATES, sources, runs, BIAS_SOURCES if bias_sources is None else bias_sources)
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    return figures, out


def test_post_script_known_answer(tmp_path, capsys):
    figures, out = run(tmp_path, capsys)
    q_loaded = 2 * math.pi * 25e9 * 2 * CAP / (2 * LOSS)
    leeson = 10 * math.log10(2 * 3 * K * 290 / 1e-3 * (1 + (25e9 / (2 * q_loaded * 1e6)) ** 2))
    fm = 10 * math.log10(1e20 * kt4() * 1000 / 2e12)
    # 0.2 GHz/V of pushing on 20 nV/rtHz
    supply = 10 * math.log10((0.2e9 * 20e-9) ** 2 / 2e12)
    assert figures["f0_ghz"] == pytest.approx(25.0, abs=1e-3)
    assert figures["kvco_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    assert figures["tank_swing_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["q_loaded"] == pytest.approx(q_loaded, rel=2e-3)
    assert figures["noise_factor"] == pytest.approx(3.0, rel=1e-4)
    assert figures["p_carrier_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["pn_leeson_dbc"] == pytest.approx(leeson, abs=0.02)
    assert figures["pn_fm_dbc"] == pytest.approx(fm, abs=0.01)
    assert figures["push_ghz_per_v"] == pytest.approx(0.2, rel=1e-6)
    assert figures["pn_supply_dbc"] == pytest.approx(supply, abs=0.01)
    # 1 GHz/V on 5 nV/rtHz and 0.1 GHz/V on 1 nV/rtHz
    bias_core = 10 * math.log10(1e18 * 25e-18 / 2e12)
    bias_cb = 10 * math.log10(1e16 * 1e-18 / 2e12)
    assert figures["pn_bias_core_dbc"] == pytest.approx(bias_core, abs=0.01)
    assert figures["pn_bias_cb_dbc"] == pytest.approx(bias_cb, abs=0.01)
    assert figures["k_bias_core_ghz_per_v"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["k_bias_cb_ghz_per_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["vn_bias_core_nv_rthz"] == pytest.approx(5.0, rel=1e-6)
    assert figures["vn_bias_cb_nv_rthz"] == pytest.approx(1.0, rel=1e-6)
    total = 10 * math.log10(sum(10 ** (term / 10) for term in (leeson, fm, supply, bias_core, bias_cb)))
    assert figures["pn_1mhz_dbc"] == pytest.approx(total, abs=0.02)
    assert figures["fm_r_ohm"] == pytest.approx(1000, rel=1e-4)
    assert figures["fm_share_xcore_xrtune_pct"] == pytest.approx(10, abs=0.01)
    assert figures["fm_share_xcore_xrgate_p1_pct"] == pytest.approx(25, abs=0.01)
    assert figures["fm_share_xbias_xrvar_bot_pct"] == pytest.approx(20, abs=0.01)
    assert figures["fm_share_other_pct"] == pytest.approx(20, abs=0.01)
    assert figures["flicker_corner_mhz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["i_tail_dc_ma"] == pytest.approx(6.25, rel=1e-4)
    assert figures["i_tail_ma"] == pytest.approx(7.5, rel=1e-4)
    lines = out.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(("pn_1mhz_dbc =", "pn_bias_cb_dbc =")):
            assert "estimate" in lines[number + 1]
    assert "FM term the largest" in out
    assert "20 nV/rtHz" in out


def test_bias_hand_case():
    # -1 GHz/V on 5.5 nV/rtHz at 1 MHz: 1e18 * 3.025e-17 / 2e12, for either sign of the slope
    assert vco_noise.bias_dbc(-1e9, 5.5e-9**2) == pytest.approx(-108.203, abs=0.005)
    assert vco_noise.bias_dbc(1e9, 5.5e-9**2) == pytest.approx(-108.203, abs=0.005)
    # twice the slope is 6 dB more, twice the density 3 dB
    assert vco_noise.bias_dbc(-2e9, 5.5e-9**2) == pytest.approx(-102.182, abs=0.005)
    assert vco_noise.bias_dbc(-1e9, 2 * 5.5e-9**2) == pytest.approx(-105.193, abs=0.005)
    for slope, density in ((0, 1e-17), (float("nan"), 1e-17), (-1e9, 0), (-1e9, float("inf"))):
        with pytest.raises(MeasureError):
            vco_noise.bias_dbc(slope, density)


def test_bias_slopes_through_the_string():
    found = vco_noise.bias_kvco(BIAS_RUNS["centre"], {"core": BIAS_RUNS["inject_core"], "cb": BIAS_RUNS["inject_cb"]})
    assert found == {"core": pytest.approx(-1e9), "cb": pytest.approx(0.1e9)}
    # the same with the runs given in the other order
    assert vco_noise.bias_kvco(BIAS_RUNS["centre"], {"cb": BIAS_RUNS["inject_cb"], "core": BIAS_RUNS["inject_core"]}) == found
    # the frequency rising with the core base is a positive slope
    rising = {"core": dict(BIAS_RUNS["inject_core"], freq=25e9 + 1e9 * 0.02 + 0.1e9 * 0.002),
              "cb": dict(BIAS_RUNS["inject_cb"], freq=25e9 + 1e9 * 0.001 + 0.1e9 * 0.01)}
    assert vco_noise.bias_kvco(BIAS_RUNS["centre"], rising) == {"core": pytest.approx(1e9), "cb": pytest.approx(0.1e9)}


def test_bias_slopes_fail_on_a_dead_injection_or_a_missing_run():
    centre = BIAS_RUNS["centre"]
    with pytest.raises(MeasureError):
        vco_noise.bias_kvco(centre, {"core": bias_reading(24.99e9, 1.2805, 2.44), "cb": BIAS_RUNS["inject_cb"]})
    with pytest.raises(MeasureError):
        vco_noise.bias_kvco(centre, {"core": BIAS_RUNS["inject_core"]})


def test_a_silent_bias_source_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="xbias.xrmult_mid"):
        run(tmp_path, capsys, bias_sources={"core": BIAS_SOURCES["core"] + ["xbias.xrmult_mid"], "cb": BIAS_SOURCES["cb"]})


def test_post_script_fails_without_a_bias_noise_run(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, capsys, missing="vco_noise_bias_core.raw")


def test_supply_hand_case():
    # 0.4 GHz/V on 20 nV/rtHz at 1 MHz: (8 Hz)^2 / 2e12
    assert vco_noise.supply_dbc(0.4e9) == pytest.approx(-104.949, abs=0.005)
    assert vco_noise.supply_dbc(-0.4e9) == pytest.approx(-104.949, abs=0.005)
    with pytest.raises(MeasureError):
        vco_noise.supply_dbc(float("nan"))


def test_post_script_names_the_largest_term_either_way(tmp_path, capsys):
    quiet = {name: 0.01 for name in FM_OHMS}
    figures, out = run(tmp_path, capsys, fm_ohms=quiet)
    assert figures["pn_leeson_dbc"] > figures["pn_fm_dbc"]
    assert "Leeson term the largest" in out
    figures, out = run(tmp_path, capsys, fm_ohms=quiet, push=(24e9, 26e9))
    assert figures["pn_supply_dbc"] > figures["pn_leeson_dbc"]
    assert "supply term the largest" in out
    steep = dict(BIAS_RUNS, inject_core=dict(BIAS_RUNS["inject_core"], freq=25e9 - 50e9 * 0.02 + 0.1e9 * 0.002))
    figures, out = run(tmp_path, capsys, fm_ohms=quiet, bias_runs=steep)
    assert figures["pn_bias_core_dbc"] > figures["pn_leeson_dbc"]
    assert "bias core term the largest" in out


def test_post_script_same_figures_with_the_pair_swapped(tmp_path, capsys):
    forward, _ = run(tmp_path, capsys)
    backward, _ = run(tmp_path, capsys, pair=((25.5e9, 0.40), (24.5e9, 0.30)))
    assert backward == pytest.approx(forward)


def test_post_script_refuses_a_pair_far_from_25ghz(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, capsys, pair=((23.0e9, 0.0), (23.8e9, 0.1)))


def test_post_script_fails_without_the_fm_run(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, capsys, missing="vco_noise_fm.raw")


def test_a_silent_control_path_source_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="xcore.xrgate_n2"):
        run(tmp_path, capsys, sources=SOURCES + ["xcore.xrgate_n2"])


def test_environment_needs_the_corner_temperature(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasureError):
        vco_noise.environment()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError):
        vco_noise.environment()


# slice weights

def slice_reading(freq, gates):
    return {"freq": freq, "gates": dict(enumerate(gates, start=1))}


def test_one_slice_kvco():
    # 20 mV up on the gates takes 200 MHz off: 10 GHz/V
    found = vco_noise.slice_kvco(slice_reading(25e9, [0.6]), {1: slice_reading(24.8e9, [0.62])})
    assert found == {1: pytest.approx(10e9)}
    assert vco_noise.weights(found) == {1: pytest.approx(1.0)}


def test_slices_through_a_shared_bias():
    # slopes 6 and 2 GHz/V; each injection moves the other slice's gates by a quarter as much
    slopes = np.array([6e9, 2e9])
    moves = np.array([[0.04, 0.01], [0.01, 0.04]])
    centre = slice_reading(25e9, [0.5, 0.7])
    injected = {j + 1: slice_reading(25e9 - moves[j] @ slopes, [0.5 + moves[j][0], 0.7 + moves[j][1]]) for j in range(2)}
    found = vco_noise.slice_kvco(centre, injected)
    assert found == {1: pytest.approx(6e9), 2: pytest.approx(2e9)}
    assert vco_noise.weights(found) == {1: pytest.approx(0.75), 2: pytest.approx(0.25)}
    # the same with the slices' runs given in the other order
    assert vco_noise.slice_kvco(centre, dict(reversed(list(injected.items())))) == found


def test_slice_weights_fail_on_a_dead_injection_or_a_missing_run():
    centre = slice_reading(25e9, [0.5, 0.7])
    with pytest.raises(MeasureError):
        vco_noise.slice_kvco(centre, {1: slice_reading(24.9e9, [0.5, 0.7]), 2: slice_reading(24.9e9, [0.5, 0.74])})
    with pytest.raises(MeasureError):
        vco_noise.slice_kvco(centre, {1: slice_reading(24.9e9, [0.54, 0.7])})
    with pytest.raises(MeasureError):
        vco_noise.weights({1: -1e9, 2: 0.5e9})


def test_weighted_control_voltage_in_ngspice(ngspice):
    # tune minus 0.75 of slice 1's gate mean and 0.25 of slice 2's
    lines, last = vco_noise.weighted_lines(GATES, {1: 0.75, 2: 0.25})
    folder = ngspice("\n".join([
        "weighted control voltage",
        "Vtune xcore.tune 0 dc 1",
        "Vp1 xcore.gate_p1 0 dc 0.4", "Vn1 xcore.gate_n1 0 dc 0.6",
        "Vp2 xcore.gate_p2 0 dc 0.9", "Vn2 xcore.gate_n2 0 dc 1.1",
        *lines,
        "Rload control 0 1meg",
        f"Econtrol control 0 xcore.tune {last} 1",
        ".control", "op", "print v(control)", "set filetype=ascii", "write op.raw", ".endc", ".end", ""]))
    operating = noise.read_operating_point(folder / "op.raw")
    assert operating["v(control)"] == pytest.approx(1 - 0.75 * 0.5 - 0.25 * 1.0, abs=1e-9)


def test_slices_from_the_netlist(tmp_path):
    folder = tmp_path
    (folder / "cells.sp").write_text("""* cells
.subckt vco_core vtune col_p col_n vbias_var vbias_core vcc gnd
XvarP1 tune gate_p1 tune gnd sg13_lv_nmos w=1u l=1u
XvarN1 tune gate_n1 tune gnd sg13_lv_nmos w=1u l=1u
XvarP2 tune gate_p2 tune gnd sg13_lv_nmos w=1u l=1u
XvarN2 tune gate_n2 tune gnd sg13_lv_nmos w=1u l=1u
XRtune vtune tune gnd rppd w=1u l=1u
XRgate_p1 gate_p1 vbias_var gnd rppd w=1u l=1u
XRgate_n1 gate_n1 vbias_var gnd rppd w=1u l=1u
Xfeed gate_p2 gate_n2 vbias_var coil_ct l=1n k=0.5
XCcouple_p1 col_p gate_p1 cap_cmim w=1u l=1u
.ends vco_core
.subckt coil_ct a b ct l=1n k=0.5
L1 a inner_a {l}
R1 inner_a ct 1
L2 ct inner_b {l}
R2 inner_b b 1
K1 L1 L2 {k}
.ends coil_ct
.subckt vco_bias vbias_var vbias_core vbias_cb vcc gnd
XRtop vcc vbias_var gnd rppd w=1u l=1u
Xq vbias_var vbias_var emit gnd npn13G2 Nx=1
XRemit emit gnd gnd rppd w=1u l=1u
XRcb vcc vbias_cb gnd rppd w=1u l=1u
.ends vco_bias
""")
    (folder / "run.sp").write_text(f"""title
.include {folder / 'cells.sp'}
Vtune vtune 0 dc 0.3
Xbias vbias_var vbias_core vbias_cb vcc 0 vco_bias
Xcore vtune col_p col_n vbias_var vbias_core vcc 0 vco_core
Vcc vcc 0 dc 2.5
.end
""")
    circuit = stress.netlist(folder)
    gates = vco_noise.slices(circuit)
    assert gates == {1: ("xcore.gate_p1", "xcore.gate_n1"), 2: ("xcore.gate_p2", "xcore.gate_n2")}
    nets = ["xcore.tune"] + [net for pair in gates.values() for net in pair]
    found = stress.control_path(circuit, nets, ("xcore", "xbias"))
    # the tune resistor, both gate resistors, the coil's loss, the bias string and every varactor;
    # XRcb and the coupling capacitor lie off the path
    assert found == sorted(["xcore.xrtune", "xcore.xrgate_p1", "xcore.xrgate_n1", "xcore.xfeed", "xbias.xrtop", "xbias.xq",
                            "xbias.xremit", "xcore.xvarp1", "xcore.xvarn1", "xcore.xvarp2", "xcore.xvarn2"])


def test_search_takes_the_bracketing_chord():
    # 24 and 26 GHz bracket 25 GHz; 24.8 GHz is nearer but on the same side as 24 GHz
    assert vco_noise.next_setting({0.3: 24e9, 0.5: 26e9}) == pytest.approx(0.4)
    assert vco_noise.next_setting({0.5: 26e9, 0.3: 24e9, 0.38: 24.8e9}) == pytest.approx(0.38 + 0.12 * 0.2 / 1.2)
    # no bracket: the two nearest points, extrapolated and held within range
    assert vco_noise.next_setting({0.3: 25.5e9, 0.5: 26e9}) == pytest.approx(0.1)
    assert vco_noise.next_setting({0.3: 20e9, 0.5: 21e9}) == pytest.approx(1.15)
    with pytest.raises(MeasureError):
        vco_noise.next_setting({0.3: 25.5e9, 0.5: 25.5e9})


def test_each_run_saves_only_what_it_reads():
    bias = {"core": "vbias_core", "cb": "vbias_cb"}
    assert vco_noise.saved_nets("search", GATES, bias) == ["tx_p", "tx_n"]
    assert vco_noise.saved_nets("supply", GATES, bias) == ["tx_p", "tx_n", "vcc"]
    assert vco_noise.saved_nets("bias", GATES, bias) == ["tx_p", "tx_n", "vbias_core", "vbias_cb"]
    assert vco_noise.saved_nets("slice", GATES, bias) == ["tx_p", "tx_n", "xcore.gate_p1", "xcore.gate_n1", "xcore.gate_p2", "xcore.gate_n2"]
    lines = vco_noise.transient("run", 0.3, 1, "bias", GATES, bias, "core")
    assert "alterparam inject_core = 0.0003" in lines and "alterparam inject_cb = 0" in lines
    assert lines.index("delete all") < lines.index("save tx_p tx_n vbias_core vbias_cb") < lines.index(f"stop after {vco_noise.STEPS}")


def test_bias_nets_from_the_netlist():
    instances = {"xbias": ("vco_bias", ["vbias_var", "vbias_core", "vbias_cb", "vcc", "0"]),
                 "xcore": ("vco_core", ["vtune", "col_p", "col_n", "vbias_var", "vbias_core", "vcc", "0"]),
                 "xbuffer": ("vco_buffer", ["col_p", "col_n", "tx_p", "tx_n", "tap_p", "tap_n", "vbias_cb", "vcc", "0"])}
    assert vco_noise.bias_nets(stress.Netlist([], instances)) == {"core": "vbias_core", "cb": "vbias_cb"}
    instances["xbuffer"] = ("vco_buffer", ["col_p", "col_n", "tx_p", "tx_n", "tap_p", "tap_n", "vcb_other", "vcc", "0"])
    with pytest.raises(MeasureError):
        vco_noise.bias_nets(stress.Netlist([], instances))
    del instances["xbuffer"]
    with pytest.raises(MeasureError):
        vco_noise.bias_nets(stress.Netlist([], instances))
