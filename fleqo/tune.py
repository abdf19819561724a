"""Tune voltage at the varactors (its setting, level and ripple) and the slope of the tuning curve."""

import os
import re

import numpy as np

from fleqo import swing
from fleqo.waves import MeasureError

TUNE_TOLERANCE = 10e-3

_VTUNE = re.compile(r"(?<![\w.])vtune\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.I)


def tune_setting(folder):
    """The tune voltage the run was set to, from the last .param in run.sp.

    ngspice takes the last .param, so that is the setting. signoff also passes
    it as SIGNOFF_VTUNE, which must agree.
    """
    path = folder / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.strip().lower().startswith(".param"):
            found += _VTUNE.findall(line)
    if not found:
        raise MeasureError(f"{path} sets no vtune")
    try:
        setting = float(found[-1])
    except ValueError:
        raise MeasureError(f"{path} sets vtune to {found[-1]}, which is not a number") from None

    told = os.environ.get("SIGNOFF_VTUNE")
    if told is not None:
        try:
            agrees = abs(float(told) - setting) <= 1e-9
        except ValueError:
            agrees = False
        if not agrees:
            raise MeasureError(f"SIGNOFF_VTUNE is {told} but run.sp sets vtune = {found[-1]}")
    return setting


def tune_figures(t, tune, setting, start, stop):
    """(mean, peak-to-peak ripple, whether the mean is within TUNE_TOLERANCE of the setting)."""
    level = swing.mean(t, tune, start, stop)
    ripple = swing.peak_to_peak(t, tune, start, stop)
    return level, ripple, abs(level - setting) <= TUNE_TOLERANCE


def slow_ripple(t, tune, freq, start, stop, points=200):
    """Peak-to-peak of the tune voltage averaged over each VCO period.

    The varactors put a ripple at twice the VCO frequency on the tune node. The
    average over one period removes it and leaves what the frequency follows.
    """
    period = 1 / freq
    if stop - start < 2 * period:
        raise MeasureError(f"a window of {(stop - start) * 1e9:.3g} ns holds under two VCO periods")
    times = np.arange(start, stop, period / points)
    averaged = np.convolve(np.interp(times, t, tune), np.ones(points) / points, mode="valid")
    return float(averaged.max() - averaged.min())


def _chords(frequencies):
    """Points sorted by vtune, and (midpoint volts, slope) of each chord between neighbours."""
    points = sorted((float(setting), value) for setting, value in frequencies.items())
    if len(points) < 2:
        raise MeasureError(f"{len(points)} tune points give no slope")
    for setting, value in points:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"vtune {setting:g} V has no frequency ({value})")
    chords = []
    for (low, f_low), (high, f_high) in zip(points, points[1:]):
        if high - low < 1e-3:
            raise MeasureError(f"tune points {low:g} and {high:g} V are too close for a slope")
        chords.append(((low + high) / 2, (f_high - f_low) / (high - low)))
    return points, chords


def crossing(frequencies, target):
    """Tune volts at which the curve, linear between the points, reaches target hertz.

    The curve must cross target exactly once, so a fold in the curve fails.
    """
    points, _ = _chords(frequencies)
    found = [low + (high - low) * (target - f_low) / (f_high - f_low)
             for (low, f_low), (high, f_high) in zip(points, points[1:])
             if min(f_low, f_high) <= target <= max(f_low, f_high) and f_low != f_high]
    found = sorted(set(found))
    if not found:
        lowest, highest = min(value for _, value in points), max(value for _, value in points)
        raise MeasureError(f"the curve spans {lowest / 1e9:.4g} to {highest / 1e9:.4g} GHz and never reaches {target / 1e9:.4g} GHz")
    if len(found) > 1:
        raise MeasureError(f"the curve reaches {target / 1e9:.4g} GHz at vtune {', '.join(f'{value:.3f}' for value in found)} V")
    return found[0]


def slope_at(frequencies, setting):
    """KVCO in Hz/V at a tune setting, of the curve given as {setting: frequency}.

    Each chord's slope is taken at its midpoint, and the slope at the setting
    lies on the straight line between the chord midpoints on either side of it
    (the end chord's slope beyond the outer midpoints).
    """
    _, chords = _chords(frequencies)
    return float(np.interp(setting, [middle for middle, _ in chords], [slope for _, slope in chords]))


def local_kvco(frequencies, target):
    """KVCO in Hz/V where the curve crosses target hertz, which it must do once and rising."""
    slope = slope_at(frequencies, crossing(frequencies, target))
    if not slope > 0:
        raise MeasureError(f"the frequency falls with vtune at {target / 1e9:.4g} GHz ({slope / 1e9:.3g} GHz/V)")
    return slope


def kvco_ratio(frequencies, low, high):
    """Largest over smallest local KVCO from low to high hertz, with (vtune, KVCO) of each.

    Both band edges must lie on the curve. Between them the local KVCO is
    linear in vtune from one chord midpoint to the next, so its extremes lie at
    the edges or at the midpoints.
    """
    if not low < high:
        raise MeasureError(f"the band {low / 1e9:g} to {high / 1e9:g} GHz is empty")
    edges = {crossing(frequencies, low): local_kvco(frequencies, low),
             crossing(frequencies, high): local_kvco(frequencies, high)}
    first, last = min(edges), max(edges)
    _, chords = _chords(frequencies)
    found = dict(edges)
    found.update({middle: slope for middle, slope in chords if first < middle < last})
    for setting, slope in found.items():
        if not slope > 0:
            raise MeasureError(f"the frequency falls with vtune near {setting:.3f} V, inside the band")
    smallest, largest = min(found, key=found.get), max(found, key=found.get)
    return found[largest] / found[smallest], (largest, found[largest]), (smallest, found[smallest])
