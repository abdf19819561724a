"""Start-up envelope and settling time."""

import numpy as np

from fleqo.waves import MeasureError, window as cut


def _windows(t, v, t_start, window):
    if not window > 0:
        raise MeasureError(f"window must be positive, not {window}")
    t = np.asarray(t, dtype=float)
    if len(t) < 2:
        raise MeasureError("the trace is too short")
    count = int(np.floor((t[-1] - t_start) / window * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"no whole window of {window:g} s between {t_start:g} s and the end of the run")

    centres, amplitudes, placed = [], [], []
    for k in range(count):
        begin = t_start + k * window
        times, values = cut(t, v, begin, begin + window)
        high, low = np.argmax(values), np.argmin(values)
        centres.append(begin + window / 2)
        amplitudes.append((values[high] - values[low]) / 2)
        placed.append((times[high] + times[low]) / 2)
    return np.array(centres), np.array(amplitudes), np.array(placed)


def envelope(t, v, t_start, window):
    """(centres, amplitudes): half the peak-to-peak in consecutive windows from t_start."""
    centres, amplitudes, _ = _windows(t, v, t_start, window)
    return centres, amplitudes


def t90(t, v, t_start, window, min_final):
    """Seconds from t_start until the envelope first reaches 90% of its final value.

    None when the final amplitude is under min_final or the last two windows
    differ by more than 2%, since a VCO that never starts or is still
    growing at the end must not pass.
    """
    if not min_final > 0:
        raise MeasureError(f"min_final must be positive, not {min_final}")
    _, amplitudes, placed = _windows(t, v, t_start, window)
    if len(amplitudes) < 2:
        raise MeasureError("two whole windows are needed to see whether the amplitude settled")

    final = amplitudes[-1]
    if final < min_final or abs(final - amplitudes[-2]) > 0.02 * final:
        return None

    # Each amplitude is placed midway between the times of its window's maximum
    # and minimum, not at the window's centre. A growing envelope's extremes sit
    # late in the window, and the centre would read early by up to half a window.
    target = 0.9 * final
    k = int(np.argmax(amplitudes >= target))
    if k == 0:
        return float(placed[0] - t_start)
    fraction = (target - amplitudes[k - 1]) / (amplitudes[k] - amplitudes[k - 1])
    return float(placed[k - 1] + fraction * (placed[k] - placed[k - 1]) - t_start)
