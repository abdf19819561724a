import numpy as np
import pytest

from fleqo.benches import vco_band
from fleqo.stress import Device
from fleqo.waves import MeasureError, Waves
from signals import sine, uneven_time

# frequency at each tune point, steepest from 0.2 to 0.4 V
FREQUENCIES = {"0": 22.5e9, "0.1": 23.0e9, "0.2": 23.5e9, "0.3": 24.5e9, "0.4": 25.5e9, "0.5": 26.3e9,
               "0.6": 27.0e9, "0.7": 27.5e9, "0.9": 27.9e9, "1.2": 28.1e9}
PAIR = [Device(f"xcore.xq_{side}", "npn13g2", {"c": f"xcore.col_{side}", "b": f"xcore.base_{side}", "e": f"xcore.emit_{side}", "bn": "0"})
        for side in "pn"]


def synthetic_point(point, offset, tap_sign=1, squeeze=None):
    t = uneven_time(vco_band.STOP, 40000, seed=len(point))
    freq = FREQUENCIES[point]
    tx = sine(t, freq, 0.6)
    tap = sine(t, freq, 0.15)
    # core collector swing 0.5 V around 1.3 V over an emitter at 0.6 V and a base at 1.4 V
    low, high = squeeze or (0, 0)
    collector = sine(t, freq, 0.5 + low, offset=1.3)
    vectors = {
        "tx_p": tx / 2 + 2.2,
        "tx_n": -tx / 2 + 2.2,
        "tap_p": tap / 2 + 2.3,
        "tap_n": -tap / 2 + 2.3,
        "i(vtap_p)": tap_sign * tap / 100,
        "i(vtap_n)": -tap_sign * tap / 100,
        "xcore.tune": float(point) + offset + sine(t, 2 * freq, 0.02),
        "i(vsupply_bias)": 0 * t + 8e-3,
        "i(vsupply_vco)": 0 * t + 32e-3 + 1e-3 * float(point),
        "xcore.col_p": collector,
        "xcore.col_n": sine(t, freq, -0.5, offset=1.3),
        "xcore.base_p": 0 * t + 1.4 + high,
        "xcore.base_n": 0 * t + 1.4,
        "xcore.emit_p": 0 * t + 0.6,
        "xcore.emit_n": 0 * t + 0.6,
    }
    return Waves(["time", *vectors], [t, *vectors.values()])


def run(tmp_path, monkeypatch, capsys, offsets, tap_sign=1, squeezes=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    squeezes = squeezes or {}

    def load(name, stop):
        point = name[len("vco_band_"):-len(".raw")]
        return synthetic_point(point, offsets.get(name, 0), tap_sign, squeezes.get(point))

    monkeypatch.setattr(vco_band, "load", load)
    stub = {key: (1.0, "xcore.xq_p", 1e-10) for key in ("vce_max", "vvar_max")}
    monkeypatch.setattr(vco_band.stress, "worst", lambda folder, waves: stub)
    monkeypatch.setattr(vco_band.stress, "netlist", lambda folder: None)
    monkeypatch.setattr(vco_band.stress, "in_cell", lambda netlist, cell, names: PAIR if (cell, names) == ("vco_core", ("xq_p", "xq_n")) else [])
    assert vco_band.main() == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}, out


def test_band_and_tuning(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, {"vco_band_0.9.raw": 0.008})
    assert figures["f_min_ghz"] == pytest.approx(22.5, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(28.1, rel=1e-4)
    assert figures["kvco_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    # 25 GHz at 0.35 V, the middle of the 0.3 to 0.4 V chord
    assert figures["kvco_25g_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    # 10 GHz/V over 7.625 GHz/V at 26.2 GHz (0.4875 V, between the 8 and 7 GHz/V chords)
    assert figures["kvco_ratio"] == pytest.approx(10 / 7.625, rel=1e-3)
    assert figures["tune_offset_mv"] == pytest.approx(8, abs=0.2)
    assert figures["tune_ripple_mv"] == pytest.approx(40, rel=1e-2)
    # block currents at vtune 1.2 V, where the vco's ammeter reads 33.2 mA
    assert figures["i_bias_ma"] == pytest.approx(8, rel=1e-6)
    assert figures["i_vco_ma"] == pytest.approx(33.2, rel=1e-6)


def test_tap_as_available_power(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, {})
    # a matched 100 ohm load: 0.15 V peak gives 0.15^2 / 200 ohm
    assert figures["p_tap_avail_dbm"] == pytest.approx(10 * np.log10(0.15**2 / 200 / 1e-3), abs=0.01)
    assert "p_tap_min_dbm" not in figures


def test_reversed_tap_current_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, {}, tap_sign=-1)


def test_core_pair_worst_point_in_both_orders(tmp_path, monkeypatch, capsys):
    # a deeper collector swing at 0.2 V lowers Vce, a higher base at 0.9 V raises Vbc
    figures, out = run(tmp_path, monkeypatch, capsys, {}, squeezes={"0.2": (0.1, 0), "0.9": (0, 0.15)})
    assert figures["core_vce_min_v"] == pytest.approx(1.3 - 0.6 - 0.6, abs=2e-3)
    assert "core_vce_min_v at" in out and "xcore.xq_p at vtune 0.2 V" in out
    assert figures["core_vbc_max_v"] == pytest.approx(1.55 - 0.8, abs=2e-3)
    assert "xcore.xq_p at vtune 0.9 V" in out.split("core_vbc_max_v at")[1].splitlines()[0]

    figures, out = run(tmp_path, monkeypatch, capsys, {}, squeezes={"0.9": (0.1, 0), "0.2": (0, 0.15)})
    assert "vtune 0.9 V" in out.split("core_vce_min_v at")[1].splitlines()[0]
    assert "vtune 0.2 V" in out.split("core_vbc_max_v at")[1].splitlines()[0]


def test_no_band_when_the_varactors_are_off_their_setting(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, {"vco_band_0.9.raw": -0.012})
    assert figures["tune_offset_mv"] == pytest.approx(12, abs=0.2)
    for name in ("f_min_ghz", "f_max_ghz", "kvco_ghz_per_v", "kvco_25g_ghz_per_v", "kvco_ratio", "p_min_dbm", "p_tap_avail_dbm"):
        assert name not in figures


def test_a_curve_that_misses_the_band_leaves_the_kvco_figures_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vco_band, "BAND", (23.8e9, 28.5e9))
    figures, _ = run(tmp_path, monkeypatch, capsys, {})
    assert "kvco_ratio" not in figures and "kvco_25g_ghz_per_v" not in figures
    assert figures["f_max_ghz"] == pytest.approx(28.1, rel=1e-4)
