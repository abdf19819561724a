"""Figures of the div_free bench: the divider's output with no input."""

import sys

from fleqo import counter, probes, swing
from fleqo.benches import emit, load, run_folder
from fleqo.waves import MeasureError

# Must match the deck's tran line
STOP = 5e-9

SETTLED = 2e-9
MIN_CYCLES = 8

SAVED = ("board_p", "board_n", "level_p", "level_n")
DEVICES = ()


def main():
    folder = run_folder()
    waves = load("div_free.raw", STOP)
    t = waves.time

    circuit = probes.Circuit(folder, "xdut", {"div4": probes.schematic("div4.sp")})
    circuit.kicks(1)

    sides = {side: waves[f"board_{side}"] - waves[f"level_{side}"] for side in "pn"}
    for side, v in sides.items():
        emit(f"swing_{side}_mv", 1e3 * swing.peak_to_peak(t, v, SETTLED, STOP))

    # A quiet divider is a result too, so only a regular output gets a frequency.
    freq = counter.frequency(t, sides["p"] - sides["n"], SETTLED, STOP, MIN_CYCLES)
    if freq is None:
        print("no regular output at the board", flush=True)
        return 0
    emit("f_free_ghz", freq / 1e9)
    for side, v in sides.items():
        emit(f"fundamental_{side}_mv", 1e3 * swing.fundamental_amplitude(t, v, freq, SETTLED, STOP))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"div_free: {error}", file=sys.stderr)
        sys.exit(1)
