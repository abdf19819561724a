"""Command bench vco_startup_seeds: start-up time from one seeded realisation of the start-up kick."""

import re
import sys
from pathlib import Path

import numpy as np

from fleqo import startup, stress
from fleqo.benches import command_environment, emit, ngspice, vco_startup
from fleqo.waves import MeasureError, read_raw

BENCHES = Path(__file__).resolve().parents[2] / "benches"
DECK = BENCHES / "vco_startup.sp"
LOADS = BENCHES / "vco_loads.sp"
LOADS_INCLUDE = ".include vco_loads.sp"
RAW = "vco_startup.raw"

# The kick of vco_loads.sp, trrandom type 2: a Gaussian value every step, held for the step
KICK = re.compile(r"^(Ikick\s+(\S+)\s+(\S+))\s+dc\s+0\s+trrandom\(\s*2\s+(\S+)\s+0\s+(\S+)\s+0\s*\)\s*$", re.I)
PAIRS_PER_LINE = 6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(word):
    """A SPICE number with an optional scale letter (2p, 8u, 1e-12)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a number that the bench reads")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def environment():
    """(run folder, header, netlist, kick seed) from signoff's environment."""
    folder, header, netlist, told = command_environment("SIGNOFF_KICK_SEED")
    try:
        seed = float(told)
    except ValueError:
        seed = None
    if seed is None or seed != int(seed) or seed < 1:
        raise MeasureError(f"SIGNOFF_KICK_SEED is {told!r}, not a seed of 1 or more")
    return folder, header, netlist, int(seed)


# the kick

def kick_of(lines):
    """(index of the kick's line, its head 'Ikick node node', step in s, rms in A) in the lines of vco_loads.sp."""
    found = [(index, KICK.match(line.strip())) for index, line in enumerate(lines) if line.strip().lower().startswith("ikick")]
    if len(found) != 1 or found[0][1] is None:
        raise MeasureError(f"{LOADS.name} must hold one kick 'Ikick a b dc 0 trrandom(2 STEP 0 RMS 0)', not {len(found)} such lines")
    index, match = found[0]
    step, rms = number(match[4]), number(match[5])
    if not (step > 0 and rms > 0):
        raise MeasureError(f"the kick's step {step:g} s and rms {rms:g} A must be positive")
    return index, match[1], step, rms


def kick_values(seed, count, rms):
    """count Gaussian values of the given rms from a seeded generator whose stream never changes."""
    return rms * np.random.RandomState(seed).standard_normal(count)


def kick_line(head, values, step):
    """A PWL current through one value a step.

    trrandom holds each value for its step instead. Between the two the density
    differs by sinc(f step)^2, 0.04 dB at 25 GHz for a 2 ps step, and the straight
    segments put one breakpoint a step where held values would put two.
    """
    words = [f"{k * step:.6g} {value:.6g}" for k, value in enumerate(values)]
    rows = [" ".join(words[start:start + PAIRS_PER_LINE]) for start in range(0, len(words), PAIRS_PER_LINE)]
    return [f"{head} pwl(", *[f"+ {row}" for row in rows], "+ )"]


# decks

def loads_lines(values_for):
    """vco_loads.sp with its include made absolute and its kick replaced by values_for(step, rms)."""
    lines = LOADS.read_text().splitlines()
    index, head, step, rms = kick_of(lines)
    kept = []
    for number_, line in enumerate(lines):
        word = line.strip()
        if number_ == index:
            kept += kick_line(head, values_for(step, rms), step)
        elif word.lower().startswith(".include"):
            path = word.split(None, 1)[1].strip("\"'")
            kept.append(f".include {(LOADS.parent / path).resolve()}")
        else:
            kept.append(line)
    return kept


def startup_deck(header, netlist, seed, raw):
    """benches/vco_startup.sp with the seeded kick, writing raw."""
    body, control, inside, includes, writes = [], [], False, 0, 0
    for line in DECK.read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word == f"write {RAW}":
            control.append(f"write {raw}")
            writes += 1
        elif inside:
            control.append(line)
        elif line.strip() == LOADS_INCLUDE:
            body += loads_lines(lambda step, rms: kick_values(seed, int(round(vco_startup.STOP / step)) + 1, rms))
            includes += 1
        elif word.startswith((".include", ".lib")):
            raise MeasureError(f"{DECK.name} holds '{line.strip()}', which the bench does not carry over")
        elif word != ".end":
            body.append(line)
    if includes != 1 or writes != 1:
        raise MeasureError(f"{DECK.name} must include vco_loads.sp once and write {RAW} once")
    return "\n".join([f"VCO start-up from kick seed {seed}", f".include {header}", f".include {netlist}",
                      *body, ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def check_kick(folder, name):
    """The seeded kick must reach a device of vco_core."""
    circuit = stress.netlist(folder, name)
    kicks = [element for element in circuit.elements if not element.model and element.name.startswith("ikick")]
    if len(kicks) != 1:
        raise MeasureError(f"{name} holds {len(kicks)} kicks, not one")
    net = next(net for net in kicks[0].nets.values() if net != stress.GROUND)
    if not any(net in element.nets.values() for element in circuit.elements if element.model in stress.TERMINALS):
        raise MeasureError(f"the kick on {net} reaches no device")


def main():
    folder, header, netlist, seed = environment()
    name, raw = f"startup_seed_{seed}.sp", f"startup_seed_{seed}.raw"
    ngspice(folder, name, startup_deck(header, netlist, seed, raw))
    check_kick(folder, name)
    waves = read_raw(folder / raw)
    if waves.time[-1] < vco_startup.STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {waves.time[-1] * 1e9:.3f} ns of {vco_startup.STOP * 1e9:g} ns, cut short by the step cap")

    # from the start of the supply ramp, as vco_startup reads it
    settle = startup.t90(waves.time, waves["tx_p"] - waves["tx_n"], 0.0, vco_startup.WINDOW, vco_startup.MIN_FINAL)
    if settle is None:
        print(f"kick seed {seed}: the amplitude has not settled by {vco_startup.STOP * 1e9:g} ns", flush=True)
    emit("t90_ns", None if settle is None else settle * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"vco_startup_seeds: {error}", file=sys.stderr)
        sys.exit(1)
