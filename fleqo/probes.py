"""Kicks and probes of a bench, found on the nets and devices of the circuit it ran."""

import fnmatch
from collections import defaultdict
from pathlib import Path

from fleqo import stress
from fleqo.waves import MeasureError

KIT = {**stress.TERMINALS, **stress.PASSIVE}

# Terminals that place a device. A MOS's drain and source may come out of the
# extraction either way round, and its body and an npn's substrate are left out.
PLACED = {"npn13g2": (("c",), ("b",), ("e",)), "sg13_lv_nmos": (("d", "s"), ("g",)), "sg13_lv_pmos": (("d", "s"), ("g",))}


class Circuit:
    """The flat circuit of one run, in which kicks and probes are looked up.

    Probes are written as in the schematic. Once a cell is extracted its inner nets
    are flat (xdut.x1.n becomes xdut.x1_n) and its devices are renumbered, so a net
    is tried in both forms, and a device is found through its nets in the cell's
    schematic. cells maps each cell that may be extracted to its schematic file.
    """

    def __init__(self, run_folder, dut, cells=None):
        self.netlist = stress.netlist(run_folder)
        self.dut = dut
        self.cells = dict(cells or {})
        self.terminals = defaultdict(list)
        for element in self.netlist.elements:
            if element.model in KIT and element.name.startswith(dut + "."):
                for terminal, net in element.nets.items():
                    self.terminals[net].append((element, terminal))
        self.by_name = {element.name: element for element in self.netlist.elements}
        self._shown = set()
        self._schematic = None

    def _say(self, line):
        if line not in self._shown:
            self._shown.add(line)
            print(line, flush=True)

    def forms(self, name):
        """The names that a net written as in the schematic may have in this run."""
        found = [name]
        for path in self.netlist.instances:
            rest = name[len(path) + 1:]
            if name.startswith(path + ".") and "." in rest:
                found.append(f"{path}.{rest.replace('.', '_')}")
        return found

    def _net(self, name):
        if name in stress.GROUND_NAMES:
            return stress.GROUND
        found = [form for form in self.forms(name) if self.terminals.get(form)]
        if not found:
            raise MeasureError(f"{name} is no net of a device in {self.dut} (tried {', '.join(self.forms(name))})")
        if len(found) > 1:
            raise MeasureError(f"{name} could be any of {', '.join(found)}")
        return found[0]

    def net(self, name):
        """The run's name of a net of the DUT, which must reach at least one device terminal."""
        net = self._net(name)
        count = "every ground" if net == stress.GROUND else f"{len(self.terminals[net])} device terminals"
        self._say(f"probe {name} " + ("" if net == name else f"is {net} and ") + f"reaches {count}")
        return net

    def kicks(self, count):
        """The nets of the top-level current sources named ikick..., each of which must reach a device of the DUT."""
        found = [element for element in self.netlist.elements
                 if not element.model and "." not in element.name and element.name.startswith("ikick")]
        if len(found) != count:
            raise MeasureError(f"found {len(found)} kicks (current sources named ikick), not {count}")
        nets = []
        for kick in found:
            ends = [net for net in kick.nets.values() if net != stress.GROUND]
            if len(ends) != 1:
                raise MeasureError(f"kick {kick.name} has {len(ends)} ends off ground, not 1")
            reached = len(self.terminals.get(ends[0], ()))
            if not reached:
                raise MeasureError(f"kick {kick.name} on {ends[0]} reaches no device of {self.dut}")
            self._say(f"kick {kick.name} on {ends[0]} reaches {reached} device terminals")
            nets.append(ends[0])
        return nets

    def schematic(self):
        """Every device of the schematic cells that the run holds, under the run's instance names."""
        if self._schematic is None:
            self._schematic = []
            taken = []
            for path, (model, nets) in sorted(self.netlist.instances.items()):
                if model in self.cells and not any(path.startswith(outer + ".") for outer in taken):
                    taken.append(path)
                    self._schematic += stress.cell(self.cells[model], model, path, nets)
        return self._schematic

    def device(self, name):
        """The run's device that is the schematic's device name, with the schematic's terminal nets.

        A device found through its nets is named by both names, as in "xdut.x1.xq1 (xdut.x7)".
        """
        own = self.by_name.get(name)
        if own is not None and own.model in KIT:
            self._say(f"probe {name} is a device of this run ({own.model})")
            return own
        wanted = next((element for element in self.schematic() if element.name == name), None)
        if wanted is None or wanted.model not in PLACED:
            raise MeasureError(f"{name} is no npn13G2 or MOS of this run or of the schematic of {', '.join(self.cells) or 'any cell'}")
        groups = [{self._net(wanted.nets[terminal]) for terminal in group} for group in PLACED[wanted.model]]
        alike = [element for element in self.netlist.elements if element.model == wanted.model
                 and all({element.nets[terminal] for terminal in group} == nets for group, nets in zip(PLACED[wanted.model], groups))]
        if not alike:
            raise MeasureError(f"{name} has no {wanted.model} in this run on the nets {', '.join(sorted(set().union(*groups)))}")
        found = alike[0]
        nets = dict(found.nets) | {terminal: self._net(wanted.nets[terminal]) for group in PLACED[wanted.model] for terminal in group}
        parallel = f", one of {len(alike)} in parallel" if len(alike) > 1 else ""
        self._say(f"probe {name} is {found.name}{parallel}")
        return stress.Device(f"{name} ({found.name})", found.model, nets)

    def devices(self, pattern, model):
        """Every schematic device of that model whose name fits the glob pattern, as found in the run."""
        names = [element.name for element in self.schematic() if element.model == model and fnmatch.fnmatchcase(element.name, pattern)]
        if not names:
            raise MeasureError(f"no {model} of the schematic fits {pattern}")
        return [self.device(name) for name in names]


def schematic(name):
    """A file of the project's circuits."""
    return Path(__file__).resolve().parent.parent / "circuits" / name


# saved vectors

# Every deck saves only what its post script reads. ngspice drops a .save name that
# is no vector of the circuit without a word and takes no wildcards, so the names
# are written out here, and a post script fails on any vector that was not saved.
SAVES_BEGIN = "* saved vectors, written by make saves"
SAVES_END = "* end of saved vectors"
SAVES_PER_LINE = 6
EVERY = "every"


def device_nets(circuit, devices, layouts=()):
    """Terminal nets of the devices (EVERY npn13G2 and MOS, or (cell, own names) pairs), an npn's substrate aside.

    Where an instance of a cell in layouts runs extracted, its inner nets are flat
    (xdut.x1.n becomes xdut.x1_n), so each such net is given in both forms.
    """
    if devices == EVERY:
        chosen = [element for element in circuit.elements if element.model in stress.TERMINALS]
    else:
        chosen = [device for cell_name, names in devices for device in stress.in_cell(circuit, cell_name, names)]
    if not chosen:
        raise MeasureError("no device to save the nets of")
    nets = {net for device in chosen for terminal, net in device.nets.items() if terminal != "bn"} - {stress.GROUND}

    paths = [path for path, (model, _) in circuit.instances.items() if model in layouts]
    found = set(nets)
    for net in nets:
        for path in paths:
            rest = net[len(path) + 1:]
            if net.startswith(path + ".") and "." in rest:
                found.add(f"{path}.{rest.replace('.', '_')}")
    return sorted(found)


def save_block(vectors):
    """The .save lines of a deck, between their markers."""
    if not vectors:
        raise MeasureError("a deck must save at least one vector")
    if len(set(vectors)) != len(vectors):
        raise MeasureError("a vector is saved twice")
    lines = [SAVES_BEGIN]
    lines += [".save " + " ".join(vectors[start:start + SAVES_PER_LINE]) for start in range(0, len(vectors), SAVES_PER_LINE)]
    return lines + [SAVES_END]


def with_saves(text, vectors):
    """A deck's text with its block of saved vectors renewed; the deck must hold the markers once."""
    lines = text.splitlines()
    begins = [number for number, line in enumerate(lines) if line.strip() == SAVES_BEGIN]
    ends = [number for number, line in enumerate(lines) if line.strip() == SAVES_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise MeasureError(f"the deck must hold one '{SAVES_BEGIN}' and one '{SAVES_END}' after it")
    return "\n".join(lines[:begins[0]] + save_block(vectors) + lines[ends[0] + 1:]) + "\n"
