"""Figures of the vco_startup bench."""

import math
import sys

from fleqo import startup
from fleqo.benches import emit, load

# Must match the deck's tran line
STOP = 4e-9

WINDOW = 0.2e-9

SAVED = ("tx_p", "tx_n")
DEVICES = ()

# Half the amplitude of +2 dBm into 100 ohm differential
MIN_FINAL = 0.5 * math.sqrt(2 * 10 ** (2 / 10) * 1e-3 * 100)


def main():
    waves = load("vco_startup.raw", STOP)
    t = waves.time

    # from the start of the supply ramp
    settle = startup.t90(t, waves["tx_p"] - waves["tx_n"], 0.0, WINDOW, MIN_FINAL)
    emit("t90_ns", None if settle is None else settle * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
