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
    "dnwell": (64, 18), "nwell": (64, 20), "tap":  (65, 44), "licon": (66, 44), "li":   (67, 20),
    "mcon":   (67, 44), "met1":  (68, 20), "via1": (68, 44), "met2":  (69, 20), "via2": (69, 44),
    "met3":   (70, 20), "via3":  (70, 44), "met4": (71, 20), "nsdm":  (93, 44), "psdm": (94, 20),
    "lvtn":   (125, 44),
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
# Devices of the charge amplifier
# ----------------------------------------------------------------------------

# schematic sizes as (kit device, total w, l, fingers)
CSA = {
    "XM1":    ("nfet_01v8_lvt", 150,  0.4, 8),
    "XMR1":   ("nfet_01v8_lvt", 18.75, 0.4, 1),
    "XMNCAS": ("nfet_01v8_lvt", 30,   1,   8),
    "XMRCAS": ("nfet_01v8_lvt", 3.75, 1,   1),
    "XMPF":   ("pfet_01v8",     392,  0.5, 56),
    "XMRPF":  ("pfet_01v8",     49,   0.5, 7),
    "XMPB":   ("pfet_01v8",     14,   0.5, 2),
    "XMPV":   ("pfet_01v8",     7,    0.5, 1),
    "XMPC":   ("pfet_01v8",     20,   0.3, 8),
    "XMRPC":  ("pfet_01v8",     2.5,  0.3, 1),
    "XMCB":   ("pfet_01v8",     5,    0.3, 2),
    "XMPD":   ("pfet_01v8",     2,    2,   1),
    "XMNC":   ("nfet_01v8",     10,   0.5, 8),
    "XMRNC":  ("nfet_01v8",     1.25, 0.5, 1),
    "XMNS":   ("nfet_01v8",     10,   6,   8),
    "XMRNS":  ("nfet_01v8",     1.25, 6,   1),
    "XMNB":   ("nfet_01v8",     5,    6,   4),
    "XMNB1":  ("nfet_01v8",     2.5,  6,   2),
    "XMNB2":  ("nfet_01v8",     1.25, 6,   1),
    "XMCV":   ("nfet_01v8",     0.5,  8,   1),
    "XCBP":   ("pfet_01v8",     800,  2,   80),
    "XCCP0":  ("pfet_01v8",     100,  2,   10),
    "XCNB0":  ("nfet_01v8",     300,  2,   30),
    "XCCS0":  ("nfet_01v8",     300,  2,   30),
    "XCCN0":  ("nfet_01v8",     80,   2,   8),
    "XCREF0": ("nfet_01v8_lvt", 180,  2,   18),
    "XCRF0":  ("nfet_01v8_lvt", 360,  2,   36),
}

# filter resistors as 0.35 um segments, 540 kOhm a line
FILTER_LENGTH = 540.0
FILTER_SEGMENT = 18.0

# CPZ unit, and CF a little smaller: MF's gate and the wiring between
# CSAOUT and FB add to CF alone, so its capacitance ratio matches the
# replica's current ratio only with a smaller drawn CF
CPZ_SIDE = 6.92
CF_SIDE = 6.6

def finger(name, fingers=1):
    """Generator arguments of a cell holding fingers of a schematic device."""
    kind, width, length, count = CSA[name]
    return f"sky130_fd_pr__{kind}", {"w": round(width / count, 4), "l": length, "nf": fingers}

# ----------------------------------------------------------------------------
# Placement tables
# ----------------------------------------------------------------------------

# A MOS row is (ring net, entries). Each entry is (device, fingers, gate,
# source, drain, source side, drain side): a side of "up" or "down" takes that
# terminal to the channel above or below, "ring" ties it to the ring. A gate
# of None marks a dummy, which is shorted to the ring.
SINK_ROW = ("VSS", [
    ("XMNS",  1, None,     "VSS",   "VSS",    "ring", "ring"),
    ("XMNS",  8, "nbias",  "VSS",   "sink",   "ring", "up"),
    ("XMRNS", 1, "nbias",  "VSS",   "rsink",  "ring", "up"),
    ("XMNB",  4, "IBCSA",  "VSS",   "IBCSA",  "ring", "up"),
    ("XMNB1", 2, "IBCSA",  "VSS",   "vbpref", "ring", "up"),
    ("XMNB2", 1, "IBCSA",  "VSS",   "vcpref", "ring", "up"),
    ("XMCV",  1, "vcnref", "VSS",   "vcnref", "ring", "up"),
    ("XMNC",  8, "vcn",    "sink",  "CSAOUT", "up",   "down"),
    ("XMRNC", 1, "vcn",    "rsink", "vrep",   "up",   "down"),
    ("XMNS",  1, None,     "VSS",   "VSS",    "ring", "ring"),
])

FOLD_ROW = ("VDD", [
    ("XMPF",  1,  None,     "VDD",    "VDD",    "ring", "ring"),
    ("XMPB",  2,  "vbpref", "bsrc",   "pref",   "down", "up"),
    ("XMPF",  28, "vbp",    "fsrc",   "fold",   "down", "up"),
    ("XMRPF", 7,  "vbp",    "rsrc",   "rfold",  "down", "up"),
    ("XMPV",  1,  "vbp",    "vsrc",   "vcnref", "down", "up"),
    ("XMPF",  28, "vbp",    "fsrc",   "fold",   "down", "up"),
    ("XMPF",  1,  None,     "VDD",    "VDD",    "ring", "ring"),
])

CASCODE_ROW = ("VDD", [
    ("XMPC",  1, None,     "VDD",    "VDD",    "ring", "ring"),
    ("XMPC",  8, "vcp",    "fold",   "CSAOUT", "down", "up"),
    ("XMRPC", 1, "vcp",    "rfold",  "vrep",   "down", "up"),
    ("XMCB",  2, "vcp",    "pref",   "vbpref", "down", "up"),
    ("XMPD",  1, "vcpref", "VDD",    "vcpref", "ring", "up"),
    ("XMPC",  1, None,     "VDD",    "VDD",    "ring", "ring"),
])

# MOS capacitor banks as (ring net, lower units, upper units), each unit
# (device, fingers, gate). The lower units are flipped, so their gates leave
# downwards and the upper ones upwards, except in the vbp bank, whose rows
# face each other on one gate bar.
NCAP_BANK = ("VSS", [("XCNB0", 10, "nbias")] * 3 + [("XCCN0", 8, "vcn")], [("XCCS0", 10, "vcas")] * 3)
LVT_BANK = ("VSS", [("XCRF0", 9, "VREF")] * 3, [("XCRF0", 9, "VREF"), ("XCREF0", 9, "vrep"), ("XCREF0", 9, "vrep")])
PCAP_BANK = ("VDD", [("XCCP0", 5, "vcp")], [("XCCP0", 5, "vcp")])
VBP_BANK = ("VDD", [("XCBP", 10, "vbp")] * 4, [("XCBP", 10, "vbp")] * 4)

# filter lines as (ring net, lines from the filtered end); every line has
# FILTER_LENGTH / FILTER_SEGMENT segments. vbp leaves at the right end, next
# to the vbp bank above it.
VDD_FILTERS = ("VDD", [("vcp", "vcpref"), ("vbpref", "vbp")])
VSS_FILTERS = ("VSS", [("nbias", "IBCSA"), ("vcas", "IBCSA"), ("vcn", "vcnref"), ("VREF", "vrep")])

# input row: A an XM1 finger, B the XMR1 finger, D a shorted dummy
INPUT_PITCH = 1.7

# degeneration units from the left: D dummy, B the XMPB string, R XRR0, F the
# XRF units, V the XMPV string
UNIT_ROW = "DBBBBBRFFFFFFFFVVVVVVVD"

def input_row():
    half = CSA["XM1"][3] // 2
    return "D" + "A" * half + "B" + "A" * (CSA["XM1"][3] - half) + "D"

def cell_list():
    """Every kit cell as (name, generator, arguments)."""
    cells = []
    units = [entry[:2] for _, entries in (SINK_ROW, FOLD_ROW, CASCODE_ROW) for entry in entries]
    units += [unit[:2] for _, lower, upper in (NCAP_BANK, LVT_BANK, PCAP_BANK, VBP_BANK) for unit in lower + upper]
    for name, fingers in units:
        cells.append((f"{name.lower()}_{fingers}", *finger(name, fingers), {"guard": 0, "botc": 0}))
    cells.append(("csa_input", *finger("XM1"), {"guard": 0}))
    for name in ("XMNCAS", "XMRCAS"):
        cells.append((name.lower(), *finger(name, CSA[name][3]), {"guard": 1, "botc": 0}))
    segments = int(round(FILTER_LENGTH / FILTER_SEGMENT))
    for key, (_, lines) in (("vdd", VDD_FILTERS), ("vss", VSS_FILTERS)):
        cells.append((f"filter_{key}", "sky130_fd_pr__res_high_po_0p35",
                      {"l": FILTER_SEGMENT, "nx": segments * len(lines) + 2}, {"guard": 0}))
    cells += [
        ("csa_unit", "sky130_fd_pr__res_high_po_1p41", {"l": 11.2, "nx": len(UNIT_ROW)}, {"guard": 0}),
        ("csa_diode", "sky130_fd_pr__diode_pw2nd_05v5", {"w": 0.45, "l": 0.45}, {}),
        ("feedback_nfet", "sky130_fd_pr__nfet_01v8_lvt", {"w": 0.5, "l": 8, "nf": 1}, {"guard": 0, "botc": 0}),
        ("feedback_cap", "sky130_fd_pr__cap_mim_m3_1", {"w": CPZ_SIDE, "l": CPZ_SIDE}, {}),
        ("feedback_cf", "sky130_fd_pr__cap_mim_m3_1", {"w": CF_SIDE, "l": CF_SIDE}, {}),
        ("mirror_nfet", "sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 16, "nf": 1}, {"guard": 0, "botc": 0}),
        ("mirror_pfet", "sky130_fd_pr__pfet_01v8", {"w": 4, "l": 2, "nf": 1}, {"guard": 0}),
        ("mirror_pfets", "sky130_fd_pr__pfet_01v8", {"w": 4, "l": 2, "nf": 33}, {"guard": 0}),
        ("mirror_r1", "sky130_fd_pr__res_high_po_1p41", {"l": 27.75, "nx": 4}, {"guard": 0}),
        ("mirror_r2", "sky130_fd_pr__res_high_po_0p35", {"l": 25.68, "nx": 100}, {"guard": 0}),
    ]
    unique = {}
    for name, generator, sizes, options in cells:
        unique.setdefault(name, (generator, {**sizes, **options}))
    return unique

def write_cell_list(path):
    with open(path, "w") as handle:
        for name, (generator, arguments) in cell_list().items():
            words = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                             for key, value in arguments.items())
            handle.write(f"{name} {generator} {words}\n")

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
# Groups
# ----------------------------------------------------------------------------

class Group:
    """A structure in a cell of its own with the points where its nets leave:
    (net, x, y, side), each on a met1-met2 via, to the channel above or below."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.exits = []
        self.pins = {}

    def ring(self, net, inner, well=False, side="down"):
        outer = tap_ring(self.cell, inner, well)
        y = outer.bottom + RING / 2 if side == "down" else outer.top - RING / 2
        via(self.cell, outer.left + RING / 2, y, "met1", "met2", 0.32)
        self.exits.append((net, outer.left + RING / 2, y, side))
        return outer

def gate_pads(pads, right, flip=False):
    """Bar over the gate pads, grown away from the strips to the met1 minimum width."""
    bottom, top = min(pad.bottom for pad in pads), max(pad.top for pad in pads)
    if flip:
        return db.DBox(min(pad.left for pad in pads), min(bottom, top - 0.33), right, top)
    return db.DBox(min(pad.left for pad in pads), bottom, right, max(bottom + 0.33, top))

def mos_row(name, table, flip=False):
    """Devices of one kind side by side in one ring, strip ends aligned, gates at the top or, flipped, below."""
    ring_net, entries = table
    group = Group(name)
    cell = group.cell
    x, placed = 0.0, []
    for device_name, fingers, gate, source, drain, source_side, drain_side in entries:
        kit = device(f"{device_name.lower()}_{fingers}")
        strips, pads, _ = finger_pads(kit)
        outline = kit.dbbox()
        trans = place(cell, kit, x - outline.left, strips[0].bottom if flip else -strips[0].bottom, mirror=flip)
        box = trans * outline
        strips = [trans * strip for strip in strips]
        pads = [trans * pad for pad in pads]
        nets = [drain if k % 2 else source for k in range(len(strips))]
        placed.append((box, strips, pads, nets))
        x = box.right + 1.4

        if gate is None:
            near = strips[0].bottom + 0.3 if flip else strips[0].top - 0.3
            rect(cell, "met1", strips[0].left, min(near, pads[0].bottom), strips[-1].right, max(near, pads[0].top))
        else:
            bar = fill(cell, "met1", gate_pads(pads, box.right + 0.61, flip))
            via(cell, box.right + 0.45, bar.center().y, "met1", "met2", 0.32)
            group.exits.append((gate, box.right + 0.45, bar.center().y, "down" if flip else "up"))

        # source and drain bars
        height = strips[0].height()
        sides = [(net, side) for net, side in ((source, source_side), (drain, drain_side)) if side != "ring"]
        for net, side in sides:
            chosen = [strip for strip, name_ in zip(strips, nets) if name_ == net]
            if len(sides) == 1 or height < 1.0:
                y = strips[0].center().y
            else:
                y = strips[0].top - 0.3 if side == "up" else strips[0].bottom + 0.3
            for strip in chosen:
                via(cell, strip.center().x, y, "met1", "met2", 0.32)
            rect(cell, "met2", chosen[0].center().x - 0.16, y - 0.16, chosen[-1].center().x + 0.16, y + 0.16)
            group.exits.append((net, chosen[len(chosen) // 2].center().x, y, side))

    inner = cell.dbbox().enlarged(0.6, 0.6)
    for box, strips, pads, nets in placed:
        for strip, net in zip(strips, nets):
            if net == ring_net:
                rect(cell, "met1", strip.left, strip.top - 0.1 if flip else inner.bottom - 0.05,
                     strip.right, inner.top + 0.05 if flip else strip.bottom + 0.1)
    group.ring(ring_net, inner, well=ring_net == "VDD")
    return group

def cap_bank(name, table, facing=False):
    """MOS capacitors in two rows, source, drain and body on the ring net under met1 plates that also screen
    the gates from above. Facing rows share one gate bar, which leaves once to each channel."""
    ring_net, lower, upper = table
    group = Group(name)
    cell = group.cell
    plate, bars = [], []
    for units, flip in ((lower, not facing), (upper, facing)):
        x = 0.0
        for device_name, fingers, gate in units:
            kit = device(f"{device_name.lower()}_{fingers}")
            strips, pads, _ = finger_pads(kit)
            outline = kit.dbbox()
            lift = outline.top + 0.2 if facing else strips[0].bottom - 0.5
            trans = place(cell, kit, x - outline.left, lift if flip else -lift, mirror=flip)
            pads = [trans * pad for pad in pads]
            x = (trans * outline).right + 0.6
            bars.append(fill(cell, "met1", gate_pads(pads, max(pad.right for pad in pads), flip)))
            plate.append(pads[0].bottom - 0.35 if not flip else pads[0].top + 0.35)
            if not facing:
                via(cell, bars[-1].center().x, bars[-1].center().y, "met1", "met2", 0.32)
                group.exits.append((gate, bars[-1].center().x, bars[-1].center().y, "down" if flip else "up"))
    inner = cell.dbbox().enlarged(0.6, 0.6)
    low, high = max(value for value in plate if value < 0), min(value for value in plate if value > 0)
    for bottom, top in [(inner.bottom - 0.05, low), (high, inner.top + 0.05)] if facing else [(low, high)]:
        rect(cell, "met1", inner.left - 0.05, bottom, inner.right + 0.05, top)
    if facing:
        bar = fill(cell, "met1", sum(bars[1:], bars[0]))
        for x, side in ((bar.left + 0.3, "up"), (bar.right - 0.3, "down")):
            via(cell, x, bar.center().y, "met1", "met2", 0.32)
            group.exits.append((upper[0][2], x, bar.center().y, side))
    if any(CSA[unit[0]][0].endswith("lvt") for unit in lower + upper):
        fill(cell, "lvtn", cell.dbbox())
    group.ring(ring_net, inner, well=ring_net == "VDD", side="up" if facing else "down")
    return group

def filter_lines(name, table, flip=False):
    """Filter resistors as series segments in one ring, both ends of a line at the top or, flipped, below."""
    ring_net, lines = table
    group = Group(name)
    cell = group.cell
    kit = device(name)
    ends = [pair[::-1] if flip else pair for pair in resistor_ends(kit, place(cell, kit, 0, 0))]
    inner = cell.dbbox().enlarged(1.0, 1.0)
    for pair in (ends[0], ends[-1]):
        for head in pair:
            side = inner.left - 0.1 if head.center().x < inner.center().x else inner.right + 0.1
            rect(cell, "met1", min(side, head.left), head.bottom, max(side, head.right), head.top)
    segments = (len(ends) - 2) // len(lines)
    for k, nets in enumerate(lines):
        for net, head in zip(nets, series(cell, ends[1 + k * segments:1 + (k + 1) * segments])):
            via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
            group.exits.append((net, head.center().x, head.center().y, "down" if flip else "up"))
    group.ring(ring_net, inner, well=ring_net == "VDD")
    return group

def degeneration_units():
    """RF, the XMPB and XMPV strings and XRR0 in one row, VDD on top."""
    group = Group("csa_units")
    cell = group.cell
    kit = device("csa_unit")
    ends = resistor_ends(kit, place(cell, kit, 0, 0))
    inner = cell.dbbox().enlarged(1.0, 1.0)
    lower, upper = [pair[0] for pair in ends], [pair[1] for pair in ends]
    b, f, v = ([i for i, kind in enumerate(UNIT_ROW) if kind == k] for k in "BFV")
    r = UNIT_ROW.index("R")

    def join(a, z):
        rect(cell, "met1", a.left, a.bottom, z.right, a.top)

    for index, side in ((0, inner.left - 0.1), (len(ends) - 1, inner.right + 0.1)):
        for head in ends[index]:
            rect(cell, "met1", min(side, head.left), head.bottom, max(side, head.right), head.top)

    # XMPB string from VDD at the bottom of its first unit, XMPV string from
    # VDD at the top of its first
    join(upper[b[0]], upper[b[1]])
    join(lower[b[1]], lower[b[2]])
    join(upper[b[2]], upper[b[4]])
    join(lower[b[3]], lower[b[4]])
    for k in range(len(v) - 1):
        join(*((lower if k % 2 == 0 else upper)[i] for i in (v[k], v[k + 1])))
    join(lower[f[0]], lower[f[-1]])
    join(upper[r], upper[v[0]])

    for index, net in ((b[0], "VDD"), (b[4], "bsrc"), (r, "rsrc"), (f[3], "fsrc"), (v[-1], "vsrc")):
        head = lower[index]
        via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
        group.exits.append((net, head.center().x, head.center().y, "up"))
    for head in (upper[f[1]], upper[f[-2]]):
        via(cell, head.center().x, head.center().y, "met1", "met2", 0.32)
        group.exits.append(("VDD", head.center().x, head.center().y, "up"))
    group.ring("VSS", inner, side="up")
    return group

def input_pair():
    """XM1 and XMR1 fingers between dummies, the antenna diode beside them."""
    assert finger("XM1")[1] == finger("XMR1")[1], "XMR1 must have the finger of XM1"
    group = Group("csa_input_row")
    cell = group.cell
    unit = device("csa_input")
    outline = unit.dbbox()
    strips, uppers, lowers = finger_pads(unit)
    row = input_row()
    parts = []
    for k, kind in enumerate(row):
        gate, drain = {"A": ("IN", "drain"), "B": ("vrep", "rdrain"), "D": ("VSS", "VSS")}[kind]
        trans = place(cell, unit, k * INPUT_PITCH - outline.left, -strips[0].center().y)
        parts.append((kind, gate, trans * outline, [trans * strip for strip in strips],
                      trans * uppers[0], trans * lowers[0], drain))
    span = db.DBox(parts[0][2].left, strips[0].bottom - strips[0].center().y - 0.4,
                   parts[-1][2].right, strips[0].top - strips[0].center().y + 0.4)
    fill(cell, "nsdm", span)
    fill(cell, "lvtn", span.enlarged(-0.235, 0.055))

    # dummies shorted, sources on a VSS bar
    for kind, gate, box, (source, drain), upper, lower, _ in parts:
        if kind == "D":
            rect(cell, "met1", source.left, source.top - 0.3, drain.right, upper.top)
    low = -4.0
    for _, _, _, (source, _), _, _, _ in parts:
        via(cell, source.center().x, low, "met1", "met2", 0.32)

    # unused gate pads grown to the met1 minimum area
    for kind, _, _, _, upper, lower, _ in parts:
        if kind == "A":
            rect(cell, "met1", upper.left, upper.bottom, upper.right, upper.top + 0.1)
        else:
            rect(cell, "met1", lower.left - 0.05, lower.bottom, lower.right + 0.05, lower.top)

    # IN on the lower gate pads, out to the right on met1
    inputs = [part for part in parts if part[0] == "A"]
    bottom = inputs[0][5].bottom
    for part in inputs:
        rect(cell, "met1", part[5].left, bottom - 0.6, part[5].right, part[5].top)
    gate = rect(cell, "met1", inputs[0][5].left, bottom - 0.6, parts[-1][2].right + 3.0, bottom - 0.2)

    # drains up in runs on either side of XMR1, vrep from its upper pad
    runs = []
    for part in parts[1:-1]:
        if runs and runs[-1][-1][0] == part[0]:
            runs[-1].append(part)
        else:
            runs.append([part])
    for run in runs:
        chosen, net = [part[3][1] for part in run], run[0][6]
        for strip in chosen:
            via(cell, strip.center().x, 4.0, "met1", "met2", 0.32)
        rect(cell, "met2", chosen[0].center().x - 0.16, 3.84, chosen[-1].center().x + 0.16, 4.16)
        group.exits.append((net, chosen[len(chosen) // 2].center().x, 4.0, "up"))
    reference = next(part for part in parts if part[0] == "B")
    pad = reference[4]
    # out over the source side, clear of the drain drop beside a short gate
    rect(cell, "met1", pad.left - 0.5, pad.bottom, pad.right, pad.top + 0.72)
    via(cell, pad.left - 0.3, pad.top + 0.56, "met1", "met2", 0.32)
    group.exits.append(("vrep", pad.left - 0.3, pad.top + 0.56, "up"))

    # antenna diode, anode on the ring
    diode = device("csa_diode")
    contact = boxes(diode, "met1")[0]
    trans = place(cell, diode, gate.right - 0.4 - contact.center().x, gate.top + 2.0 - contact.center().y)
    contact = trans * contact
    rect(cell, "met1", contact.left, gate.bottom, contact.right, contact.top)
    guard = trans * diode.dbbox()
    inner = cell.dbbox().enlarged(0.8, 0.8)
    rect(cell, "li", guard.left + 0.2, guard.top - 0.3, inner.right + 0.05, guard.top - 0.1)

    # VSS bar to both ring sides
    rect(cell, "met2", inner.left - 0.37, low - 0.16, inner.right + 0.37, low + 0.16)
    for x in (inner.left - RING / 2, inner.right + RING / 2):
        via(cell, x, low, "met1", "met2", 0.32)
    group.pins["IN"] = gate
    group.ring("VSS", inner, side="up")
    return group

def isolated_cascodes():
    """XMNCAS and XMRCAS, each in its own p-well on one deep n-well tied to vcas."""
    group = Group("csa_cascodes")
    cell = group.cell
    x, wells = 0.0, []
    for name, source, drain in (("xmncas", "drain", "fold"), ("xmrcas", "rdrain", "rfold")):
        kit = device(name)
        outline = kit.dbbox()
        trans = place(cell, kit, x - outline.left, -outline.bottom)
        box = trans * outline
        strips = sorted((trans * strip for strip in boxes(kit, "met1") if strip.height() > strip.width()),
                        key=lambda strip: strip.left)
        pads = [trans * pad for pad in boxes(kit, "met1") if pad.width() > pad.height()]
        x = box.right + 2.4
        wells.append(box)

        # sources to the guard ring on li for the body, both bars, gate at the right
        guard = min(piece.bottom for piece in boxes(kit, "li")) + trans.disp.y
        for strip in strips[0::2]:
            rect(cell, "li", strip.left + 0.03, guard + 0.05, strip.right - 0.03, strip.bottom + 0.2)
        for net, side, y, chosen in ((source, "down", strips[0].bottom + 0.5, strips[0::2]),
                                     (drain, "up", strips[0].top - 0.5, strips[1::2])):
            for strip in chosen:
                via(cell, strip.center().x, y, "met1", "met2", 0.32)
            rect(cell, "met2", chosen[0].center().x - 0.16, y - 0.16, chosen[-1].center().x + 0.16, y + 0.16)
            group.exits.append((net, chosen[len(chosen) // 2].center().x, y, side))
        bar = fill(cell, "met1", gate_pads(pads, box.right + 0.61))
        via(cell, box.right + 0.45, bar.center().y, "met1", "met2", 0.32)
        group.exits.append(("vcas", box.right + 0.45, bar.center().y, "up"))

    # The holes in the n-well stay 1.03 um inside the deep n-well (nwell.6).
    holes = [box.enlarged(0.3, 0.3) for box in wells]
    deep = (holes[0] + holes[-1]).enlarged(1.6, 1.6)
    fill(cell, "dnwell", deep)
    well = db.Region(deep.enlarged(0.4, 0.4).to_itype(layout.dbu)) - db.Region(
        [hole.to_itype(layout.dbu) for hole in holes])
    cell.shapes(layer("nwell")).insert(well)

    # n-tap along the top of the well, on vcas
    tap = db.DBox(deep.left + 0.6, deep.top - 0.85, deep.right - 0.6, deep.top - 0.44)
    for name_ in ("tap", "li", "met1"):
        fill(cell, name_, tap)
    fill(cell, "nsdm", tap.enlarged(0.125, 0.125))
    cuts(cell, "licon", tap.enlarged(-0.3, -0.12), 0.17, 0.33)
    cuts(cell, "mcon", tap.enlarged(-0.3, -0.12), 0.17, 0.33)
    via(cell, tap.left + 0.3, tap.center().y, "met1", "met2", 0.32)
    group.exits.append(("vcas", tap.left + 0.3, tap.center().y, "up"))
    return group

# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------

TRACK_PITCH = 0.8
SPINE_PITCH = 0.8

def stack(cell, rows, left, bottom, spine_left, spined=(), joined=(), last=()):
    """Rows of groups from the bottom, joined through channels of met1 tracks
    between them; a net in several channels that no group joins also runs on a
    met2 spine at the left, those of last nearest the rows."""
    built = [[(builder(), offset) for builder, offset in row] for row in rows]
    channel_exits = [[] for _ in range(len(rows) + 1)]
    for r, row in enumerate(built):
        for group, _ in row:
            for net, x, y, side in group.exits:
                channel_exits[r + (1 if side == "up" else 0)].append((net, side))

    # tracks: nets from below at the bottom, then both, then from above
    def order(exits):
        below = {net for net, side in exits if side == "up"}
        above = {net for net, side in exits if side == "down"}
        return sorted(below - above) + sorted(below & above) + sorted(above - below)

    layouts = [order(exits) for exits in channel_exits]
    heights = [max(1, len(nets)) * TRACK_PITCH + 1.2 for nets in layouts]
    levels, tracks = [], {}
    y = bottom
    placements = []
    for r, row in enumerate(built):
        levels.append({net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(layouts[r])})
        y += heights[r]
        height = max(group.cell.dbbox().height() for group, _ in row)
        x = left
        for group, offset in row:
            box = group.cell.dbbox()
            x += offset
            trans = place(cell, group.cell, x - box.left, y - box.bottom)
            placements.append((r, group, trans))
            x = (trans * box).right + 1.6
        y += height
    levels.append({net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(layouts[-1])})
    top = y + heights[-1]

    # drops from the exits to the tracks
    points = {}
    for r, group, trans in placements:
        for net, x, y0, side in group.exits:
            channel = r + (1 if side == "up" else 0)
            start = trans * db.DPoint(x, y0)
            y1 = levels[channel][net]
            rect(cell, "met2", start.x - 0.16, min(start.y, y1) - 0.16, start.x + 0.16, max(start.y, y1) + 0.16)
            xs = points.setdefault((channel, net), [])
            near = [x for x in xs if abs(x - start.x) < 0.5]
            if near:
                rect(cell, "met2", min(near[0], start.x) - 0.16, y1 - 0.16, max(near[0], start.x) + 0.16, y1 + 0.16)
            else:
                via(cell, start.x, y1, "met1", "met2", 0.32)
            xs.append(start.x)

    # spines for nets in several channels
    channels_of = {}
    for channel, net in points:
        channels_of.setdefault(net, []).append(channel)
    spines = [net for net in sorted(channels_of, key=lambda net: (last.index(net) if net in last else -1, net))
              if (len(channels_of[net]) > 1 and net not in joined) or net in spined]
    spine_x = {net: spine_left + k * SPINE_PITCH for k, net in enumerate(spines)}
    for (channel, net), xs in points.items():
        y1 = levels[channel][net]
        ends = xs + ([spine_x[net]] if net in spine_x else [])
        box = rect(cell, "met1", min(ends) - 0.2, y1 - 0.2, max(ends) + 0.2, y1 + 0.2)
        tracks.setdefault(net, []).append(box)
        if net in spine_x:
            via(cell, spine_x[net], y1, "met1", "met2", 0.32)
    for net, x in spine_x.items():
        ys = [levels[channel][net] for channel in channels_of[net]]
        rect(cell, "met2", x - 0.16, min(ys) - 0.16, x + 0.16, max(ys) + 0.16)
    check_drops(points, levels, placements)
    return dict(top=top, tracks=tracks, spines=spine_x, placements=placements, levels=levels)

def check_drops(points, levels, placements):
    """Refuse two drops of different nets that would touch in a channel."""
    runs = []
    for r, group, trans in placements:
        for net, x, y0, side in group.exits:
            channel = r + (1 if side == "up" else 0)
            start = trans * db.DPoint(x, y0)
            y1 = levels[channel][net]
            runs.append((channel, net, start.x, min(start.y, y1), max(start.y, y1), group.cell.name))
    for i, a in enumerate(runs):
        for b in runs[i + 1:]:
            if a[0] == b[0] and a[1] != b[1] and abs(a[2] - b[2]) < 0.47 and a[3] < b[4] + 0.5 and b[3] < a[4] + 0.5:
                sys.exit(f"pisfe_core.py: drops of {a[1]} ({a[5]}) and {b[1]} ({b[5]}) meet at x = {a[2]:.2f}")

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
    feedback = device("feedback_cf")
    units = {}
    for r, row in enumerate(CAP_ARRAY):
        for c, kind in enumerate(row):
            units[r, c] = place(cell, feedback if kind == "F" else cap, c * pitch_x, r * pitch_y, angle=180, mirror=True)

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
    cf_plate = unit(*cf, max(boxes(feedback, "met4"), key=lambda box: box.area()))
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
# Shield and screen
# ----------------------------------------------------------------------------

def shield(cell, area, ground, openings):
    """VSS met2 over area clear of other met2, met3, met4 and the open nets by their margins (nm), tied to VSS met1."""
    plane = {name: db.Region(cell.begin_shapes_rec(layer(name))).merged() for name in METALS[1:] + ["via1"]}

    def net(seeds):
        found = [plane["met1"].interacting(db.Region([box.to_itype(layout.dbu) for box in seeds])), db.Region()]
        while True:
            joints = plane["via1"].interacting(found[0] | found[1])
            grown = [part | plane[name].interacting(joints) for part, name in zip(found, METALS[1:3])]
            if sum(part.count() for part in grown) == sum(part.count() for part in found):
                return found
            found = grown

    lower = net([ground])[0]
    keep = plane["met2"].sized(300) | (plane["met3"] | plane["met4"]).sized(1000)
    for seeds, margin in openings:
        keep |= (lambda parts: parts[0] | parts[1])(net(seeds)).sized(margin)
    sheet = db.Region(area.to_itype(layout.dbu)) - keep
    for island in (sheet.sized(-100).sized(100) & sheet).each():
        spots = [spot.bbox().to_dtype(layout.dbu).enlarged(-0.1, -0.1) for spot in
                 (db.Region(island).sized(-85) & lower.sized(-85)).decompose_trapezoids_to_region().each()]
        spots = [box for box in spots if min(box.width(), box.height()) >= 0.15]
        if spots:
            cell.shapes(layer("met2")).insert(island)
        for box in spots:
            cuts(cell, "via1", box, 0.15, 1.0)

def screen(cell, rows, nets, supply):
    """li on the supply under the spines and tracks of nets, tied to the supply's spine or its track in the channel."""
    x = rows["spines"][supply]
    ys = [track.center().y for net in nets if net in rows["spines"] for track in rows["tracks"][net]]
    rect(cell, "li", x - 0.3, min(ys) - 0.2, max(rows["spines"].get(net, x) for net in nets) + 0.3, max(ys) + 0.2)
    for y in (track.center().y for track in rows["tracks"][supply] if min(ys) < track.center().y < max(ys)):
        via(cell, x, y, "li", "met1", 0.32)
    for net, level in ((net, level) for net in nets for level in rows["levels"]):
        track, cover = (next((box for box in rows["tracks"][name] if abs(box.center().y - level.get(name, 0)) < 0.01), None)
                        for name in (net, supply))
        if track and net in rows["spines"]:
            rect(cell, "li", x, track.bottom - 0.2, track.right + 0.2, track.top + 0.2)
        elif track and cover:
            tie = max(cover.left + 0.3, min(track.left, cover.right - 0.3))
            low, high = sorted((level[net], level[supply]))
            rect(cell, "li", min(tie, track.left) - 0.2, low - 0.4, max(tie, track.right) + 0.2, high + 0.4)
            via(cell, tie, level[supply], "li", "met1", 0.32)

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# The core fills at most 300 x 150 um of the pixel tile. The mirror stands at
# the right, the feedback above the charge amplifier's upper rows next to it,
# and IN leaves the input row at the top edge, where the electrode's via lands.
OUTLINE = (300.0, 150.0)
SPINE_LEFT = 1.6
ROWS_LEFT = 20.0
SPINED = ("CSAOUT", "VDD", "VSS", "IBCSA", "VREF")
VDD_LINES = ("vbpref", "vcp", "vcpref")

def csa_rows():
    return [
        [(lambda: mos_row("csa_sinks", SINK_ROW), 0.0)],
        [(lambda: cap_bank("csa_ncaps", NCAP_BANK), 0.0), (lambda: cap_bank("csa_lvtcaps", LVT_BANK), 0.0)],
        [(lambda: filter_lines("filter_vss", VSS_FILTERS, flip=True), 0.0), (lambda: cap_bank("csa_pcaps", PCAP_BANK), 0.6),
         (lambda: filter_lines("filter_vdd", VDD_FILTERS), 0.0)],
        [(lambda: input_pair(), 0.0), (lambda: degeneration_units(), 0.0),
         (lambda: cap_bank("csa_vbp", VBP_BANK, facing=True), 0.0)],
        [(lambda: isolated_cascodes(), 0.0), (lambda: mos_row("csa_fold", FOLD_ROW, flip=True), 4.0)],
        [(lambda: mos_row("csa_cascode", CASCODE_ROW), 24.0)],
    ]

def draw_core():
    core, pins = layout.create_cell("pisfe_core"), {}
    width, height = OUTLINE
    inner = db.DBox(RING, RING, width - RING, height - RING)
    ring = tap_ring(core, inner)
    csa = layout.create_cell("pisfe_csa")
    place(core, csa, 0, 0)
    rows = stack(csa, csa_rows(), ROWS_LEFT, inner.bottom + 0.4, SPINE_LEFT, SPINED, ("vbp",), ("VDD",) + VDD_LINES)
    feedback, feedback_pins = draw_feedback()
    mirror, mirror_pins = draw_mirror()

    # mirror at the right, feedback to its left at the top
    box = mirror.dbbox()
    right = place(core, mirror, inner.right - 1.0 - box.right, inner.bottom + 1.0 - box.bottom)
    box = feedback.dbbox()
    left = place(core, feedback, (right * mirror.dbbox()).left - 3.0 - box.right, inner.top - 1.0 - box.top)

    # FB on met4 over to the mirror, SI on met3 beside it
    start, end = left * feedback_pins["FB"], right * mirror_pins["FB"]
    wire(core, "met4", [(start.left, start.center().y), (end.center().x, start.center().y),
                        (end.center().x, end.center().y)], 0.6)
    pin(core, pins, "met4", "FB", db.DBox(start.right, start.bottom, start.right + 1.0, start.top))
    start, end = left * feedback_pins["SI"], right * mirror_pins["SI"]
    x = (right * mirror.dbbox()).left - 1.5
    rect(core, "met4", start.left, start.bottom, x + 0.3, start.top)
    via(core, x, start.center().y, "met3", "met4")
    wire(core, "met3", [(x, start.center().y), (x, end.center().y), (end.center().x, end.center().y)], 0.6)
    via(core, end.center().x, end.center().y, "met1", "met3")
    pin(core, pins, "met3", "SI", db.DBox(x - 0.3, end.center().y - 0.5, x + 0.3, end.center().y + 0.5))

    # CSAOUT from its highest track up to the feedback's bottom plates on met3
    target = left * feedback_pins["CSAOUT"]
    track = max(rows["tracks"]["CSAOUT"], key=lambda box: box.top)
    x = target.left + 0.3
    rect(csa, "met1", track.left, track.bottom, x + 0.3, track.top)
    via(csa, x, track.center().y, "met1", "met3")
    rect(csa, "met3", x - 0.3, track.center().y, x + 0.3, target.center().y)
    label(core, "met3", "CSAOUT", x, target.center().y)

    # The vbp bank's n-well spans both channels to the fold row's and the VDD
    # filters' wells, so that the lines over them see VDD, not the substrate.
    placed = {group.cell.name: trans * group.cell.dbbox() for _, group, trans in rows["placements"]}
    bank, fold, pcaps, filters = (placed[name] for name in ("csa_vbp", "csa_fold", "csa_pcaps", "filter_vdd"))
    fill(csa, "nwell", db.DBox(fold.left, bank.top - 1.0, bank.right, fold.bottom + 1.0))
    fill(csa, "nwell", db.DBox(pcaps.left, pcaps.top - 1.0, filters.right, bank.bottom + 1.0))

    # IN from the input row to the top edge on met3
    gate = next(trans * group.pins["IN"] for _, group, trans in rows["placements"] if "IN" in group.pins)
    x = gate.right - 0.5
    via(csa, x, gate.center().y, "met1", "met3", 0.6)
    rect(csa, "met3", x - 0.3, gate.center().y, x + 0.3, height)
    label(core, "met3", "IN", x, height - 0.5)

    # VSS and VDD spines onto the core ring, block rings onto it too
    x = rows["spines"]["VSS"]
    rect(csa, "met2", x - 0.16, ring.bottom + RING / 2, x + 0.16, rows["levels"][0]["VSS"])
    via(csa, x, ring.bottom + RING / 2, "met1", "met2", 0.32)
    label(core, "met1", "VSS", ring.left + RING / 2, ring.center().y)
    label(core, "met2", "VDD", rows["spines"]["VDD"], rows["tracks"]["VDD"][0].center().y)
    for block, block_pins in ((left, feedback_pins), (right, mirror_pins)):
        vss = block * block_pins["VSS"]
        y = vss.center().y
        if block is right:
            via(core, vss.center().x, ring.bottom + RING / 2, "met1", "met2", 0.6, 0.32)
            rect(core, "met2", vss.center().x - 0.3, ring.bottom + RING / 2, vss.center().x + 0.3, y)
            via(core, vss.center().x, y, "met1", "met2", 0.6, 0.32)
        else:
            via(core, vss.center().x, y, "met1", "met2", 0.32, 0.6)
            rect(core, "met2", vss.center().x - 0.16, y, vss.center().x + 0.16, ring.top - RING / 2)
            via(core, vss.center().x, ring.top - RING / 2, "met1", "met2", 0.32)

    # IFB up to the top edge, bias pins on their spines
    ifb = right * mirror_pins["IFB"]
    rect(core, "met2", ifb.left, ifb.top, ifb.right, ring.top - 0.2)
    label(core, "met2", "IFB", ifb.center().x, ring.top - 0.5)
    for net in ("IBCSA", "VREF"):
        label(core, "met2", net, rows["spines"][net], rows["tracks"][net][0].center().y)

    # The PMOS bias lines follow VDD, so they lie on a VDD li screen and the shield keeps off them
    # (vbp by 6.5 um, as its edge reaches the bank's bar). Widened ring sides tie the shield's islands.
    screen(csa, rows, ("vbp",) + VDD_LINES, "VDD")
    for band in sides(inner.enlarged(-0.6, -0.6), ring)[1:3]:
        fill(core, "met1", band)
    shield(core, ring, db.DBox(ring.left, ring.bottom, ring.right, inner.bottom),
           [([gate], 1200), (rows["tracks"]["vbp"], 6500)] + [(rows["tracks"][net], 1200) for net in ("fold",) + VDD_LINES])
    return core


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--cells":
        write_cell_list(sys.argv[2])
        sys.exit(0)
    if len(sys.argv) != 3:
        sys.exit("usage: pisfe_core.py DEVICE_FOLDER OUTPUT.gds | pisfe_core.py --cells LIST")
    device_folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    draw_core()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")
