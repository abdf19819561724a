"""Figures of the vco_pushing bench."""

import sys

from fleqo import counter, swing
from fleqo.benches import emit, load
from fleqo.waves import MeasureError

# Must match the deck's foreach and tran lines
POINTS = ("0.1", "0.2", "0.3", "0.4", "0.5", "0.6")
SCALES = ("0.98", "1.02")
STOP = 3.5e-9

WINDOW = 0.8e-9
MIN_CYCLES = 16
BAND = (23.8e9, 26.2e9)

SAVED = ("tx_p", "tx_n", "vcc")
DEVICES = ()


def frequency_and_supply(name):
    waves = load(name, STOP)
    t = waves.time
    start = STOP - WINDOW
    freq = counter.frequency(t, waves["tx_p"] - waves["tx_n"], start, STOP, MIN_CYCLES)
    if freq is None:
        raise MeasureError(f"{name}: no oscillation")
    return freq, swing.mean(t, waves["vcc"], start, STOP)


def pushing(low, high):
    """(GHz/V, mean frequency) from the runs at the low and the high supply."""
    (f_low, v_low), (f_high, v_high) = low, high
    if not v_high - v_low > 1e-3:
        raise MeasureError(f"the supplies {v_low:.4f} and {v_high:.4f} V are not apart")
    return (f_high - f_low) / (v_high - v_low) / 1e9, (f_low + f_high) / 2


def main():
    found = {}
    for point in POINTS:
        low, high = (frequency_and_supply(f"vco_pushing_{point}_{scale}.raw") for scale in SCALES)
        found[point] = pushing(low, high)
        print(f"vtune {point} V: {found[point][1] / 1e9:.4f} GHz, pushing {found[point][0]:+.3f} GHz/V")

    inside = {point: slope for point, (slope, freq) in found.items() if BAND[0] <= freq <= BAND[1]}
    if not inside:
        raise MeasureError(f"no tune point lies inside {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")
    point, _ = swing.worst_max({point: abs(slope) for point, slope in inside.items()})
    emit("push_max_ghz_per_v", abs(inside[point]))
    emit("push_ghz_per_v", inside[point])
    print(f"push_max_ghz_per_v and push_ghz_per_v at vtune {point} V, of {len(inside)} points inside the band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
