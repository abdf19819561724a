"""Swing, level, fundamental amplitude and power, and picking a worst case."""

import math

import numpy as np

from fleqo.phase import fundamental
from fleqo.waves import MeasureError, window


def peak_to_peak(t, v, t_start, t_stop):
    _, values = window(t, v, t_start, t_stop)
    return float(values.max() - values.min())


def mean(t, v, t_start, t_stop):
    """Time-weighted mean, so uneven time steps don't bias it."""
    times, values = window(t, v, t_start, t_stop)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return float(area / (times[-1] - times[0]))


def fundamental_amplitude(t, v, freq, t_start, t_stop):
    """Peak volts of the fundamental over a whole number of periods."""
    return float(abs(fundamental(t, v, freq, t_start, t_stop)))


def power_dbm(amplitude_v, load_ohm):
    """Power of a sine of this peak amplitude into this load."""
    if not amplitude_v > 0 or not load_ohm > 0:
        raise MeasureError(f"no power for an amplitude of {amplitude_v} V into {load_ohm} ohm")
    return 10 * math.log10(amplitude_v**2 / (2 * load_ohm) / 1e-3)


def available_power_dbm(t, v_pin, i_pin, freq, start, stop, source_ohm=100):
    """Available power of the source_ohm source that would give the same fundamental at the pins.

    v_pin is the differential pin voltage and i_pin the differential current
    into the load, (i_p - i_n) / 2. The load must take real power, so a current
    probed the wrong way round fails here.
    """
    if not source_ohm > 0:
        raise MeasureError(f"no available power from a {source_ohm} ohm source")
    voltage = fundamental(t, v_pin, freq, start, stop)
    current = fundamental(t, i_pin, freq, start, stop)
    if not (voltage * current.conjugate()).real > 0:
        raise MeasureError(f"the load gives out power at {freq / 1e9:.4g} GHz: the pin current runs out of it, or is missing")
    open_circuit = voltage + source_ohm * current
    return 10 * math.log10(abs(open_circuit) ** 2 / (8 * source_ohm) / 1e-3)


def _checked(values):
    if not values:
        raise MeasureError("no values to pick a worst case from")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{key} has no value ({value})")
    return values


def worst_min(values):
    """(key, value) of the smallest value; the first key wins a tie."""
    key = min(_checked(values), key=values.get)
    return key, values[key]


def worst_max(values):
    """(key, value) of the largest value; the first key wins a tie."""
    key = max(_checked(values), key=values.get)
    return key, values[key]
