"""Figures of the vco_band bench."""

import sys

from fleqo import counter, stress, swing
from fleqo.benches import emit, emit_where, load, run_folder
from fleqo.tune import TUNE_TOLERANCE, tune_figures
from fleqo.waves import MeasureError

# Must match the deck's foreach and tran lines
POINTS = ("0", "0.3", "0.6", "0.9", "1.2")
STOP = 3.5e-9

WINDOW = 0.8e-9
MIN_CYCLES = 16
LOAD_OHM = 100
TAIL_POINT = "0.6"


def measure(waves):
    """(frequency, TX dBm, tap dBm) over the window, or None when it does not oscillate."""
    t = waves.time
    start = STOP - WINDOW
    tx = waves["tx_p"] - waves["tx_n"]
    tap = waves["tap_p"] - waves["tap_n"]
    freq = counter.frequency(t, tx, start, STOP, MIN_CYCLES)
    if freq is None:
        return None
    tx_dbm = swing.power_dbm(swing.fundamental_amplitude(t, tx, freq, start, STOP), LOAD_OHM)
    tap_dbm = swing.power_dbm(swing.fundamental_amplitude(t, tap, freq, start, STOP), LOAD_OHM)
    return freq, tx_dbm, tap_dbm


def main():
    folder = run_folder()
    runs = {}
    for point in POINTS:
        runs[point] = load(f"vco_band_{point}.raw", STOP)

    # tune voltage at the varactors, over the window
    tune = {point: tune_figures(waves.time, waves["xcore.tune"], float(point), STOP - WINDOW, STOP) for point, waves in runs.items()}
    point, offset = swing.worst_max({point: abs(level - float(point)) for point, (level, _, _) in tune.items()})
    emit("tune_offset_mv", 1e3 * offset)
    print(f"tune_offset_mv at vtune {point} V")
    point, ripple = swing.worst_max({point: ripple for point, (_, ripple, _) in tune.items()})
    emit("tune_ripple_mv", 1e3 * ripple)
    print(f"tune_ripple_mv at vtune {point} V")
    off = [point for point, (_, _, on_setting) in tune.items() if not on_setting]

    # band and power
    results = {point: measure(waves) for point, waves in runs.items()}
    silent = [point for point, result in results.items() if result is None]
    if silent:
        print(f"no oscillation at vtune {', '.join(silent)} V", file=sys.stderr)
    elif off:
        print(f"no band: the varactors are more than {1e3 * TUNE_TOLERANCE:g} mV off vtune {', '.join(off)} V", file=sys.stderr)
    else:
        frequencies = {point: result[0] for point, result in results.items()}
        emit("f_min_ghz", swing.worst_min(frequencies)[1] / 1e9)
        emit("f_max_ghz", swing.worst_max(frequencies)[1] / 1e9)
        slopes = {f"{low} to {high}": (frequencies[high] - frequencies[low]) / (float(high) - float(low))
                  for low, high in zip(POINTS, POINTS[1:])}
        span, slope = swing.worst_max(slopes)
        emit("kvco_ghz_per_v", slope / 1e9)
        print(f"kvco_ghz_per_v from vtune {span} V")
        for name, column in (("p_min_dbm", 1), ("p_tap_min_dbm", 2)):
            point, value = swing.worst_min({point: result[column] for point, result in results.items()})
            emit(name, value)
            print(f"{name} at vtune {point} V")

    # tail current per side, mean of the two sides at mid tune
    waves = runs[TAIL_POINT]
    t = waves.time
    sides = [swing.mean(t, waves[f"n.xcore.xrtail_{side}.nr1#flow(b_re1)"], STOP - WINDOW, STOP) for side in "pn"]
    emit("i_tail_ma", 1e3 * sum(sides) / 2)

    # stress from t = 0
    for key in ("vce_max", "vvar_max"):
        found = {}
        for point, waves in runs.items():
            worst = stress.worst(folder, waves)[key]
            if worst is None:
                raise MeasureError(f"no device for {key}")
            found[point] = worst
        point, _ = swing.worst_max({point: worst[0] for point, worst in found.items()})
        value, device, time = found[point]
        emit(f"{key}_v", value)
        emit_where(f"{key}_v", value, f"{device} at vtune {point} V", time)
    return 0


if __name__ == "__main__":
    sys.exit(main())
