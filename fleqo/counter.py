"""Frequency counter on rising mid-level crossings."""

import numpy as np

from fleqo.waves import MeasureError, window


def rising_crossings(t, v, t_start, t_stop, min_swing=1e-3):
    """Times of the rising crossings of the mid level, with 10% hysteresis."""
    times, values = window(t, v, t_start, t_stop)
    low, high = values.min(), values.max()
    swing = high - low
    if swing < min_swing:
        return np.array([])
    middle = (high + low) / 2
    band = 0.05 * swing

    # Schmitt trigger
    state = np.select([values > middle + band, values < middle - band], [1, -1], 0)
    marked = np.flatnonzero(state)
    if len(marked) < 2:
        return np.array([])
    held = state[marked]
    fired = marked[1:][(held[:-1] == -1) & (held[1:] == 1)]

    # Each event takes the last mid-level crossing before it, so noise inside
    # the band can't move the edge by more than a sample.
    ups = np.flatnonzero((values[:-1] < middle) & (values[1:] >= middle)) + 1
    last = ups[np.searchsorted(ups, fired, side="right") - 1]
    before, after = last - 1, last
    fraction = (middle - values[before]) / (values[after] - values[before])
    return times[before] + fraction * (times[after] - times[before])


def frequency(t, v, t_start, t_stop, min_cycles, min_swing=1e-3, max_spread=0.25):
    """Mean frequency over whole cycles, or None with too few regular edges.

    None comes back when fewer than min_cycles whole cycles lie in the window,
    when the swing is under min_swing (volts), or when a period strays from
    the median by more than max_spread, as noise crossings do.
    """
    if int(min_cycles) != min_cycles or min_cycles < 1:
        raise MeasureError(f"min_cycles must be a whole number of at least 1, not {min_cycles}")
    edges = rising_crossings(t, v, t_start, t_stop, min_swing)
    if len(edges) - 1 < min_cycles:
        return None

    periods = np.diff(edges)
    median = np.median(periods)
    if median <= 0 or np.max(np.abs(periods - median)) > max_spread * median:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ratio(f_in, f_out):
    """Division ratio f_in / f_out, or None when either is missing."""
    if f_in is None or f_out is None:
        return None
    if not (f_in > 0 and f_out > 0):
        raise MeasureError(f"frequencies must be positive ({f_in}, {f_out})")
    return f_in / f_out
