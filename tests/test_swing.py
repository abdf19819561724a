import numpy as np
import pytest

from fleqo.swing import available_power_dbm, fundamental_amplitude, mean, peak_to_peak, power_dbm, worst_max, worst_min
from fleqo.waves import MeasureError
from signals import sine, uneven_time


def test_peak_to_peak_of_one_side():
    t = uneven_time(2e-9, 20000)
    v = sine(t, 6.25e9, 0.16, offset=2.2)
    assert peak_to_peak(t, v, 0.1e-9, 1.9e-9) == pytest.approx(0.32, rel=1e-3)


def test_mean_is_weighted_by_time():
    # Dense samples at the low level would pull a plain sample mean down
    t = np.concatenate((np.linspace(0, 1, 901), np.linspace(1.01, 4, 100)))
    v = np.where(t <= 1, 0.0, 1.0)
    assert mean(t, v, 0, 4) == pytest.approx(3 / 4, abs=0.01)


def test_fundamental_amplitude_ignores_harmonics_and_offset():
    t = uneven_time(2e-9, 4000)
    v = sine(t, 25e9, 0.5, 33, offset=1.4) + 0.2 * sine(t, 50e9) + 0.1 * sine(t, 75e9, 1, 60)
    assert fundamental_amplitude(t, v, 25e9, 0.13e-9, 1.9e-9) == pytest.approx(0.5, rel=1e-3)


def test_square_wave_fundamental():
    t = np.linspace(0, 4e-9, 40001)
    v = np.where((t % 1e-9) < 0.5e-9, 1.0, -1.0)
    assert fundamental_amplitude(t, v, 1e9, 0, 4e-9) == pytest.approx(4 / np.pi, rel=1e-3)


def test_power():
    assert power_dbm(1.0, 100) == pytest.approx(6.9897, abs=1e-4)
    assert power_dbm(0.2, 50) == pytest.approx(-3.9794, abs=1e-4)
    with pytest.raises(MeasureError):
        power_dbm(0.0, 100)
    with pytest.raises(MeasureError):
        power_dbm(0.5, -50)


def test_worst_in_both_orders():
    assert worst_min({"0.0": 3.1, "1.2": 2.4}) == ("1.2", 2.4)
    assert worst_min({"1.2": 2.4, "0.0": 3.1}) == ("1.2", 2.4)
    assert worst_max({"fast": 1.52, "slow": 1.31}) == ("fast", 1.52)
    assert worst_max({"slow": 1.31, "fast": 1.52}) == ("fast", 1.52)
    assert worst_min({"a": -2.0, "b": 1.0}) == ("a", -2.0)


def test_worst_of_nothing_fails():
    for pick in (worst_min, worst_max):
        with pytest.raises(MeasureError):
            pick({})
        with pytest.raises(MeasureError):
            pick({"0.0": 3.1, "0.3": None})
        with pytest.raises(MeasureError):
            pick({"0.0": float("nan")})


def pin_signals(load, freq=25e9, amplitude=0.3, points=20000):
    """Differential pin voltage and current of a sine across a load of complex impedance."""
    t = uneven_time(2e-9, points, seed=3)
    current = amplitude / load
    return t, sine(t, freq, amplitude, 20), sine(t, freq, abs(current), 20 + np.degrees(np.angle(current)))


def test_available_power_of_a_matched_load():
    t, v, i = pin_signals(100)
    expected = power_dbm(0.3, 100)
    assert available_power_dbm(t, v, i, 25e9, 0.2e-9, 1.9e-9) == pytest.approx(expected, abs=0.01)


def test_available_power_of_the_divider_input():
    # 0.2 pF in series with 50 ohm a side: 100 - j63.7 ohm differential at 25 GHz
    load = 100 + 2 / (1j * 2 * np.pi * 25e9 * 0.2e-12)
    t, v, i = pin_signals(load)
    # |0.3 V * (1 + 100 / load)|^2 / 800 ohm, against -3.47 dBm from V^2 / 200 ohm
    assert available_power_dbm(t, v, i, 25e9, 0.2e-9, 1.9e-9) == pytest.approx(-4.526, abs=0.01)


def test_available_power_with_a_larger_source():
    t, v, i = pin_signals(200)
    # 200 ohm load, 200 ohm source: open circuit 2 V, so again V^2 / (2 * 200)
    assert available_power_dbm(t, v, i, 25e9, 0.2e-9, 1.9e-9, source_ohm=200) == pytest.approx(power_dbm(0.3, 200), abs=0.01)


def test_available_power_fails_on_a_reversed_or_missing_current():
    t, v, i = pin_signals(100 - 60j)
    with pytest.raises(MeasureError):
        available_power_dbm(t, v, -i, 25e9, 0.2e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        available_power_dbm(t, v, 0 * i, 25e9, 0.2e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        available_power_dbm(t, v, i, 25e9, 0.2e-9, 1.9e-9, source_ohm=0)
