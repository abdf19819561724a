"""Figures of the vco_band bench."""

import sys

from fleqo import counter, probes, stress, swing
from fleqo.benches import emit, emit_where, load, run_folder
from fleqo.tune import TUNE_TOLERANCE, kvco_ratio, local_kvco, tune_figures
from fleqo.waves import MeasureError

# Must match the deck's foreach and tran lines
POINTS = ("0", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.9", "1.2")
STOP = 3.5e-9

WINDOW = 0.8e-9
MIN_CYCLES = 16
LOAD_OHM = 100

BAND = (23.8e9, 26.2e9)
CENTER = 25e9

# Core pair, by its names in vco_core
CORE_CELL = "vco_core"
CORE_PAIR = ("xq_p", "xq_n")

# Supply current of each block, from the bench's ammeters, at the top of the tune range
# where the chain takes most
SUPPLIES = {"i_bias_ma": "i(vsupply_bias)", "i_vco_ma": "i(vsupply_vco)"}
SUPPLY_POINT = "1.2"

SAVED = ("tx_p", "tx_n", "tap_p", "tap_n", "i(vtap_p)", "i(vtap_n)", "xcore.tune", *SUPPLIES.values())
DEVICES = probes.EVERY


def tap_current(waves):
    """Differential current into the divider, from the bench's 0 V sources."""
    return (waves["i(vtap_p)"] - waves["i(vtap_n)"]) / 2


def measure(waves):
    """(frequency, TX dBm, tap available dBm) over the window, or None when it does not oscillate."""
    t = waves.time
    start = STOP - WINDOW
    tx = waves["tx_p"] - waves["tx_n"]
    freq = counter.frequency(t, tx, start, STOP, MIN_CYCLES)
    if freq is None:
        return None
    tx_dbm = swing.power_dbm(swing.fundamental_amplitude(t, tx, freq, start, STOP), LOAD_OHM)
    tap_avail_dbm = swing.available_power_dbm(t, waves["tap_p"] - waves["tap_n"], tap_current(waves), freq, start, STOP)
    return freq, tx_dbm, tap_avail_dbm


def tuning(frequencies):
    """Largest chord, KVCO at 25 GHz and the KVCO ratio across the band, each printed with its tune point."""
    slopes = {f"{low} to {high}": (frequencies[high] - frequencies[low]) / (float(high) - float(low))
              for low, high in zip(POINTS, POINTS[1:])}
    span, slope = swing.worst_max(slopes)
    emit("kvco_ghz_per_v", slope / 1e9)
    print(f"kvco_ghz_per_v from vtune {span} V")

    # A curve that misses 25 GHz or the band leaves both figures out, so their rows fail unmeasured.
    try:
        at_center = local_kvco(frequencies, CENTER)
        ratio, (high_at, high), (low_at, low) = kvco_ratio(frequencies, *BAND)
    except MeasureError as error:
        print(f"no kvco_25g_ghz_per_v or kvco_ratio: {error}", file=sys.stderr)
        return
    emit("kvco_25g_ghz_per_v", at_center / 1e9)
    emit("kvco_ratio", ratio)
    print(f"kvco_ratio is {high / 1e9:.3g} GHz/V at vtune {high_at:.3f} V over {low / 1e9:.3g} GHz/V at {low_at:.3f} V")


def core_pair(folder, runs):
    """Least Vce and largest Vbc of the core pair over each run's window, with device and tune point."""
    pair = stress.in_cell(stress.netlist(folder), CORE_CELL, CORE_PAIR)
    start = STOP - WINDOW
    vce = {point: stress.settled_extreme(waves, ((device, device.nets["c"], device.nets["e"]) for device in pair), start, STOP, False)
           for point, waves in runs.items()}
    vbc = {point: stress.settled_extreme(waves, ((device, device.nets["b"], device.nets["c"]) for device in pair), start, STOP, True)
           for point, waves in runs.items()}
    for name, found, pick in (("core_vce_min_v", vce, swing.worst_min), ("core_vbc_max_v", vbc, swing.worst_max)):
        point, _ = pick({point: worst[0] for point, worst in found.items()})
        value, device, time = found[point]
        emit(name, value)
        emit_where(name, value, f"{device} at vtune {point} V", time)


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

    # band, tuning and power
    results = {point: measure(waves) for point, waves in runs.items()}
    frequencies = None
    silent = [point for point, result in results.items() if result is None]
    if silent:
        print(f"no oscillation at vtune {', '.join(silent)} V", file=sys.stderr)
    elif off:
        print(f"no band: the varactors are more than {1e3 * TUNE_TOLERANCE:g} mV off vtune {', '.join(off)} V", file=sys.stderr)
    else:
        frequencies = {point: result[0] for point, result in results.items()}
        emit("f_min_ghz", swing.worst_min(frequencies)[1] / 1e9)
        emit("f_max_ghz", swing.worst_max(frequencies)[1] / 1e9)
        for name, column in (("p_min_dbm", 1), ("p_tap_avail_dbm", 2)):
            point, value = swing.worst_min({point: result[column] for point, result in results.items()})
            emit(name, value)
            print(f"{name} at vtune {point} V")

    # supply current of each block, for the datasheet's power by block
    waves = runs[SUPPLY_POINT]
    for name, current in SUPPLIES.items():
        emit(name, 1e3 * swing.mean(waves.time, waves[current], STOP - WINDOW, STOP))
    print(f"{', '.join(SUPPLIES)} at vtune {SUPPLY_POINT} V")

    # core pair against the model's valid range, settled
    core_pair(folder, runs)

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

    if frequencies is not None:
        tuning(frequencies)
    return 0


if __name__ == "__main__":
    sys.exit(main())
