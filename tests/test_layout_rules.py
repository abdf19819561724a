"""The kit's wide-line space rules on the drawn divider.

IHP SG13G2 layout rules, Metal1 rule M1.e and Metal(n) rule Mn.e: lines at least one of
which is wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) keep 0.22 or 0.24 um
apart where they run side by side for more than 1.0 um. signoff's DRC of div4 does not
report these rules, so this check stands in for them. It builds the GDS from
layout/div4.py into its own folder.
"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent

# rule, metal layer, width above which a line is wide, space, parallel run above which it holds (um)
RULES = [("M1.e", (8, 0), 0.30, 0.22, 1.0),
         ("M2.e", (10, 0), 0.39, 0.24, 1.0),
         ("M3.e", (30, 0), 0.39, 0.24, 1.0),
         ("M4.e", (50, 0), 0.39, 0.24, 1.0),
         ("M5.e", (67, 0), 0.39, 0.24, 1.0)]


def wide_space(layout, cell, layer, width, space, run):
    """Centres of the gaps under `space` between edges that face each other over more
    than `run`, where at least one edge lies on a part of a line wider than `width`."""
    def dbu(value):
        return int(round(value / layout.dbu))

    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    # opening by half the width keeps only the parts wider than it
    wide = metal.sized(-dbu(width / 2)).sized(dbu(width / 2)).edges()
    pairs = metal.space_check(dbu(space), False, db.Metrics.Projection, None, dbu(run) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair.bbox().center().to_dtype(layout.dbu))
    return found


def lines(boxes):
    """A layout holding Metal1 boxes (x1, y1, x2, y2 in um) in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    for box in boxes:
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
    return layout, cell


@pytest.mark.parametrize("boxes, count", [
    # the strap pair that the rule was missed on: 0.5 um lines 0.18 um apart over 4.5 um
    ([(0, 0, 0.5, 4.5), (0.68, 0, 1.18, 4.5)], 1),
    # the same pitch with 0.46 um lines: 0.22 um apart
    ([(0, 0, 0.46, 4.5), (0.68, 0, 1.14, 4.5)], 0),
    # narrow lines keep the plain 0.18 um space
    ([(0, 0, 0.3, 4.5), (0.48, 0, 0.78, 4.5)], 0),
    # one wide line beside a narrow one is enough
    ([(0, 0, 0.5, 4.5), (0.68, 0, 0.84, 4.5)], 1),
    # a run of 1.0 um is not more than 1.0 um
    ([(0, 0, 0.5, 1.0), (0.68, 0, 1.18, 1.0)], 0),
    ([(0, 0, 0.5, 1.2), (0.68, 0, 1.18, 1.2)], 1),
])
def test_rule_on_drawn_lines(boxes, count):
    layout, cell = lines(boxes)
    assert len(wide_space(layout, cell, (8, 0), 0.30, 0.22, 1.0)) == count


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "div4.gds"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "div4.py"), str(gds)],
                          capture_output=True, text=True, timeout=300, env=os.environ)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.has_cell("div4"), "the GDS has no div4 cell"
    return layout, layout.cell("div4")


@pytest.mark.parametrize("rule, layer, width, space, run", RULES, ids=[rule[0] for rule in RULES])
def test_divider_wide_line_space(divider, rule, layer, width, space, run):
    layout, cell = divider
    assert not db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty(), f"{rule}: no shape on {layer}"
    found = wide_space(layout, cell, layer, width, space, run)
    assert not found, f"{rule}: {len(found)} gaps under {space} um, at " + ", ".join(f"({p.x:g}, {p.y:g})" for p in found[:5])
