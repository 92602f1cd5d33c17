# ============================================================================
# pisfe_core.py    klayout.db drawing of the pisfe core
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and via rules
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "tap":   (65, 44), "licon": (66, 44), "li":    (67, 20),
    "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44), "met2":  (69, 20),
    "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20), "lvtn":  (125, 44),
}
LABEL_TYPE = 5
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut above each metal as (layer, size, space, enclosure on every side)
CUTS = {
    "li":   ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
}
GRID = 0.005
RING = 0.41

layout = db.Layout()
layout.dbu = 0.001
devices = {}
device_folder = Path("build/layout")


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, left, bottom, right, top):
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(name)).insert(box)
    return box


def fill(cell, name, box):
    return rect(cell, name, box.left, box.bottom, box.right, box.top)


def wire(cell, name, points, width):
    """Manhattan path with square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def cuts(cell, name, box, size, space):
    """As many cuts as fit in box, centred."""
    pitch = size + space
    columns = max(1, int((box.width() - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height() - size) / pitch + 1e-6) + 1)
    x0 = snap(box.center().x - ((columns - 1) * pitch + size) / 2)
    y0 = snap(box.center().y - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, x, y, bottom, top, width=0.6, height=None):
    """Via stack centred at (x, y), with every metal from bottom to top."""
    height = height or width
    box = db.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        fill(cell, metal, box)
    for metal in levels[:-1]:
        name, size, space, enclosure = CUTS[metal]
        cuts(cell, name, box.enlarged(-enclosure, -enclosure), size, space)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(LAYERS[metal][0], LABEL_TYPE)).insert(db.DText(text, snap(x), snap(y)))


def pin(cell, pins, metal, name, box):
    """Label a port on its metal and keep its box for the level above."""
    fill(cell, metal, box)
    label(cell, metal, name, box.center().x, box.center().y)
    pins[name] = box


def sides(inner, outer):
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def tap_ring(cell, box, well=False):
    """p+ tap ring around box, or an n+ ring in an n-well that fills it."""
    outer = box.enlarged(RING, RING)
    for side in sides(box, outer):
        for name in ("tap", "li", "met1"):
            fill(cell, name, side)
        inner = side.enlarged(-0.3, -0.12) if side.width() > side.height() else side.enlarged(-0.12, -0.3)
        cuts(cell, "licon", inner, 0.17, 0.33)
        cuts(cell, "mcon", inner, 0.17, 0.33)
    for side in sides(box.enlarged(-0.125, -0.125), outer.enlarged(0.125, 0.125)):
        fill(cell, "nsdm" if well else "psdm", side)
    if well:
        fill(cell, "nwell", outer.enlarged(0.18, 0.18))
    return outer


def tap_strip(cell, box):
    """p+ tap on li alone, so that met1 can cross it."""
    fill(cell, "tap", box)
    fill(cell, "li", box)
    fill(cell, "psdm", box.enlarged(0.125, 0))
    cuts(cell, "licon", box.enlarged(-0.12, -0.3), 0.17, 0.33)


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

def device(name):
    """The kit cell that Magic generated for name, copied into the layout once."""
    if name not in devices:
        path = device_folder / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"pisfe_core.py: no {path}. Run layout/pisfe_devices.tcl in Magic first (make layout).")
        source = db.Layout()
        source.read(str(path))
        kit = next(cell for cell in source.each_cell() if cell.name.startswith("sky130_fd_pr__"))
        devices[name] = layout.create_cell(kit.name)
        devices[name].copy_tree(kit)
    return devices[name]


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def place(parent, child, x, y, angle=0, mirror=False):
    trans = db.DCplxTrans(1, angle, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def mos_pads(cell):
    """met1 pads of a one-finger MOS drawn without a bottom gate contact."""
    pads = boxes(cell, "met1")
    gate = max(pads, key=lambda box: box.width())
    ends = sorted((box for box in pads if box != gate), key=lambda box: box.left)
    return {"gate": gate, "source": ends[0], "drain": ends[-1]}


def finger_pads(cell):
    """Source and drain strips of a MOS from left to right, its upper and lower gate pads."""
    pads = boxes(cell, "met1")
    strips = sorted((box for box in pads if box.height() > box.width()), key=lambda box: box.left)
    gates = [box for box in pads if box.width() > box.height()]
    return strips, [box for box in gates if box.center().y > 0], [box for box in gates if box.center().y < 0]


def resistor_ends(cell, trans):
    """(lower pad, upper pad) of each resistor segment, from left to right."""
    pads = sorted((trans * box for box in boxes(cell, "met1")), key=lambda box: (round(box.center().x, 2), box.center().y))
    return list(zip(pads[0::2], pads[1::2]))


def series(cell, ends):
    """Join the segments in series and give both free ends."""
    for k in range(len(ends) - 1):
        a, b = ends[k][k % 2], ends[k + 1][k % 2]
        rect(cell, "met1", a.left, a.bottom, b.right, a.top)
    return ends[0][1], ends[-1][1 - len(ends) % 2]


# ----------------------------------------------------------------------------
# Row helpers
# ----------------------------------------------------------------------------

class Part:
    """A placed device cell: outline, strips with their nets, gate pads."""

    def __init__(self, box, strips, pads, gate):
        self.box, self.strips, self.pads, self.gate = box, strips, pads, gate

    def strip(self, index):
        return self.strips[index][1]


def alternate(source, drain, fingers):
    return [drain if k % 2 else source for k in range(fingers + 1)]


def row_width(parts, gap):
    return sum(device(name).dbbox().width() for name, _, _ in parts) + gap * (len(parts) - 1)


def mos_row(cell, parts, x, y, gap):
    """Device cells from left to right, strip bottoms at y."""
    placed = []
    for name, gate, nets in parts:
        kit = device(name)
        strips, pads, _ = finger_pads(kit)
        outline = kit.dbbox()
        trans = place(cell, kit, x - outline.left, y - strips[0].bottom)
        placed.append(Part(trans * outline, [(net, trans * box) for net, box in zip(nets, strips)],
                           [trans * box for box in pads], gate))
        x = placed[-1].box.right + gap
    return placed


def bar(cell, parts, net, y, left=0.0, right=0.0, height=0.32):
    """met2 bar at y joining the strips of net, with a via on each."""
    chosen = [box for part in parts for name, box in part.strips if name == net]
    for box in chosen:
        if y - 0.16 < box.bottom or y + 0.16 > box.top:
            rect(cell, "met1", box.left, min(box.bottom, y - 0.16), box.right, max(box.top, y + 0.16))
        via(cell, box.center().x, y, "met1", "met2", 0.32)
    xs = [box.center().x for box in chosen]
    return rect(cell, "met2", min(xs) - 0.16 - left, y - height / 2, max(xs) + 0.16 + right, y + height / 2)


def gate_bar(cell, parts, left=0.0, right=0.0):
    """met1 bar over the gate pads of parts."""
    pads = [pad for part in parts for pad in part.pads]
    return rect(cell, "met1", min(pad.left for pad in pads) - left, pads[0].bottom,
                max(pad.right for pad in pads) + right, pads[0].top + 0.1)


def short(cell, part):
    """Tie a one-finger dummy's strips and gate together at its gate end."""
    first, last = part.strip(0), part.strip(-1)
    rect(cell, "met1", first.left, first.top - 0.3, last.right, part.pads[0].top)


def drop(cell, x, top, bottom, width=0.32):
    """met2 run down from top to bottom."""
    return rect(cell, "met2", x - width / 2, bottom, x + width / 2, top)


def track(cell, metal, xs, y, right=None, width=0.4):
    """Horizontal track at y joined to the met2 runs that end on it at xs."""
    high = max(list(xs) + ([] if right is None else [right]))
    box = rect(cell, metal, min(xs) - 0.2, y - width / 2, high + 0.2, y + width / 2)
    for x in xs:
        if metal == "met1":
            via(cell, x, y, "met1", "met2", 0.32)
        else:
            via(cell, x, y, "met2", metal, 0.4)
    return box


# ----------------------------------------------------------------------------
# Charge amplifier
# ----------------------------------------------------------------------------

# pisfe_csa takes the left section of the core up to CSA_WIDTH and the space
# above the feedback, where the input row, the fold sources and their
# degeneration units sit next to FB.
CSA_WIDTH = 154.0

# input row: A an XM1 finger, B the XMR1 finger, D a shorted dummy
INPUT_ROW = "DAAAABAAAAD"
INPUT_PITCH = 1.7

# fold sources in one well, XMPF in two halves around its copies
FOLD_ROW = [
    ("csa_fold1", "VDD",    ["VDD", "VDD"]),
    ("csa_fold2", "vbpref", alternate("bsrc", "pref", 2)),
    ("csa_fold",  "vbp",    alternate("fsrc", "fold", 28)),
    ("csa_fold7", "vbp",    alternate("rsrc", "rfold", 7)),
    ("csa_fold1", "vbp",    alternate("vsrc", "vcnref", 1)),
    ("csa_fold",  "vbp",    alternate("fsrc", "fold", 28)),
    ("csa_fold1", "VDD",    ["VDD", "VDD"]),
]
CASCODE_ROW = [
    ("csa_casc2",  "vcp",    alternate("pref", "vbpref", 2)),
    ("csa_casc8",  "vcp",    alternate("fold", "CSAOUT", 8)),
    ("csa_casc1",  "vcp",    alternate("rfold", "vrep", 1)),
    ("csa_pdiode", "vcpref", ["vcpref", "VDD"]),
]

# degeneration units from the left: D dummy, B the XMPB string, R XRR0, F the
# XRF units, V the XMPV string
UNIT_ROW = "DBBBBBRFFFFFFFFVVVVVVVD"


# MIM units row by row from the bottom: F VREF, N nbias, R vrep, C vcn on
# VSS bottom plates, B vbp, P vcp on VDD. The last column is mirrored so that
# its top plates face the corridor.
CSA_CAPS = ["FFFFR", "NNNNR", "BBBBC", "BBBBP"]
CAP_NETS = {"F": ("VREF", "VSS"), "N": ("nbias", "VSS"), "R": ("vrep", "VSS"),
            "C": ("vcn", "VSS"), "B": ("vbp", "VDD"), "P": ("vcp", "VDD")}
CSA_CAP_ORIGIN = (1.0, 4.0)
CSA_CAP_PITCH = (28.4, 27.0)

# filter lines from the top of the array, filtered end first
FILTER_LINES = [("vcp", "vcpref"), ("vbp", "vbpref"), ("vcn", "vcnref"), ("nbias", "IBCSA"), ("VREF", "vrep")]

# NMOS rows
SINK_ROW = [
    ("csa_sink1", "VSS",   ["VSS", "VSS"]),
    ("csa_sink8", "nbias", alternate("VSS", "sink", 8)),
    ("csa_sink1", "nbias", alternate("VSS", "rsink", 1)),
]
BIAS_ROW = [
    ("csa_sink1", "VSS",    ["VSS", "VSS"]),
    ("csa_cv",    "vcnref", alternate("VSS", "vcnref", 1)),
    ("csa_sink1", "IBCSA",  alternate("VSS", "vcpref", 1)),
    ("csa_sink2", "IBCSA",  alternate("VSS", "vbpref", 2)),
    ("csa_sink4", "IBCSA",  alternate("VSS", "IBCSA", 4)),
]
NCASCODE_ROW = [
    ("csa_ncasc8", "vcn", alternate("sink", "CSAOUT", 8)),
    ("csa_ncasc1", "vcn", alternate("rsink", "vrep", 1)),
]

# Vertical met3 runs in the corridor between the MIM array and the feedback,
# from the left. The first keeps 1.34 um from the MIM bottom plates (capm.11).
SPINES = ["vcp", "vbp", "vbpref", "vcpref", "vcnref", "CSAOUT", "vrep", "vcn", "nbias", "IBCSA", "VREF"]
SPINE_PITCH = 1.1


def draw_input_row(cell, right, bottom):
    """XM1 and XMR1 fingers between dummies, in a substrate ring."""
    unit = device("csa_input")
    outline = unit.dbbox()
    width = (len(INPUT_ROW) - 1) * INPUT_PITCH + outline.width() + 1.6
    inner = db.DBox(right - RING - width, bottom + RING, right - RING, bottom + RING + 15.64)
    y = inner.bottom + 7.74
    x0 = inner.left + 0.8 - outline.left
    strips, uppers, lowers = finger_pads(unit)
    parts = []
    for k, kind in enumerate(INPUT_ROW):
        gate, drain = {"A": ("IN", "fold"), "B": ("vrep", "rfold"), "D": ("VSS", "VSS")}[kind]
        trans = place(cell, unit, x0 + k * INPUT_PITCH, y)
        parts.append(Part(trans * outline, [("VSS", trans * strips[0]), (drain, trans * strips[1])],
                          [trans * uppers[0], trans * lowers[0]], gate))
    row = db.DBox(parts[0].box.left, y - 6.375, parts[-1].box.right, y + 6.375)
    fill(cell, "nsdm", row)
    fill(cell, "lvtn", row.enlarged(-0.235, 0.055))

    # dummies shorted to the source bar
    for part in (parts[0], parts[-1]):
        first, last = part.strip(0), part.strip(1)
        rect(cell, "met1", first.left, first.top - 0.3, last.right, part.pads[0].top)
    bar(cell, parts, "VSS", y - 4.0)
    rect(cell, "met2", inner.left - 0.37, y - 4.16, inner.right + 0.37, y - 3.84)
    for x in (inner.left - RING / 2, inner.right + RING / 2):
        via(cell, x, y - 4.0, "met1", "met2", 0.32)

    # IN on the lower gate pads, clear of the XMR1 pad
    inputs = [part for part in parts if part.gate == "IN"]
    low = inputs[0].pads[1].bottom
    for part in inputs:
        pad = part.pads[1]
        rect(cell, "met1", pad.left, low - 0.6, pad.right, pad.top)
    gate = rect(cell, "met1", inputs[0].pads[1].left, low - 0.6, inner.right - 0.2, low - 0.2)
    via(cell, inner.right - 0.45, gate.center().y, "met1", "met2", 0.32)
    rect(cell, "met2", inner.right - 0.61, gate.center().y - 0.16, right + 1.2, gate.center().y + 0.16)

    # fold halves, rfold and vrep up
    y_bar = y + 4.0
    bar(cell, parts[1:5], "fold", y_bar)
    bar(cell, parts[6:10], "fold", y_bar)
    bar(cell, parts[5:6], "rfold", y_bar)
    top = inner.top + RING
    stubs = [("fold", parts[2].strip(1).center().x, y_bar), ("fold", parts[7].strip(1).center().x, y_bar),
             ("rfold", parts[5].strip(1).center().x, y_bar)]
    pad = parts[5].pads[0]
    rect(cell, "met1", pad.left, pad.bottom, pad.right, pad.top + 0.72)
    via(cell, pad.left + 0.16, pad.top + 0.56, "met1", "met2", 0.32)
    stubs.append(("vrep", pad.left + 0.16, pad.top + 0.56))
    for net, x, start in stubs:
        drop(cell, x, top, start)

    ring = tap_ring(cell, inner)
    return ring, [(net, x, top) for net, x, _ in stubs], (right + 1.2, gate.center().y)


def draw_fold_well(cell, right, bottom):
    """Fold sources in one row, the PMOS cascodes under its right end."""
    width = row_width(FOLD_ROW, 0.6)
    inner = db.DBox(right - RING - width - 1.8, bottom + RING, right - RING, bottom + RING + 14.33)
    y_cascode = inner.bottom + 0.9 + 1.43
    y_fold = y_cascode + 6.8
    fold = mos_row(cell, FOLD_ROW, inner.left + 0.9, y_fold - 3.68, 0.6)
    width = row_width(CASCODE_ROW, 1.3)
    cascode = mos_row(cell, CASCODE_ROW, inner.right - 0.9 - width, y_cascode - 1.43, 1.3)
    top, low = inner.top + RING, inner.bottom - RING

    # dummies on the well
    for part, side in ((fold[0], inner.left - 0.1), (fold[-1], inner.right + 0.1)):
        short(cell, part)
        strip = part.strip(0) if side < part.box.left else part.strip(-1)
        rect(cell, "met1", min(side, strip.left), y_fold - 0.3, max(side, strip.right), y_fold + 0.3)

    # sources up and drains down, each from the strip named
    up, down = [], []
    for part, source, drain in ((fold[1], 0, 1), (fold[2], 14, 13), (fold[3], 2, 5), (fold[4], 0, 1), (fold[5], 14, 1)):
        for index, y, stubs, end in ((source, y_fold + 2.0, up, top), (drain, y_fold - 2.3, down, low)):
            net = part.strips[index][0]
            bar(cell, [part], net, y)
            x = part.strip(index).center().x
            drop(cell, x, max(y, end), min(y, end))
            stubs.append((net, x, end))

    # gates, each with a stack up to met3 or met4 above its bar
    stacks = {}
    for net, parts, metal in (("vbpref", fold[1:2], "met3"), ("vbp", fold[2:6], "met4")):
        gate = gate_bar(cell, parts)
        x = parts[0].pads[1].center().x
        rect(cell, "met1", x - 0.3, gate.top - 0.05, x + 0.3, y_fold + 4.8)
        via(cell, x, y_fold + 4.5, "met1", metal)
        stacks[net] = (x, y_fold + 4.5)

    # cascode sources out past their left ends, drains straight down
    for part in cascode[:3]:
        source, drain = part.strips[0][0], part.strips[1][0]
        box = bar(cell, [part], source, y_cascode + 0.5, left=0.8)
        drop(cell, box.left + 0.16, box.top, low)
        down.append((source, box.left + 0.16, low))
        bar(cell, [part], drain, y_cascode - 0.9)
        x = part.strip(3 if len(part.strips) > 4 else 1).center().x
        drop(cell, x, y_cascode - 0.9, low)
        down.append((drain, x, low))
    gate = gate_bar(cell, cascode[:3], left=1.6)
    via(cell, gate.left + 0.3, gate.center().y, "met1", "met4")
    stacks["vcp"] = (gate.left + 0.3, gate.center().y)

    # vcpref diode, source on the well
    diode = cascode[3]
    drain, source = diode.strip(0), diode.strip(1)
    rect(cell, "met1", drain.left, drain.top - 0.3, drain.right + 0.5, diode.pads[0].top)
    rect(cell, "met1", source.left, y_cascode + 0.2, inner.right + 0.1, y_cascode + 0.8)
    via(cell, drain.center().x, y_cascode - 0.9, "met1", "met2", 0.32)
    drop(cell, drain.center().x, y_cascode - 0.9, low)
    down.append(("vcpref", drain.center().x, low))

    ring = tap_ring(cell, inner, well=True)
    return ring, down, up, stacks


def unit_drops():
    """Units whose lower ends drop to the channel under the array."""
    b, f, v = ([i for i, kind in enumerate(UNIT_ROW) if kind == k] for k in "BFV")
    return {b[0]: "VDD", b[4]: "bsrc", UNIT_ROW.index("R"): "rsrc", f[3]: "fsrc", v[-1]: "vsrc"}


def draw_unit_array(cell, centre, bottom):
    """Degeneration units in one row, VDD on top, in a substrate ring."""
    units = device("csa_unit")
    outline = units.dbbox()
    inner = db.DBox(centre - outline.width() / 2 - 1.0, bottom + RING,
                    centre + outline.width() / 2 + 1.0, bottom + RING + outline.height() + 2.0)
    ends = resistor_ends(units, place(cell, units, inner.center().x, inner.center().y))
    lower, upper = [pair[0] for pair in ends], [pair[1] for pair in ends]
    b, f, v = ([i for i, kind in enumerate(UNIT_ROW) if kind == k] for k in "BFV")
    r = UNIT_ROW.index("R")

    def join(a, z):
        rect(cell, "met1", a.left, a.bottom, z.right, a.top)

    # dummies on the ring
    for index, side in ((0, inner.left - 0.1), (len(ends) - 1, inner.right + 0.1)):
        for head in ends[index]:
            rect(cell, "met1", min(side, head.left), head.bottom, max(side, head.right), head.top)

    # XMPB string from VDD at the bottom of its first unit, XMPV string
    # from VDD at the top of its first
    join(upper[b[0]], upper[b[1]])
    join(lower[b[1]], lower[b[2]])
    join(upper[b[2]], upper[b[4]])
    join(lower[b[3]], lower[b[4]])
    for k in range(len(v) - 1):
        join(*((lower if k % 2 == 0 else upper)[i] for i in (v[k], v[k + 1])))
    join(lower[f[0]], lower[f[-1]])
    join(upper[r], upper[v[0]])

    # bottom ends down, VDD up
    low, top = inner.bottom - RING, inner.top + RING
    down = []
    for index, net in unit_drops().items():
        head = lower[index]
        via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
        drop(cell, head.center().x, head.center().y, low)
        down.append((net, head.center().x, low))
    up = []
    for head in (upper[f[1]], upper[f[-2]]):
        via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
        drop(cell, head.center().x, top, head.center().y)
        up.append(("VDD", head.center().x, top))
    ring = tap_ring(cell, inner)
    return ring, down, up


def draw_fold_side(cell, right, bottom):
    """Input row, fold well and degeneration units stacked above the feedback."""
    input_ring, input_up, input_pin = draw_input_row(cell, right, bottom)
    levels = [input_ring.top + 0.7 + 0.8 * k for k in range(7)]
    well, down, up, stacks = draw_fold_well(cell, right, levels[-1] + 0.7)
    # The units sit where none of their ends drops onto a source run of
    # another net coming up from the well.
    ends = resistor_ends(device("csa_unit"), db.DCplxTrans())
    heads = [ends[index][0].center().x for index in unit_drops()]
    base = (well.left + well.right) / 2 + 6.0
    centre = next(base + 0.1 * k for k in range(19)
                  if all(abs(base + 0.1 * k + head - x) > 0.8 for head in heads for _, x, _ in up))
    unit_ring, unit_down, unit_up = draw_unit_array(cell, centre, well.top + 3.8)

    # channel under the well
    routes = {}
    for net, level, metal in (("fold", 0, "met1"), ("rfold", 1, "met1"), ("vrep", 2, "met3"), ("pref", 3, "met1"),
                              ("CSAOUT", 3, "met3"), ("vcnref", 4, "met3"), ("vcpref", 5, "met3"), ("vbpref", 6, "met3")):
        xs = []
        for stub_net, x, end in input_up + down:
            if stub_net == net:
                drop(cell, x, max(end, levels[level]), min(end, levels[level]))
                xs.append(x)
        routes[net] = track(cell, metal, xs, levels[level])

    # channel between the well and the units
    levels = [well.top + 0.7 + 0.8 * k for k in range(4)]
    for stub_net, x, end in unit_down:
        if stub_net == "VDD":
            drop(cell, x, end, well.top - RING / 2)
            via(cell, x, well.top - RING / 2, "met1", "met2", 0.32)
    for net, level in (("bsrc", 0), ("fsrc", 1), ("rsrc", 2), ("vsrc", 3)):
        xs = []
        for stub_net, x, end in up + unit_down:
            if stub_net == net:
                drop(cell, x, max(end, levels[level]), min(end, levels[level]))
                xs.append(x)
        track(cell, "met1", xs, levels[level])
    return dict(input=input_ring, well=well, units=unit_ring, routes=routes, stacks=stacks,
                vdd=unit_up, pin=input_pin)


def draw_cap_array(cell, spine, vss_top, vdd_bottom):
    """MIM units with their bottom plates strapped to the rails."""
    cap = device("csa_cap")
    plate, strip = sorted(boxes(cap, "met4"), key=lambda box: -box.area())
    bottom = boxes(cap, "met3")[0]
    x0, y0 = CSA_CAP_ORIGIN
    pitch_x, pitch_y = CSA_CAP_PITCH
    units = {}
    for r, row in enumerate(CSA_CAPS):
        for c, kind in enumerate(row):
            x, y = x0 - bottom.left + c * pitch_x, y0 - bottom.bottom + r * pitch_y
            last = c == len(row) - 1
            trans = place(cell, cap, x, y, angle=180 if last else 0, mirror=last)
            units[r, c] = (kind, trans * plate, trans * bottom)

    # bottom plates to the rails, row to row where the nets agree
    for (r, c), (kind, _, box) in units.items():
        net = CAP_NETS[kind][1]
        if r == 0 and net == "VSS":
            rect(cell, "met3", box.left + 4, vss_top - 0.5, box.right - 4, box.bottom + 0.5)
        if r == len(CSA_CAPS) - 1 and net == "VDD":
            rect(cell, "met3", box.left + 4, box.top - 0.5, box.right - 4, vdd_bottom + 0.5)
        if (r + 1, c) in units:
            above = units[r + 1, c]
            if CAP_NETS[above[0]][1] == net:
                rect(cell, "met3", box.left + 4, box.top - 0.5, box.right - 4, above[2].bottom + 0.5)

    def tab(box, y0, y1):
        rect(cell, "met4", box.left + 2.0, min(y0, y1), box.left + 3.0, max(y0, y1))

    # VREF, nbias and vbp plates on channels under or between the rows, with
    # VREF running on to its pin at the left edge
    points, channels = {}, {}
    columns = len(CSA_CAPS[0]) - 1
    for net, rows, y, height, left in (
            ("VREF",  [0],    units[0, 0][1].bottom - 2.6,                          0.8, -1.2),
            ("nbias", [1],    (units[1, 0][2].top + units[2, 0][2].bottom) / 2,     1.0, units[0, 0][1].left + 2.0),
            ("vbp",   [2, 3], (units[2, 0][2].top + units[3, 0][2].bottom) / 2,     0.8, units[0, 0][1].left + 2.0)):
        channels[net] = rect(cell, "met4", left, y - height / 2, spine[net] + 0.3, y + height / 2)
        for r in rows:
            for c in range(columns):
                box = units[r, c][1]
                tab(box, box.center().y, y)
        points[net] = [(y, "met4")]

    # Top plates of the last column go straight into the corridor, vcn and
    # vcp low on their plates to stay under the fold-side channel and beside
    # the vbp channel.
    for r, offset in enumerate((16.0, 12.0, 0.35, 0.8)):
        kind, box, _ = units[r, columns]
        net = CAP_NETS[kind][0]
        y = box.bottom + offset
        rect(cell, "met4", box.right - 0.5, y - 0.3, spine[net] + 0.3, y + 0.3)
        points.setdefault(net, []).append((y, "met4"))
    return units, points, channels["VREF"]


def draw_filter(cell, right, bottom):
    """The ten filter resistors as six-segment lines, turned so that every
    line ends on the corridor side."""
    kit = device("csa_filter")
    outline = kit.dbbox()
    size = db.DCplxTrans(1, 270, False, 0, 0) * outline
    inner = db.DBox(right - RING - size.width() - 2.0, bottom + RING, right - RING, bottom + RING + size.height() + 2.0)
    trans = place(cell, kit, inner.center().x, inner.center().y, angle=270)
    ends = [(trans * low, trans * high) for low, high in resistor_ends(kit, db.DCplxTrans())]

    # dummies on the ring
    for pair in (ends[0], ends[-1]):
        for head in pair:
            side = inner.left - 0.1 if head.center().x < inner.center().x else inner.right + 0.1
            rect(cell, "met1", min(side, head.left), head.bottom, max(side, head.right), head.top)

    # six segments in series for each line
    terminals = []
    segments = (len(ends) - 2) // len(FILTER_LINES)
    for k, nets in enumerate(FILTER_LINES):
        line = ends[1 + k * segments:1 + (k + 1) * segments]
        for j in range(segments - 1):
            fill(cell, "met1", line[j][j % 2] + line[j + 1][j % 2])
        for net, head in zip(nets, (line[0][1], line[-1][1])):
            terminals.append((net, head))
    ring = tap_ring(cell, inner)
    return ring, terminals


def draw_nmos(cell, right, bottom):
    """Sinks, NMOS cascodes and bias devices in one substrate ring."""
    width = row_width(BIAS_ROW, 0.8) + 2.5 + row_width(NCASCODE_ROW, 0.8)
    inner = db.DBox(right - RING - width - 1.8, bottom + RING, right - RING, bottom + RING + 11.8)
    y_sink = inner.bottom + 1.66
    y_upper = y_sink + 2.9

    # sinks along the bottom, cascodes above their right end, bias beside
    sinks = mos_row(cell, SINK_ROW, inner.right - 0.9 - row_width(SINK_ROW, 0.8), y_sink, 0.8)
    cascodes = mos_row(cell, NCASCODE_ROW, inner.right - 0.9 - row_width(NCASCODE_ROW, 0.8), y_upper, 0.8)
    bias = mos_row(cell, BIAS_ROW, inner.left + 0.9, y_upper, 0.8)

    # sources on VSS bars under each row, dummies shorted
    for row, y in ((sinks, y_sink), (bias, y_upper)):
        bar(cell, row, "VSS", y - 0.6)
        rect(cell, "met2", inner.left - 0.37, y - 0.76, row[-1].box.right - 0.4, y - 0.44)
        via(cell, inner.left - RING / 2, y - 0.6, "met1", "met2", 0.32)
        short(cell, row[0])
    via(cell, inner.right + RING / 2, y_sink - 0.6, "met1", "met2", 0.32)
    rect(cell, "met2", sinks[0].box.left, y_sink - 0.76, inner.right + 0.37, y_sink - 0.44)

    # sink drains up into the cascode sources, XMNS's under the middle of XMNC
    exits = {}
    for part, target in zip(sinks[1:], cascodes):
        net = part.strips[1][0]
        centre = (part.strip(1).bottom + part.strip(1).top) / 2
        box = bar(cell, [part], net, centre)
        x = target.box.center().x if len(part.strips) > 2 else part.strip(1).center().x
        rect(cell, "met2", box.left, box.bottom, max(box.right, x + 0.16), box.top)
        drop(cell, x, y_upper - 0.6, centre)
        exits[net] = x
    for part in cascodes:
        net = part.strips[0][0]
        box = bar(cell, [part], net, y_upper - 0.6)
        rect(cell, "met2", min(box.left, exits[net] - 0.16), box.bottom, max(box.right, exits[net] + 0.16), box.top)

    # drains up to tracks above the upper rows
    tracks = ["vbpref", "vcpref", "vcnref", "CSAOUT", "vrep", "IBCSA"]
    levels = {net: y_upper + 2.6 + 0.8 * k for k, net in enumerate(tracks)}
    xs = {net: [] for net in tracks}
    for part in cascodes + bias[1:]:
        net = part.strips[1][0]
        centre = (part.strip(1).bottom + part.strip(1).top) / 2
        bar(cell, [part], net, centre)
        x = part.strip(1).center().x
        drop(cell, x, levels[net], centre)
        xs[net].append(x)
    points = {}
    for net in tracks:
        box = track(cell, "met1", xs[net], levels[net], right=inner.right - 0.6)
        via(cell, inner.right - 0.6, levels[net], "met1", "met2", 0.32)
        points[net] = [(levels[net], "met2", inner.right - 0.6)]

    # gates, the diodes closed on their own drains
    for row in (sinks[1:], cascodes):
        gate = gate_bar(cell, row, right=0.9)
        via(cell, gate.right - 0.16, gate.center().y, "met1", "met2", 0.32)
        points[row[0].gate] = [(gate.center().y, "met2", gate.right - 0.16)]
    gate = gate_bar(cell, bias[2:])
    diode = bias[-1]
    via(cell, diode.strip(1).center().x, gate.center().y, "met1", "met2", 0.32)
    cv = bias[1]
    strip = cv.strip(1)
    rect(cell, "met1", strip.left - 0.5, strip.top - 0.2, strip.right, cv.pads[0].top)

    ring = tap_ring(cell, inner)
    return ring, points


def draw_spines(cell, spine, points):
    """Corridor runs, joined at each point (y, landing metal, met2 start)."""
    for net, entries in points.items():
        x = spine[net]
        ys = [entry[0] for entry in entries]
        rect(cell, "met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for entry in entries:
            y, metal = entry[0], entry[1]
            if metal == "met2":
                start = entry[2]
                rect(cell, "met2", min(start, x), y - 0.16, max(start, x), y + 0.16)
                via(cell, x, y, "met2", "met3", 0.4)
            elif metal == "met4":
                via(cell, x, y, "met3", "met4", 0.6)


def draw_csa(feedback_box, csaout_y, csaout_above, vss_top, vdd_bottom, ring_top):
    """The charge amplifier around and above the feedback, wired through
    the corridor between its MIM array and the feedback."""
    cell, pins = layout.create_cell("pisfe_csa"), {}
    fold = draw_fold_side(cell, feedback_box.right - 0.4, feedback_box.top + 0.6)
    cap_right = CSA_CAP_ORIGIN[0] + (len(CSA_CAPS[0]) - 1) * CSA_CAP_PITCH[0] + device("csa_cap").dbbox().width()
    spine = {net: cap_right + 1.7 + SPINE_PITCH * k for k, net in enumerate(SPINES)}
    units, points, vref = draw_cap_array(cell, spine, vss_top, vdd_bottom)
    nmos, nmos_points = draw_nmos(cell, cap_right - 0.26, vss_top + 0.4)
    for net, entries in nmos_points.items():
        points.setdefault(net, []).extend(entries)
    resistors, terminals = draw_filter(cell, cap_right - 0.26, nmos.top + 0.8)
    for net, head in terminals:
        via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
        points.setdefault(net, []).append((head.center().y, "met2", head.center().x))

    # channel tracks under the fold well turn down into the corridor
    routes = fold["routes"]
    for net in ("vrep", "vcnref", "vcpref", "vbpref"):
        box = routes[net]
        rect(cell, "met3", spine[net] - 0.2, box.bottom, box.left + 0.4, box.top)
        points[net].append((box.center().y, "met3"))
    x, y = fold["stacks"]["vbpref"]
    rect(cell, "met3", x - 0.2, routes["vbpref"].bottom, x + 0.2, y)

    # vbp to the fold gates, vcp to the cascode gates and its MIM unit
    x, y = fold["stacks"]["vbp"]
    rect(cell, "met4", spine["vbp"] - 0.3, y - 0.3, x + 0.3, y + 0.3)
    points["vbp"].append((y, "met4"))
    x, y = fold["stacks"]["vcp"]
    plate = units[len(CSA_CAPS) - 1, len(CSA_CAPS[0]) - 1][1]
    level = fold["units"].top + 1.4
    rect(cell, "met4", x - 0.3, y, x + 0.3, level + 0.3)
    rect(cell, "met4", plate.right - 0.5, level - 0.3, x + 0.3, level + 0.3)

    # The PMOS cascode drops CSAOUT straight into the feedback's drain bar,
    # clear of the input row, and the NMOS cascode reaches the feedback's
    # side on met4 from the corridor.
    box, x = routes["CSAOUT"], csaout_above.center().x
    rect(cell, "met3", x - 0.3, box.bottom, box.right, box.top)
    via(cell, x, box.center().y, "met3", "met4")
    rect(cell, "met4", x - 0.3, csaout_above.center().y, x + 0.3, box.center().y)
    via(cell, x, csaout_above.center().y, "met3", "met4")
    points["CSAOUT"].append((csaout_y, "met4"))
    points["IBCSA"].append((1.5, "met3"))
    pins["CSAOUT"] = spine["CSAOUT"]
    draw_spines(cell, spine, points)

    # substrate and supply ties
    input_ring, well = fold["input"], fold["well"]
    x = input_ring.left + 2.0
    rect(cell, "met1", x, feedback_box.top - 0.4, x + 1.0, input_ring.bottom + 0.2)
    for x in (nmos.left + 3.0, nmos.right - 3.0):
        rect(cell, "met1", x, vss_top - 1.8, x + 1.0, nmos.bottom + 0.2)
        rect(cell, "met1", x, nmos.top - 0.2, x + 1.0, resistors.bottom + 0.2)
    x = fold["units"].left + 1.0
    via(cell, x, fold["units"].top - RING / 2, "met1", "met2", 0.32)
    drop(cell, x, ring_top, fold["units"].top - RING / 2)
    via(cell, x, ring_top - RING / 2, "met1", "met2", 0.32)
    x = fold["units"].left - 2.5
    via(cell, x, well.top - RING / 2, "met1", "met2", 0.32)
    for x, y in [(x, well.top - RING / 2)] + [(x, top) for _, x, top in fold["vdd"]]:
        drop(cell, x, vdd_bottom + 1.0, y)
        via(cell, x, vdd_bottom + 1.0, "met2", "met3", 0.4)

    pins["IN"] = fold["pin"]
    pins["IBCSA"] = spine["IBCSA"]
    pins["VREF"] = vref
    return cell, pins


# ----------------------------------------------------------------------------
# Feedback
# ----------------------------------------------------------------------------

# MIM units row by row from the bottom: F is CF, C a CPZ unit, D a dummy with
# both plates on SI
CAP_ARRAY = ["DCCCD", "CCFCC", "DCCCD"]
CAP_PITCH = (9.98, 8.52)

# one row of feedback devices: M is MF, P an MPZ unit, D a dummy on VSS
FEEDBACK_ROW = "DPPPPPMPPPPPD"
FEEDBACK_PITCH = 1.6
BAR = 0.52


def draw_feedback():
    cell, pins = layout.create_cell("pisfe_feedback"), {}
    cap, nfet = device("feedback_cap"), device("feedback_nfet")
    pitch_x, pitch_y = CAP_PITCH
    rows, columns = len(CAP_ARRAY), len(CAP_ARRAY[0])
    middle = rows // 2

    # The MIM units are mirrored so that the top plate of CF faces the gap
    # that FB takes.
    plates = sorted(boxes(cap, "met4"), key=lambda box: box.area())
    strip, plate = plates[0], plates[-1]
    bottom = boxes(cap, "met3")[0]
    units = {}
    for r, row in enumerate(CAP_ARRAY):
        for c, kind in enumerate(row):
            units[r, c] = place(cell, cap, c * pitch_x, r * pitch_y, angle=180, mirror=True)

    def unit(r, c, box):
        return units[r, c] * box

    # dummy plates shorted
    for (r, c), trans in units.items():
        if CAP_ARRAY[r][c] == "D":
            top, contact = trans * plate, trans * strip
            rect(cell, "met4", contact.left, top.bottom, top.right, top.top)

    # SI bars and buses
    lowest, highest = unit(0, 0, bottom).bottom, unit(rows - 1, 0, bottom).top
    lower_bus = db.DBox(unit(0, 0, plate).center().x - BAR / 2, lowest - 0.84 - BAR,
                        unit(0, columns - 1, plate).center().x + BAR / 2, lowest - 0.84)
    upper_bus = db.DBox(lower_bus.left, highest + 0.84, unit(0, columns // 2, plate).center().x + BAR / 2, highest + 0.84 + BAR)
    fill(cell, "met4", lower_bus)
    fill(cell, "met4", upper_bus)
    for c in range(columns):
        x = unit(0, c, plate).center().x
        start = 0
        for number, run in enumerate("".join(row[c] for row in CAP_ARRAY).split("F")):
            if run:
                low = lower_bus.bottom if number == 0 else unit(start, c, plate).bottom
                high = upper_bus.top if number > 0 or c == 0 else unit(start + len(run) - 1, c, plate).top
                rect(cell, "met4", x - BAR / 2, low, x + BAR / 2, high)
            start += len(run) + 1

    # bottom plates on CSAOUT, clear of the FB gap
    def join(r, c):
        a, b = unit(r, c, bottom), unit(r, c + 1, bottom)
        rect(cell, "met3", a.right, a.bottom, b.left, a.top)

    for c in range(1, columns - 1):
        rect(cell, "met3", unit(0, c, bottom).left, lowest, unit(0, c, bottom).right, highest)
    for c in range(1, columns - 2):
        join(0, c)
    join(middle, 0)
    join(middle, columns - 2)

    # CF top plate to the FB gap
    cf = next((r, c) for (r, c) in units if CAP_ARRAY[r][c] == "F")
    cf_plate = unit(*cf, plate)
    channel = snap((cf_plate.right + unit(cf[0], cf[1] + 1, strip).left) / 2)
    rect(cell, "met4", cf_plate.right - 0.1, cf_plate.center().y - 1, channel + BAR / 2, cf_plate.center().y + 1)

    # feedback row, MF over the FB gap
    pads = mos_pads(nfet)
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    row_y = upper_bus.top + 9.0
    x0 = channel - (turn * pads["source"]).center().x - (len(FEEDBACK_ROW) // 2) * FEEDBACK_PITCH
    placed = []
    for i, kind in enumerate(FEEDBACK_ROW):
        trans = place(cell, nfet, x0 + i * FEEDBACK_PITCH, row_y, angle=90)
        placed.append((kind, {key: trans * box for key, box in pads.items()}))
    active = [pad for kind, pad in placed if kind != "D"]

    for kind, pad in placed:
        gate, source, drain = pad["gate"], pad["source"], pad["drain"]
        rect(cell, "met1", gate.left, drain.bottom - 0.13, drain.right, drain.top)
        if kind == "D":
            rect(cell, "met1", gate.left, source.bottom, source.right, source.top + 0.13)
        elif kind == "P":
            rect(cell, "met1", source.left, source.bottom - 0.24, source.right, source.top)
            via(cell, source.center().x, source.bottom - 0.005, "met1", "met2", 0.32)

    # CSAOUT bar and SI bus
    top = active[0]["drain"].top
    rect(cell, "met1", active[0]["gate"].left, top - 0.4, active[-1]["drain"].right, top)
    source_y = active[0]["source"].bottom - 0.005
    rect(cell, "met2", active[0]["source"].left, source_y - 0.235, active[-1]["source"].right, source_y + 0.235)

    # MF source to FB
    mf = next(pad for kind, pad in placed if kind == "M")
    fb_y = source_y - 1.35
    rect(cell, "met1", mf["source"].left, fb_y - 0.3, mf["source"].right, mf["source"].top)
    via(cell, mf["source"].center().x, fb_y, "met1", "met4")

    # substrate ring and dummy ties
    inner = db.DBox(placed[0][1]["gate"].left - 1.2, fb_y - 1.0, placed[-1][1]["drain"].right + 1.2, top + 0.9)
    outer = tap_ring(cell, inner)
    for kind, pad in placed:
        if kind == "D":
            rect(cell, "met1", pad["source"].left, inner.bottom, pad["source"].right, pad["source"].top)
    pin(cell, pins, "met1", "VSS", db.DBox(outer.left, inner.bottom, inner.left, inner.top))

    # FB up the gap and out
    edge = unit(0, columns - 1, bottom).right + 1.5
    rect(cell, "met4", channel - BAR / 2, cf_plate.center().y - 1, channel + BAR / 2, fb_y)
    rect(cell, "met4", channel - 0.3, fb_y - 0.3, edge, fb_y + 0.3)
    pin(cell, pins, "met4", "FB", db.DBox(edge - 0.6, fb_y - 0.3, edge, fb_y + 0.3))

    # SI to the MPZ sources and out
    si_x = active[1]["source"].right + 0.5
    rect(cell, "met2", si_x - 0.3, fb_y, si_x + 0.3, source_y)
    via(cell, si_x, fb_y, "met2", "met4")
    rect(cell, "met4", si_x - 0.3, upper_bus.bottom, si_x + 0.3, fb_y)
    rect(cell, "met4", lower_bus.right, lower_bus.bottom, edge, lower_bus.top)
    pin(cell, pins, "met4", "SI", db.DBox(edge - 0.6, lower_bus.bottom, edge, lower_bus.top))

    # CSAOUT to the drain bar and out
    csaout_x = active[4]["drain"].center().x
    rect(cell, "met3", csaout_x - 0.3, highest - 0.5, csaout_x + 0.3, top - 0.2)
    via(cell, csaout_x, top - 0.2, "met1", "met3")
    pins["CSAOUT above"] = db.DBox(csaout_x - 0.3, top - 0.5, csaout_x + 0.3, top + 0.1)
    rect(cell, "met1", active[4]["gate"].left, top - 0.5, csaout_x + 0.3, top + 0.1)
    side = unit(middle, 0, bottom)
    start = unit(0, 0, bottom).left - 1.5
    rect(cell, "met3", start, side.center().y - 1, side.left + 0.5, side.center().y + 1)
    pin(cell, pins, "met3", "CSAOUT", db.DBox(start, side.center().y - 1, start + 0.6, side.center().y + 1))
    return cell, pins


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# The 0.5/16 units stand in 3 columns of 37 inside a ring of dummies. The
# centre unit feeds FB, and the SI units sit in pairs that are point-symmetric
# about it, listed by one unit of each pair as (row, column).
UNIT_PITCH = (18.8, 1.4)
UNIT_COLUMNS, UNIT_ROWS = 3, 37
SI_UNITS = [(18, 0), (14, 1), (9, 0), (9, 2), (4, 1)]
TRACK = 0.3

# XMP1 as rows of 33 fingers in one well
PFET_ROWS = 3


def unit_kind(row, column):
    """D a dummy, F the FB unit, S an SI unit, B a diode unit."""
    if not (0 < row <= UNIT_ROWS and 0 < column <= UNIT_COLUMNS):
        return "D"
    row, column = row - 1, column - 1
    centre = (UNIT_ROWS // 2, UNIT_COLUMNS // 2)
    if (row, column) == centre:
        return "F"
    partner = (2 * centre[0] - row, 2 * centre[1] - column)
    return "S" if (row, column) in SI_UNITS or partner in SI_UNITS else "B"


def draw_units(cell, pins):
    """Unit array, its ring, and the FB, SI and bias buses above it."""
    nfet = device("mirror_nfet")
    pitch_x, pitch_y = UNIT_PITCH
    columns, rows = UNIT_COLUMNS + 2, UNIT_ROWS + 2
    pads = mos_pads(nfet)
    tracks = {"B": 0, "S": 1, "F": 2}

    def track(column, net):
        """x of the track of a net to the right of a unit column."""
        return column * pitch_x + pads["drain"].right + 0.45 + 0.6 * tracks[net]

    # units and their ties
    for row in range(rows):
        for column in range(columns):
            kind = unit_kind(row, column)
            trans = place(cell, nfet, column * pitch_x, row * pitch_y)
            gate, source, drain = (trans * pads[key] for key in ("gate", "source", "drain"))
            via(cell, source.center().x, source.center().y, "met1", "met2", 0.32)
            if kind == "D":
                rect(cell, "met1", source.left, source.bottom, gate.left + 0.2, gate.top)
                rect(cell, "met1", gate.right - 0.2, drain.bottom, drain.right, gate.top)
                continue
            x = track(column, kind)
            rect(cell, "met1", drain.left, drain.bottom, x + 0.16, drain.top)
            via(cell, x, drain.center().y, "met1", "met2", 0.32)
            x = track(column, "B")
            rect(cell, "met1", gate.right - 0.2, gate.bottom, x + 0.16, gate.bottom + 0.32)
            via(cell, x, gate.bottom + 0.16, "met1", "met2", 0.32)

    # substrate ring and VSS tracks
    outline = nfet.dbbox()
    array = db.DBox(outline.left - 0.7, outline.bottom - 0.7,
                    (columns - 1) * pitch_x + outline.right + 0.7, (rows - 1) * pitch_y + outline.top + 0.7)
    ring = tap_ring(cell, array)
    for column in range(columns):
        x = column * pitch_x + pads["source"].center().x
        rect(cell, "met2", x - TRACK / 2, ring.bottom, x + TRACK / 2, ring.top)
        for y in (ring.bottom + RING / 2, ring.top - RING / 2):
            via(cell, x, y, "met1", "met2", TRACK, 0.32)

    # The ring alone leaves the middle units more than 15 um from a tap
    # (LU.2), so a tap strip runs down the middle of each gap as well.
    for column in range(columns - 1):
        x = column * pitch_x + pitch_x / 2
        tap_strip(cell, db.DBox(x - 0.205, array.bottom, x + 0.205, array.top))

    # SI and bias buses
    bus = {net: ring.top + 0.6 + 1.0 * index for net, index in (("S", 1), ("B", 2))}
    left = ring.left - 1.0
    for net, y in bus.items():
        rect(cell, "met1", left, y, track(UNIT_COLUMNS, net) + 0.25, y + 0.5)
    for column in range(1, UNIT_COLUMNS + 1):
        for net in bus:
            x = track(column, net)
            rect(cell, "met2", x - TRACK / 2, pitch_y - 0.5, x + TRACK / 2, bus[net] + 0.5)
            via(cell, x, bus[net] + 0.25, "met1", "met2", TRACK, 0.5)
    pin(cell, pins, "met1", "SI", db.DBox(left, bus["S"], left + 0.6, bus["S"] + 0.5))

    # The FB unit's drain goes up to met4 two rows above it, so that FB
    # crosses the array on met4 rather than running beside the SI tracks.
    x = track(columns // 2, "F")
    y = (UNIT_ROWS // 2 + 1) * pitch_y + pads["drain"].center().y
    rect(cell, "met2", x - TRACK / 2, y - 0.16, x + TRACK / 2, y + 2 * pitch_y)
    via(cell, x, y + 2 * pitch_y, "met2", "met3", 0.4)
    via(cell, x, y + 2 * pitch_y, "met3", "met4", 0.6)
    pins["FB"] = db.DBox(x - 0.3, y + 2 * pitch_y - 0.3, x + 0.3, y + 2 * pitch_y + 0.3)
    pin(cell, pins, "met1", "VSS", db.DBox(ring.left, ring.bottom, ring.right, ring.bottom + RING))
    return array, ring, bus["B"]


def draw_mirror():
    cell, pins = layout.create_cell("pisfe_fbmirror"), {}
    pfets, pfet = device("mirror_pfets"), device("mirror_pfet")
    r1, r2 = device("mirror_r1"), device("mirror_r2")
    array, array_ring, bias_y = draw_units(cell, pins)
    left = array_ring.left - 1.0

    # XMP1 rows, even strips on s1
    strips, uppers, lowers = finger_pads(pfets)
    outline = pfets.dbbox()
    row_pitch = outline.height() + 0.4
    base = bias_y + 2.7 - outline.bottom
    centre = array.center().x - 4.0
    spine = centre + strips[-1].right + 1.2
    bars = []
    for index in range(PFET_ROWS):
        y = base + index * row_pitch
        trans = place(cell, pfets, centre, y)
        row = [trans * box for box in strips]
        lower, upper = trans * lowers[0], trans * uppers[0]
        bars += [lower, upper]
        for k, strip in enumerate(row):
            if k % 2:
                rect(cell, "met1", strip.left, lower.bottom, strip.right, upper.top)
            else:
                via(cell, strip.center().x, y, "met1", "met2", 0.32, 1.0)
        rect(cell, "met2", centre + strips[0].left - 2.0, y - 0.5, row[-2].right, y + 0.5)

    # gate bars to the VSS spine
    for low, high in [(bars[0], bars[0])] + list(zip(bars[1:-1:2], bars[2::2])) + [(bars[-1], bars[-1])]:
        rect(cell, "met1", centre + uppers[0].left, low.bottom, spine + 0.3, high.top)
        via(cell, spine, (low.bottom + high.top) / 2, "met1", "met2", 0.4, max(0.32, high.top - low.bottom))
    well = db.DBox(centre + strips[0].left - 1.8, base + outline.bottom - 0.6,
                   spine + 0.8, base + (PFET_ROWS - 1) * row_pitch + outline.top + 0.6)
    well_ring = tap_ring(cell, well, well=True)
    for index in range(PFET_ROWS):
        via(cell, well_ring.left + RING / 2, base + index * row_pitch, "met1", "met2", 0.32, 1.0)

    # XMP2 in its own well
    (source, drain), _, lower = finger_pads(pfet)
    outline = pfet.dbbox()
    x = well_ring.right + 0.18 + 1.4 + 0.18 + RING + 1.0 - outline.left
    y = base + (PFET_ROWS - 1) * row_pitch / 2
    trans = place(cell, pfet, x, y)
    source, drain, gate = trans * source, trans * drain, trans * lower[0]
    well = db.DBox(x + outline.left - 1.0, y + outline.bottom - 1.2, x + outline.right + 0.8, y + outline.top + 0.6)
    single_ring = tap_ring(cell, well, well=True)
    rect(cell, "met1", well.left, source.center().y - 0.5, source.right, source.center().y + 0.5)
    via(cell, drain.center().x, drain.center().y, "met1", "met2", 0.32, 1.0)
    rect(cell, "met2", drain.center().x - 0.2, bias_y, drain.center().x + 0.2, drain.center().y)
    via(cell, drain.center().x, bias_y + 0.25, "met1", "met2", 0.4, 0.5)
    rect(cell, "met1", left, bias_y, drain.center().x + 0.3, bias_y + 0.5)
    via(cell, gate.center().x, gate.center().y, "met1", "met2", 0.32)
    rect(cell, "met2", spine - 0.2, gate.center().y - 0.2, gate.center().x, gate.center().y + 0.2)

    # VSS spine
    rect(cell, "met2", spine - 0.2, array_ring.top - 0.32, spine + 0.2, well_ring.top)
    via(cell, spine, array_ring.top - RING / 2, "met1", "met2", 0.4, 0.32)

    # XR1 and XR2, straight segments in series from IFB
    outline_r1, outline_r2 = r1.dbbox(), r2.dbbox()
    y = max(well_ring.top, single_ring.top) + 3.7 - min(outline_r1.bottom, outline_r2.bottom)
    x_r1 = array.left + 1.5 - outline_r1.left
    x_r2 = x_r1 + outline_r1.right + 1.2 - outline_r2.left
    s1_end, ifb_r1 = series(cell, resistor_ends(r1, place(cell, r1, x_r1, y)))
    ifb_r2, s2_end = series(cell, resistor_ends(r2, place(cell, r2, x_r2, y)))
    rect(cell, "met1", ifb_r1.left, ifb_r1.bottom, ifb_r2.right, ifb_r1.top)
    resistors = db.DBox(x_r1 + outline_r1.left - 1.0, y + min(outline_r1.bottom, outline_r2.bottom) - 1.0,
                        x_r2 + outline_r2.right + 1.0, y + max(outline_r1.top, outline_r2.top) + 1.0)
    resistor_ring = tap_ring(cell, resistors)
    rect(cell, "met2", spine - 0.2, well_ring.top, spine + 0.2, resistor_ring.bottom + 0.32)
    via(cell, spine, resistor_ring.bottom + RING / 2, "met1", "met2", 0.4, 0.32)

    # IFB, s1 and s2
    x = (ifb_r1.right + ifb_r2.left) / 2
    via(cell, x, ifb_r1.center().y, "met1", "met2", 0.4, 1.0)
    rect(cell, "met2", x - 0.2, ifb_r1.center().y, x + 0.2, resistor_ring.top + 2.5)
    pin(cell, pins, "met2", "IFB", db.DBox(x - 0.2, resistor_ring.top + 1.9, x + 0.2, resistor_ring.top + 2.5))
    over = resistor_ring.top + 1.0
    for end, side, corner in ((s1_end, resistor_ring.left - 1.0, (well_ring.left + RING / 2, well_ring.top - RING / 2)),
                              (s2_end, resistor_ring.right + 1.0, (single_ring.center().x, single_ring.top - RING / 2))):
        via(cell, end.center().x, end.center().y, "met1", "met2", 0.4, 1.0)
        wire(cell, "met2", [(end.center().x, end.center().y), (end.center().x, over), (side, over), (side, corner[1]), corner], 0.4)
        via(cell, *corner, "met1", "met2", 0.4, 0.32)
    return cell, pins


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def draw_core():
    core, pins = layout.create_cell("pisfe_core"), {}
    feedback, feedback_pins = draw_feedback()
    mirror, mirror_pins = draw_mirror()

    # blocks from left to right
    feedback_box, mirror_box = feedback.dbbox(), mirror.dbbox()
    left = place(core, feedback, CSA_WIDTH + 2.0 - feedback_box.left, -feedback_box.bottom)
    gap = (left * feedback_box).right
    right = place(core, mirror, gap + 3.6 - mirror_box.left, -mirror_box.bottom)
    content = db.DBox(0, 0, CSA_WIDTH, 0) + left * feedback_box + right * mirror_box

    # substrate ring and rails
    inner = db.DBox(content.left - 2.0, content.bottom - 3.0, content.right + 2.0, content.top + 6.0)
    ring = tap_ring(core, inner)
    rail = 2.0
    pin(core, pins, "met3", "VSS", db.DBox(ring.left, ring.bottom, ring.right, ring.bottom + rail))
    pin(core, pins, "met3", "VDD", db.DBox(inner.left + 1.0, inner.top - 1.0 - rail, inner.right - 1.0, inner.top - 1.0))
    stacks = [ring.left + 5.0 + 10.0 * k for k in range(int((ring.width() - 10.0) / 10.0) + 1)]
    for x in stacks:
        via(core, x, ring.bottom + RING / 2, "met1", "met3", 0.6, RING)

    # charge amplifier
    csaout = left * feedback_pins["CSAOUT"]
    csa, csa_pins = draw_csa(left * feedback_box, csaout.center().y, left * feedback_pins["CSAOUT above"],
                             ring.bottom + rail, inner.top - 1.0 - rail, ring.top)
    place(core, csa, 0, 0)

    # FB on met4 straight over to the mirror, SI on met3 beside it
    start, end = left * feedback_pins["FB"], right * mirror_pins["FB"]
    wire(core, "met4", [(start.left, start.center().y), (end.center().x, start.center().y), (end.center().x, end.center().y)], 0.6)
    pin(core, pins, "met4", "FB", db.DBox(gap + 0.4, start.bottom, gap + 1.4, start.top))
    start, end = left * feedback_pins["SI"], right * mirror_pins["SI"]
    x = gap + 3.0
    rect(core, "met4", start.left, start.bottom, x + 0.3, start.top)
    via(core, x, start.center().y, "met3", "met4")
    wire(core, "met3", [(x, start.center().y), (x, end.center().y), (end.center().x, end.center().y)], 0.6)
    via(core, end.center().x, end.center().y, "met1", "met3")
    middle = (start.center().y + end.center().y) / 2
    pin(core, pins, "met3", "SI", db.DBox(x - 0.3, middle - 0.5, x + 0.3, middle + 0.5))

    # IN down beside FB, where the channel joins them
    x, y = csa_pins["IN"]
    fb = left * feedback_pins["FB"]
    via(core, x, y, "met2", "met3", 0.6)
    rect(core, "met3", x - 0.3, fb.top + 0.6, x + 0.3, y + 0.3)
    pin(core, pins, "met3", "IN", db.DBox(x - 0.3, fb.top + 0.6, x + 0.3, fb.top + 1.6))

    # CSAOUT on met4 from the corridor to the feedback
    x, y = csa_pins["CSAOUT"], csaout.center().y
    rect(core, "met4", x - 0.3, y - 0.3, csaout.right, y + 0.3)
    via(core, csaout.center().x, y, "met3", "met4", 0.6)
    pin(core, pins, "met4", "CSAOUT", db.DBox(csaout.center().x - 0.3, y - 0.3, csaout.right, y + 0.3))

    # block VSS to the ring
    lower = ring.bottom + RING / 2
    vss = left * feedback_pins["VSS"]
    x = (left * feedback_box).left - 1.0
    via(core, vss.center().x, vss.center().y, "met1", "met2", RING, 0.6)
    wire(core, "met2", [(vss.center().x, vss.center().y), (x, vss.center().y), (x, lower)], 0.6)
    via(core, x, lower, "met1", "met2", 0.6, 0.32)
    vss = right * mirror_pins["VSS"]
    x = min((x for x in stacks if x > vss.left + 0.5), key=lambda x: x - vss.left)
    rect(core, "met2", x - 0.3, lower, x + 0.3, vss.center().y)
    via(core, x, vss.center().y, "met1", "met2", 0.6, 0.32)
    via(core, x, lower, "met1", "met2", 0.6, 0.32)

    # IFB up past the VDD rail
    ifb = right * mirror_pins["IFB"]
    rect(core, "met2", ifb.left, ifb.top, ifb.right, inner.top - 0.3)
    pin(core, pins, "met2", "IFB", db.DBox(ifb.left, inner.top - 0.9, ifb.right, inner.top - 0.3))

    # bias pins
    x = csa_pins["IBCSA"]
    pin(core, pins, "met3", "IBCSA", db.DBox(x - 0.2, 1.0, x + 0.2, 2.0))
    box = csa_pins["VREF"]
    pin(core, pins, "met4", "VREF", db.DBox(box.left, box.bottom, box.left + 1.0, box.top))
    return core


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pisfe_core.py DEVICE_FOLDER OUTPUT.gds")
    device_folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    draw_core()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")
