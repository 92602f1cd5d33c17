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
    "nsdm":  (93, 44), "psdm":  (94, 20),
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
# Charge amplifier
# ----------------------------------------------------------------------------

# pisfe_csa is not drawn yet. The core keeps a footprint of this width free at
# its left, where the IN, VREF and IBCSA pins, the CSAOUT end of the feedback
# and both rails reach it. Its drawing function belongs here, and draw_core
# places its cell at the origin.
CSA_WIDTH = 120.0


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

    # FB, SI and bias buses
    bus = {net: ring.top + 0.6 + 1.0 * index for net, index in (("F", 0), ("S", 1), ("B", 2))}
    left = ring.left - 1.0
    for net, y in bus.items():
        right = track(columns // 2 if net == "F" else UNIT_COLUMNS, net)
        rect(cell, "met1", left, y, right + 0.25, y + 0.5)
    for column in range(1, UNIT_COLUMNS + 1):
        for net in tracks:
            if net == "F" and column != columns // 2:
                continue
            x = track(column, net)
            rect(cell, "met2", x - TRACK / 2, pitch_y - 0.5, x + TRACK / 2, bus[net] + 0.5)
            via(cell, x, bus[net] + 0.25, "met1", "met2", TRACK, 0.5)
    pin(cell, pins, "met1", "FB", db.DBox(left, bus["F"], left + 0.6, bus["F"] + 0.5))
    pin(cell, pins, "met1", "SI", db.DBox(left, bus["S"], left + 0.6, bus["S"] + 0.5))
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

    # SI and FB between the blocks
    for name, x in (("SI", gap + 1.0), ("FB", gap + 2.4)):
        start, end = left * feedback_pins[name], right * mirror_pins[name]
        rect(core, "met4", start.left, start.bottom, x + 0.3, start.top)
        via(core, x, start.center().y, "met3", "met4")
        wire(core, "met3", [(x, start.center().y), (x, end.center().y), (end.center().x, end.center().y)], 0.6)
        via(core, end.center().x, end.center().y, "met1", "met3")
        middle = (start.center().y + end.center().y) / 2
        pin(core, pins, "met3", name, db.DBox(x - 0.3, middle - 0.5, x + 0.3, middle + 0.5))

    # CSAOUT to the amplifier
    csaout = left * feedback_pins["CSAOUT"]
    rect(core, "met3", CSA_WIDTH, csaout.bottom, csaout.right, csaout.top)
    pin(core, pins, "met3", "CSAOUT", db.DBox(CSA_WIDTH, csaout.bottom, CSA_WIDTH + 0.6, csaout.top))

    # substrate ring and rails
    inner = db.DBox(content.left - 2.0, content.bottom - 3.0, content.right + 2.0, content.top + 6.0)
    ring = tap_ring(core, inner)
    rail = 2.0
    pin(core, pins, "met3", "VSS", db.DBox(ring.left, ring.bottom, ring.right, ring.bottom + rail))
    pin(core, pins, "met3", "VDD", db.DBox(inner.left + 1.0, inner.top - 1.0 - rail, inner.right - 1.0, inner.top - 1.0))
    x = ring.left + 5.0
    while x < ring.right - 5.0:
        via(core, x, ring.bottom + RING / 2, "met1", "met3", 0.6, RING)
        x += 10.0

    # block VSS to the ring
    lower = ring.bottom + RING / 2
    vss = left * feedback_pins["VSS"]
    x = (left * feedback_box).left - 1.0
    via(core, vss.center().x, vss.center().y, "met1", "met2", RING, 0.6)
    wire(core, "met2", [(vss.center().x, vss.center().y), (x, vss.center().y), (x, lower)], 0.6)
    via(core, x, lower, "met1", "met2", 0.6, 0.32)
    vss = right * mirror_pins["VSS"]
    x = vss.left + 1.0
    rect(core, "met2", x - 0.3, lower, x + 0.3, vss.center().y)
    via(core, x, vss.center().y, "met1", "met2", 0.6, 0.32)
    via(core, x, lower, "met1", "met2", 0.6, 0.32)

    # IFB up past the VDD rail
    ifb = right * mirror_pins["IFB"]
    rect(core, "met2", ifb.left, ifb.top, ifb.right, inner.top - 0.3)
    pin(core, pins, "met2", "IFB", db.DBox(ifb.left, inner.top - 0.9, ifb.right, inner.top - 0.3))

    # amplifier pins
    for index, name in enumerate(("IN", "VREF", "IBCSA")):
        y = content.center().y + (1 - index) * 6.0
        pin(core, pins, "met3", name, db.DBox(inner.left + 0.5, y - 1.0, inner.left + 1.5, y + 1.0))
    return core


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pisfe_core.py DEVICE_FOLDER OUTPUT.gds")
    device_folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    draw_core()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")
