"""Figures of the vco_late_bias bench."""

import sys

import numpy as np

from fleqo import probes, stress, swing
from fleqo.benches import emit, emit_where, load, run_folder
from fleqo.waves import MeasureError, window

# Must match the deck's tran line
STOP = 12e-9

BIAS = ("vbias_var", "vbias_core", "vbias_cb")
CORE_CELL = "vco_core"
FINAL = 0.5e-9
SETTLED = 2e-9
LATE = 1e-9
ARRIVED = 0.9
STEADY = 0.05

SAVED = BIAS
DEVICES = probes.EVERY


def rise_time(t, v):
    """First time v reaches ARRIVED of its level over the last FINAL.

    The level must be reached SETTLED before the end and hold within STEADY
    from then on, or the run ends before the bias arrives.
    """
    final = swing.mean(t, v, STOP - FINAL, STOP)
    if not final > 0:
        raise MeasureError(f"the net ends at {final:.3f} V")
    _, tail = window(t, v, STOP - SETTLED, STOP)
    reached = float(t[np.flatnonzero(v >= ARRIVED * final)[0]])
    if reached > STOP - SETTLED or np.max(np.abs(tail - final)) > STEADY * final:
        raise MeasureError(f"still rising over the last {SETTLED * 1e9:g} ns, so the run ends before the bias arrives")
    return reached


def main():
    folder = run_folder()
    waves = load("vco_late_bias.raw", STOP)
    t = waves.time

    # the bias must really come late, and arrive within the run
    for net in BIAS:
        try:
            rise = rise_time(t, waves[net])
        except MeasureError as error:
            raise MeasureError(f"{net}: {error}") from None
        emit(f"{net}_rise_ns", rise * 1e9)
        if rise < LATE:
            raise MeasureError(f"{net} reaches {100 * ARRIVED:g}% at {rise * 1e9:.3g} ns, not late")

    # stress from t = 0, over every npn13G2 and over the core alone
    worst = stress.worst(folder, waves)["vce_max"]
    if worst is None:
        raise MeasureError("no npn13G2 in the run")
    value, device, time = worst
    emit("vce_max_v", value)
    emit_where("vce_max_v", value, device, time)
    circuit = stress.netlist(folder)
    core = [name + "." for name, (model, _) in circuit.instances.items() if model == CORE_CELL]
    pairs = [(device, device.nets["c"], device.nets["e"]) for device in circuit.elements
             if device.model == "npn13g2" and device.name.startswith(tuple(core))]
    value, device, time = stress.settled_extreme(waves, pairs, 0, STOP, True)
    emit("core_vce_max_v", value)
    emit_where("core_vce_max_v", value, device, time)
    return 0


if __name__ == "__main__":
    sys.exit(main())
