"""VCO frequency, drive and KVCO over vtune: the post script of the tuning_curve bench, and the curve under doc/."""

import argparse
import os
import sys
from pathlib import Path

from fleqo import plots, swing
from fleqo.benches import emit, load, run_folder
from fleqo.benches.vco_band import STOP, WINDOW, measure
from fleqo.tune import TUNE_TOLERANCE, tune_figures
from fleqo.waves import MeasureError

# Must match the deck's foreach line; its tran line must match vco_band's
POINTS = tuple(f"{round(0.05 * step, 2):g}" for step in range(25))

CSV = Path("doc/tuning_curve.csv")
PNG = Path("doc/tuning_curve.png")
COLUMNS = ("corner", "vtune_v", "f_ghz", "kvco_ghz_per_v", "tx_dbm", "tap_dbm", "varactor_tune_v", "result")


def slopes(frequencies):
    """KVCO at each point from its neighbours, one-sided at the ends; None beside a point without oscillation."""
    voltages = [float(point) for point in frequencies]
    values = list(frequencies.values())
    found = {}
    for index, point in enumerate(frequencies):
        low, high = max(index - 1, 0), min(index + 1, len(values) - 1)
        if values[low] is None or values[high] is None:
            found[point] = None
        else:
            found[point] = (values[high] - values[low]) / (voltages[high] - voltages[low])
    return found


def run():
    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")

    # each point over the last WINDOW of its run
    readings, tunes = {}, {}
    for point in POINTS:
        waves = load(f"tuning_{point}.raw", STOP)
        tunes[point] = tune_figures(waves.time, waves["xcore.tune"], float(point), STOP - WINDOW, STOP)
        readings[point] = measure(waves)

    kvco = slopes({point: None if reading is None else reading[0] for point, reading in readings.items()})
    rows = []
    for point in POINTS:
        level, _, on_setting = tunes[point]
        reading = readings[point]
        row = {"corner": corner, "vtune_v": point, "varactor_tune_v": f"{level:.4f}"}
        if reading is None:
            row["result"] = "no oscillation"
        else:
            row.update(f_ghz=f"{reading[0] / 1e9:.4f}", tx_dbm=f"{reading[1]:.3f}", tap_dbm=f"{reading[2]:.3f}",
                       result="oscillates" if on_setting else f"varactors more than {1e3 * TUNE_TOLERANCE:g} mV off vtune")
            if kvco[point] is not None:
                row["kvco_ghz_per_v"] = f"{kvco[point] / 1e9:.3f}"
        rows.append(row)
    notes = [f"VCO tuning curve at {corner}, one signoff run of the tuning_curve bench",
             f"netlist: {plots.netlist_note(folder / 'cells.spice', ['vco_core', 'vco_buffer'])}",
             f"date: {plots.run_date()}"]
    plots.write_csv(folder / "curve.csv", notes, COLUMNS, rows)

    # figures of the whole curve, comparable with vco_band's
    off = [point for point, (_, _, on_setting) in tunes.items() if not on_setting]
    silent = [point for point, reading in readings.items() if reading is None]
    if off:
        raise MeasureError(f"the varactors are more than {1e3 * TUNE_TOLERANCE:g} mV off vtune {', '.join(off)} V")
    if silent:
        print(f"no oscillation at vtune {', '.join(silent)} V", file=sys.stderr)
        return 0
    frequencies = {point: reading[0] for point, reading in readings.items()}
    emit("f_min_ghz", swing.worst_min(frequencies)[1] / 1e9)
    emit("f_max_ghz", swing.worst_max(frequencies)[1] / 1e9)
    point, slope = swing.worst_max(kvco)
    emit("kvco_max_ghz_per_v", slope / 1e9)
    print(f"kvco_max_ghz_per_v at vtune {point} V")
    point, power = swing.worst_min({point: reading[1] for point, reading in readings.items()})
    emit("p_min_dbm", power)
    print(f"p_min_dbm at vtune {point} V")
    return 0


def number(text):
    return float(text) if text else None


def collect(out, command, target, expected):
    """doc/tuning_curve.csv and .png from the corner folders of one signoff run."""
    found = sorted(Path(out).glob("spec/tuning_curve/*/curve.csv"))
    if not found:
        raise MeasureError(f"{out} holds no tuning_curve run")
    rows, sources, dates = [], set(), {}
    for path in found:
        table = plots.read_csv(path)
        rows += table
        sources.add(plots.note(path, "netlist"))
        dates[table[0]["corner"]] = plots.note(path, "date")
    if len(sources) != 1:
        raise MeasureError(f"the runs in {out} name {len(sources)} netlists, not one: {', '.join(sorted(sources))}")
    source = sources.pop()
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    if sorted(corners) != sorted(expected):
        raise MeasureError(f"{out} holds corners {', '.join(corners)}, not {', '.join(expected)}")
    corners = list(expected)
    rows.sort(key=lambda row: corners.index(row["corner"]))
    for corner in corners:
        count = sum(row["corner"] == corner for row in rows)
        if count != len(POINTS):
            raise MeasureError(f"{corner} holds {count} tune points, not {len(POINTS)}")

    date = ", ".join(f"{corner} run {dates[corner]}" for corner in corners)
    notes = [
        f"Generated by make {target}: {command}",
        f"{date}, commit {plots.commit()}, netlist: {source}",
        "Frequency and power over the last 0.8 ns of a 3.5 ns run at each point, the TX power into 100 ohm differential",
        "KVCO from the neighbouring points, one-sided at 0 and 1.2 V",
    ]
    plots.write_csv(CSV, notes, COLUMNS, rows)

    fig, axes = plots.figure(3)
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner]
        for axis, column in zip(axes[:, 0], ("f_ghz", "kvco_ghz_per_v", "tx_dbm")):
            points = [(float(row["vtune_v"]), number(row[column])) for row in mine if row[column]]
            axis.plot(*zip(*points), marker="o", markersize=2, label=corner)
    for axis, label in zip(axes[:, 0], ("Frequency (GHz)", "KVCO (GHz/V)", "TX power (dBm)")):
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0][0].axhspan(23.8, 26.2, color="0.92")
    axes[0][0].legend(fontsize=7)
    axes[-1][0].set_xlabel("vtune (V)")
    plots.save(fig, PNG, f"VCO tuning curve, {source}",
               f"Generated by make {target}: {command}. {date}.")
    print(f"wrote {CSV} and {PNG}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="OUT", help="signoff's out folder whose runs make the curve")
    parser.add_argument("--command", default="", help="the signoff command that made OUT, for the headers")
    parser.add_argument("--corners", default="", help="the corners that OUT must hold, with commas between them")
    parser.add_argument("--target", default="tuning-curve")
    args = parser.parse_args()
    try:
        return collect(args.collect, args.command, args.target, args.corners.split(",")) if args.collect else run()
    except MeasureError as error:
        print(f"tuning_curve: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
