import pytest

from fleqo.benches import vco_band
from fleqo.waves import Waves
from signals import sine, uneven_time

# frequency at each tune point, steepest from 0.3 to 0.6 V
FREQUENCIES = {"0": 22.5e9, "0.3": 24.5e9, "0.6": 27.5e9, "0.9": 27.9e9, "1.2": 28.1e9}
TAIL = "n.xcore.xrtail_{}.nr1#flow(b_re1)"


def synthetic_point(point, offset):
    t = uneven_time(vco_band.STOP, 40000, seed=len(point))
    freq = FREQUENCIES[point]
    tx = sine(t, freq, 0.6)
    tap = sine(t, freq, 0.15)
    vectors = {
        "tx_p": tx / 2 + 2.2,
        "tx_n": -tx / 2 + 2.2,
        "tap_p": tap / 2 + 2.3,
        "tap_n": -tap / 2 + 2.3,
        "xcore.tune": float(point) + offset + sine(t, 2 * freq, 0.02),
        TAIL.format("p"): 0 * t + 9e-3,
        TAIL.format("n"): 0 * t + 9e-3,
    }
    return Waves(["time", *vectors], [t, *vectors.values()])


def run(tmp_path, monkeypatch, capsys, offsets):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(vco_band, "load", lambda name, stop: synthetic_point(name[len("vco_band_"):-len(".raw")], offsets.get(name, 0)))
    stub = {key: (1.0, "xcore.xq_p", 1e-10) for key in ("vce_max", "vvar_max")}
    monkeypatch.setattr(vco_band.stress, "worst", lambda folder, waves: stub)
    assert vco_band.main() == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_band_and_steepest_tuning(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, {"vco_band_0.9.raw": 0.008})
    assert figures["f_min_ghz"] == pytest.approx(22.5, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(28.1, rel=1e-4)
    assert figures["kvco_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    assert figures["tune_offset_mv"] == pytest.approx(8, abs=0.2)
    assert figures["tune_ripple_mv"] == pytest.approx(40, rel=1e-2)


def test_no_band_when_the_varactors_are_off_their_setting(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, {"vco_band_0.9.raw": -0.012})
    assert figures["tune_offset_mv"] == pytest.approx(12, abs=0.2)
    for name in ("f_min_ghz", "f_max_ghz", "kvco_ghz_per_v", "p_min_dbm"):
        assert name not in figures
