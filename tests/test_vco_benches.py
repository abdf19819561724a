import numpy as np
import pytest

from fleqo.benches import vco_late_bias, vco_pushing, vco_tune_max, vco_tx_mismatch
from fleqo import stress
from fleqo.stress import Device
from fleqo.waves import MeasureError, Waves
from signals import sine, uneven_time


def figures_of(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


# pushing

def pushing_run(freq, supply):
    t = uneven_time(vco_pushing.STOP, 30000, seed=int(freq / 1e7) % 1000)
    tx = sine(t, freq, 0.6)
    return Waves(["time", "tx_p", "tx_n", "vcc"], [t, tx / 2 + 2.2, -tx / 2 + 2.2, 0 * t + supply])


def run_pushing(monkeypatch, capsys, curve, slopes):
    """curve: GHz at each point; slopes: GHz/V at each point, over 2.45 to 2.55 V."""
    def load(name, stop):
        point, scale = name[len("vco_pushing_"):-len(".raw")].split("_")
        supply = 2.5 * float(scale)
        return pushing_run((curve[point] + slopes[point] * (supply - 2.5)) * 1e9, supply)

    monkeypatch.setattr(vco_pushing, "load", load)
    assert vco_pushing.main() == 0
    out = capsys.readouterr().out
    return figures_of(out), out


CURVE = {"0.1": 23.0, "0.2": 23.9, "0.3": 24.6, "0.4": 25.5, "0.5": 26.1, "0.6": 26.8}


def test_pushing_counts_only_points_in_the_band(monkeypatch, capsys):
    # -2 GHz/V at 0.1 V lies below the band and is left out
    slopes = {"0.1": -2.0, "0.2": 0.1, "0.3": -0.3, "0.4": 0.2, "0.5": 0.25, "0.6": 1.5}
    figures, out = run_pushing(monkeypatch, capsys, CURVE, slopes)
    assert figures["push_max_ghz_per_v"] == pytest.approx(0.3, rel=0.02)
    assert figures["push_ghz_per_v"] == pytest.approx(-0.3, rel=0.02)
    assert "at vtune 0.3 V, of 4 points inside the band" in out


def test_pushing_largest_magnitude_in_both_orders(monkeypatch, capsys):
    slopes = {"0.1": 0, "0.2": 0.5, "0.3": -0.1, "0.4": 0.1, "0.5": -0.2, "0.6": 0}
    figures, _ = run_pushing(monkeypatch, capsys, CURVE, slopes)
    assert figures["push_ghz_per_v"] == pytest.approx(0.5, rel=0.02)
    slopes = {"0.1": 0, "0.2": 0.1, "0.3": -0.1, "0.4": 0.1, "0.5": -0.5, "0.6": 0}
    figures, _ = run_pushing(monkeypatch, capsys, CURVE, slopes)
    assert figures["push_ghz_per_v"] == pytest.approx(-0.5, rel=0.02)


def test_pushing_fails_without_a_point_in_the_band(monkeypatch, capsys):
    low = {point: 22.0 + float(point) for point in CURVE}
    with pytest.raises(MeasureError, match="inside"):
        run_pushing(monkeypatch, capsys, low, dict.fromkeys(CURVE, 0.1))


def test_pushing_fails_without_oscillation(monkeypatch, capsys):
    t = np.linspace(0, vco_pushing.STOP, 100)
    flat = Waves(["time", "tx_p", "tx_n", "vcc"], [t, 0 * t + 2.2, 0 * t + 2.2, 0 * t + 2.5])
    monkeypatch.setattr(vco_pushing, "load", lambda name, stop: flat)
    with pytest.raises(MeasureError, match="no oscillation"):
        vco_pushing.main()


# tune pin at 1.31 V

def test_tune_max_needs_the_varactors_at_the_pin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = uneven_time(vco_tune_max.STOP, 20000)
    stub = {key: (1.25, "xcore.xvarp1", 1e-9) for key in ("vvar_max", "vmos_max", "vce_max")}
    monkeypatch.setattr(stress, "worst", lambda folder, waves: stub)

    monkeypatch.setattr(vco_tune_max, "load", lambda name, stop: Waves(["time", "xcore.tune"], [t, 0 * t + 1.318]))
    assert vco_tune_max.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["vtune_v"] == pytest.approx(1.318)
    assert figures["vvar_max_v"] == pytest.approx(1.25)

    monkeypatch.setattr(vco_tune_max, "load", lambda name, stop: Waves(["time", "xcore.tune"], [t, 0 * t + 1.2]))
    with pytest.raises(MeasureError):
        vco_tune_max.main()


# TX load mismatch

CASCODE = [Device(f"xbuffer.xtx_{side}", "npn13g2", {"c": f"tx_{side}", "b": "vbias_cb", "e": f"xbuffer.emit_tx_{side}", "bn": "0"})
           for side in "pn"]


def mismatch_run(peak, early):
    """TX collectors swinging to 1.0 + peak over the emitters, with one early spike of early volts at 0.5 ns."""
    t = uneven_time(vco_tx_mismatch.STOP, 20000)
    swing = sine(t, 25e9, peak - 0.2)
    spike = early * np.exp(-(((t - 0.5e-9) / 20e-12) ** 2))
    return Waves(["time", "tx_p", "tx_n", "xbuffer.emit_tx_p", "xbuffer.emit_tx_n"],
                 [t, 2.2 + swing + spike, 2.2 - swing, 0 * t + 1.4, 0 * t + 1.4])


def run_mismatch(tmp_path, monkeypatch, capsys, peaks, early=0.0):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(vco_tx_mismatch.stress, "netlist", lambda folder: None)
    monkeypatch.setattr(vco_tx_mismatch.stress, "in_cell", lambda netlist, cell, names: CASCODE if cell == "vco_buffer" else [])

    def load(name, stop):
        key = name[len("vco_tx_mismatch_"):-len(".raw")]
        return mismatch_run(peaks.get(key, 0.3), early if key == "67_0" else 0.0)

    monkeypatch.setattr(vco_tx_mismatch, "load", load)
    assert vco_tx_mismatch.main() == 0
    out = capsys.readouterr().out
    return figures_of(out), out


def test_tx_mismatch_worst_load_in_both_orders(tmp_path, monkeypatch, capsys):
    figures, out = run_mismatch(tmp_path, monkeypatch, capsys, {"150_0.6": 0.5, "minus40_1.2": 0.4})
    assert figures["tx_vce_settled_v"] == pytest.approx(0.8 + 0.3, abs=2e-3)
    assert "into 150 ohm at vtune 0.6 V" in out.split("tx_vce_settled_v at")[1]
    figures, out = run_mismatch(tmp_path, monkeypatch, capsys, {"150_0.6": 0.4, "minus40_1.2": 0.5})
    assert "into 100 - j40 ohm at vtune 1.2 V" in out.split("tx_vce_settled_v at")[1]


def test_tx_mismatch_from_t0_sees_an_early_peak(tmp_path, monkeypatch, capsys):
    figures, out = run_mismatch(tmp_path, monkeypatch, capsys, {}, early=0.5)
    assert figures["tx_vce_max_v"] == pytest.approx(0.8 + 0.1 * np.cos(2 * np.pi * 25e9 * 0.5e-9) + 0.5, abs=0.02)
    assert figures["tx_vce_settled_v"] == pytest.approx(0.9, abs=2e-3)
    assert "into 67 ohm at vtune 0 V" in out.split("tx_vce_max_v at")[1]


def test_tx_mismatch_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    def load(name, stop):
        raise MeasureError(f"no file {name}")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(vco_tx_mismatch.stress, "netlist", lambda folder: None)
    monkeypatch.setattr(vco_tx_mismatch.stress, "in_cell", lambda netlist, cell, names: CASCODE)
    monkeypatch.setattr(vco_tx_mismatch, "load", load)
    with pytest.raises(MeasureError):
        vco_tx_mismatch.main()


# late bias

def late_run(rise_ns, stop=vco_late_bias.STOP):
    t = np.linspace(0, stop, 24001)
    columns = {}
    for net, final in (("vbias_var", 0.65), ("vbias_core", 1.3), ("vbias_cb", 2.4)):
        columns[net] = final * (1 - np.exp(-t / (rise_ns[net] * 1e-9 / np.log(10))))
    return Waves(["time", *columns], [t, *columns.values()])


def test_late_bias_rise_times():
    waves = late_run({"vbias_var": 2.0, "vbias_core": 3.0, "vbias_cb": 4.0})
    for net, expected in (("vbias_var", 2.0), ("vbias_core", 3.0), ("vbias_cb", 4.0)):
        assert vco_late_bias.rise_time(waves.time, waves[net]) * 1e9 == pytest.approx(expected, rel=0.02)


def test_late_bias_fails_when_the_bias_is_early_or_still_rising(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(vco_late_bias.stress, "worst", lambda folder, waves: {"vce_max": (1.5, "xcore.xq_p", 1e-9)})
    for rises, message in (({"vbias_var": 2.0, "vbias_core": 0.3, "vbias_cb": 4.0}, "not late"),
                           ({"vbias_var": 2.0, "vbias_core": 3.0, "vbias_cb": 40.0}, "before the bias arrives")):
        monkeypatch.setattr(vco_late_bias, "load", lambda name, stop, rises=rises: late_run(rises))
        with pytest.raises(MeasureError, match=message):
            vco_late_bias.main()
