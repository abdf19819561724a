import numpy as np
import pytest

from fleqo.startup import envelope, t90
from fleqo.waves import MeasureError

CARRIER = 25e9
PERIOD = 1 / CARRIER


def settling(stop, tau, amplitude=0.6, points_per_period=40, phase=0.3):
    t = np.linspace(0, stop, int(stop / PERIOD * points_per_period) + 1)
    return t, amplitude * (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * CARRIER * t + phase)


def test_envelope_of_a_steady_sine():
    t = np.linspace(0, 1e-9, 4001)
    centres, amplitudes = envelope(t, 1.1 + 0.4 * np.sin(2 * np.pi * CARRIER * t), 0.1e-9, 0.2e-9)
    np.testing.assert_allclose(centres, [0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9])
    np.testing.assert_allclose(amplitudes, 0.4, rtol=1e-3)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5])
@pytest.mark.parametrize("window", [PERIOD, 5 * PERIOD])
def test_exponential_settling_has_known_t90(phase, window):
    tau = 0.5e-9
    t, v = settling(6e-9, tau, phase=phase)
    assert t90(t, v, 0, window, 0.2) == pytest.approx(tau * np.log(10), rel=0.02)


def test_start_offset_is_subtracted():
    tau = 0.4e-9
    t, v = settling(6e-9, tau)
    shifted = np.concatenate((np.zeros(400), v))[: len(t)]
    delay = t[400]
    assert t90(t, shifted, delay, PERIOD, 0.2) == pytest.approx(tau * np.log(10), rel=0.02)


def test_pure_noise_gives_none():
    t = np.linspace(0, 4e-9, 16001)
    noise = 1e-4 * np.random.default_rng(5).standard_normal(len(t))
    assert t90(t, noise, 0, 0.2e-9, 0.2) is None


def test_still_growing_gives_none():
    t, v = settling(0.5e-9, 0.5e-9)
    assert t90(t, v, 0, 0.1e-9, 0.05) is None
    t = np.linspace(0, 2e-9, 8001)
    growing = 1e-3 * np.exp(t / 0.3e-9) * np.sin(2 * np.pi * CARRIER * t)
    assert t90(t, growing, 0, 0.2e-9, 0.05) is None


def test_small_final_amplitude_gives_none():
    t, v = settling(6e-9, 0.5e-9, amplitude=0.15)
    assert t90(t, v, 0, PERIOD, 0.2) is None
    assert t90(t, v, 0, PERIOD, 0.1) == pytest.approx(0.5e-9 * np.log(10), rel=0.02)


def test_bad_input_fails():
    t, v = settling(1e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        t90(t, v, 0, PERIOD, 0)
    with pytest.raises(MeasureError):
        t90(t, v, 0, 0.6e-9, 0.1)
    with pytest.raises(MeasureError):
        envelope(t, v, 0, 2e-9)
    with pytest.raises(MeasureError):
        envelope(t, v[:-3], 0, PERIOD)
