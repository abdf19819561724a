import numpy as np
import pytest

from fleqo import stress
from fleqo.tune import slow_ripple, tune_figures, tune_setting
from fleqo.benches import chain
from fleqo.waves import MeasureError, Waves
from signals import sine, uneven_time

F_VCO = 25e9
RUN_SP = """Whole Fleqo chain from a supply ramp
.param vdd=2.5
.param vtune=1.2
.param vtune=0
.param level_p=0 level_n=0
.control
tran 0.5p 6n 0 0.5p
.endc
.param vdd=2.5
.param vtune={setting}
.end
"""


def run_sp(folder, setting):
    (folder / "run.sp").write_text(RUN_SP.replace("{setting}", setting))
    return folder


# setting of the run
def test_setting_is_the_last_param(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTUNE", raising=False)
    assert tune_setting(run_sp(tmp_path, "1.2")) == 1.2
    assert tune_setting(run_sp(tmp_path, "0")) == 0


def test_setting_agrees_with_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VTUNE", "1.2")
    assert tune_setting(run_sp(tmp_path, "1.2")) == 1.2
    with pytest.raises(MeasureError):
        tune_setting(run_sp(tmp_path, "0"))
    monkeypatch.setenv("SIGNOFF_VTUNE", "high")
    with pytest.raises(MeasureError):
        tune_setting(run_sp(tmp_path, "1.2"))


def test_setting_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTUNE", raising=False)
    with pytest.raises(MeasureError):
        tune_setting(tmp_path)
    (tmp_path / "run.sp").write_text("title\n.param vdd=2.5\n.end\n")
    with pytest.raises(MeasureError):
        tune_setting(tmp_path)
    run_sp(tmp_path, "{vmid}")
    with pytest.raises(MeasureError):
        tune_setting(tmp_path)


# level and ripple
def test_ripple_is_peak_to_peak_of_the_window():
    t = uneven_time(6e-9, 60000)
    tune = sine(t, 2 * F_VCO, 0.02, offset=1.2)
    tune[t < 1e-9] += 0.3
    level, ripple, on_setting = tune_figures(t, tune, 1.2, 3.5e-9, 6e-9)
    assert level == pytest.approx(1.2, abs=1e-4)
    assert ripple == pytest.approx(0.04, rel=1e-3)
    assert on_setting


def test_mean_off_by_more_than_tolerance():
    t = uneven_time(6e-9, 6000)
    for offset, expected in ((0.009, True), (-0.009, True), (0.011, False), (-0.011, False)):
        tune = np.full_like(t, 0.6 + offset)
        assert tune_figures(t, tune, 0.6, 3.5e-9, 6e-9)[2] is expected


def test_slow_ripple_drops_twice_the_vco_frequency():
    t = uneven_time(6e-9, 150000)
    fast = sine(t, 2 * F_VCO, 0.02, offset=0.6)
    assert slow_ripple(t, fast, F_VCO, 3.5e-9, 6e-9) < 1e-4
    slow = fast + sine(t, 1e9, 0.002)
    assert slow_ripple(t, slow, F_VCO, 3.5e-9, 6e-9) == pytest.approx(0.004, rel=0.02)
    with pytest.raises(MeasureError):
        slow_ripple(t, slow, F_VCO, 3.5e-9, 3.55e-9)


def test_drift_halves():
    t = uneven_time(6e-9, 120000)
    # frequency ramps by 20 MHz over the run
    slope = 20e6 / 6e-9
    phase = 2 * np.pi * (F_VCO * t + slope * t**2 / 2)
    first, second = chain.drift(t, np.cos(phase), 3.5e-9, 6e-9, 16)
    assert second - first == pytest.approx(slope * 1.25e-9, rel=0.05)


# whole post script on a synthetic run
def synthetic_run(offset):
    t = uneven_time(chain.STOP, 150000)
    tap = sine(t, F_VCO, 0.3)
    output = np.where(np.sin(2 * np.pi * F_VCO / 4 * t) > 0, 0.18, -0.18)
    vectors = {
        "xchip.tap_p": tap / 2 + 2.0,
        "xchip.tap_n": -tap / 2 + 2.0,
        "board_p": output / 2 + 1.8,
        "board_n": -output / 2 + 1.8,
        "tx_p": tap + 2.0,
        "tx_n": -tap + 2.0,
        "vcc": np.full_like(t, 2.5),
        "i(vcc)": np.full_like(t, -0.055),
        chain.TUNE_NET: 1.2 + offset + sine(t, 2 * F_VCO, 0.005),
    }
    return Waves(["time", *vectors], [t, *vectors.values()])


class Probes:
    """Stands in for the probe check, which needs a real netlist."""

    class Circuit:
        def __init__(self, folder, dut):
            pass

        def __getattr__(self, name):
            return lambda *args, **kwargs: None


@pytest.mark.parametrize("offset, has_ratio", [(0.004, True), (0.012, False), (-0.012, False)])
def test_ratio_only_on_setting(tmp_path, monkeypatch, capsys, offset, has_ratio):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_sp(tmp_path, "1.2")))
    monkeypatch.setenv("SIGNOFF_VTUNE", "1.2")
    monkeypatch.setattr(chain, "load", lambda name, stop: synthetic_run(offset))
    stub = {key: (1.0, "xchip.xcore.xq_p", 1e-10) for key in ("vce_max", "vvar_max", "vmos_max")}
    monkeypatch.setattr(stress, "worst", lambda folder, waves: stub)
    monkeypatch.setattr(chain, "probes", Probes)
    (tmp_path / "chip.sp").write_text(CHIP)
    circuit = stress.netlist(tmp_path, "chip.sp")
    monkeypatch.setattr(stress, "netlist", lambda folder: circuit)

    assert chain.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["vtune_v"]) == pytest.approx(1.2 + offset, abs=1e-4)
    assert float(figures["tune_ripple_mv"]) == pytest.approx(10, rel=1e-2)
    assert float(figures["tune_ripple_slow_mv"]) < 0.1
    assert float(figures["f_vco_ghz"]) == pytest.approx(F_VCO / 1e9, rel=1e-4)
    assert ("ratio" in figures) is has_ratio
    if has_ratio:
        assert float(figures["ratio"]) == pytest.approx(4, abs=1e-3)
    assert float(figures["power_mw"]) == pytest.approx(137.5, rel=1e-6)
    assert float(figures["power_vcc_mw"]) == pytest.approx(137.5, rel=1e-6)


# supply pins and their power
CHIP = """chip
.subckt fleqo vtune tx_p tx_n out_p out_n vcc gnd
R1 vcc tx_p 50
.ends fleqo
Vcc vcc 0 dc 2.5
Xchip vtune tx_p tx_n out_p out_n vcc 0 fleqo
.end
"""
TWO_SUPPLIES = """chip
.subckt fleqo vtune x3_p out_p vcc vcc_x3 gnd
R1 vcc x3_p 50
R2 vcc_x3 x3_p 50
.ends fleqo
Vcc vcc 0 dc 2.5
Vcc_x3 supply_x3 0 dc 2.5
Xchip vtune x3_p out_p vcc supply_x3 0 fleqo
.end
"""


def circuit_of(tmp_path, text):
    (tmp_path / "chip.sp").write_text(text)
    return stress.netlist(tmp_path, "chip.sp")


def test_every_supply_pin_is_found(tmp_path):
    assert chain.supplies(circuit_of(tmp_path, CHIP)) == {"vcc": "vcc"}
    assert chain.supplies(circuit_of(tmp_path, TWO_SUPPLIES)) == {"vcc": "vcc", "vcc_x3": "supply_x3"}


@pytest.mark.parametrize("text, message", [
    (TWO_SUPPLIES.replace("Vcc_x3 supply_x3 0 dc 2.5\n", ""), "no voltage source feeds the supply pins on supply_x3"),
    (CHIP.replace(" vcc gnd", " vdd gnd"), "has no supply pin"),
    (CHIP.replace("Xchip", "Xother"), "no instance xchip"),
    (CHIP.replace("Vcc vcc 0", "Vcc vcc rail"), "not from ground"),
])
def test_supply_pins_without_a_source_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        chain.supplies(circuit_of(tmp_path, text))


def test_power_sums_every_supply_at_its_own_voltage():
    t = uneven_time(6e-9, 600)
    waves = Waves(["time", "vcc", "supply_x3", "i(vcc)", "i(vcc_x3)"],
                  [t, np.full_like(t, 2.5), np.full_like(t, 2.4), np.full_like(t, -0.05), np.full_like(t, -0.01)])
    power = chain.supply_power(waves, {"vcc": "vcc", "vcc_x3": "supply_x3"}, 3.5e-9, 6e-9)
    assert power == pytest.approx(0.125 + 0.024, rel=1e-9)
    with pytest.raises(MeasureError, match="no vector"):
        chain.supply_power(waves, {"vcc": "vcc", "vcc_tx": "supply_tx"}, 3.5e-9, 6e-9)


def test_power_of_one_pin(tmp_path):
    circuit = circuit_of(tmp_path, TWO_SUPPLIES)
    sources = chain.supplies(circuit)
    assert chain.on_pin(circuit, sources, "vcc") == {"vcc": "vcc"}
    assert chain.on_pin(circuit, sources, "vcc_x3") == {"vcc_x3": "supply_x3"}
    with pytest.raises(MeasureError, match="no voltage source feeds pin vdd"):
        chain.on_pin(circuit, sources, "vdd")
