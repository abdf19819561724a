"""Generated curve files under doc/: a CSV with its run named in the header, and a small PNG."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

from fleqo.waves import MeasureError


def run_date():
    """The output of date, which names the run in every generated file."""
    done = subprocess.run(["date"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise MeasureError("date gave no date")
    return done.stdout.strip()


def commit():
    """Short commit of the project, marked when the tree holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def netlist_note(netlist, cells):
    """How the netlist that signoff gave holds each cell, from its own comment lines."""
    lines = [line.lstrip("* ").strip() for line in Path(netlist).read_text().splitlines() if line.startswith("*")]
    notes = []
    for cell in cells:
        said = [line for line in lines if line.split(",")[0] == cell]
        if not said:
            raise MeasureError(f"{netlist} says nothing of {cell}")
        notes.append(said[0] if "," in said[0] else f"{cell}, schematic")
    return "; ".join(notes)


def write_csv(path, notes, columns, rows):
    """A CSV whose first lines are comments (# ...) naming what made it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        for note in notes:
            out.write(f"# {note}\n")
        writer = csv.DictWriter(out, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in columns})


def read_csv(path):
    """Rows of a CSV written by write_csv, comments left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path} holds no table")
    return list(csv.DictReader(lines))


def note(path, key):
    """The value of a '# key: value' line of a CSV written by write_csv."""
    found = [line.split(":", 1)[1].strip() for line in Path(path).read_text().splitlines() if line.startswith(f"# {key}:")]
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines of {key}, not one")
    return found[0]


def figure(rows=1):
    """A small figure for the docs, drawn without a display."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    height = 3.2 if rows == 1 else 1.8 * rows + 0.8
    return pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)


def save(fig, path, title, caption):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=6, color="0.35", wrap=True)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)


def gather(out, bench, expected):
    """(rows, netlist note, corners, dates) of a curve bench's corner folders in one signoff run."""
    found = sorted(Path(out).glob(f"spec/{bench}/*/curve.csv"))
    if not found:
        raise MeasureError(f"{out} holds no {bench} run")
    rows, sources, dates = [], set(), {}
    for path in found:
        table = read_csv(path)
        rows += table
        sources.add(note(path, "netlist"))
        dates[table[0]["corner"]] = note(path, "date")
    if len(sources) != 1:
        raise MeasureError(f"the runs in {out} name {len(sources)} netlists, not one: {', '.join(sorted(sources))}")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    if sorted(corners) != sorted(expected):
        raise MeasureError(f"{out} holds corners {', '.join(corners)}, not {', '.join(expected)}")
    corners = list(expected)
    rows.sort(key=lambda row: corners.index(row["corner"]))
    date = ", ".join(f"{corner} run {dates[corner]}" for corner in corners)
    return rows, sources.pop(), corners, date


def curve_main(description, name, target, collect, run):
    """Command line of a curve script: a run inside signoff, or --collect of its out folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--collect", metavar="OUT", help="signoff's out folder whose runs make the curve")
    parser.add_argument("--command", default="", help="the signoff command that made OUT, for the headers")
    parser.add_argument("--corners", default="", help="the corners that OUT must hold, with commas between them")
    parser.add_argument("--target", default=target)
    args = parser.parse_args()
    try:
        return collect(args.collect, args.command, args.target, args.corners.split(",")) if args.collect else run()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
