"""Phase of the fundamental and antiphase error."""

import math

import numpy as np

from fleqo.waves import MeasureError, window


def fundamental(t, v, freq, t_start, t_stop):
    """Complex amplitude c of the fundamental, v ~ |c| cos(2 pi freq t + angle(c)).

    The window is cut to a whole number of periods from t_start. The trace is
    integrated exactly as a piecewise-linear curve, because ngspice's time
    steps are uneven and often coarse next to the period.
    """
    if not freq > 0:
        raise MeasureError(f"frequency must be positive, not {freq}")
    periods = math.floor((t_stop - t_start) * freq * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is shorter than one period at {freq:g} Hz")
    times, values = window(t, v, t_start, t_start + periods / freq)

    omega = 2 * math.pi * freq
    step = np.diff(times)
    keep = step > 0
    step, start = step[keep], times[:-1][keep]
    first, last = values[:-1][keep], values[1:][keep]

    # Weights of the segment ends in the integral of v exp(-j omega t)
    c = -1j * omega * step
    small = np.abs(c) < 1e-3
    safe = np.where(small, 1.0, c)
    whole = np.where(small, 1 + c / 2 + c**2 / 6, (np.exp(safe) - 1) / safe)
    rising = np.where(small, 0.5 + c / 3 + c**2 / 8, (np.exp(safe) * (safe - 1) + 1) / safe**2)
    integral = np.sum(np.exp(-1j * omega * start) * step * (first * (whole - rising) + last * rising))
    return 2 * integral / (times[-1] - times[0])


def phase_deg(t, v, freq, t_start, t_stop):
    """Phase of the fundamental in degrees, as cos(2 pi freq t + phase) with t from 0."""
    return math.degrees(np.angle(fundamental(t, v, freq, t_start, t_stop)))


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle, 360.0)
    if folded > 180:
        folded -= 360
    elif folded <= -180:
        folded += 360
    return folded


def antiphase_error_deg(t, a, b, freq, t_start, t_stop):
    """How far a and b are from exact antiphase, in degrees from 0 to 180."""
    difference = phase_deg(t, a, freq, t_start, t_stop) - phase_deg(t, b, freq, t_start, t_stop)
    return abs(wrap_deg(difference - 180))
