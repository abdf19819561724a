"""Worst device voltages over a run, from the flattened netlist."""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fleqo.waves import MeasureError

TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}

# Kit devices that carry no stress figure here. Any other subcircuit without a
# definition is an error, so that a device we don't know is never skipped.
PASSIVE = {
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "ptap1": ("1", "2"),
    "ntap1": ("1", "2"),
}

# Ideal elements by their first letter, with the nets they may name. An extracted
# netlist adds its wire capacitors (and resistors) to the devices.
IDEAL = {
    "r": ("+", "-"),
    "c": ("+", "-"),
    "l": ("+", "-"),
    "v": ("+", "-"),
    "i": ("+", "-"),
    "b": ("+", "-"),
    "f": ("+", "-"),
    "h": ("+", "-"),
    "e": ("+", "-", "c+", "c-"),
    "g": ("+", "-", "c+", "c-"),
    "k": (),
}

GROUND = "0"

# The walk of control_path stops at the supply, whose noise is a term of its own
STOPS = {"vcc"}

# ngspice grounds every net named gnd, even a subcircuit port wired to some
# other net, so we do the same rather than follow the port.
GROUND_NAMES = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    """A kit device (model is its kit name) or an ideal element (model is "")."""

    name: str
    model: str
    nets: dict

    @property
    def own_name(self):
        return self.name.rsplit(".", 1)[-1]


@dataclass
class _Subckt:
    name: str
    ports: list
    body: list


@dataclass
class Netlist:
    """A run's circuit, flat: every element, each subcircuit instance with its outer nets, and each subcircuit's ports."""

    elements: list
    instances: dict
    ports: dict = field(default_factory=dict)

    def pins(self, instance):
        """{port: outer net} of one subcircuit instance."""
        if instance not in self.instances:
            raise MeasureError(f"the run holds no instance {instance}")
        model, nets = self.instances[instance]
        return dict(zip(self.ports[model], nets))


def _logical_lines(path, skip_title):
    """Lines of one file with comments dropped and '+' continuations joined."""
    lines = []
    raw = path.read_text(errors="replace").splitlines()
    if skip_title:
        raw = raw[1:]
    for line in raw:
        line = re.split(r";|\$ ", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _words(line):
    """Whitespace-separated words, with expressions and 'key = value' kept whole."""
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def _included(word, folder):
    path = Path(os.path.expandvars(word.strip("\"'")))
    return path if path.is_absolute() else folder / path


def _read(path, top, subckts, globals_, skip_title, kit_root, seen):
    """Fill subckts with every definition in path and its includes, and return the top-level cards."""
    if not path.is_file():
        raise MeasureError(f"netlist file {path} is missing")
    resolved = path.resolve()
    if resolved in seen:
        raise MeasureError(f"{path} includes itself")
    seen = seen | {resolved}

    stack = []
    in_control = False
    for line in _logical_lines(path, skip_title):
        # ngspice lowers the case of everything but file names
        words = _words(line)
        card = words[0].lower()
        if card not in (".include", ".inc"):
            words = [word.lower() for word in words]
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
        elif card in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{path}: .include without a file")
            other = _included(words[1], path.parent)
            if kit_root and other.resolve().is_relative_to(kit_root):
                continue
            _read(other, stack[-1].body if stack else top, subckts, globals_, False, kit_root, seen)
        elif card == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append(_Subckt(words[1], ports, []))
        elif card == ".ends":
            if not stack:
                raise MeasureError(f"{path}: .ends without .subckt")
            done = stack.pop()
            subckts.setdefault(done.name, done)
        elif card == ".global":
            globals_.update(words[1:])
        elif card == ".end":
            break
        elif card[0].isalpha():
            (stack[-1].body if stack else top).append(words)
        elif not card.startswith("."):
            raise MeasureError(f"{path}: can't read the line {line!r}")
    if stack:
        raise MeasureError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return top


def _ideal(name, words, net):
    """An ideal element, with the nets that its line names."""
    terminals = IDEAL[name.rsplit(".", 1)[-1][0]]
    nodes = words[1:1 + len(terminals)]
    # Controlled sources given by an expression or a polynomial name only their output nets
    if len(terminals) == 4 and (len(words) < 6 or any("=" in word or word.startswith("poly") for word in words[3:5])):
        terminals, nodes = terminals[:2], words[1:3]
    if len(nodes) != len(terminals) or any("=" in word or "(" in word for word in nodes):
        raise MeasureError(f"{name} names too few nets")
    return Device(name, "", dict(zip(terminals, map(net, nodes))))


def _flatten(cards, prefix, mapping, subckts, globals_, found, instances, depth=0):
    if depth > 50:
        raise MeasureError("subcircuits nest more than 50 deep, probably recursively")

    def net(word):
        if word in GROUND_NAMES:
            return GROUND
        if word in globals_:
            return word
        if word in mapping:
            return mapping[word]
        return prefix + word

    for words in cards:
        instance = words[0]
        if instance[0] != "x":
            if instance[0] not in IDEAL:
                raise MeasureError(f"{prefix}{instance} is an element that we don't read (only x and {' '.join(IDEAL)})")
            found.append(_ideal(prefix + instance, words, net))
            continue
        rest = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(rest) < 2:
            raise MeasureError(f"instance {prefix}{instance} names no nets or no subcircuit")
        model, nodes = rest[-1], [net(word) for word in rest[:-1]]
        name = prefix + instance

        if model in TERMINALS:
            terminals = TERMINALS[model]
            if len(nodes) != len(terminals):
                raise MeasureError(f"{name} ({model}) has {len(nodes)} nets, not {len(terminals)}")
            found.append(Device(name, model, dict(zip(terminals, nodes))))
        elif model in subckts:
            inner = subckts[model]
            if len(nodes) != len(inner.ports):
                raise MeasureError(f"{name} gives {len(nodes)} nets to {model}, which has {len(inner.ports)} ports")
            instances[name] = (model, nodes)
            _flatten(inner.body, name + ".", dict(zip(inner.ports, nodes)), subckts, globals_, found, instances, depth + 1)
        elif model in PASSIVE:
            terminals = PASSIVE[model]
            if len(nodes) != len(terminals):
                raise MeasureError(f"{name} ({model}) has {len(nodes)} nets, not {len(terminals)}")
            found.append(Device(name, model, dict(zip(terminals, nodes))))
        else:
            raise MeasureError(f"{name} uses {model}, which is neither defined nor a known kit device")


def _kit_root():
    kit = os.environ.get("PDK_ROOT")
    return Path(kit).resolve() if kit else None


def netlist(run_folder, deck="run.sp", cells=()):
    """The run's whole circuit from its deck and the files it includes, kit models aside.

    cells are files of subcircuits that the deck uses without including them, as
    signoff supplies them to a bench's deck.
    """
    subckts, globals_ = {}, set()
    for path in cells:
        _read(Path(path), [], subckts, globals_, False, _kit_root(), frozenset())
    top = _read(Path(run_folder) / deck, [], subckts, globals_, True, _kit_root(), frozenset())
    found, instances = [], {}
    _flatten(top, "", {}, subckts, globals_, found, instances)
    return Netlist(found, instances, {name: inner.ports for name, inner in subckts.items()})


def cell(path, name, prefix, nets):
    """The elements of subcircuit name, defined in path, as an instance named prefix on the outer nets given."""
    subckts, globals_ = {}, set()
    _read(Path(path), [], subckts, globals_, False, _kit_root(), frozenset())
    if name not in subckts:
        raise MeasureError(f"{path} defines no subcircuit {name}")
    inner = subckts[name]
    if len(nets) != len(inner.ports):
        raise MeasureError(f"{prefix} gives {len(nets)} nets to {name}, which has {len(inner.ports)} ports")
    found = []
    _flatten(inner.body, prefix + ".", dict(zip(inner.ports, nets)), subckts, globals_, found, {})
    return found


def devices(run_folder):
    """Every npn13G2 and sg13_lv MOS of the run, with its flat terminal nets."""
    return [element for element in netlist(run_folder).elements if element.model in TERMINALS]


def in_cell(run_netlist, cell_name, own_names):
    """The devices own_names (lower case) inside every instance of cell_name; each must be there."""
    prefixes = [name + "." for name, (model, _) in run_netlist.instances.items() if model == cell_name]
    if not prefixes:
        raise MeasureError(f"the run holds no instance of {cell_name}")
    by_name = {element.name: element for element in run_netlist.elements}
    found = []
    for prefix in prefixes:
        for own in own_names:
            if prefix + own not in by_name:
                raise MeasureError(f"{cell_name} holds no {own}")
            found.append(by_name[prefix + own])
    return found


def _voltage(waves, net, cache):
    if net not in cache:
        cache[net] = np.zeros_like(waves.scale) if net == GROUND else waves[net]
    return cache[net]


def _largest(waves, pairs, magnitude):
    """(value, device, scale) of the largest v(a) - v(b), or of its magnitude, over the pairs."""
    best = None
    cache = {}
    for device, a, b in pairs:
        difference = _voltage(waves, a, cache) - _voltage(waves, b, cache)
        if magnitude:
            difference = np.abs(difference)
        k = int(np.argmax(difference))
        if best is None or difference[k] > best[0]:
            best = (float(difference[k]), device.name, float(waves.scale[k]))
    return best


def settled_extreme(waves, pairs, start, stop, largest):
    """(value, device, time) of the largest or least v(a) - v(b) from start to stop, over (device, a, b)."""
    t = waves.time
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no time point from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    best = None
    cache = {}
    for device, a, b in pairs:
        difference = (_voltage(waves, a, cache) - _voltage(waves, b, cache))[inside]
        k = int(np.argmax(difference) if largest else np.argmin(difference))
        if best is None or (difference[k] > best[0] if largest else difference[k] < best[0]):
            best = (float(difference[k]), device.name, float(t[inside][k]))
    if best is None:
        raise MeasureError("no device to measure")
    return best


def worst(run_folder, waves):
    """{'vce_max', 'vmos_max', 'vvar_max'}: each (value, device, time or swept level), or None without such a device."""
    found = devices(run_folder)
    npn = [device for device in found if device.model == "npn13g2"]
    mos = [device for device in found if device.model != "npn13g2"]
    varactors = [device for device in mos if device.own_name.startswith("xvar")]

    def terminal_pairs(group):
        for device in group:
            for a, b in itertools.combinations(device.nets.values(), 2):
                yield device, a, b

    return {
        "vce_max": _largest(waves, ((device, device.nets["c"], device.nets["e"]) for device in npn), False),
        "vmos_max": _largest(waves, terminal_pairs(mos), True),
        "vvar_max": _largest(waves, terminal_pairs(varactors), True),
    }


RESISTIVE = {"rppd", "rsil", "rhigh"}

# Terminals that are tied in a diode-connected device, and those that it joins
DIODES = {
    "npn13g2": (("c", "b"), ("b", "e")),
    "sg13_lv_nmos": (("d", "g"), ("g", "s")),
    "sg13_lv_pmos": (("d", "g"), ("g", "s")),
}


def control_path(run_netlist, nets, inside):
    """Noise sources that the given nets reach through resistors and coils, within the instances named inside.

    The walk passes through kit resistors, ideal R and L and diode-connected
    transistors (an npn13G2 from base to emitter, a MOS from gate to source).
    It stops at ground, at the nets in STOPS or fed from them by an ideal source, and at elements outside the given instances. It
    returns the instances whose noise .noise must show: each resistor (an ideal
    one as the subcircuit that holds it, a coil's loss for example) and each
    transistor on a net that it reached.
    """
    chip = tuple(name + "." for name in inside)
    elements = [element for element in run_netlist.elements if element.name.startswith(chip)]

    # A bench's ammeter puts a block's supply pin on a net of its own, which is still the supply
    stops = set(STOPS)
    for element in run_netlist.elements:
        ends = set(element.nets.values())
        if element.model == "" and element.own_name[0] == "v" and ends & STOPS:
            stops |= ends - {GROUND}
    conducting = {}
    for element in elements:
        if element.model in RESISTIVE or (element.model == "" and element.own_name[0] in "rl"):
            conducting[element.name] = [value for key, value in element.nets.items() if key != "bn"]
        elif element.model in DIODES and len({element.nets[key] for key in DIODES[element.model][0]}) == 1:
            conducting[element.name] = [element.nets[key] for key in DIODES[element.model][1]]
    reached, frontier, passed = set(nets), list(nets), set()
    while frontier:
        net = frontier.pop()
        for name, terminals in conducting.items():
            if net in terminals and name not in passed:
                passed.add(name)
                for other in terminals:
                    if other not in reached and other != GROUND and other not in stops:
                        reached.add(other)
                        frontier.append(other)

    sources = set()
    for element in elements:
        if element.name in passed and element.model in RESISTIVE:
            sources.add(element.name)
        elif element.name in passed and element.model == "" and element.own_name[0] == "r":
            sources.add(element.name.rsplit(".", 1)[0])
        elif element.model in TERMINALS and reached & set(element.nets.values()):
            sources.add(element.name)
    return sorted(sources)
