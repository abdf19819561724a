"""Figures of the vco_balance bench."""

import sys

from fleqo import counter, phase
from fleqo.benches import emit, load
from fleqo.waves import MeasureError

# Must match the deck's tran line
STOP = 3.5e-9

WINDOW = 0.8e-9
MIN_CYCLES = 16

SAVED = ("tx_p", "tx_n")
DEVICES = ()


def main():
    waves = load("vco_balance.raw", STOP)
    t = waves.time

    start = STOP - WINDOW
    freq = counter.frequency(t, waves["tx_p"] - waves["tx_n"], start, STOP, MIN_CYCLES)
    if freq is None:
        raise MeasureError("the TX output shows no regular cycles")
    emit("phase_err_deg", phase.antiphase_error_deg(t, waves["tx_p"], waves["tx_n"], freq, start, STOP))
    return 0


if __name__ == "__main__":
    sys.exit(main())
