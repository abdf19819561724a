"""Tune voltage at the varactors: its setting, level, ripple and slow ripple."""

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
