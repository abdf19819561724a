"""Shared helpers for the testbench post scripts."""

import math
import os
import re
import subprocess
from pathlib import Path

from fleqo import stress
from fleqo.waves import MeasureError, read_raw


def run_folder():
    """The run folder that signoff gives in SIGNOFF_DIR."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def command_environment(*extra):
    """(run folder, header, netlist, each extra variable's text) that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            *(os.environ[name] for name in extra))


def load(name, stop):
    """A raw file of this run, which must reach the deck's stop time."""
    waves = read_raw(run_folder() / name)
    end = waves.time[-1]
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"{name} ends at {end * 1e9:.3f} ns of {stop * 1e9:g} ns, cut short by the step cap")
    return waves


def _check_name(name):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise MeasureError(f"figure name {name!r} is not lower-case letters, digits and underscores")


def emit(name, value):
    """Print 'name = value' for signoff, or nothing when value is None."""
    _check_name(name)
    if value is None:
        return
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def emit_where(name, value, device, time):
    """Print where a worst case happened, in a line signoff does not read as a figure."""
    _check_name(name)
    if value is None:
        return
    print(f"{name} at {time * 1e9:.4g} ns on {device}", flush=True)


def emit_stress(folder, waves, keys):
    """Print each of stress.worst's figures named in keys, with where it happened; a missing one fails."""
    worst = stress.worst(folder, waves)
    for key in keys:
        if worst[key] is None:
            raise MeasureError(f"no device for {key}")
        value, device, time = worst[key]
        emit(f"{key}_v", value)
        emit_where(f"{key}_v", value, device, time)


def ngspice(folder, name, text):
    """Write one deck into folder and run it; a non-zero exit or an error line fails the bench."""
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise MeasureError(f"ngspice failed on {folder / name} (see its .log)")
