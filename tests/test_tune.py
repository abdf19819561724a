import pytest

from fleqo.tune import crossing, kvco_ratio, local_kvco
from fleqo.waves import MeasureError

# steep from 0.2 to 0.4 V (10 GHz/V), flatter on either side (5 and 2.5 GHz/V)
CURVE = {"0": 22.0e9, "0.1": 22.5e9, "0.2": 23.0e9, "0.3": 24.0e9, "0.4": 25.0e9, "0.5": 25.5e9, "0.6": 25.75e9, "0.7": 26.0e9, "0.9": 26.5e9}


def test_crossing_is_linear_between_points():
    assert crossing(CURVE, 24.5e9) == pytest.approx(0.35)
    assert crossing(CURVE, 23.8e9) == pytest.approx(0.28)


def test_local_kvco_on_a_straight_line():
    line = {f"{0.1 * step:g}": 23e9 + 8e9 * 0.1 * step for step in range(8)}
    assert local_kvco(line, 25e9) == pytest.approx(8e9)


def test_local_kvco_between_chord_midpoints():
    # 25 GHz at 0.4 V, between the chord midpoints 0.35 V (10 GHz/V) and 0.45 V (5 GHz/V)
    assert local_kvco(CURVE, 25e9) == pytest.approx(7.5e9)
    # 24.5 GHz at 0.35 V, the midpoint of the steepest chord
    assert local_kvco(CURVE, 24.5e9) == pytest.approx(10e9)


def test_points_in_any_order():
    shuffled = dict(reversed(list(CURVE.items())))
    assert local_kvco(shuffled, 25e9) == pytest.approx(local_kvco(CURVE, 25e9))
    assert kvco_ratio(shuffled, 23.8e9, 26.2e9)[0] == pytest.approx(kvco_ratio(CURVE, 23.8e9, 26.2e9)[0])


def test_ratio_across_the_band():
    # 23.8 GHz at 0.28 V, 26.2 GHz at 0.78 V; steepest 10 GHz/V at 0.25 to 0.35 V, flattest 2.5 GHz/V at 0.65 to 0.8 V
    ratio, steepest, flattest = kvco_ratio(CURVE, 23.8e9, 26.2e9)
    assert steepest[1] == pytest.approx(10e9)
    assert 0.28 <= steepest[0] <= 0.35
    assert flattest == (pytest.approx(0.78), pytest.approx(2.5e9))
    assert ratio == pytest.approx(4.0)


def test_ratio_picks_the_extremes_in_both_orders():
    rising = {"0": 23e9, "0.1": 24e9, "0.2": 24.5e9, "0.3": 26.5e9}
    falling_slope = {"0": 23e9, "0.1": 25e9, "0.2": 25.5e9, "0.3": 26.5e9}
    assert kvco_ratio(rising, 23.8e9, 26.2e9)[0] == pytest.approx(20e9 / 5e9, rel=0.02)
    assert kvco_ratio(falling_slope, 23.8e9, 26.2e9)[0] == pytest.approx(20e9 / 5e9, rel=0.02)


def test_curve_that_misses_the_band_fails():
    low = {"0": 22e9, "0.6": 24.5e9, "1.2": 24.9e9}
    with pytest.raises(MeasureError, match="never reaches"):
        local_kvco(low, 25e9)
    with pytest.raises(MeasureError, match="never reaches"):
        kvco_ratio({"0": 22e9, "0.6": 25.5e9, "1.2": 26.1e9}, 23.8e9, 26.2e9)
    with pytest.raises(MeasureError, match="never reaches"):
        kvco_ratio({"0": 24e9, "0.6": 25.5e9, "1.2": 27e9}, 23.8e9, 26.2e9)


def test_folded_or_broken_curve_fails():
    with pytest.raises(MeasureError):
        local_kvco({"0": 24e9, "0.3": 26e9, "0.6": 24.5e9}, 25e9)
    with pytest.raises(MeasureError):
        kvco_ratio({"0": 23e9, "0.3": 25e9, "0.6": 24.8e9, "0.9": 27e9}, 23.8e9, 26.2e9)
    with pytest.raises(MeasureError):
        local_kvco({"0": 24e9, "0.3": None, "0.6": 26e9}, 25e9)
    with pytest.raises(MeasureError):
        local_kvco({"0.3": 25e9}, 25e9)
