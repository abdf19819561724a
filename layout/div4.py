"""div4 drawn on the kit's SG13_dev PCells: python3 layout/div4.py build/gds/div4.gds"""

import os
import sys

import klayout.db as db

sys.modules["pya"] = db  # the PCell code imports pya
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# metal levels 1..7 and the cut above each
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
# cut size, space, enclosure by the metals below and above
CUT_RULE = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05),
            5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}
POLY, CONT = (5, 0), (6, 0)
LABEL = 25
GRID = 0.005

NPN_PITCH = 6.7   # pSD abutted
ROW_PITCH = 7.11  # pSD abutted

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def metal(cell, level, x1, y1, x2, y2):
    box(cell, METAL[level], x1, y1, x2, y2)


def hwire(cell, level, y, x1, x2, width=0.4):
    metal(cell, level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, level, x, y1, y2, width=0.4):
    metal(cell, level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def vias(cell, x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over the box, and as many cuts as fit between them."""
    for level in range(low, high + 1):
        metal(cell, level, x1, y1, x2, y2)
    for level in range(low, high):
        size, space, enclosure = CUT_RULE[level]
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                box(cell, CUT[level], x, y, x + size, y + size)


def snap(value):
    return round(value / GRID) * GRID


def via(cell, x, y, low, high):
    """One cut a level, on 0.4 um pads."""
    vias(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, low, high)


def label(cell, level, text, x, y):
    cell.shapes(layout.layer(METAL[level][0], LABEL)).insert(db.DText(text, x, y))


def place(parent, child, x=0, y=0, rotation=0, mirror=False):
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def npn(nx):
    return pcell("npn13G2", Nx=nx)


def rppd(width, length):
    return pcell("rppd", w=f"{width}u", l=f"{length}u", b=0)


def cmim(side, length=None):
    return pcell("cmim", w=f"{side}u", l=f"{length or side}u")


def capacitor(cell, side, x, y, length=None):
    """A cmim, square unless length is given, with its MIM corner at (x, y). Returns
    its top plate, whose margin inside the MIM depends on the size."""
    device = cmim(side, length)
    trans = place(cell, device, x, y)
    plate = db.Region(device.begin_shapes_rec(layout.layer(*METAL[6]))).bbox().to_dtype(layout.dbu)
    return trans * plate


# npn13G2 pins about the first emitter: collector bar above, base bar below, emitter on Metal2
BASE_Y = -1.14


def emitter_right(nx):
    return 0.925 + (nx - 1) * 1.85


# MOS with strapped fingers
# Strap widths: as wide as the 0.68 um finger pitch allows while leaving the 0.22 um
# (Metal1) and 0.24 um (Metal2) that the kit asks beside lines wider than 0.3 and
# 0.39 um over a run of more than 1 um.
STRAP_M1 = 0.46
STRAP_M2 = 0.44

def mos(name, fingers, finger_width, length=0.3, bar=0.6):
    """An sg13_lv_nmos PCell with its gates joined on a poly bar above the fingers,
    every source and drain strip strapped on Metal2, the sources joined below and the
    drains above. Returns the cell and its bars in its own frame."""
    cell = layout.create_cell(name)
    place(cell, pcell("nmos", w=f"{fingers * finger_width:.4g}u", l=f"{length}u", ng=fingers))
    pitch = length + 0.38
    width = fingers * pitch + length
    top = finger_width
    strips = [0.15 + k * pitch for k in range(fingers + 1)]
    gates = [0.34 + k * pitch + length / 2 for k in range(fingers)]

    # gate bar
    box(cell, POLY, gates[0] - length / 2, top + 0.12, gates[-1] + length / 2, top + 0.47)
    for x in gates:
        box(cell, CONT, x - 0.08, top + 0.24, x + 0.08, top + 0.40)
    metal(cell, 1, gates[0] - length / 2, top + 0.19, gates[-1] + length / 2, top + 0.45)

    # strip straps: sources (even) run down to their bar, drains (odd) up to theirs
    # Straps are as wide as the pitch allows, because an inner strip of the driver's
    # tail carries 1.1 mA along its length.
    m1, m2 = STRAP_M1 / 2, STRAP_M2 / 2
    for k, x in enumerate(strips):
        metal(cell, 1, x - m1, 0, x + m1, top)
        rows = int((top - 0.2 - 0.19) / 0.41) + 1
        start = top / 2 - ((rows - 1) * 0.41 + 0.19) / 2
        for j in range(rows):
            box(cell, CUT[1], x - 0.095, start + j * 0.41, x + 0.095, start + j * 0.41 + 0.19)
        if k % 2 == 0:
            metal(cell, 2, x - m2, -0.9 - bar, x + m2, top)
        else:
            metal(cell, 2, x - m2, 0, x + m2, top + 0.9 + bar)
    bars = {"gate": db.DBox(gates[0] - length / 2, top + 0.19, gates[-1] + length / 2, top + 0.45),
            "source": db.DBox(strips[0] - m2, -0.9 - bar, strips[-1] + m2, -0.9),
            "drain": db.DBox(strips[1] - m2, top + 0.9, strips[-2] + m2, top + 0.9 + bar)}
    for key in ("source", "drain"):
        area = bars[key]
        metal(cell, 2, area.left, area.bottom, area.right, area.top)
    return cell, bars, width


# Latch

UNITS = [k * NPN_PITCH for k in range(4)]   # p1 n1 n2 p2
SIDES = "pnnp"
CLOCK_ROW = 4.0
HOLD_ROW = CLOCK_ROW + ROW_PITCH
TRACK_ROW = HOLD_ROW + ROW_PITCH + 0.6   # room for the wide collector tracks
LANES = (3.35, 16.75)
LANE_STEP = 1.0     # q_p and q_n lanes at -+1 um from the lane
LANE_WIDTH = 1.75   # from the loads down to the hold collectors, 0.3 um below
TRACK_LEFT, TRACK_RIGHT = -1.0, 21.1
TAIL_X = 25.6    # left edge of the tail's Activ
TAIL_BAR = 1.6   # the tail's drain and source bars carry the whole tail current
COLLECTOR_TRACK = 1.56  # a row's two tracks 0.25 um apart, where the kit asks 0.24 um beside lines over 0.39 um wide
# Metal3 tracks, in the latch's own frame. A row's collector tracks start on its
# collector bar, the p units' one first.
TRACKS = {"hold_base_p": 7.2, "hold_base_n": 7.9,          # hold bases: p units on q_p, n units on q_n
          "hold_collector_p": HOLD_ROW + 1.81, "hold_collector_n": HOLD_ROW + 3.62,  # p on q_n, n on q_p
          "data_p": HOLD_ROW + 4.93, "data_n": HOLD_ROW + 5.63,                      # track bases
          "track_collector_p": TRACK_ROW + 1.81, "track_collector_n": TRACK_ROW + 3.62}
LOAD_Y = TRACK_ROW + 6.08
CLOCK_IN = -6.0  # the clock wires start left of the first unit
BIAS_Y = 3.6     # bias runs on Metal5 above the output pair
PAIR_Y = 2.3     # a div2's outputs leave on Metal5 at +-PAIR_Y
OUT_RIGHT = 34.0


def track_width(track):
    return COLLECTOR_TRACK if "collector" in track else 0.4


def track_box(track, x1, x2):
    y, half = TRACKS[track], track_width(track) / 2
    return db.DBox(x1, y - half, x2, y + half)


def latch(name, tail_fingers, load_width, load_length, own, other, clock_side, crossed):
    """One ECL latch above the axis. own is the lane of its output pair, other the lane
    that brings its data. clock_side moves the clock stubs off those of the mirrored
    latch. crossed: data_p comes from the other latch's q_n."""
    cell = layout.create_cell(name)
    unit = npn(1)
    for row in (CLOCK_ROW, HOLD_ROW, TRACK_ROW):
        for x in UNITS:
            place(cell, unit, x, row)

    # Every collector bar gets four Via1 cuts (1.6 mA), one more than a unit's share
    # of the first stage's tail at fast_hot needs. The cuts stay 0.24 um off the
    # emitter's Metal2.
    def collector(x, row):
        vias(cell, x - 0.925, row + 1.01, x + 0.925, row + 1.25, 1, 2)

    # clock row: bases to the clock wires on the axis, collectors up to track and hold
    for x, side in zip(UNITS, SIDES):
        stub = x + 0.6 * clock_side
        wire = 0.35 if side == "p" else -0.35
        metal(cell, 1, stub - 0.15, wire - 0.2, stub + 0.15, CLOCK_ROW + BASE_Y + 0.12)
        via(cell, stub, wire, 1, 3)
        collector(x, CLOCK_ROW)
        if side == "n":
            metal(cell, 2, x - 0.925, CLOCK_ROW + 1.01, x + 0.2, HOLD_ROW)
        else:
            lane = x - 2.0 if x < 10 else x + 2.0
            metal(cell, 2, min(lane - 0.45, x), CLOCK_ROW + 1.01, max(lane + 0.45, x), CLOCK_ROW + 1.91)
            metal(cell, 2, lane - 0.45, CLOCK_ROW + 1.01, lane + 0.45, TRACK_ROW)

    # emitter bars: tail, hold, track
    metal(cell, 2, UNITS[0] - 0.925, CLOCK_ROW - 1.0, TAIL_X - 0.9, CLOCK_ROW + 0.76)
    metal(cell, 2, UNITS[0] - 0.925, HOLD_ROW - 0.785, UNITS[-1] + 0.925, HOLD_ROW + 0.77)
    metal(cell, 2, UNITS[0] - 2.45, TRACK_ROW - 0.785, UNITS[-1] + 2.45, TRACK_ROW + 0.77)

    # base stubs from the hold and track rows to their Metal3 tracks
    def stub(x, bar, track):
        y = TRACKS[track]
        metal(cell, 1, x - 0.15, min(y - 0.2, bar), x + 0.15, max(y + 0.2, bar))
        via(cell, x, y, 1, 3)

    for x, side in zip(UNITS, SIDES):
        stub(x + 0.65, HOLD_ROW + BASE_Y, f"hold_base_{side}")
        stub(x + 0.65, TRACK_ROW + BASE_Y, f"data_{side}")

    # hold and track collectors: a Metal2 plate from the bar up to the row's own track
    for row, prefix in ((HOLD_ROW, "hold"), (TRACK_ROW, "track")):
        for x, side in zip(UNITS, SIDES):
            collector(x, row)
            track = track_box(f"{prefix}_collector_{side}", x - 0.925, x + (0.925 if side == "p" else 0.2))
            metal(cell, 2, track.left, row + 1.01, track.right, track.top)
            cover(cell, track, 2, 3)
    for track in TRACKS:
        area = track_box(track, TRACK_LEFT, TRACK_RIGHT)
        metal(cell, 3, area.left, area.bottom, area.right, area.top)

    # output pair on its own lane, down across the axis to the other latch's data tracks
    q_p, q_n = own - LANE_STEP, own + LANE_STEP
    wide = TRACKS["hold_collector_p"] - COLLECTOR_TRACK / 2
    for x in (q_p, q_n):
        vwire(cell, 4, x, -TRACKS["data_n"], wide, 0.3)
        metal(cell, 4, x - LANE_WIDTH / 2, wide, x + LANE_WIDTH / 2, LOAD_Y - 0.13)
    via(cell, q_p, TRACKS["hold_base_p"], 3, 4)
    via(cell, q_n, TRACKS["hold_base_n"], 3, 4)
    for track, x in (("hold_collector_n", q_p), ("track_collector_n", q_p),
                     ("hold_collector_p", q_n), ("track_collector_p", q_n)):
        cover(cell, track_box(track, x - LANE_WIDTH / 2, x + LANE_WIDTH / 2), 3, 4)
    data = {"data_p": other + LANE_STEP, "data_n": other - LANE_STEP} if crossed else {"data_p": other - LANE_STEP, "data_n": other + LANE_STEP}
    for track, x in data.items():
        via(cell, x, TRACKS[track], 3, 4)

    # loads, tops on vcc, bottoms on a landing that reaches the lane on Metal4
    for x in (own - 0.5 - load_width, own + 0.5):
        place(cell, rppd(load_width, load_length), x, LOAD_Y)
        vias(cell, x + 0.02, LOAD_Y - 1.43, x + load_width - 0.02, LOAD_Y - 0.13, 1, 4)
    top = LOAD_Y + load_length + 0.13
    vias(cell, own - 0.5 - load_width, top - 0.05, own + 0.5 + load_width, top + 2.15, 1, 7)

    # tail, turned so that its drain faces the clock row and its source the gnd via
    tail, bars, width = mos(f"{name}_tail", tail_fingers, 4.5, bar=TAIL_BAR)
    trans = place(cell, tail, TAIL_X + 4.5, CLOCK_ROW - width / 2, 90)
    gate, source = trans * bars["gate"], trans * bars["source"]
    metal(cell, 1, gate.left, 0, gate.right, gate.top)
    metal(cell, 2, source.left, 0, source.right, source.top)
    return cell, gate, source


def div2(name, tail_fingers, load_width, load_length):
    """Master above the axis, slave mirrored below it, clock wires on the axis.
    Returns the cell and the point where bias reaches the tails' gates on Metal5."""
    cell = layout.create_cell(name)
    master, gate, source = latch(f"{name}_master", tail_fingers, load_width, load_length, LANES[0], LANES[1], 1, True)
    slave, _, _ = latch(f"{name}_slave", tail_fingers, load_width, load_length, LANES[1], LANES[0], -1, False)
    place(cell, master)
    place(cell, slave, mirror=True)

    # clock wires, ck_p above ck_n
    for y in (0.35, -0.35):
        hwire(cell, 3, y, CLOCK_IN, TRACK_RIGHT)

    # both tails' sources to gnd, both gates to bias
    # The upper half of the stack stands further left, 1.64 um clear of the next block's TopMetal1.
    vias(cell, source.right - 2.2, -1.8, source.right, 1.8, 2, 5)
    vias(cell, source.right - 3.2, -1.8, source.right - 1.0, 1.8, 5, 7)
    x = (gate.left + gate.right) / 2 - 0.3   # clear of the first source strap
    via(cell, x, 0, 1, 4)
    vwire(cell, 4, x, 0, BIAS_Y)
    via(cell, x, BIAS_Y, 4, 5)

    # output pair on Metal5, symmetric about the axis
    for x, y in ((LANES[1] - LANE_STEP, PAIR_Y), (LANES[1] + LANE_STEP, -PAIR_Y)):
        via(cell, x, y, 4, 5)
        hwire(cell, 5, y, x, OUT_RIGHT)
    return cell, db.DPoint((gate.left + gate.right) / 2, BIAS_Y)


def ring(cell, x1, y1, x2, y2):
    """The substrate ring: four ptap1 bars, the sides 0.4 um clear of the ends so that
    their contacts keep apart, and Metal1 across the gaps."""
    for y in (y1, y2 - 1):
        place(cell, pcell("ptap1", w=f"{x2 - x1:.4g}u", l="1u"), x1, y)
    for x in (x1, x2 - 1):
        place(cell, pcell("ptap1", w="1u", l=f"{y2 - y1 - 2.8:.4g}u"), x, y1 + 1.4)
        metal(cell, 1, x + 0.08, y1 + 0.5, x + 0.92, y1 + 1.9)
        metal(cell, 1, x + 0.08, y2 - 1.9, x + 0.92, y2 - 0.5)


def resistor(cell, width, length, x, y, turned=False):
    """An rppd with its body's corner at (x, y), upright or turned a quarter left.
    Returns its two contact bars (the first at the body's start)."""
    trans = place(cell, rppd(width, length), x, y, 90 if turned else 0)
    first = db.DBox(0.02, -0.43, width - 0.02, -0.13)
    second = db.DBox(0.02, length + 0.13, width - 0.02, length + 0.43)
    return trans * first, trans * second


def cover(cell, area, low, high):
    vias(cell, area.left, area.bottom, area.right, area.top, low, high)


def cut_row(cell, level, x1, x2, y):
    """One row of cuts along y, as many as fit between x1 and x2."""
    size, space, _ = CUT_RULE[level]
    count = int((x2 - x1 - size) / (size + space)) + 1
    start = snap((x1 + x2) / 2 - ((count - 1) * (size + space) + size) / 2)
    bottom = snap(y - size / 2)
    for i in range(count):
        x = start + i * (size + space)
        box(cell, CUT[level], x, bottom, x + size, bottom + size)


def diode(cell, name, x, top):
    """A two-finger sg13_lv_nmos, gate tied to drain, source bar up towards the axis.
    Returns the Metal1 corner where gate and drain meet, and the source bar."""
    device, bars, _ = mos(name, 2, 4.5)
    trans = place(cell, device, x, top, 0, True)
    gate, drain, source = (trans * bars[key] for key in ("gate", "drain", "source"))
    metal(cell, 1, x - 0.7, gate.bottom, gate.right, gate.top)
    metal(cell, 2, x - 0.7, drain.bottom, drain.right, drain.top)
    metal(cell, 1, x - 1.5, drain.bottom - 0.5, x - 0.3, gate.top + 0.42)
    vias(cell, x - 1.35, drain.bottom - 0.5, x - 0.3, drain.top, 1, 2)
    return db.DPoint(x - 0.5, gate.top + 0.27), source


# Block plan: x of each stage, y of the rails
LEFT, RIGHT = -3.0, 225.0
BOTTOM, TOP = -34.0, 90.0
FIRST_X, SECOND_X = 44.0, 133.0          # div2 origins
FOLLOW_X = 30.0                          # input followers
SPLIT_X = FIRST_X + OUT_RIGHT            # interstage start
FOLLOW2_X = SPLIT_X + 27.0               # second-stage followers
DRIVE_FOLLOW_X, DRIVE_X = 172.0, 180.55  # driver followers and pair
TAIL2_X = DRIVE_X + 17.0                 # driver tail
SNUB_X, SNUB_Y = TAIL2_X + 11.75, 8.6    # snubber resistors, clear of the mirror diode
DUMP_X, DUMP_Y = TAIL2_X + 2.45, 15.5    # power-up dumps, over out_n and under out_p
DUMP_BASE_Y = DUMP_Y + 2.0               # their base wires on Metal2
DUMP_REF_X = RIGHT - 3.8                 # reference wire on Metal3, down the right edge
REF_X, REF_Y = RIGHT - 5.5, 52.0         # Vbe multiplier, right of the shared-node cap
# Rails and supply vias follow the current limits of IHP's SG13G2 process
# specification (section Maximum Current Densities, 11 years at 105 C): TopMetal2
# 16 mA/um, TopMetal1 15 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a cut for Via1 to
# Via4, 1.4 mA for TopVia1, 10 mA for TopVia2. The 8 um TopMetal2 rails carry 128 mA
# against the block's 33 mA, and the 4 um strap joining the vcc rails 64 mA.
VCC_RAIL = (24.0, 32.0)
GND_RAIL = 4.0
CAP_Y = 36.0                             # bypass caps above the top rail


def input_half():
    """Input coupling, termination, follower and pull-down of one side, above the axis."""
    cell = layout.create_cell("input_half")

    # in_p on TopMetal1 from the left edge to the coupling cap, whose bottom plate is base_p
    place(cell, cmim(11.5), 2.5, 4.0)
    metal(cell, 6, LEFT, 8.9, 3.2, 10.6)
    metal(cell, 5, 14.0, 5.2, 32.6, 6.2)

    # termination: tap below, base_p above
    tap, base = resistor(cell, 8, 1.27, 16.0, 4.0)
    cover(cell, db.DBox(17.7, base.bottom, 18.3, base.top), 1, 5)
    metal(cell, 1, 19.33, 0, 20.13, tap.top)

    # follower, base from Metal5
    place(cell, npn(2), FOLLOW_X, 8.5)
    metal(cell, 5, FOLLOW_X + 2.0, 5.2, FOLLOW_X + 2.6, 7.48)
    vias(cell, FOLLOW_X + 1.95, 7.24, FOLLOW_X + 2.65, 7.48, 1, 5)
    vias(cell, FOLLOW_X - 0.925, 9.52, FOLLOW_X + 2.775, 9.96, 1, 4)

    # pull-down: emitter to its top, its bottom to gnd
    _, pull_top = resistor(cell, 2, 7.16, FOLLOW_X + 5.8, 2.8)
    metal(cell, 2, FOLLOW_X + 2.0, 7.715, FOLLOW_X + 8.8, 9.3)
    metal(cell, 2, FOLLOW_X + 5.8, 7.715, FOLLOW_X + 7.8, pull_top.top + 0.5)
    vias(cell, FOLLOW_X + 5.8, pull_top.bottom - 0.05, FOLLOW_X + 7.8, pull_top.top + 0.5, 1, 2)
    vias(cell, FOLLOW_X + 5.7, 0.85, FOLLOW_X + 8.9, 3.05, 1, 7)

    # clock tap down to ck_p
    via(cell, FOLLOW_X + 1.0, 8.5, 2, 3)
    vwire(cell, 3, FOLLOW_X + 1.0, 0.35, 8.5)
    return cell


def input_stage(top):
    place(top, input_half())
    place(top, input_half(), mirror=True)

    # center tap: both terminations, the bottom resistor along the axis, the top one to vcc
    resistor(top, 1, 17.7, 19.2, -0.5, turned=True)
    vias(top, LEFT, -1.1, 2.3, 1.1, 1, 7)
    lower, upper = resistor(top, 2, 2.43, 16.0, 20.5)
    vias(top, 15.9, upper.bottom - 0.06, 18.1, upper.bottom + 2.14, 1, 7)
    metal(top, 1, 16.0, lower.bottom, 20.5, lower.top)
    vias(top, 20.4, 19.5, 22.6, 21.7, 1, 6)
    metal(top, 2, 21.1, 2.97, 21.9, 19.6)
    metal(top, 1, 19.33, 2.97, 21.9, 3.87)
    vias(top, 21.1, 2.97, 21.9, 3.87, 1, 2)
    metal(top, 6, 20.4, 19.5, 22.6, CAP_Y + 1.0)

    # follower collectors through one resistor to vcc
    lower, upper = resistor(top, 8, 0.65, FOLLOW_X - 3.0, 21.5)
    vias(top, FOLLOW_X - 3.0, upper.bottom - 0.05, FOLLOW_X + 5.0, upper.bottom + 2.15, 1, 7)
    vias(top, FOLLOW_X - 3.0, lower.bottom - 0.05, FOLLOW_X + 5.0, lower.top + 0.05, 1, 4)
    metal(top, 4, FOLLOW_X - 1.6, -9.96, FOLLOW_X + 1.6, lower.top + 0.05)   # 6.1 mA at fast_hot

    # clock wires to the first div2
    for y in (0.35, -0.35):
        hwire(top, 3, y, FOLLOW_X + 1.0, FIRST_X + CLOCK_IN)


def interstage_half():
    """Coupling cap, second-stage follower, pull-down and re-bias resistor of one side."""
    cell = layout.create_cell("interstage_half")
    x, follow = SPLIT_X, FOLLOW2_X

    # half_p from Metal5 up to the cap's top plate
    vias(cell, x, 0.9, x + 2.2, 3.1, 5, 6)
    metal(cell, 6, x, 0.9, x + 4.2, 7.4)
    place(cell, cmim(18), x + 3.4, 5.0)

    # base2_p on Metal5 to the follower base and the re-bias resistor
    metal(cell, 5, x + 21.0, 5.5, follow + 7.0, 6.5)
    place(cell, npn(1), follow, 8.5)
    metal(cell, 5, follow + 0.2, 5.5, follow + 0.8, 7.48)
    vias(cell, follow + 0.15, 7.24, follow + 0.85, 7.48, 1, 5)
    rebias, replica = resistor(cell, 1, 7.5, follow + 6.2, 11.0)
    metal(cell, 5, follow + 6.4, 5.5, follow + 7.0, rebias.top)
    cover(cell, rebias, 1, 5)

    # replica to its vertical wire
    metal(cell, 1, follow + 6.2, replica.bottom, follow + 8.4, 19.2)
    vias(cell, follow + 8.0, 18.3, follow + 8.4, 19.2, 1, 4)
    metal(cell, 4, follow + 8.0, 0, follow + 8.4, 19.2)

    # collector to vcc
    vias(cell, follow - 0.925, 9.51, follow + 0.925, 9.75, 1, 4)
    metal(cell, 4, follow - 0.5, 9.51, follow + 0.5, 22.2)
    vias(cell, follow - 1.1, 22.0, follow + 1.1, 24.2, 4, 7)

    # emitter to the pull-down and the clock wire
    _, pull_top = resistor(cell, 1, 7.67, follow + 3.9, 2.8)
    metal(cell, 2, follow + 0.5, 7.9, follow + 5.1, 9.2)
    metal(cell, 2, follow + 3.9, 7.9, follow + 4.9, pull_top.top + 0.5)
    vias(cell, follow + 3.9, pull_top.bottom - 0.05, follow + 4.9, pull_top.top + 0.5, 1, 2)
    vias(cell, follow + 3.3, 0.85, follow + 5.5, 3.05, 1, 7)
    via(cell, follow + 2.0, 8.5, 2, 3)
    vwire(cell, 3, follow + 2.0, 0.35, 8.5)
    return cell


def interstage(top):
    place(top, interstage_half())
    place(top, interstage_half(), mirror=True)
    follow = FOLLOW2_X

    # replica: top resistor to vcc, bottom resistor to gnd, cap feed from above
    lower, _ = resistor(top, 2, 2.43, follow + 9.0, 19.5)
    metal(top, 1, follow + 8.0, 18.8, follow + 9.5, lower.top)
    vias(top, follow + 8.9, 22.0, follow + 11.1, 24.2, 1, 7)
    vias(top, follow + 5.0, 19.6, follow + 7.2, 21.8, 4, 6)
    metal(top, 4, follow + 7.2, 19.6, follow + 8.4, 20.0)
    metal(top, 4, follow + 8.0, 19.0, follow + 8.4, 20.0)
    metal(top, 6, follow + 5.0, 19.6, follow + 7.2, CAP_Y + 1.0)
    resistor(top, 1, 17.7, follow + 9.5, -20.9)
    vias(top, follow + 8.9, -3.1, follow + 11.1, -0.9, 1, 7)
    metal(top, 4, follow + 8.0, -21.98, follow + 8.4, -19.0)
    vias(top, follow + 8.0, -21.98, follow + 8.4, -21.08, 1, 4)
    metal(top, 1, follow + 8.0, -21.98, follow + 10.5, -20.98)

    # latch bias: resistor from the bottom rail, diode, lift cap, riser to the Metal5 bias wire
    _, upper = resistor(top, 1, 14, follow + 12.5, -22.0)
    vias(top, follow + 11.9, -24.5, follow + 14.1, -22.1, 1, 7)
    joint, _ = diode(top, "bias_diode", follow + 15.5, -3.3)
    vias(top, follow + 15.3, -3.0, follow + 17.5, -0.8, 2, 7)
    metal(top, 1, follow + 12.5, upper.bottom, joint.x + 0.2, upper.top + 0.4)
    via(top, follow + 14.0, (upper.bottom + upper.top) / 2, 1, 4)
    vwire(top, 4, follow + 14.0, (upper.bottom + upper.top) / 2, BIAS_Y)
    via(top, follow + 14.0, BIAS_Y, 4, 5)
    plate = capacitor(top, 7.7, follow + 16.0, -21.5)
    metal(top, 5, follow + 17.0, -26.5, follow + 23.0, -22.0)
    vias(top, follow + 17.0, -26.5, follow + 23.0, -24.3, 5, 7)
    metal(top, 6, follow + 17.0, plate.top - 1.0, follow + 19.2, -10.3)
    vias(top, follow + 17.0, -12.5, follow + 19.2, -10.3, 2, 6)
    metal(top, 2, follow + 17.0, -10.3, follow + 19.2, -8.7)
    metal(top, 2, joint.x, -9.3, follow + 19.2, -8.7)

    # clock wires to the second div2
    for y in (0.35, -0.35):
        hwire(top, 3, y, follow + 2.0, SECOND_X + CLOCK_IN)


def driver_half():
    """Level-shift follower, pull-down, one transistor of the driver pair and its
    back-termination, above the axis. This side's collector is out_n."""
    cell = layout.create_cell("driver_half")
    follow, pair = DRIVE_FOLLOW_X, DRIVE_X

    # pull-down next to the output pair's gnd via
    _, pull_top = resistor(cell, 2, 7.43, follow - 6.1, 1.6)

    # follower: quarter_p in on Metal5, collector to vcc, emitter to pull-down and pair
    place(cell, npn(2), follow, 5.5)
    hwire(cell, 5, PAIR_Y, SECOND_X + OUT_RIGHT, follow + 1.5)
    metal(cell, 5, follow + 1.2, PAIR_Y, follow + 1.8, 4.48)
    vias(cell, follow + 1.15, 4.24, follow + 1.85, 4.48, 1, 5)
    vias(cell, follow - 0.925, 6.52, follow + 2.775, 6.96, 1, 4)
    metal(cell, 4, follow - 0.5, 6.52, follow + 0.5, 22.2)
    vias(cell, follow - 1.0, 22.0, follow + 1.2, 24.2, 4, 7)
    metal(cell, 2, follow - 6.1, 5.28, follow - 0.5, 6.27)
    metal(cell, 2, follow - 6.1, 5.28, follow - 4.1, pull_top.top + 0.5)
    vias(cell, follow - 6.1, pull_top.bottom - 0.05, follow - 4.1, pull_top.top + 0.5, 1, 2)
    metal(cell, 2, follow + 2.7, 5.28, pair - 1.65, 6.27)
    metal(cell, 2, pair - 2.05, 4.24, pair - 1.65, 6.27)
    metal(cell, 2, pair - 2.05, 4.24, pair - 0.35, 4.48)
    vias(cell, pair - 0.975, 4.24, pair - 0.275, 4.48, 1, 2)

    # driver transistor: emitter strapped up to TopMetal1 for the 13 mA tail
    place(cell, npn(8), pair, 5.5)
    right = pair + emitter_right(8)
    vias(cell, pair - 0.925, 4.715, right, 6.27, 2, 5)
    cut_row(cell, 5, pair - 0.825, right - 0.1, 5.5)
    metal(cell, 6, pair - 0.925, 4.5, TAIL2_X - 1.5, 6.5)

    # collector: stacked plates from the bar to the back-termination, then out_n.
    # The PCell's 0.44 um bar holds one row of cuts, so Metal1 is carried on above it.
    vias(cell, pair - 0.925, 6.52, right, 10.12, 1, 5)
    lower, upper = resistor(cell, 12, 2.04, pair - 0.925, 10.2)
    metal(cell, 4, pair + 11.575, 10.0, right, 12.5)
    metal(cell, 4, pair + 11.575, 10.5, RIGHT, 12.5)

    # snubber resistor, its far end up to the collector wire on Metal4
    _, far = resistor(cell, 4, 0.5, SNUB_X, SNUB_Y)
    vias(cell, SNUB_X, far.bottom - 0.03, SNUB_X + 4.0, 11.1, 1, 4)

    # back-termination top to the shared node on TopMetal1
    vias(cell, pair - 0.925, upper.bottom - 0.05, pair + 11.075, upper.bottom + 2.15, 1, 6)
    metal(cell, 6, pair - 5.0, upper.bottom - 0.05, pair + 11.075, upper.bottom + 2.15)

    # power-up dump, turned so that its collector bar faces out_n
    # The collector stack starts 0.24 um clear of the mirror's gate line under out_p,
    # and the emitter's Metal5 ends short of the tail's gnd column.
    place(cell, npn(2), DUMP_X, DUMP_Y, mirror=True)
    right = DUMP_X + emitter_right(2)
    vias(cell, DUMP_X - 0.925, 12.0, right, DUMP_Y - 1.02, 1, 4)
    vias(cell, DUMP_X - 0.925, DUMP_Y - 0.77, right, DUMP_Y + 0.785, 2, 5)
    metal(cell, 5, DUMP_X - 0.925, 9.3, TAIL2_X + 4.45, DUMP_Y + 0.785)
    metal(cell, 1, DUMP_X + 1.5, DUMP_Y + 1.02, DUMP_X + 2.5, DUMP_BASE_Y + 0.2)
    via(cell, DUMP_X + 2.0, DUMP_BASE_Y, 1, 2)
    hwire(cell, 2, DUMP_BASE_Y, DUMP_X + 2.0, DUMP_REF_X)
    via(cell, DUMP_REF_X, DUMP_BASE_Y, 2, 3)
    return cell


def driver(top):
    place(top, driver_half())
    place(top, driver_half(), mirror=True)
    follow, pair, tail_x = DRIVE_FOLLOW_X, DRIVE_X, TAIL2_X

    # gnd for both pull-downs
    # The lower levels reach left under the wider pull-downs. The top ones stay 1.64 um
    # clear of the second div2's TopMetal1.
    vias(top, follow - 6.1, -1.47, follow - 3.9, 1.47, 1, 5)
    vias(top, follow - 5.7, -1.47, follow - 3.5, 1.47, 5, 7)

    # shared back-termination node: TopMetal1 spine, shared resistor to vcc, cap above the rail
    metal(top, 6, pair - 5.0, -13.8, pair - 2.6, CAP_Y + 1.0)
    lower, upper = resistor(top, 20, 1.8, pair - 3.0, 21.6)
    vias(top, pair - 3.0, 19.2, pair + 17.0, lower.top, 1, 6)
    vias(top, pair - 0.9, upper.bottom - 0.05, pair + 17.0, upper.bottom + 2.15, 1, 7)

    # tail: drains up through Metal3 and Metal4 islands to a Metal5 plate and TopMetal1,
    # sources along straps on Metal1 to Metal4 to a gnd column. An inner source strip
    # carries 1.1 mA to the column, and with Metal2 alone Metal1 would take over 0.5 mA of it.
    device, bars, width = mos("driver_tail", 28, 4.5)
    trans = place(top, device, tail_x + 4.5, -width / 2, 90)
    for k in range(29):
        y = -width / 2 + 0.15 + k * (0.3 + 0.38)
        drain = k % 2 == 1
        for level in (2, 3, 4) if drain else (2, 3):
            cut_row(top, level, tail_x + 0.1, tail_x + 4.4, y)
        for level in (3, 4):
            metal(top, level, tail_x, y - 0.22, tail_x + (4.5 if drain else 5.4), y + 0.22)
    metal(top, 5, tail_x - 1.5, -width / 2, tail_x + 4.5, width / 2)
    vias(top, tail_x - 1.5, -6.5, tail_x + 3.5, 6.5, 5, 6)
    vias(top, tail_x + 5.2, -9.8, tail_x + 7.4, 9.8, 2, 7)
    gate = trans * bars["gate"]

    # tail mirror: diode, reference resistor from the bottom rail, lift cap
    joint, source = diode(top, "driver_diode", tail_x + 9.0, -3.3)

    # The diode's one drain strip carries the whole 1.1 mA, so it is doubled on Metal3.
    strip = tail_x + 9.0 + 0.83
    vias(top, strip - STRAP_M2 / 2, -7.8, strip + STRAP_M2 / 2, -3.3, 2, 3)
    vias(top, tail_x + 7.65, -9.8, tail_x + 8.7, -8.7, 2, 3)
    metal(top, 3, tail_x + 7.65, -9.3, strip + 0.23, -8.7)
    metal(top, 3, strip - STRAP_M2 / 2, -9.3, strip + STRAP_M2 / 2, -3.3)
    metal(top, 2, tail_x + 7.3, source.bottom, source.right, source.top)
    metal(top, 1, gate.left, -11.76, gate.right, gate.bottom + 0.1)
    metal(top, 1, gate.left, -11.76, tail_x + 18.7, -11.5)
    metal(top, 1, joint.x - 1.0, -14.97, joint.x + 0.2, -9.0)
    _, upper = resistor(top, 1, 6.9, tail_x + 12.0, -22.0)
    metal(top, 1, joint.x - 1.0, upper.bottom, tail_x + 13.0, upper.top + 0.9)
    vias(top, tail_x + 11.4, -24.5, tail_x + 13.6, -22.1, 1, 7)
    plate = capacitor(top, 8, tail_x + 15.5, -22.5)
    metal(top, 5, tail_x + 16.5, -26.5, tail_x + 22.5, -23.0)
    vias(top, tail_x + 16.5, -26.5, tail_x + 22.5, -24.3, 5, 7)
    # The feed climbs over out_p, which runs on Metal4 at y -12 to -10.5.
    metal(top, 6, tail_x + 16.5, plate.top - 1.0, tail_x + 18.7, -8.0)
    vias(top, tail_x + 16.5, -10.2, tail_x + 18.7, -8.0, 1, 6)
    metal(top, 1, tail_x + 16.5, -11.76, tail_x + 17.0, -8.0)

    # snubber cap on the axis, top plate to out_n's resistor, bottom plate to out_p's
    # The top plate's stack stands clear of the bottom plate's Metal5, which reaches 0.6 um past the MIM.
    plate = capacitor(top, 4.8, SNUB_X - 0.75, -3.1, 6.6)
    inner = SNUB_Y - 0.13
    vias(top, SNUB_X + 0.2, 7.2, SNUB_X + 3.8, inner + 0.03, 1, 6)
    metal(top, 6, SNUB_X + 0.2, plate.top - 1.0, SNUB_X + 3.8, 7.2)
    vias(top, SNUB_X + 0.2, -inner - 0.03, SNUB_X + 3.8, -7.2, 1, 5)
    metal(top, 5, SNUB_X + 0.2, -7.2, SNUB_X + 3.8, -2.0)

    # shared-node cap above the rail, its bottom plate down to the gnd rail on TopMetal1
    place(top, cmim(36), pair - 5.5, CAP_Y)
    metal(top, 5, pair + 31.0, 38.0, RIGHT - 7.5, 42.0)
    vias(top, RIGHT - 9.7, 39.8, RIGHT - 7.5, 42.0, 5, 6)
    metal(top, 6, RIGHT - 9.7, -1.1, RIGHT - 7.5, 42.0)
    vias(top, RIGHT - 9.7, -1.1, RIGHT - 7.5, 1.1, 6, 7)

    dump_reference(top)


def dump_reference(top):
    """The dumps' Vbe multiplier above the rail, and its wire down to both dump bases."""
    x, y = REF_X, REF_Y
    place(top, npn(1), x, y)

    # divider: the middle joins the base bar, the bottom resistor's far end the ring
    middle, ring_end = resistor(top, 0.5, 26, x - 6.9, y - 0.5)
    middle_top, ref_end = resistor(top, 0.5, 12, x - 4.9, y - 0.5)
    metal(top, 1, x - 6.9, y - 1.26, x - 0.9, middle.top)
    metal(top, 1, x - 6.9, ring_end.bottom, x - 6.4, TOP - 0.5)

    # reference node: collector, the top resistor's far end and the feed on Metal1
    vcc_end, feed_end = resistor(top, 0.5, 14, x + 2.85, 33.0)
    metal(top, 1, x + 0.9, y + 1.02, x + 3.35, y + 1.46)
    metal(top, 1, x + 2.85, feed_end.bottom, x + 3.35, ref_end.top)
    metal(top, 1, x - 4.9, ref_end.bottom, x + 3.35, ref_end.top)
    metal(top, 1, x + 2.85, VCC_RAIL[1] - 1.0, x + 3.35, vcc_end.top)
    vias(top, x + 2.5, VCC_RAIL[1] - 2.5, x + 4.7, VCC_RAIL[1] - 0.3, 1, 7)

    # emitter down to the cap's gnd column on Metal2
    metal(top, 2, x - 0.925, 40.0, x + 0.925, y)
    metal(top, 2, RIGHT - 9.7, 40.0, x + 0.925, 41.2)
    vias(top, RIGHT - 9.7, 39.8, RIGHT - 7.5, 42.0, 1, 5)

    # reference wire past out_n and out_p to both dump bases
    via(top, DUMP_REF_X, y + 1.24, 1, 3)
    vwire(top, 3, DUMP_REF_X, -DUMP_BASE_Y, y + 1.24)


def bypass_caps(top):
    """Center tap and replica caps above the top rail, bottom plates down to vcc."""
    place(top, cmim(52), 1.0, CAP_Y)
    metal(top, 5, 5.0, 29.0, 12.0, CAP_Y - 0.5)
    vias(top, 5.0, 29.5, 12.0, 31.7, 5, 7)
    place(top, cmim(26), FOLLOW2_X - 4.0, CAP_Y)
    metal(top, 5, FOLLOW2_X + 10.0, 29.0, FOLLOW2_X + 17.0, CAP_Y - 0.5)
    vias(top, FOLLOW2_X + 10.0, 29.5, FOLLOW2_X + 17.0, 31.7, 5, 7)


def div4():
    top = layout.create_cell("div4")

    input_stage(top)
    first, bias = div2("first", 10, 4, 1.58)
    place(top, first, FIRST_X)
    interstage(top)
    second, _ = div2("second", 4, 2, 2.05)
    place(top, second, SECOND_X)
    driver(top)
    bypass_caps(top)
    hwire(top, 5, BIAS_Y, FIRST_X + bias.x, SECOND_X + bias.x)

    # rails and the substrate ring
    metal(top, 7, LEFT, VCC_RAIL[0], RIGHT, VCC_RAIL[1])
    metal(top, 7, LEFT, -VCC_RAIL[1], RIGHT, -VCC_RAIL[0])
    metal(top, 7, RIGHT - 4.0, -VCC_RAIL[1], RIGHT, VCC_RAIL[1])
    metal(top, 7, LEFT, -GND_RAIL, RIGHT - 7.0, GND_RAIL)
    ring(top, LEFT, BOTTOM, RIGHT + 1.0, TOP)

    # ports
    label(top, 6, "in_p", LEFT + 0.5, 9.75)
    label(top, 6, "in_n", LEFT + 0.5, -9.75)
    label(top, 4, "out_p", RIGHT - 0.5, -11.25)
    label(top, 4, "out_n", RIGHT - 0.5, 11.25)
    label(top, 7, "vcc", LEFT + 2.0, sum(VCC_RAIL) / 2)
    label(top, 7, "gnd", LEFT + 2.0, 0)
    return top


if __name__ == "__main__":
    div4()
    os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
    layout.write(sys.argv[1])
