"""Test signals on uneven time steps, as ngspice writes them."""

import numpy as np


def uneven_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def sine(t, freq, amplitude=1.0, phase_deg=0.0, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * freq * t + np.radians(phase_deg))
