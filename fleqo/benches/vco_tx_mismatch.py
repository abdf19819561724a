"""Figures of the vco_tx_mismatch bench."""

import sys

from fleqo import stress, swing
from fleqo.benches import emit, emit_where, load, run_folder

# Must match the deck's foreach, load and tran lines
POINTS = ("0", "0.6", "1.2")
LOADS = {
    "67": "67 ohm",
    "150": "150 ohm",
    "plus40": "100 + j40 ohm",
    "minus40": "100 - j40 ohm",
}
STOP = 3.5e-9

WINDOW = 0.8e-9

# TX cascode, by its names in vco_buffer
CASCODE_CELL = "vco_buffer"
CASCODE = ("xtx_p", "xtx_n")

SAVED = ()
DEVICES = ((CASCODE_CELL, CASCODE),)


def main():
    folder = run_folder()
    cascode = stress.in_cell(stress.netlist(folder), CASCODE_CELL, CASCODE)

    settled, whole = {}, {}
    for load_name in LOADS:
        for point in POINTS:
            waves = load(f"vco_tx_mismatch_{load_name}_{point}.raw", STOP)
            pairs = [(device, device.nets["c"], device.nets["e"]) for device in cascode]
            key = (load_name, point)
            settled[key] = stress.settled_extreme(waves, pairs, STOP - WINDOW, STOP, True)
            whole[key] = stress.settled_extreme(waves, pairs, 0, STOP, True)

    for name, found in (("tx_vce_max_v", whole), ("tx_vce_settled_v", settled)):
        (load_name, point), _ = swing.worst_max({key: worst[0] for key, worst in found.items()})
        value, device, time = found[(load_name, point)]
        emit(name, value)
        emit_where(name, value, f"{device} into {LOADS[load_name]} at vtune {point} V", time)
    return 0


if __name__ == "__main__":
    sys.exit(main())
