"""Figures of the supply_sweep bench."""

import sys

import numpy as np

from fleqo import probes, stress
from fleqo.benches import emit, run_folder
from fleqo.waves import MeasureError, read_sweep

# Must match the deck's dc line: from 0 to vcc's absolute maximum in 25 mV steps
LOWEST = 0.0
HIGHEST = 2.625
STEP = 0.025

SAVED = ("vcc",)
DEVICES = probes.EVERY


def check_levels(vcc):
    """The sweep must start at LOWEST, reach HIGHEST and take no step over STEP."""
    slack = 1e-6
    if abs(vcc[0] - LOWEST) > slack or abs(vcc[-1] - HIGHEST) > slack:
        raise MeasureError(f"vcc runs from {vcc[0]:.4f} to {vcc[-1]:.4f} V, not from {LOWEST:g} to {HIGHEST:g} V")
    widest = float(np.max(np.diff(vcc)))
    if widest > STEP + slack:
        raise MeasureError(f"vcc takes a step of {1e3 * widest:.1f} mV, over {1e3 * STEP:g} mV")


def main():
    folder = run_folder()
    waves = read_sweep(folder / "supply_sweep.raw")
    check_levels(waves["vcc"])

    worst = stress.worst(folder, waves)
    for key in ("vce_max", "vvar_max", "vmos_max"):
        if worst[key] is None:
            raise MeasureError(f"no device for {key}")
        value, device, level = worst[key]
        emit(f"{key}_v", value)
        print(f"{key}_v at vcc {level:.3f} V on {device}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
