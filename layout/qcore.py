"""Draw qcore (both LC cores, both coupling pairs, the trim bank and the reference bank)."""
import os
import sys

import klayout.db as db

# sizes, as in cells/lc_core.sp, cells/coupling_gm.sp and cells/trim_bank.sp
NPN_NX = 4
CORE_CC = 7.3
CORE_CT = (13.4, 11.5)
CORE_RB = (0.5, 3.8)
CORE_TAIL = (160.0, 0.3, 32)
CORE_SWITCH = (120.0, 0.13, 24)
CORE_DRIVER = ((1.0, 1), (2.0, 1), (4.0, 2), (8.0, 4))
CPL_TAP = 5.1
CPL_SHUNT = 4.6
CPL_RB = (0.5, 9.6)
CPL_RDEG = (2.0, 6.9)
CPL_LEAD = 7.0
CPL_TAIL = (50.0, 0.3, 10)
CPL_SWITCH = (36.0, 0.13, 8)
CPL_DRIVER = ((1.0, 1), (2.0, 1), (2.0, 1), (4.0, 2))
UNIT_CAP = 1.3
UNIT_SWITCH = (0.5, 0.13)
UNIT_PULLUP = (0.15, 1.0)
PARK_R = {"vdd": (0.5, 24.0), "vss": (0.5, 56.0)}
PARK_C = 10.0
BANK_GROUPS = {"d0": (2, 0.3), "d1": (4, 0.3), "d2": (8, 0.6), "d3": (16, 1.2), "d4": (32, 2.4),
               "hf": (1, 0.3), "hs": (1, 0.3)}
PORTS = "ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd vss".split()

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "qcore.gds")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "M1": (8, 0),
          "pSD": (14, 0), "M2": (10, 0), "V1": (19, 0), "V2": (29, 0), "M3": (30, 0),
          "NWell": (31, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = {"M1": ("V1", 0.19, 0.22, 0.05), "M2": ("V2", 0.19, 0.22, 0.05),
        "M3": ("V3", 0.19, 0.22, 0.05), "M4": ("V4", 0.19, 0.22, 0.05),
        "M5": ("TV1", 0.42, 0.42, 0.1), "TM1": ("TV2", 0.9, 1.06, 0.5)}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}

# the kit's PCells, when run outside KLayout's own macro path
if db.Library.library_by_name("SG13_dev") is None:
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    sys.path += [os.path.join(tech, "python"), os.path.join(tech, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qcore")
pcells = {}


def um(value):
    return int(round(value * 1000))


def snap(value):
    """Onto the 10 nm grid, so that a shape's edges, half its size away, land on the 5 nm grid."""
    return round(value * 100) / 100


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, {None: datatype, "pin": 2, "text": 25}[purpose])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def label(name, text, x, y):
    top.shapes(layer(name, "text")).insert(db.Text(text, um(x), um(y)))
    half = 0.1
    top.shapes(layer(name, "pin")).insert(db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"no PCell {name} in SG13_dev")
        pcells[key] = cell
    return pcells[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, um(x), um(y))))


def shapes_of(cell, name):
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in db.Region(cell.begin_shapes_rec(layer(name))).merged().each()
                  for box in [box.bbox()])


def via_array(cell, via, size, space, x, y, count):
    pitch = size + space
    span = count * size + (count - 1) * space
    for i in range(count):
        for j in range(count):
            x1 = x - span / 2 + i * pitch
            y1 = y - span / 2 + j * pitch
            rect(cell, via, x1, y1, x1 + size, y1 + size)
    return span


def stack(cell, x, y, low, high, count=1):
    """Vias from metal low up to metal high at (x, y), with a pad on every metal between."""
    x, y = snap(x), snap(y)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        via, size, space, enclosure = VIAS[lower]
        n = 1 if lower in ("M5", "TM1") else count
        span = via_array(cell, via, size, space, x, y, n)
        for metal, extra in ((lower, enclosure), (upper, enclosure if upper != "TM1" else 0.42)):
            half = max(span / 2 + extra, MIN_WIDTH[metal] / 2, 0.155 if metal == "M1" else 0.19)
            if metal == "TM2":
                half = max(half, span / 2 + 0.5)
            rect(cell, metal, x - half, y - half, x + half, y + half)


def via(cell, lower, x, y):
    """One via from metal lower to the next, with pads that meet the area rules."""
    upper = METALS[METALS.index(lower) + 1]
    name, size, _, _ = VIAS[lower]
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in (lower, upper):
        half = 0.155 if metal == "M1" else 0.19
        rect(cell, metal, x - half, y - half, x + half, y + half)


def land(cell, lower, x, y):
    """A via from a vertical 0.2 um wire on metal lower onto a horizontal track above it."""
    upper = METALS[METALS.index(lower) + 1]
    name = VIAS[lower][0]
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, lower, x - 0.1, y - 0.25, x + 0.1, y + 0.25)
    rect(cell, upper, x - 0.3, y - 0.14, x + 0.3, y + 0.14)


def rise(cell, x, y):
    """A via from an M2 pad up to a vertical 0.2 um wire on M3."""
    rect(cell, "V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "M3", x - 0.1, y - 0.25, x + 0.1, y + 0.25)


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire with square ends that cover its end points."""
    half = width / 2
    if x1 == x2:
        rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)


# devices


def mos(cell, kind, w, l, ng, x, y, drain_low=False):
    """A MOS from the kit's PCell with its fingers joined: returns the gate bar on M1 and the
    source and drain on M2, each as (y, x_from, x_to)."""
    device = pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
    x, y = snap(x), snap(y)
    place(cell, device, x, y)
    stripes = [s for s in shapes_of(device, "M1")]
    polys = shapes_of(device, "GatPoly")
    active = shapes_of(device, "Activ")
    bottom = min(a[1] for a in active)
    top_y = max(a[3] for a in active)
    finger = top_y - bottom
    poly_bottom = min(p[1] for p in polys)
    left = min(p[0] for p in polys) - 0.1
    right = max(p[2] for p in polys) + 0.1
    # gate bar below the channel
    rect(cell, "GatPoly", x + left, y + poly_bottom - 0.36, x + right, y + poly_bottom)
    for p in polys:
        centre = (p[0] + p[2]) / 2
        rect(cell, "Cont", x + centre - 0.08, y + poly_bottom - 0.26, x + centre + 0.08, y + poly_bottom - 0.10)
    rect(cell, "M1", x + left, y + poly_bottom - 0.31, x + right, y + poly_bottom - 0.05)
    gate = (y + poly_bottom - 0.18, x + left, x + right)
    if ng == 1:
        levels = (finger / 2, finger / 2)
    else:
        levels = (finger * 0.25, finger * 0.75)
    if drain_low:
        levels = levels[::-1]
    ends = []
    for parity, level in enumerate(levels):
        xs = [x + (s[0] + s[2]) / 2 for i, s in enumerate(stripes) if i % 2 == parity]
        pad = 0.145 if ng > 1 else 0.25
        for sx in xs:
            rect(cell, "M1", sx - 0.145, y + bottom + level - 0.16, sx + 0.145, y + bottom + level + 0.16)
            rect(cell, "V1", sx - 0.095, y + bottom + level - 0.095, sx + 0.095, y + bottom + level + 0.095)
        rect(cell, "M2", xs[0] - 0.145, y + bottom + level - pad, xs[-1] + 0.145, y + bottom + level + pad)
        ends.append((y + bottom + level, xs[0], xs[-1]))
    return {"g": gate, "s": ends[0], "d": ends[1], "width": max(s[2] for s in stripes) + 0.07,
            "top": top_y, "bottom": poly_bottom - 0.36}


def cap(cell, x, y, size, count=1, height=None):
    """A cap_cmim with its lower left MIM corner at (x, y). The top plate is brought out on
    TopMetal1 below the cap, and both plates are returned as points on M3 below the cap."""
    x, y = snap(x), snap(y)
    place(cell, pcell("cmim", w=f"{size}u", l=f"{height or size}u"), x, y)
    centre = snap(x + size / 2)
    strip = max(1.64, min(size - 0.06, 0.9 * count + 1.0))
    rect(cell, "TM1", centre - strip / 2, y + 0.5, centre + strip / 2, y - 2.6)
    top_y = y - 2.1
    for i in range(count):
        stack(cell, centre + (i - (count - 1) / 2) * 0.9, top_y, "M3", "TM1")
    rect(cell, "M3", centre - 0.45 * count, top_y - 0.19, centre + 0.45 * count, top_y + 0.19)
    bottom_x = x - 0.3
    for i in range(count):
        stack(cell, bottom_x, y + 0.3 + i * 0.6, "M3", "M5")
    return {"top": (centre, top_y), "bottom": (bottom_x, y + 0.3)}


# trim bank
# Each column is one side of a sub-unit per row, under a TopMetal1 stripe of its tank node. The
# columns come in runs of two, ip qp qn in | qn ip in qp, so that every tank node has exactly one
# neighbour of each node of the other tank. The stripes' coupling from tank to tank then cancels in
# the differential mode, every node sees the same neighbours and one array end or centre-gap side,
# and I and Q share one centroid. Both banks hold the same group in every row.
COLUMN = 3.6
ROW = 4.9
CENTRE_GAP = 14.0
COLUMNS = ["ip", "ip", "qp", "qp", "qn", "qn", "in", "in", "qn", "qn", "ip", "ip", "in", "in", "qp", "qp"]
# Rows from the bottom. d1, the mixed row and d2 sit below the bused groups, so no bus passes their
# rows, and d3 sits at the top, so that its buses up to the joins stay short.
ROWS = ["d1", "mixed", "d2", "d2", "d4", "d4", "d4", "d4", "d4", "d4", "d4", "d4", "d3", "d3", "d3", "d3"]
# In the mixed row each run holds either both d0 units or the two half units, so none of these
# single-row groups needs a bus.
MIXED = {"ip": ["d0", "d0", "hf", "hs"], "in": ["hf", "hs", "d0", "d0"], "qp": ["hf", "hs", "d0", "d0"],
         "qn": ["d0", "d0", "hf", "hs"]}
# The switched nodes' straps run in the gaps between the rows of plates, since their capacitance
# stays in series with an off unit and eats into the reach. An off node must also see the same
# capacitance whatever the other groups do, and about the same wiring per unit in every group, or
# the steps no longer scale with the unit count.
#
# d4 and d3: rows alternate, so a gap holds the Metal5 straps of one bank only, and the one gap with
# two groups of a bank in it holds bank Q's d4 and d3, which the reference bank never switches.
# Along a row the p and n sides of a bank take turns, so each run's strap leaves for a bus at the
# left edge, in the centre gap or at the right edge, whichever it reaches without passing a run of
# the bank's other side. A side split over two buses has them joined above the array, and a vss
# track runs between any two of these buses and between any two joins.
#
# d1 and d2 are strapped along their own rows: bank I on Metal5 in the gaps, bank Q on Metal4 under
# the plates. The gap between the two d2 rows holds one strap for both rows' n sides.
STRAP_ABOVE = 4.85
STRAP_BELOW = 0.75
# bus of each run, by run index
ROUTES = {"ip": {0: "L", 5: "C"}, "in": {3: "C", 6: "R"}, "qp": {1: "L", 7: "R"}, "qn": {2: "C", 4: "C"}}
BUS_PITCH = 2.0
GATE_PITCH = 0.8
SHIELD_PITCH = 1.0
JOIN_PITCH = 0.75
ALONG_ROW = ["d2", "d1"]
SHARED_GAP = 5.3
Q_LEVELS = (1.3, 2.6)
PAD_Y = 1.95
D2_LINK_I = 3.6
D2_LINK_Q = 1.0
# Bank I's d0 straps and both banks' d4 straps run on past their last unit, into free stretches of
# their strap lines, to bring the wiring per unit of d0 and d4 up to that of d1 to d3.
D0_STUB = 12.0
D4_STUB = 6.4
D4_STUBS = {("a", "I", "d4", "L"): 1, ("b", "I", "d4", "C"): -1, ("a", "Q", "d4", "R"): -1, ("b", "Q", "d4", "C"): 1}
# The reference bank's d4 is its only group that is off, and wider buses give its off nodes the
# capacitance that centres the reference between codes 00000 and 11111.
REFERENCE_BUS = 0.8
PARK_TRACKS = {"I": 2.75, "Q": 1.4}
G_TRACK = 4.05
TRACK_PITCH = 0.55
CAP_Y = 2.2
PARK_BUS = 27.6


def unit_cell():
    """One side of a sub-unit: cap_cmim to its switched node, nmos switch and pmos pull-up to the
    park level."""
    cell = layout.create_cell("trim_side")
    place(cell, pcell("nmos", w=f"{UNIT_SWITCH[0]}u", l=f"{UNIT_SWITCH[1]}u", ng="1"), 0.5, 0.3)
    place(cell, pcell("pmos", w=f"{UNIT_PULLUP[0]}u", l=f"{UNIT_PULLUP[1]}u", ng="1"), 0.47, 1.42)
    # shared gate and its contact
    rect(cell, "GatPoly", 0.84, 0.9, 0.97, 1.4)
    rect(cell, "GatPoly", 0.75, 1.0, 1.05, 1.315)
    rect(cell, "Cont", 0.82, 1.07, 0.98, 1.23)
    rect(cell, "M1", 0.72, 1.04, 1.36, 1.26)
    rect(cell, "V1", 1.105, 1.055, 1.295, 1.245)
    rect(cell, "M2", 1.055, 1.005, 1.345, 1.295)
    # switched node from both drains, up to M2
    rect(cell, "M1", 1.08, 0.6, 2.065, 0.8)
    rect(cell, "M1", 1.775, 0.6, 2.065, 1.7)
    rect(cell, "M1", 1.775, 1.44, 2.14, 1.7)
    rect(cell, "V1", 1.825, 1.055, 2.015, 1.245)
    rect(cell, "M2", 1.775, 1.005, 2.065, 1.295)
    # sources: the switch to the vss rail, the pull-up up to M2 for the park line
    rect(cell, "M1", 0.57, 0.0, 0.73, 0.5)
    rect(cell, "M1", 0.54, 1.44, 0.70, 2.11)
    rect(cell, "M1", 0.475, 1.79, 0.765, 2.11)
    rect(cell, "V1", 0.525, 1.855, 0.715, 2.045)
    rect(cell, "M2", 0.475, 1.7, 0.765, 2.2)
    place(cell, pcell("cmim", w=f"{UNIT_CAP}u", l=f"{UNIT_CAP}u"), 1.2, CAP_Y)
    return cell


def dummy_cell():
    """A cap_cmim with both plates on the column's tank node, for the ends of the array."""
    cell = layout.create_cell("trim_dummy")
    place(cell, pcell("cmim", w=f"{UNIT_CAP}u", l=f"{UNIT_CAP}u"), 1.2, CAP_Y)
    rect(cell, "M5", 0.6, CAP_Y - 1.6, 3.0, CAP_Y)
    rect(cell, "TV1", 1.59, CAP_Y - 1.31, 2.01, CAP_Y - 0.89)
    return cell


def driver_cells(cell, x, y, sizes, pmos_y):
    """Two inverters from an input to an output, nmos at y and pmos at pmos_y. sizes holds
    (w, ng) of the first nmos and pmos, then the second nmos and pmos. Returns the input,
    the output and the sources as points on M1 or M2."""
    parts = []
    for offset, (wn, ngn), (wp, ngp) in ((0.0, sizes[0], sizes[1]), (2.2, sizes[2], sizes[3])):
        n = mos(cell, "nmos", wn, 0.13, ngn, x + offset, y)
        p = mos(cell, "pmos", wp, 0.13, ngp, x + offset, pmos_y, drain_low=True)
        # gates joined on M1 at the left
        rect(cell, "M1", x + offset - 0.5, n["g"][0] - 0.13, n["g"][1], n["g"][0] + 0.13)
        rect(cell, "M1", x + offset - 0.5, p["g"][0] - 0.13, p["g"][1], p["g"][0] + 0.13)
        rect(cell, "M1", x + offset - 0.5, y - 1.05, x + offset - 0.3, p["g"][0] + 0.13)
        # drains joined on M2
        wire(cell, "M2", n["d"][1], n["d"][0], n["d"][1], p["d"][0], 0.29)
        parts.append((n, p, x + offset - 0.4))
    (n1, p1, gate1), (n2, p2, gate2) = parts
    # first output to the second gate
    level = y + 0.75
    wire(cell, "M2", n1["d"][1], level, gate2, level, 0.29)
    rect(cell, "V1", gate2 - 0.095, level - 0.095, gate2 + 0.095, level + 0.095)
    rect(cell, "M1", gate2 - 0.145, level - 0.145, gate2 + 0.145, level + 0.145)
    return {"in": (gate1, y - 0.9), "out": (n2["d"][1], pmos_y - 0.6),
            "vss": [(n["s"][1], n["s"][0]) for n in (n1, n2)],
            "vdd": [(p["s"][1], p["s"][0]) for p in (p1, p2)], "right": x + 2.2 + max(n2["width"], p2["width"])}


def tap(cell, kind, x, y, w, l):
    """A ptap1 or ntap1 of w by l with its lower left corner at (x, y)."""
    place(cell, pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)


def strap_of(row, bank_name, side_name, group, above):
    """The metal and height in the row of the strap that a unit's switched node joins, or None."""
    if group in ("hf", "hs"):
        return None, None
    # The two d0 units of a run sit side by side. Bank I's are joined above the mixed row, whose gap
    # is the taller, and bank Q's at their Metal4 pads.
    if group == "d0":
        return ("M5", STRAP_ABOVE) if bank_name == "I" else ("M4", PAD_Y)
    if group not in ALONG_ROW:
        return "M5", STRAP_ABOVE if above else STRAP_BELOW
    rows = [index for index, name in enumerate(ROWS) if name == group]
    upper = len(rows) > 1 and row == rows[-1]
    if bank_name == "Q":
        return "M4", Q_LEVELS[(side_name == "b") != upper]
    if side_name == "a":
        return "M5", STRAP_ABOVE if upper else SHARED_GAP - ROW
    if len(rows) == 1:
        return "M5", SHARED_GAP
    return "M5", SHARED_GAP - ROW if upper else SHARED_GAP


def bank(cell, x0, y0):
    """Both banks, their group lines and drivers, with column 0 at x0 and the drivers' control
    tracks starting at y0. Returns the tank stripes, the control tracks and the rails."""
    side = unit_cell()
    dummy = dummy_cell()
    right0 = x0 + 8 * COLUMN + CENTRE_GAP
    width = 16 * COLUMN + CENTRE_GAP

    def column_x(column):
        return x0 + column * COLUMN if column < 8 else right0 + (column - 8) * COLUMN

    # control tracks, driver row and the stair of gate lines below the array
    tracks = {}
    names = ["vss", "vdd", "d4", "d3", "d2", "d1", "d0", "hs"]
    for i, name in enumerate(names):
        tracks[name] = y0 + 0.5 * i
    driver_y = y0 + 0.5 * len(names) + 1.5
    pmos_y = driver_y + 3.3
    vdd_track = pmos_y + 5.5
    stair_y = vdd_track + 1.0
    groups = ["d4", "d3", "d2", "d1", "d0", "hf", "hs"]
    array_y = stair_y + 0.5 * len(groups) + 2.0

    # row heights and bottoms, with a dummy row at each end
    heights = [ROW] + [ROW + (4 if name == "mixed" else 0) * TRACK_PITCH for name in ROWS] + [ROW]
    bottoms = [array_y + sum(heights[:i]) for i in range(len(heights))]
    array_top = bottoms[-1] + heights[-1]

    # gate and join buses: I's gates on the left, Q's on the right, the join buses at the edges and
    # in the centre gap
    buses = {}
    joined = ["d4", "d3"]
    centre = x0 + width / 2
    buses[("park", "I")] = x0 - PARK_BUS
    buses[("park", "Q")] = x0 + width + PARK_BUS
    left = ([("a", "I", g, "L") for g in joined] + [("g", "I", g) for g in groups]
            + [("a", "Q", g, "L") for g in joined])
    right = ([("b", "I", g, "R") for g in joined] + [("g", "Q", g) for g in groups]
             + [("a", "Q", g, "R") for g in joined])
    middle = ([("b", "I", g, "C") for g in joined] + [("b", "Q", g, "C") for g in joined]
              + [("a", "I", g, "C") for g in joined])
    # a vss track between any two switched-node buses side by side
    shields = []

    def lay_out(keys, x, sign):
        for previous, key in zip([None] + keys, keys):
            if previous is None:
                pass
            elif previous[0] in "ab" and key[0] in "ab":
                shields.append(x + sign * SHIELD_PITCH)
                x += 2 * sign * SHIELD_PITCH
            else:
                x += sign * (GATE_PITCH if previous[0] == key[0] == "g" else BUS_PITCH)
            buses[key] = x

    lay_out(left, x0 - 6.2, -1)
    lay_out(right, x0 + width + 6.2, 1)
    lay_out(middle, centre - SHIELD_PITCH * (len(middle) - 1), 1)
    bus_span = {}
    d2_links = {}

    def use_bus(key, y):
        low, high = bus_span.get(key, (y, y))
        bus_span[key] = (min(low, y), max(high, y))

    # units and their row wiring
    for index, name in enumerate(["dummy"] + ROWS + ["dummy"]):
        y = bottoms[index]
        for column in range(16):
            x = column_x(column)
            mirrored = column >= 8
            child = dummy if name == "dummy" else side
            if mirrored:
                cell.insert(db.CellInstArray(child.cell_index(), db.Trans(2, True, um(x + COLUMN), um(y))))
            else:
                place(cell, child, x, y)
        if name == "dummy":
            continue
        # vss rail across, an n-well on each half with a tie at both of its ends
        rect(cell, "M1", x0 - 5.6, y - 0.1, x0 + width + 5.6, y + 0.1)
        rect(cell, "NWell", x0 - 2.84, y + 1.11, x0 + 8 * COLUMN + 2.44, y + 2.03)
        rect(cell, "NWell", right0 - 2.44, y + 1.11, x0 + width + 2.84, y + 2.03)
        for tx in (x0 - 2.6, x0 + 8 * COLUMN + 1.2, right0 - 2.2, x0 + width + 1.6):
            tap(cell, "ntap1", tx, y + 1.3, 1, 1)
            via(cell, "M1", tx + 0.5, y + 1.8)
        # park lines, each bank's own
        for bank_name, level in PARK_TRACKS.items():
            wire(cell, "M3", x0 - PARK_BUS, y + level, x0 + width + PARK_BUS, y + level, 0.2)
            bus = x0 - PARK_BUS if bank_name == "I" else x0 + width + PARK_BUS
            via(cell, "M3", bus, y + level)
            use_bus(("park", bank_name), y + level)
        # which group each unit holds, in column order on each side of each bank
        slots = {}
        for net in TANK:
            columns = [column for column in range(16) if COLUMNS[column] == net]
            groups_here = MIXED[net] if name == "mixed" else [name] * 4
            slots.update(zip(columns, groups_here))
        g_tracks = {}
        for bank_name in ("I", "Q"):
            for column in range(16):
                key = (bank_name, slots[column])
                if COLUMNS[column][0] == bank_name.lower() and key not in g_tracks:
                    g_tracks[key] = y + G_TRACK + TRACK_PITCH * len(g_tracks)
        for bank_name in ("I", "Q"):
            above = ((index - 1) % 2 == 0) == (bank_name == "I")
            park_y = y + PARK_TRACKS[bank_name]
            segments = {}
            for column in range(16):
                net = COLUMNS[column]
                if net[0] != bank_name.lower():
                    continue
                group = slots[column]
                g_y = g_tracks[(bank_name, group)]
                mirrored = column >= 8
                x = column_x(column)
                riser_a = x + (COLUMN - 1.92 if mirrored else 1.92)
                riser_g = x + (COLUMN - 1.2 if mirrored else 1.2)
                riser_p = x + (COLUMN - 0.62 if mirrored else 0.62)
                wire(cell, "M2", riser_p, y + 1.95, riser_p, park_y, 0.29)
                rect(cell, "V2", riser_p - 0.095, park_y - 0.095, riser_p + 0.095, park_y + 0.095)
                rect(cell, "M3", riser_p - 0.145, park_y - 0.145, riser_p + 0.145, park_y + 0.145)
                plate = x + (0.9 if mirrored else 2.7)
                wire(cell, "M2", riser_a, y + 1.15, riser_a, y + 1.95, 0.29)
                stack(cell, riser_a, y + 1.95, "M2", "M5")
                side_name = "a" if net.endswith("p") else "b"
                metal, level = strap_of(index - 1, bank_name, side_name, group, above)
                if metal == "M5":
                    link = y + CAP_Y + UNIT_CAP + 0.6 if level > CAP_Y else y + CAP_Y - 0.6
                    rect(cell, "M5", riser_a - 0.25, min(link, y + level) - 0.1,
                         riser_a + 0.25, max(link, y + level) + 0.1)
                elif metal == "M4" and level != PAD_Y:
                    wire(cell, "M4", riser_a, y + PAD_Y, riser_a, y + level, 0.2)
                wire(cell, "M2", riser_g, y + 1.15, riser_g, g_y, 0.29)
                rect(cell, "V2", riser_g - 0.095, g_y - 0.095, riser_g + 0.095, g_y + 0.095)
                rect(cell, "M3", riser_g - 0.145, g_y - 0.145, riser_g + 0.145, g_y + 0.145)
                place_name = ROUTES[net][column // 2] if group in joined else None
                if metal is not None:
                    side_key = (side_name, bank_name, group, place_name, metal, level)
                    ends = (riser_a, plate) if metal == "M5" else (riser_a,)
                    low, high = segments.get(side_key, (1e9, -1e9))
                    segments[side_key] = (min(low, *ends), max(high, *ends))
                gk = ("g", bank_name, group)
                low, high = segments.get(gk, (1e9, -1e9))
                segments[gk] = (min(low, riser_g), max(high, riser_g))
            for key, (low, high) in segments.items():
                if key[0] == "g":
                    metal, track_y, bus_key = "M3", g_tracks[(bank_name, key[2])], key
                else:
                    metal, track_y, bus_key = key[4], y + key[5], key[:4]
                # stubs
                if key[2] == "d0" and bank_name == "I":
                    low, high = (low, high + D0_STUB) if key[0] == "a" else (low - D0_STUB, high)
                if key[0] != "g" and key[2] == "d4" and key[:4] in D4_STUBS:
                    sign = D4_STUBS[key[:4]]
                    low, high = (low, high + D4_STUB) if sign > 0 else (low - D4_STUB, high)
                if bus_key in buses:
                    low, high = min(low, buses[bus_key]), max(high, buses[bus_key])
                    via(cell, "M3" if key[0] == "g" else "M4", buses[bus_key], track_y)
                    use_bus(bus_key, track_y)
                # The two d2 rows' p sides meet at the left edge, and bank Q's n sides in the centre gap.
                if key[2] == "d2" and key[0] == "a":
                    edge = x0 - (D2_LINK_I if bank_name == "I" else D2_LINK_Q)
                    low = min(low, edge)
                    if metal == "M5":
                        via(cell, "M4", edge, track_y)
                    d2_links.setdefault((bank_name, "a"), []).append((edge, track_y))
                elif key[2] == "d2" and key[0] == "b" and bank_name == "Q":
                    d2_links.setdefault(("Q", "b"), []).append((centre, track_y))
                wire(cell, metal, low, track_y, high, track_y, 0.29 if key[0] != "g" and key[5] == PAD_Y else 0.2)
    for ends in d2_links.values():
        (x, low), (_, high) = min(ends, key=lambda end: end[1]), max(ends, key=lambda end: end[1])
        wire(cell, "M4", x, low, x, high, 0.2)
    # substrate ties: both edges and the centre line
    for x in (x0 - 5.6, x0 + 8 * COLUMN + CENTRE_GAP / 2 - 0.5, x0 + width + 4.6):
        tap(cell, "ptap1", x, array_y, 1, array_top - array_y)

    # tank stripes over the columns, each run of two joined below the array and taken down on TopMetal2
    bar_y = bottoms[0] - 2.0
    drops = []
    for column in range(16):
        x = column_x(column)
        rect(cell, "TM1", x + 0.98, bar_y - 1.0, x + 2.62, array_top)
        if column % 2 == 0:
            centre_x = x + COLUMN
            rect(cell, "TM1", x + 0.98, bar_y - 1.0, x + COLUMN + 2.62, bar_y + 1.0)
            rect(cell, "TV2", centre_x - 0.45, bar_y - 0.45, centre_x + 0.45, bar_y + 0.45)
            drops.append((COLUMNS[column], centre_x, bar_y))

    # drivers, outside the buses so that each gate line steps down without a crossing
    drivers = {}
    row_ends = {}
    for bank_name in ("I", "Q"):
        for i, group in enumerate(groups):
            if bank_name == "I":
                x = x0 - 14.0 - 4.6 * i
            else:
                x = x0 + width + 11.6 + 4.6 * i
            wdrv = BANK_GROUPS[group][1]
            sizes = ((0.3, 1), (0.6, 1), (wdrv, 1), (2 * wdrv, 2 if wdrv > 1.5 else 1))
            driver = driver_cells(cell, x, driver_y, sizes, pmos_y)
            drivers[(bank_name, group)] = driver
            low, high = row_ends.get(bank_name, (x, x))
            row_ends[bank_name] = (min(low, x), max(high, x))
            level = stair_y + 0.5 * i
            out_x, out_y = driver["out"]
            stack(cell, out_x, out_y, "M2", "M3")
            wire(cell, "M3", out_x, out_y, out_x, level, 0.2)
            bus = buses[("g", bank_name, group)]
            land(cell, "M3", out_x, level)
            wire(cell, "M4", out_x, level, bus, level, 0.2)
            use_bus(("g", bank_name, group), level)
            # sources
            for sx, sy in driver["vss"]:
                rise(cell, sx, sy)
                wire(cell, "M3", sx, sy, sx, tracks["vss"], 0.2)
                land(cell, "M3", sx, tracks["vss"])
            for sx, sy in driver["vdd"]:
                rise(cell, sx, sy)
                wire(cell, "M3", sx, sy, sx, vdd_track, 0.2)
                land(cell, "M3", sx, vdd_track)
            # control input: the code on I, fixed levels on Q as in qcore's netlist
            if bank_name == "I":
                source = {"hf": "vss", "hs": "vss"}.get(group, group)
            else:
                source = {"d4": "vss", "hs": "hs"}.get(group, "vdd")
            in_x, in_y = driver["in"]
            stack(cell, in_x, in_y, "M1", "M3")
            wire(cell, "M3", in_x, in_y, in_x, tracks[source], 0.2)
            land(cell, "M3", in_x, tracks[source])
    for name, y in tracks.items():
        wire(cell, "M4", row_ends["I"][0] - 4.0, y, row_ends["Q"][1] + 7.0, y, 0.2)
    wire(cell, "M4", row_ends["I"][0] - 4.0, vdd_track, row_ends["Q"][1] + 7.0, vdd_track, 0.2)
    for bank_name, (low, high) in row_ends.items():
        rect(cell, "NWell", low - 3.0, pmos_y - 0.31, high + 6.4, pmos_y + 5.11)
        tap(cell, "ptap1", low - 2.0, driver_y - 2.4, high - low + 6.5, 0.8)
        for tx in (low - 2.6, high + 5.0):
            tap(cell, "ntap1", tx, pmos_y + 1.0, 1, 1)
            stack(cell, tx + 0.5, pmos_y + 1.5, "M1", "M3")
            wire(cell, "M3", tx + 0.5, pmos_y + 1.5, tx + 0.5, vdd_track, 0.2)
            land(cell, "M3", tx + 0.5, vdd_track)
        for tx in (low - 1.5, high + 3.9):
            stack(cell, tx, driver_y - 2.0, "M1", "M3")
            wire(cell, "M3", tx, driver_y - 2.0, tx, tracks["vss"], 0.2)
            land(cell, "M3", tx, tracks["vss"])
        link = low - 3.6 if bank_name == "I" else high + 6.6
        land(cell, "M3", link, tracks["vdd"])
        wire(cell, "M3", link, tracks["vdd"], link, vdd_track, 0.2)
        land(cell, "M3", link, vdd_track)
    # supplies of the array and the driver rows
    for x in (x0 - 2.1, x0 + 8 * COLUMN + 1.7, right0 - 1.7, x0 + width + 2.1):
        wire(cell, "M2", x, vdd_track, x, array_top + 6.0, 0.3)
        stack(cell, x, vdd_track, "M2", "M4")

    # park level of each bank: two rppd from vdd and vss and a cap_cmim, above the array
    centre = x0 + width / 2
    for bank_name in ("I", "Q"):
        sign = 1 if bank_name == "I" else -1
        outer = x0 - PARK_BUS if bank_name == "I" else x0 + width + PARK_BUS
        inner_vdd = x0 + 8 * COLUMN + 1.7 if bank_name == "I" else right0 - 1.7
        for net, level in (("vdd", array_top + 2.0), ("vss", array_top + (4.0 if bank_name == "I" else 6.0))):
            start = outer + sign * 1.6
            size = PARK_R[net]
            resistor = pcell("rppd", w=f"{size[0]}u", l=f"{size[1]}u", b="0")
            if bank_name == "I":
                place(cell, resistor, start, level + 0.25, 3)
                park_end, other_end = start - 0.28, start + size[1] + 0.28
            else:
                place(cell, resistor, start, level - 0.25, 1)
                park_end, other_end = start + 0.28, start - size[1] - 0.28
            stack(cell, park_end, level, "M1", "M3")
            wire(cell, "M3", park_end, level, outer, level, 0.3)
            via(cell, "M3", outer, level)
            use_bus(("park", bank_name), level)
            if net == "vdd":
                wire(cell, "M1", other_end, level, inner_vdd, level, 0.3)
                stack(cell, inner_vdd, level, "M1", "M2")
            else:
                # down to the centre's substrate tie, clear of the other resistors
                bend = array_top + 3.0
                wire(cell, "M1", other_end, level, other_end, bend, 0.3)
                wire(cell, "M1", other_end, bend, centre, bend, 0.3)
                wire(cell, "M1", centre, bend, centre, array_top - 0.5, 0.3)
        edge_tap = x0 - 5.1 if bank_name == "I" else x0 + width + 5.1
        cap_y = array_top + 14.0
        cap_x = edge_tap - 1.2 - PARK_C if bank_name == "I" else edge_tap + 1.2
        pins = cap(cell, cap_x, cap_y, PARK_C)
        wire(cell, "M3", pins["top"][0], pins["top"][1], outer, pins["top"][1], 0.3)
        via(cell, "M3", outer, pins["top"][1])
        use_bus(("park", bank_name), pins["top"][1])
        wire(cell, "M3", pins["bottom"][0], pins["bottom"][1], edge_tap, pins["bottom"][1], 0.3)
        wire(cell, "M3", edge_tap, pins["bottom"][1], edge_tap, array_top - 0.5, 0.3)
        stack(cell, edge_tap, array_top - 0.5, "M1", "M3")
    for x in (x0 - 5.1, x0 + width + 5.1):
        wire(cell, "M2", x, tracks["vss"], x, array_y + 0.5, 0.3)
        stack(cell, x, array_y + 0.5, "M1", "M2")
        stack(cell, x, tracks["vss"], "M2", "M4")
    # joins of the sides split over two buses, above the array
    levels = []
    for k, (side_name, bank_name, group, first, second) in enumerate(
            [(side_name, bank_name, group, first, second)
             for side_name, bank_name, first, second in (("a", "I", "L", "C"), ("b", "I", "C", "R"), ("a", "Q", "L", "R"))
             for group in joined]):
        level = array_top + 1.0 + 2 * JOIN_PITCH * k
        if k > 0:
            levels.append(level - JOIN_PITCH)
        ends = [buses[(side_name, bank_name, group, place_name)] for place_name in (first, second)]
        wire(cell, "M5", ends[0], level, ends[1], level, 0.2)
        for place_name, end in zip((first, second), ends):
            via(cell, "M4", end, level)
            use_bus((side_name, bank_name, group, place_name), level)
    # vss tracks between the joins, tied to the vss verticals between the buses, and those tied down
    # to the substrate ties at both edges
    low, high = min(shields), max(shields)
    for level in levels:
        wire(cell, "M5", low, level, high, level, 0.2)
        for x in shields:
            via(cell, "M4", x, level)
    # The shields start at the lowest bused row, since d1's and d2's rows below carry bank Q's straps
    # across the centre gap on Metal4.
    lowest = min(low for key, (low, _) in bus_span.items() if key[0] in "ab")
    for x in shields:
        wire(cell, "M4", x, lowest, x, max(levels), 0.2)
    for x, edge in ((buses[("a", "I", "d3", "L")] + SHIELD_PITCH, x0 - 5.6),
                    (buses[("b", "I", "d3", "R")] - SHIELD_PITCH, x0 + width + 5.6)):
        wire(cell, "M4", x, array_y + 0.5, x, lowest, 0.2)
        stack(cell, x, array_y + 0.5, "M1", "M4")
        wire(cell, "M1", x, array_y + 0.5, edge, array_y + 0.5, 0.3)
    # bus verticals
    for key, (low, high) in bus_span.items():
        wire(cell, "M4", buses[key], low, buses[key], high, REFERENCE_BUS if key[1:3] == ("Q", "d4") else 0.2)
    return {"tracks": tracks, "drivers": drivers, "row_ends": row_ends, "vdd_track": vdd_track, "drops": drops,
            "top": array_top, "bottom": bottoms[0], "column_x": column_x, "width": width,
            "driver_y": driver_y}


# cores and coupling pairs
CONFLICTS = []


class Channel:
    """Horizontal M4 tracks, one a net, from the top down. Pins reach their track on an M3 stub."""

    def __init__(self, cell, top, nets):
        self.cell = cell
        self.y, self.width, self.span, self.stubs, self.vias = {}, {}, {}, [], []
        y = top
        for (net, width), following in zip(nets, nets[1:] + [("", 0)]):
            y -= width / 2
            self.y[net], self.width[net] = y, width
            gap = 0.6 if max(width, following[1]) > 0.4 else 0.35
            if net in TANK or following[0] in TANK:
                gap = TANK_GAPS.get((net, following[0]), TANK_GAP)
            y -= width / 2 + gap
        self.bottom = y

    def meets(self, net, x, y, width):
        track = self.y[net]
        for other in self.stubs:
            apart = abs(other[0] - x) - (other[3] + width) / 2
            overlap = min(max(y, track), max(other[1], other[2])) - max(min(y, track), min(other[1], other[2]))
            if apart < 0.25 and overlap > -0.3 and other[4] != net:
                return f"{net} at x={x:.2f} y={y:.2f}..{track:.2f} meets {other[4]} at x={other[0]:.2f} y={other[1]:.2f}"
        return None

    def reach(self, net, x, y, width=0.2):
        x = snap(x)
        track = self.y[net]
        clash = self.meets(net, x, y, width)
        if clash:
            CONFLICTS.append(clash)
        # a stub of the same net close by is joined to this one, so no notch is left between them
        for other in self.stubs:
            apart = abs(other[0] - x) - (other[3] + width) / 2
            if other[4] == net and apart < 0.25:
                low = max(min(y, track), min(other[1], other[2])) - 0.3
                high = min(max(y, track), max(other[1], other[2])) + 0.3
                if high > low:
                    rect(self.cell, "M3", min(x, other[0]), low, max(x, other[0]), high)
        self.stubs.append((x, y, track, width, net))
        rect(self.cell, "M3", x - width / 2, min(y, track) - (0.19 if y < track else 0.25),
             x + width / 2, max(y, track) + (0.19 if y > track else 0.25))
        count = max(1, int((width + 0.26) / 0.45))
        for i in range(count):
            vx = snap(x + (i - (count - 1) / 2) * 0.45)
            if any(abs(vx - ox) < 0.42 and oy == track for ox, oy in self.vias):
                continue
            self.vias.append((vx, track))
            rect(self.cell, "V3", vx - 0.095, track - 0.095, vx + 0.095, track + 0.095)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x - width / 2), max(high, x + width / 2))

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            wire(self.cell, "M4", low - 0.3, self.y[net], high + 0.3, self.y[net], self.width[net])


def npn(cell, x, y, mirrored):
    """The kit's npn13G2 PCell with Nx emitters, origin at (x, y). Returns points for the
    collector (M3 bar), base (M1) and emitter (M3 bar)."""
    device = pcell("npn13G2", Nx=NPN_NX)
    x, y = snap(x), snap(y)
    sign = -1 if mirrored else 1
    if mirrored:
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(2, True, um(x), um(y))))
    else:
        place(cell, device, x, y)
    span = 1.85 * (NPN_NX - 1)
    # base bar carried past the emitter strip, where it can rise
    rect(cell, "M1", x + sign * (span + 0.6), y - 1.26, x + sign * (span + 1.55), y - 1.02)
    base = (x + sign * (span + 1.35), y - 1.14)
    stack(cell, base[0], base[1], "M1", "M3")
    points = [x + sign * (0.25 + span * k / 2) for k in range(3)]
    for px in points:
        stack(cell, px, y + 1.24, "M1", "M3")
        stack(cell, px, y, "M2", "M3")
    rect(cell, "M3", min(points) - 0.19, y + 1.05, max(points) + 0.19, y + 1.43)
    rect(cell, "M3", min(points) - 0.19, y - 0.19, max(points) + 0.19, y + 0.19)
    return {"c": (points[1], y + 1.24), "b": base, "e": (points[1], y), "bar": [(px, y + 1.24) for px in points]}


def resistor(cell, x, y, w, l):
    """A straight rppd with its lower pad's centre at (x, y). Returns both pads as points on M3."""
    x, y = snap(x), snap(y)
    place(cell, pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), x - w / 2, y + 0.28)
    ends = []
    for end_y, side in ((y, -1), (y + l + 0.56, 1)):
        end_x = x if w < 1 else x + side * (w / 2 - 0.3)
        stack(cell, end_x, end_y, "M1", "M3")
        ends.append((end_x, end_y))
    return ends


def cap_row(cell, xc, y, caps, gap=1.6):
    """Caps on one row, outward from xc on both sides. caps lists (name, size, plus, minus) for
    the left half, and the right half holds their mirror images with p and n swapped."""
    placed = []
    for side in (-1, 1):
        edge = xc + side * 1.0
        for name, size, plus, minus in caps:
            size, height = size if isinstance(size, tuple) else (size, None)
            if side == 1:
                plus, minus = swap(plus), swap(minus)
            x = edge - size - 0.6 if side < 0 else edge + 0.6
            tank = plus in TANK or minus in TANK
            pins = cap(cell, x, y, size, 3 if tank else 1, height)
            placed.append((pins, plus, minus, tank))
            edge = x - 0.6 - gap if side < 0 else x + size + 0.6 + gap
    return placed


TANK = ("ip", "in", "qp", "qn")
TANK_GAP = 1.6
# Tank I's tracks lie above tank Q's, so only in and qp neighbour across the tanks. Their wider gap
# sets that coupling to about cancel the small in-phase remainder from the bank and the core.
TANK_GAPS = {("in", "qp"): 4.0}


def swap(net):
    """The net on the other half of the mirror: p and n sides trade places."""
    table = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp", "bpI": "bnI", "bnI": "bpI", "bpQ": "bnQ",
             "bnQ": "bpQ", "b1IQ": "b2IQ", "b2IQ": "b1IQ", "b1QI": "b2QI", "b2QI": "b1QI",
             "e1IQ": "e2IQ", "e2IQ": "e1IQ", "e1QI": "e2QI", "e2QI": "e1QI", "s1IQ": "s2IQ",
             "s2IQ": "s1IQ", "s1QI": "s2QI", "s2QI": "s1QI"}
    return table.get(net, net)


def core(cell, xc, top):
    """Both lc_cores and both coupling pairs below top, mirrored about xc: the p side of every
    pair on the left, the n side on the right. Returns the channels and the supply spines."""
    # fixed caps of the tanks, base feedback and coupling taps
    cap_y = top - 15.5
    caps = cap_row(cell, xc, cap_y, [("CtQ1", CORE_CT, "qp", "qn"), ("CtI1", CORE_CT, "ip", "in"),
                                      ("CcQ1", CORE_CC, "bpQ", "qn"), ("CcI1", CORE_CC, "bpI", "in"),
                                      ("CtIQ1", CPL_TAP, "ip", "b1IQ"), ("CsIQ1", CPL_SHUNT, "b1IQ", "vss"),
                                      ("CtQI2", CPL_TAP, "qn", "b2QI"), ("CsQI2", CPL_SHUNT, "b2QI", "vss")])
    # Tank tracks on top, each tank's two nodes side by side and the tanks further apart. Each tank
    # node takes four stubs from above and four from below, so every tank node sees the same stub
    # length and crossings.
    upper = Channel(cell, cap_y - 5.5, [("ip", 2.0), ("in", 2.0), ("qp", 2.0), ("qn", 2.0),
                                        ("vss", 0.3), ("b2QI", 0.3), ("b1QI", 0.3), ("b1IQ", 0.3),
                                        ("b2IQ", 0.3), ("bpQ", 0.3), ("bnQ", 0.3), ("bpI", 0.3), ("bnI", 0.3)])
    for pins, plus, minus, tank in caps:
        width = 1.2 if tank else 0.3
        upper.reach(plus, pins["top"][0], pins["top"][1], width)
        bx, by = pins["bottom"]
        if tank:
            rect(cell, "M3", bx - 0.19, by, bx + 0.19, by + 1.2)
        upper.reach(minus, bx, by, 0.6 if tank else 0.3)

    # pairs: core I and Q in the middle of each half, coupling pairs around them
    row_top = upper.bottom - 2.0
    strips = [row_top + 0.5]
    y1 = row_top - 12.0
    lower_pins = []
    leads = cap_row(cell, xc, y1 + 3.2, [("ClIQ1", CPL_LEAD, "e1IQ", "e2IQ"), ("ClQI2", CPL_LEAD, "e2QI", "e1QI")])
    for pins, plus, minus, _ in leads:
        lower_pins += [(plus, pins["top"][0], pins["top"][1], 0.6), (minus, pins["bottom"][0], pins["bottom"][1], 0.6)]
    half = 1.0 + 2 * (CPL_LEAD + 1.2 + 1.6)
    slots = [("qp", "bpQ", "eQ", "vbase", CORE_RB), ("qp", "b1IQ", "e1IQ", "vdd", CPL_RB),
             ("ip", "bpI", "eI", "vbase", CORE_RB), ("ip", "b2QI", "e2QI", "vdd", CPL_RB)]
    for side in (-1, 1):
        net = (lambda name: name) if side < 0 else swap
        degeneration = xc + side * (half + 1.5)
        low, high = resistor(cell, degeneration, y1 + 2.0, *CPL_RDEG)
        ends = ("e1IQ", "e2IQ") if side < 0 else ("e1QI", "e2QI")
        lower_pins += [(ends[0], low[0], low[1], 0.6), (ends[1], high[0], high[1], 0.6)]
        for k, (collector, base, emitter, bias, size) in enumerate(slots):
            edge = half + 3.5 + 15.25 * k
            origin = xc + side * (edge + 8.9)
            pins = npn(cell, origin, y1 + 6.0, side > 0)
            wide = 1.0 if emitter in ("eI", "eQ") else 0.6
            # The collector rises twice, from the bar's outer part, away from the base's rise, so
            # that no collector runs beside its own base.
            outer = pins["bar"][0][0]
            along = [outer + (pins["bar"][2][0] - outer) * step / 8 for step in range(5)]
            spots = [x for x in along if not upper.meets(net(collector), x, pins["c"][1], 0.8)]
            for x in (spots[0], spots[-1]) if len(spots) > 1 else (along[0], along[-1]):
                upper.reach(net(collector), x, pins["c"][1], 0.8)
            upper.reach(net(base), pins["b"][0], pins["b"][1], 0.3)
            lower_pins.append((net(emitter), pins["e"][0], pins["e"][1], wide))
            rb_x = origin + side * 4.6
            low, high = resistor(cell, rb_x, y1 + (3.0 if size == CORE_RB else 1.0), *size)
            upper.reach(net(base), high[0], high[1], 0.3)
            lower_pins.append((bias, low[0], low[1], 0.3))
    strips.append(y1 - 0.9)
    middle = Channel(cell, y1 - 1.8, [("vbase", 0.3), ("vdd", 0.3), ("e1QI", 0.6), ("e2QI", 0.6),
                                      ("e1IQ", 0.6), ("e2IQ", 0.6), ("eI", 1.2), ("eQ", 1.2)])
    for name, x, y, width in lower_pins:
        middle.reach(name, x, y, width)

    # tails, enable switches and their drivers
    y0 = middle.bottom - 8.0
    strips.append(middle.bottom - 1.1)
    strips.append(y0 - 1.8)
    bottom = Channel(cell, y0 - 2.6, [("vtail_core", 0.3), ("vtail_cpl", 0.3), ("engateI", 0.3), ("engateQ", 0.3),
                                      ("engateIQ", 0.3), ("engateQI", 0.3), ("en", 0.3), ("sI", 1.0), ("sQ", 1.0),
                                      ("s1IQ", 0.6), ("s2IQ", 0.6), ("s1QI", 0.6), ("s2QI", 0.6), ("vdd", 0.3),
                                      ("vss", 1.2)])
    tail = (CORE_TAIL[0] / 2, CORE_TAIL[1], CORE_TAIL[2] // 2)
    switch = (CORE_SWITCH[0] / 2, CORE_SWITCH[1], CORE_SWITCH[2] // 2)
    # Core I's pair sits outside core Q's in the row above, so its tail halves sit inside here and
    # both emitter lines run the same distance. A switch's third entry is its gate.
    devices = [("tail", tail, "eI", "sI", "vtail_core"), ("switch", switch, "sI", "engateI", None),
               ("tail", tail, "eQ", "sQ", "vtail_core"), ("switch", switch, "sQ", "engateQ", None),
               ("tail", CPL_TAIL, "e1IQ", "s1IQ", "vtail_cpl"), ("switch", CPL_SWITCH, "s1IQ", "engateIQ", None),
               ("tail", CPL_TAIL, "e2QI", "s2QI", "vtail_cpl"), ("switch", CPL_SWITCH, "s2QI", "engateQI", None)]
    extent = 0.0
    for side in (-1, 1):
        net = (lambda name: name) if side < 0 else swap
        edge = 1.0
        for kind, (w, l, ng), drain, source, gate in devices:
            drain, source = net(drain), (net(source) if kind == "tail" else source)
            width = pcell("nmos", w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng)).bbox().width() / 1000
            x = xc + edge if side > 0 else xc - edge - width
            pins = mos(cell, "nmos", w, l, ng, x, y0)
            wide = 1.0 if drain in ("eI", "eQ", "sI", "sQ") or source in ("sI", "sQ") else 0.6
            if kind == "tail":
                stack(cell, x + width * 0.5, pins["d"][0], "M2", "M3", 2)
                middle.reach(drain, x + width * 0.5, pins["d"][0], wide)
                stack(cell, x + width * 0.25, pins["s"][0], "M2", "M3", 2)
                bottom.reach(source, x + width * 0.25, pins["s"][0], wide)
                stack(cell, x + width * 0.75, pins["g"][0], "M1", "M3")
                bottom.reach(gate, x + width * 0.75, pins["g"][0], 0.3)
            else:
                stack(cell, x + width * 0.25, pins["d"][0], "M2", "M3", 2)
                bottom.reach(drain, x + width * 0.25, pins["d"][0], wide)
                stack(cell, x + width * 0.55, pins["s"][0], "M2", "M3", 2)
                bottom.reach("vss", x + width * 0.55, pins["s"][0], 1.0)
                stack(cell, x + width * 0.8, pins["g"][0], "M1", "M3")
                bottom.reach(source, x + width * 0.8, pins["g"][0], 0.3)
            edge += width + 1.2
        extent = max(extent, edge)

        # enable drivers at the ends: the core's nearer the middle, the coupling pair's outside
        pmos_y = y0 + 2.9
        rail = pmos_y + 2.9
        names = (("engateI", CORE_DRIVER), ("engateQI", CPL_DRIVER)) if side < 0 else (("engateQ", CORE_DRIVER), ("engateIQ", CPL_DRIVER))
        xs = []
        for k, (output, sizes) in enumerate(names):
            x = xc + side * (extent + 1.5 + 6.0 * k) - (4.6 if side < 0 else 0)
            xs.append(x)
            pins = driver_cells(cell, x, y0, sizes, pmos_y)
            stack(cell, pins["in"][0], pins["in"][1], "M1", "M3")
            bottom.reach("en", pins["in"][0], pins["in"][1])
            stack(cell, pins["out"][0], pins["out"][1], "M2", "M3")
            bottom.reach(output, pins["out"][0], pins["out"][1])
            for sx, sy in pins["vss"]:
                rise(cell, sx, sy)
                bottom.reach("vss", sx, sy)
            for sx, sy in pins["vdd"]:
                rise(cell, sx, sy)
                wire(cell, "M3", sx, sy, sx, rail, 0.2)
                land(cell, "M3", sx, rail)
        low, high = (min(xs) - 2.8, max(xs) + 5.0) if side < 0 else (min(xs) - 1.0, max(xs) + 6.5)
        rect(cell, "NWell", low, pmos_y - 0.31, high, pmos_y + 2.6)
        tap_x = min(xs) - 2.3 if side < 0 else max(xs) + 5.0
        tap(cell, "ntap1", tap_x, pmos_y + 0.5, 1, 1)
        stack(cell, tap_x + 0.5, pmos_y + 1.0, "M1", "M3")
        wire(cell, "M3", tap_x + 0.5, pmos_y + 1.0, tap_x + 0.5, rail, 0.2)
        land(cell, "M3", tap_x + 0.5, rail)
        spine = xc + side * (SPINE + 1.2)
        wire(cell, "M4", min(low, spine), rail, max(high, spine), rail, 0.3)
        via(cell, "M3", spine, rail)
    return {"upper": upper, "middle": middle, "bottom": bottom, "strips": strips, "y0": y0}


SPINE = 92.0


def main():
    bank_x = -(16 * COLUMN + CENTRE_GAP) / 2
    parts = core(top, 0.0, 0.0)
    info = bank(top, bank_x, 1.5)
    upper, middle, bottom = parts["upper"], parts["middle"], parts["bottom"]

    # supplies: vss and vdd spines at both ends, the substrate strips and the bank's rails
    for side in (-1, 1):
        for net, offset, width in (("vss", 0.0, 1.0), ("vdd", 1.2, 0.6)):
            x = side * (SPINE + offset)
            wire(top, "M3", x, bottom.y["vss"], x, info["tracks"][net], width)
            for channel in (upper, middle, bottom):
                for track in (net, "shield") if net == "vss" else (net,):
                    if track in channel.y:
                        channel.extend(track, x)
                        for dx in (-0.21, 0.21) if width > 0.8 else (0.0,):
                            rect(top, "V3", x + dx - 0.095, channel.y[track] - 0.095, x + dx + 0.095, channel.y[track] + 0.095)
            via(top, "M3", x, info["tracks"][net])
            wire(top, "M4", x, info["tracks"][net], side * 70.0, info["tracks"][net], 0.2)
        for y in parts["strips"]:
            tap(top, "ptap1", -SPINE - 0.4 if side < 0 else 0, y - 0.4, SPINE + 0.4, 0.8)
            stack(top, side * SPINE, y, "M1", "M3")

    # Tank nodes from the bank's runs down to the core's tracks on TopMetal2. Every drop runs down to
    # the lowest tank track, so all are equally long and cross the same tracks.
    lowest = min(upper.y[net] for net in TANK)
    for net, x, bar in info["drops"]:
        wire(top, "TM2", x, bar, x, lowest, 2.5)
        stack(top, x, upper.y[net], "M4", "TM2")
        upper.extend(net, x)
    # the four tank tracks all run the same length
    low = min(upper.span[net][0] for net in TANK)
    high = max(upper.span[net][1] for net in TANK)
    for net in TANK:
        upper.extend(net, low)
        upper.extend(net, high)
    for channel in (upper, middle, bottom):
        channel.draw()

    # ports on metal in the top cell, in the order of qcore's ports
    places = {net: ("M4", upper.span[net][0] + 0.5, upper.y[net]) for net in TANK}
    places["vbase"] = ("M4", middle.span["vbase"][0] + 0.3, middle.y["vbase"])
    for net in ("vtail_core", "vtail_cpl", "en", "vdd", "vss"):
        places[net] = ("M4", bottom.span[net][0] + 0.3, bottom.y[net])
    for net in ("d4", "d3", "d2", "d1", "d0", "hs"):
        places[net] = ("M4", info["row_ends"]["I"][0] - 3.5, info["tracks"][net])
    for net in PORTS:
        metal, x, y = places[net]
        label(metal, net, x, y)

    if CONFLICTS:
        sys.exit("stubs that meet:\n" + "\n".join(CONFLICTS))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = top.bbox()
    print(f"qcore: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, written to {OUT}")


if __name__ == "__main__":
    main()
