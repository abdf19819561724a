"""Figures of the vco_tune_max bench."""

import sys

from fleqo import probes
from fleqo.benches import emit, emit_stress, load, run_folder
from fleqo.tune import TUNE_TOLERANCE, tune_figures
from fleqo.waves import MeasureError

# Must match the deck's .param and tran lines
SETTING = 1.31
STOP = 3.5e-9

WINDOW = 0.8e-9

SAVED = ("xcore.tune",)
DEVICES = probes.EVERY


def main():
    folder = run_folder()
    waves = load("vco_tune_max.raw", STOP)

    # the varactors must see the pin's level, or the bench shows nothing
    level, _, on_setting = tune_figures(waves.time, waves["xcore.tune"], SETTING, STOP - WINDOW, STOP)
    emit("vtune_v", level)
    if not on_setting:
        raise MeasureError(f"the varactors sit at {level:.4f} V, over {1e3 * TUNE_TOLERANCE:g} mV from {SETTING} V")

    # stress from t = 0
    emit_stress(folder, waves, ("vvar_max", "vmos_max", "vce_max"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
