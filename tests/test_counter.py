import numpy as np
import pytest

from fleqo.counter import frequency, ratio, rising_crossings
from fleqo.waves import MeasureError
from signals import sine, uneven_time

F_OUT = 6.25e9


def test_sine_frequency():
    t = uneven_time(4e-9, 6000)
    v = sine(t, F_OUT, 0.15, offset=2.3)
    assert frequency(t, v, 0.5e-9, 3.9e-9, 8) == pytest.approx(F_OUT, rel=1e-4)


def test_rising_edges_not_falling():
    # 25% duty pulses rise at 0.1 + k ns and fall 0.25 ns later
    t = np.linspace(0, 5e-9, 50001)
    v = np.where(((t - 0.1e-9) % 1e-9) < 0.25e-9, 1.0, 0.0)
    edges = rising_crossings(t, v, 0, 5e-9)
    np.testing.assert_allclose(edges, [0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9, 4.1e-9], atol=2e-13)
    assert frequency(t, v, 0, 5e-9, 4) == pytest.approx(1e9, rel=1e-6)


def test_hysteresis_ignores_ripple_at_mid_level():
    # A ripple twice the carrier rate near mid level would double the count without hysteresis
    t = np.linspace(0, 4e-9, 40001)
    v = np.sin(2 * np.pi * 2e9 * t) + 0.04 * np.sin(2 * np.pi * 40e9 * t)
    assert frequency(t, v, 0, 4e-9, 6) == pytest.approx(2e9, rel=1e-3)


def test_flat_output_gives_none():
    t = np.linspace(0, 4e-9, 4001)
    assert frequency(t, np.full_like(t, 2.35), 0, 4e-9, 8) is None


def test_tiny_noise_gives_none():
    t = np.linspace(0, 4e-9, 4001)
    noise = 2.35 + 1e-6 * np.random.default_rng(3).standard_normal(len(t))
    assert frequency(t, noise, 0, 4e-9, 8) is None
    assert frequency(t, noise, 0, 4e-9, 8, min_swing=1e-9) is None


def test_too_few_cycles_gives_none():
    # Rising crossings at 0.25, 1.25, 2.25 and 3.25 ns make three whole cycles
    t = np.linspace(0, 3.5e-9, 4001)
    v = sine(t, 1e9, phase_deg=180)
    assert frequency(t, v, 0, 3.5e-9, 8) is None
    assert frequency(t, v, 0, 3.5e-9, 4) is None
    assert frequency(t, v, 0, 3.5e-9, 3) == pytest.approx(1e9, rel=1e-4)


def test_ratio():
    assert ratio(25e9, 6.25e9) == pytest.approx(4.0)
    assert ratio(None, 6.25e9) is None
    assert ratio(25e9, None) is None
    with pytest.raises(MeasureError):
        ratio(25e9, 0.0)


def test_garbled_input_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros(100), 0, 1e-9, 1)
    with pytest.raises(MeasureError):
        frequency(t, np.full(101, np.nan), 0, 1e-9, 1)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros(101), 0, 2e-9, 1)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros(101), 0, 1e-9, 0)
