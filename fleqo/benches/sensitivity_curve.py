"""div4 input sensitivity from 10 to 50 GHz, a command bench, and the curve under doc/ from its runs."""

import os
import resource
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fleqo import plots, sensitivity
from fleqo.benches import emit, run_folder
from fleqo.waves import MeasureError

FREQUENCIES_GHZ = (10, 15, 20, 23.8, 25, 26.2, 30, 35, 40, 45, 50)
BAND_GHZ = (23.8, 26.2)
MAX_JOBS = 3

CONFIG = Path("signoff/fleqo.toml")
CSV = Path("doc/sensitivity_curve.csv")
PNG = Path("doc/sensitivity_curve.png")
COLUMNS = ("corner", "fin_ghz", "threshold_dbm", "result", "runs", "cpu_s")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def result(threshold):
    if threshold is None:
        return f"no division up to {sensitivity.HIGH_DBM:g} dBm"
    if threshold == sensitivity.LOW_DBM:
        return f"divides down to {sensitivity.LOW_DBM:g} dBm, the bottom of the search"
    return "divides and locks"


def band_threshold(thresholds):
    """Highest threshold over the band, the least level that divides across it, or None where one fails."""
    band = [threshold for fin, threshold in thresholds.items() if BAND_GHZ[0] <= fin <= BAND_GHZ[1]]
    if not band or None in band:
        return None
    return max(band)


def layout():
    """div4's layout as the project's configuration names it."""
    with CONFIG.open("rb") as text:
        cells = tomllib.load(text).get("cell", [])
    found = [cell.get("layout") for cell in cells if cell.get("name") == "div4" and cell.get("layout")]
    if len(found) != 1:
        raise MeasureError(f"{CONFIG} gives div4 {len(found)} layouts, not one")
    return found[0]


def thresholds(rows, corner):
    return {float(row["fin_ghz"]): number(row["threshold_dbm"]) for row in rows if row["corner"] == corner}


def number(text):
    return float(text) if text else None


def describe(threshold):
    return "none, a frequency in the band fails" if threshold is None else f"{threshold:g} dBm"


def one_frequency(fin_ghz, folder, header, netlist):
    """(threshold, runs, CPU seconds) of the search at one frequency, in its own folder."""
    folder = Path(folder) / f"{fin_ghz:g}ghz"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    threshold = sensitivity.threshold_dbm(fin_ghz * 1e9, folder, header, netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = len(list(folder.glob("sens_*.sp")))
    return threshold, runs, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def frequencies():
    """The curve's frequencies, or those of --at fin=... (Hz) in SIGNOFF_FIN."""
    given = os.environ.get("SIGNOFF_FIN")
    if not given:
        return FREQUENCIES_GHZ
    try:
        return tuple(float(value) / 1e9 for value in given.split(","))
    except ValueError:
        raise MeasureError(f"SIGNOFF_FIN is {given}, not frequencies in Hz") from None


def run():
    started = plots.run_date()
    folder = run_folder()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    jobs = min(MAX_JOBS, int(os.environ.get("FLEQO_JOBS", "1")))
    source = plots.netlist_note(netlist, ["div4"])
    print(f"{corner}, {source}, {jobs} jobs", flush=True)

    # one worker and one folder a frequency
    points = frequencies()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {fin: pool.submit(one_frequency, fin, folder, header, netlist) for fin in points}
        found = {fin: future.result() for fin, future in futures.items()}

    rows = []
    for fin, (threshold, runs, cpu) in found.items():
        rows.append({"corner": corner, "fin_ghz": f"{fin:g}", "threshold_dbm": "" if threshold is None else f"{threshold:g}",
                     "result": result(threshold), "runs": runs, "cpu_s": f"{cpu:.0f}"})
        emit(f"threshold_{fin:g}ghz_dbm".replace(".", "p"), threshold)
    notes = [f"div4 input sensitivity at {corner}, one signoff run of the sensitivity_curve bench", f"netlist: {source}",
             f"date: {started}"]
    plots.write_csv(folder / "curve.csv", notes, COLUMNS, rows)

    emit("runs", sum(runs for _, runs, _ in found.values()))
    emit("cpu_s", sum(cpu for _, _, cpu in found.values()))
    emit("band_threshold_dbm", band_threshold({fin: threshold for fin, (threshold, _, _) in found.items()}))
    return 0


def collect(out, command, target, expected):
    """doc/sensitivity_curve.csv and .png from the corner folders of one signoff run."""
    rows, source, corners, date = plots.gather(out, "sensitivity_curve", expected)
    if "extracted" in source:
        source += f" from {layout()}"
    runs = {corner: sum(int(row["runs"]) for row in rows if row["corner"] == corner) for corner in corners}
    cpu = {corner: sum(float(row["cpu_s"]) for row in rows if row["corner"] == corner) for corner in corners}
    step = (sensitivity.HIGH_DBM - sensitivity.LOW_DBM) / 2 ** sensitivity.STEPS
    notes = [
        f"Generated by make {target}: {command}",
        f"{date}, commit {plots.commit()}, netlist: {source}",
        f"Bisection from {sensitivity.LOW_DBM:g} to {sensitivity.HIGH_DBM:g} dBm in {sensitivity.STEPS} steps "
        f"({step:g} dB) after a run at the top level, 100 ohm differential sine source",
        f"A level counts when the output divides by {sensitivity.RATIO} to within {sensitivity.RATIO_TOLERANCE:g} and, over "
        f"{sensitivity.WINDOW_CYCLES} output cycles after {sensitivity.SETTLED * 1e9:g} ns, its phase against the input's quarter rate "
        f"drifts at most {sensitivity.DRIFT_TOLERANCE_DEG:g} degrees and jitters at most {sensitivity.JITTER_LIMIT_DEG:g} degrees",
        "ngspice runs: " + ", ".join(f"{corner} {runs[corner]} in {cpu[corner]:.0f} CPU seconds" for corner in corners),
        "Lowest level that divides across the band: "
        + ", ".join(f"{corner} {describe(band_threshold(thresholds(rows, corner)))}" for corner in corners),
    ]
    plots.write_csv(CSV, notes, COLUMNS, rows)

    fig, axes = plots.figure()
    axis = axes[0][0]
    axis.axvspan(*BAND_GHZ, color="0.92", label="band")
    for corner, marker in zip(corners, "x+^v"):
        mine = [row for row in rows if row["corner"] == corner]
        divided = [(float(row["fin_ghz"]), float(row["threshold_dbm"])) for row in mine if row["threshold_dbm"]]
        failed = [float(row["fin_ghz"]) for row in mine if not row["threshold_dbm"]]
        line, = axis.plot(*zip(*divided), marker="o", markersize=3, label=corner) if divided else axis.plot([], [], label=corner)
        if failed:
            axis.plot(failed, [sensitivity.HIGH_DBM] * len(failed), marker, color=line.get_color(),
                      label=f"{corner}: no division up to {sensitivity.HIGH_DBM:g} dBm")
    axis.set_xlabel("Input frequency (GHz)")
    axis.set_ylabel("Lowest input (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    plots.save(fig, PNG, f"div4 input sensitivity ({source})",
               f"Generated by make {target}: {command}. {date}.")
    print(f"wrote {CSV} and {PNG}")
    return 0


def main():
    return plots.curve_main(__doc__, "sensitivity_curve", "sensitivity-curve", collect, run)


if __name__ == "__main__":
    sys.exit(main())
