"""Saved vectors of every bench deck, from its post script's list and the deck's devices."""

import importlib
import sys
import tomllib
from pathlib import Path

from fleqo import probes, stress
from fleqo.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/fleqo.toml", "benches/curves.toml")
POST = "python3 -m "


def _tables(config, seen=()):
    """Every table of a configuration and the files it includes, with the configuration's own first."""
    path = ROOT / config
    if path in seen:
        raise MeasureError(f"{config} includes itself")
    with path.open("rb") as text:
        data = tomllib.load(text)
    found = [data]
    if "include" in data:
        found += _tables(data["include"], (*seen, path))
    return found


def benches(configs=CONFIGS):
    """(deck, post module, schematic files, cells with a layout) of every deck bench with a post script."""
    found = {}
    for config in configs:
        tables = _tables(config)
        cells = [cell for table in tables for cell in table.get("cell", [])]
        schematics = [ROOT / cell["schematic"] for cell in cells]
        layouts = {cell["name"] for cell in cells if cell.get("layout")}
        for bench in tables[0].get("bench", []):
            if "deck" not in bench:
                continue
            post = bench.get("post", "")
            if not post.startswith(POST):
                raise MeasureError(f"bench {bench['name']} has no post script of the form '{POST}MODULE'")
            found[bench["name"]] = (ROOT / bench["deck"], post[len(POST):].strip(), schematics, layouts)
    return found


def vectors(deck, module_name, schematics, layouts):
    """The vectors that deck must save: its post script's SAVED and the nets of its DEVICES."""
    module = importlib.import_module(module_name)
    for name in ("SAVED", "DEVICES"):
        if not hasattr(module, name):
            raise MeasureError(f"{module_name} gives no {name}")
    names = list(module.SAVED)
    if module.DEVICES:
        circuit = stress.netlist(deck.parent, deck.name, schematics)
        names += [net for net in probes.device_nets(circuit, module.DEVICES, layouts) if net not in names]
    return names


def renewed(name, bench):
    """(deck, its current text, its text with the saved vectors renewed)."""
    deck, module_name, schematics, layouts = bench
    text = deck.read_text()
    try:
        return deck, text, probes.with_saves(text, vectors(deck, module_name, schematics, layouts))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def main(argv):
    check = argv[1:] == ["--check"]
    if argv[1:] not in ([], ["--check"]):
        print("usage: python3 -m fleqo.saves [--check]", file=sys.stderr)
        return 2
    stale = []
    for name, bench in sorted(benches().items()):
        deck, text, new = renewed(name, bench)
        if new == text:
            continue
        stale.append(deck.relative_to(ROOT))
        if not check:
            deck.write_text(new)
            print(f"renewed the saved vectors of {deck.relative_to(ROOT)}")
    if check and stale:
        print(f"stale saved vectors in {', '.join(map(str, stale))}: run make saves", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"saves: {error}", file=sys.stderr)
        sys.exit(1)
