"""Input sensitivity of the divider, found by bisection on the input level.

Each step runs the div_sens circuit at one level and asks whether div4 divides by
four and is locked to its input. The drawn divider runs free close to the band, so
a ratio near 4 alone is not enough: the output's phase against the input's
quarter rate must also show no drift over the window.
"""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from fleqo import counter, stress
from fleqo.waves import MeasureError, read_raw

BENCH = Path(__file__).resolve().parent.parent / "benches" / "div_sens.sp"
CELL_INCLUDE = ".include ../circuits/div4.sp"
PORTS = ("in_p", "in_n", "out_p", "out_n", "vcc", "0")
KICK_NET = "half_p"

SETTLED = 1e-9
WINDOW_CYCLES = 12
MIN_CYCLES = 8
RATIO = 4

# The input is read at the ideal source, whose swing at -64 dBm is 0.56 mV
INPUT_MIN_SWING = 1e-9

# The sens row's window
RATIO_TOLERANCE = 0.01

# Drift of the output's phase against the input's quarter rate over the window, in
# degrees of the output, from a straight line fitted to every edge. An unlocked
# output at ratio r drifts 90 |4 - r| degrees a cycle, so 12 cycles catch any
# |4 - r| above 0.002 (3.9903 drifts 9.6 degrees). Locked runs drift up to 1.4
# degrees. Close to the free-running frequency the phase settles slowly at low
# levels (slow_hot, 20 GHz, -48 dBm locks only after about 3 ns), so there the
# threshold read is the level that locks within the settling time.
DRIFT_TOLERANCE_DEG = 2.0

# Peak-to-peak phase about that line. The kick's noise moves a weakly locked
# output by up to 4.3 degrees (slow_hot, 35 GHz, -6 dBm), so this bound only
# rejects outputs that jump about.
JITTER_LIMIT_DEG = 10.0

# div_sens caps 3 ns at 20000 steps
STEPS_PER_SECOND = 20000 / 3e-9

# ngspice reports some failures only in its log, with exit 0
FAILED = re.compile(r"^\s*error|timestep too small", re.I | re.M)

LOW_DBM = -64.0
HIGH_DBM = 0.0
STEPS = 6

# Searches near a known threshold: 4 halvings of a 24 dB bracket give 1.5 dB in about
# five runs, against seven for the full range.
BRACKET_DB = 12.0
BRACKET_STEPS = 4


def stop_time(fin_hz):
    """Settling time plus WINDOW_CYCLES whole output cycles and one to spare."""
    if not fin_hz > 0:
        raise MeasureError(f"no stop time for an input at {fin_hz} Hz")
    return SETTLED + (WINDOW_CYCLES + 1) * RATIO / fin_hz


def step_cap(stop):
    return math.ceil(STEPS_PER_SECOND * stop)


def phase_track(t, v_in, v_out, start, stop):
    """(drift, jitter) of the output's phase against the input's quarter rate, in degrees of the output.

    Each output edge is placed on the input's own edges (input cycles counted
    from the first), less RATIO input cycles an output cycle. Drift is the rise
    of a straight line fitted to those places across the window, and jitter the
    peak-to-peak about it. None when an output cycle is not RATIO input cycles
    long to within half a cycle.
    """
    inputs = counter.rising_crossings(t, v_in, start, stop, INPUT_MIN_SWING)
    outputs = counter.rising_crossings(t, v_out, start, stop)
    if len(inputs) < 2:
        raise MeasureError("the input shows no cycles to place the output on")
    outputs = outputs[(outputs >= inputs[0]) & (outputs <= inputs[-1])]
    if len(outputs) < 3:
        return None

    places = np.interp(outputs, inputs, np.arange(len(inputs)))
    if np.any(np.abs(np.diff(places) - RATIO) > 0.5):
        return None
    cycles = np.arange(len(places))
    phase = (places - RATIO * cycles) * 360 / RATIO
    line = np.polyfit(cycles, phase, 1)
    drift = abs(line[0]) * cycles[-1]
    jitter = np.ptp(phase - np.polyval(line, cycles))
    return float(drift), float(jitter)


def reading(t, v_in, v_out, start, stop):
    """(ratio, drift, jitter, whether it divides and locks) over the window, drift and jitter in degrees."""
    f_in = counter.frequency(t, v_in, start, stop, RATIO * MIN_CYCLES, INPUT_MIN_SWING)
    if f_in is None:
        raise MeasureError("the input shows no regular cycles")
    f_out = counter.frequency(t, v_out, start, stop, MIN_CYCLES)
    ratio = counter.ratio(f_in, f_out)
    if ratio is None:
        return None, None, None, False
    track = phase_track(t, v_in, v_out, start, stop)
    if track is None:
        return ratio, None, None, False
    drift, jitter = track
    locked = abs(ratio - RATIO) <= RATIO_TOLERANCE and drift <= DRIFT_TOLERANCE_DEG and jitter <= JITTER_LIMIT_DEG
    return ratio, drift, jitter, locked


def check_steps(steps):
    if int(steps) != steps or steps < 1:
        raise MeasureError(f"steps must be a whole number of at least 1, not {steps}")


def bisect(divides, passing, failing, steps):
    """(passing, failing) levels after steps halvings between a passing and a failing level."""
    for _ in range(int(steps)):
        middle = (passing + failing) / 2
        if divides(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def search(divides, low_dbm, high_dbm, steps):
    """Lowest level in dBm at which divides(level) holds, to (high - low) / 2**steps, or None.

    The top level is tried first, and a divider that fails there gives None. The
    bisection then takes steps more runs. Where it never failed, the bottom level
    is tried too, and a pass there returns low_dbm itself, which means the
    threshold lies at or below it. The divider is taken to divide at every level
    above one at which it divides.
    """
    if not high_dbm > low_dbm:
        raise MeasureError(f"the top level {high_dbm} dBm is not above the bottom {low_dbm} dBm")
    check_steps(steps)

    if not divides(high_dbm):
        return None
    passing, failing = bisect(divides, high_dbm, low_dbm, steps)

    if failing == low_dbm and divides(low_dbm):
        return low_dbm
    return passing


def bracketed_search(divides, centre_dbm, half_db=BRACKET_DB, steps=BRACKET_STEPS, low_dbm=LOW_DBM, high_dbm=HIGH_DBM):
    """Lowest level in dBm at which divides(level) holds, searched from centre_dbm +- half_db, or None.

    The bracket's top is tried first. Where the divider fails there, the bracket
    moves up by its own width until it reaches high_dbm, and a fail at high_dbm
    gives None. Where the bisection never fails, the bracket's bottom is tried,
    and a pass there moves the bracket down the same way, to low_dbm at most.
    Each level runs once.
    """
    if not low_dbm <= centre_dbm <= high_dbm:
        raise MeasureError(f"the bracket's centre {centre_dbm} dBm lies outside {low_dbm} to {high_dbm} dBm")
    if not half_db > 0:
        raise MeasureError(f"the bracket's half width must be positive, not {half_db} dB")
    check_steps(steps)

    known = {}

    def tried(level):
        if level not in known:
            known[level] = divides(level)
        return known[level]

    width = 2 * half_db
    low, high = max(centre_dbm - half_db, low_dbm), min(centre_dbm + half_db, high_dbm)

    # top of the bracket, moved up while it fails
    while not tried(high):
        if high >= high_dbm:
            return None
        low, high = high, min(high + width, high_dbm)

    while True:
        passing, failing = bisect(tried, high, low, steps)
        if failing != low or not tried(low):
            return passing
        if low <= low_dbm:
            return low_dbm
        low, high = max(low - width, low_dbm), low


def circuit_lines():
    """The circuit of div_sens, without its title, control block, saved vectors and its own div4."""
    lines = BENCH.read_text().splitlines()[1:]
    kept, inside, dropped = [], False, 0
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside or word == ".end" or word.startswith(".save"):
            continue
        elif line.strip() == CELL_INCLUDE:
            dropped += 1
        elif word.startswith((".include", ".lib")):
            raise MeasureError(f"{BENCH} includes another file ({line.strip()}), which the search does not carry over")
        else:
            kept.append(line)
    if dropped != 1:
        raise MeasureError(f"{BENCH} holds '{CELL_INCLUDE}' {dropped} times, not once")
    if not any(line.lower().split()[:1] == ["xdut"] for line in kept if line.strip()):
        raise MeasureError(f"{BENCH} holds no Xdut")
    return kept


def check_kick(netlist):
    """The kick's net must reach a device of div4 as the netlist gives it."""
    elements = stress.cell(netlist, "div4", "xdut", list(PORTS))
    net = f"xdut.{KICK_NET}"
    if not any(net in element.nets.values() for element in elements):
        raise MeasureError(f"the kick's net {KICK_NET} reaches no device of div4 in {netlist}")


def deck(fin_hz, level_dbm, header, netlist, raw):
    fin_hz, level_dbm = float(fin_hz), float(level_dbm)
    stop = stop_time(fin_hz)
    lines = [
        f"div4 sensitivity search at {fin_hz / 1e9:g} GHz, {level_dbm:+.4f} dBm",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        *circuit_lines(),
        f".param fin={fin_hz!r} pin_dbm={level_dbm!r}",
        "",
        # a save in .control would not outlive the reset below, and every node would be written
        ".save source_p source_n out_p out_n",
        ".control",
        "set num_threads=1",
        "alter Rboard_p 1e12",
        "alter Rboard_n 1e12",
        "op",
        # both loads return to the pins' common level, as in the div_sens deck
        "let pin_level = (v(out_p) + v(out_n)) / 2",
        "alterparam level_p = $&pin_level",
        "alterparam level_n = $&pin_level",
        "reset",
        f"stop after {step_cap(stop)}",
        f"tran 0.5p {stop!r} 0 1p",
        f"write {raw}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_name(fin_hz, level_dbm):
    return f"sens_{fin_hz / 1e9:g}ghz_{level_dbm:+.4f}dbm".replace("+", "p").replace("-", "m")


def divides_at(fin_hz, level_dbm, folder, header, netlist, log=sys.stderr):
    """Run div4 at one input level in folder and say whether it divides by four and locks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"no file {path}")

    name = run_name(fin_hz, level_dbm)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(fin_hz, level_dbm, header, netlist, raw.name))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log_text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with exit {done.returncode} in {folder / name}.sp")
    failed = FAILED.search(log_text)
    if failed:
        raise MeasureError(f"ngspice reported '{failed[0].strip()}' in {folder / name}.log")

    stop = stop_time(fin_hz)
    waves = read_raw(raw)
    if waves.time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{raw} ends at {waves.time[-1] * 1e9:.3f} ns of {stop * 1e9:g} ns, cut short by the step cap")

    t = waves.time
    ratio, drift, jitter, locked = reading(t, waves["source_p"] - waves["source_n"], waves["out_p"] - waves["out_n"], SETTLED, stop)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if ratio is None:
        shown = "no regular output"
    elif drift is None:
        shown = f"ratio {ratio:.5f}, irregular cycles"
    else:
        shown = f"ratio {ratio:.5f}, phase drift {drift:.2f} deg, jitter {jitter:.2f} deg"
    verdict = "divides and locks" if locked else "fails"
    if log is not None:
        print(f"{fin_hz / 1e9:g} GHz, {level_dbm:+.3f} dBm: {shown}, {verdict} ({cpu:.0f} s)", file=log, flush=True)
    return locked


def threshold_dbm(fin_hz, folder, header, netlist, low_dbm=LOW_DBM, high_dbm=HIGH_DBM, steps=STEPS):
    """Lowest input level in dBm at which div4 divides by four and locks at fin_hz, or None.

    Each run writes its deck, log and raw file in folder. The result is as search() gives it.
    """
    check_kick(netlist)
    return search(lambda level: divides_at(fin_hz, level, folder, header, netlist), low_dbm, high_dbm, steps)


def threshold_near_dbm(fin_hz, centre_dbm, folder, header, netlist, half_db=BRACKET_DB, steps=BRACKET_STEPS):
    """As threshold_dbm, searched from a bracket around centre_dbm (bracketed_search)."""
    check_kick(netlist)
    return bracketed_search(lambda level: divides_at(fin_hz, level, folder, header, netlist), centre_dbm, half_db, steps)
