"""vco_core layout from the SG13G2 PCells, written to build/gds/vco_core.gds."""

import os

import pya

# Device sizes in um, by schematic instance; the second half of each matched pair is the same
SIZES = {
    "x1.M1": dict(w=50, l=0.13, ng=25),
    "x2.M1": dict(w=256, l=2.4, ng=64),
    "x2.M2": dict(w=128, l=0.13, ng=32),
    "x2.M3": dict(w=128, l=0.13, ng=32),
    "x2.M4": dict(w=48, l=0.13, ng=12),
    "x2.M5": dict(w=2, l=0.13, ng=1),
    "x2.M6": dict(w=1, l=0.13, ng=1),
    "x2.C1": dict(w=25, l=25),
    "x3.C1": dict(w=29.5, l=29.5),
    "x3.R1": dict(w=0.5, l=20),
    "x3.M1": dict(w=94, l=0.13, ng=47),
    "x3.R3": dict(w=2, l=4),
    "x3.R4": dict(w=0.5, l=72),
    "x4.C1": dict(w=2.7, l=2.7),
    "x4.C3": dict(w=3.8, l=3.8),
    "x4.C5": dict(w=5.4, l=5.4),
    "x4.M1": dict(w=7.5, l=0.13, ng=3),
    "x4.M2": dict(w=12.5, l=0.13, ng=5),
    "x4.M3": dict(w=25, l=0.13, ng=10),
    "x4.R1": dict(w=0.5, l=20),
}
BITS = [("x4.C1", "x4.M1"), ("x4.C3", "x4.M2"), ("x4.C5", "x4.M3")]
# units of the tail leg: four fingers of x2.M1 and two each of x2.M2 and x2.M3
UNITS = 16
# sections of the gate feed line, x3.R4 to x3.R23
LINE_SECTIONS = 20
OUTPUT = "build/gds/vco_core.gds"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126, "MIM": 36, "NWell": 31,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# size, space and the metal overlap kept on every side
VIAS = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
}
GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2, purpose=0):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[name], purpose)).insert(box)


def via_fill(name, x1, y1, x2, y2):
    size, space, margin = VIAS[name]
    x1, y1, x2, y2 = min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin
    columns = int((x2 - x1 + space + 1e-6) // (size + space))
    rows = int((y2 - y1 + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {x1, y1, x2, y2}")
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high (1 is Metal1, 6 TopMetal1) over one box, with its vias."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
        if level > low:
            via_fill(list(VIAS)[level - 2], x1, y1, x2, y2)


def via1_on_strip(x, y, vertical):
    """Via1 on a 0.16 um Metal1 strip, with the strip widened under it."""
    wide, long = 0.105, 0.145
    rect("Metal1", x - (wide if vertical else long), y - (long if vertical else wide),
         x + (wide if vertical else long), y + (long if vertical else wide))
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(name, x, y):
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, text, x, y):
    level = layout.layer(LAYERS[metal], 25)
    top.shapes(level).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    rect(metal, x - 0.05, y - 0.05, x + 0.05, y + 0.05, purpose=2)


def microns(value):
    return f"{round(value, 3):g}u"


def place(name, params, x, y, orientation=pya.DTrans.R0, anchor="Activ", right=False):
    """One PCell with the lower left (or right) corner of its anchor layer at (x, y); returns its shapes by layer."""
    variant = layout.create_cell(name, "SG13_dev", {key: (microns(value) if key in ("w", "l") else str(value))
                                                    for key, value in params.items()})
    shapes = {}
    for layer in ("Activ", "GatPoly", "Metal1", "MIM", "Metal5", "TopMetal1"):
        index = layout.find_layer(LAYERS[layer], 0)
        if index is None:
            continue
        found = [item.shape().dbbox().transformed(item.dtrans()) for item in variant.begin_shapes_rec(index).each()]
        shapes[layer] = found
    turn = pya.DTrans(orientation)
    if anchor == "cell":
        anchor_box = variant.dbbox().transformed(turn)
    else:
        anchor_box = pya.DBox()
        for box in shapes[anchor]:
            anchor_box += box.transformed(turn)
    trans = pya.DTrans(pya.DVector(x - (anchor_box.right if right else anchor_box.left), y - anchor_box.bottom)) * turn
    top.insert(pya.DCellInstArray(variant.cell_index(), trans))
    placed = {layer: [box.transformed(trans) for box in boxes] for layer, boxes in shapes.items()}
    placed["cell"] = variant.dbbox().transformed(trans)
    return placed


def nmos_length(params):
    """Active length of the kit's nmos: a pitch of l + 0.38 um a finger and 0.3 um of end diffusion."""
    return 0.3 + params["ng"] * (params["l"] + 0.38)


def mos(params, x, y, orientation=pya.DTrans.R0):
    """An nmos; returns (active box, source/drain strips in order, gate fingers in order)."""
    shapes = place("nmos", dict(params, model="sg13_lv_nmos"), x, y, orientation)
    active = pya.DBox()
    for box in shapes["Activ"]:
        active += box
    along_y = orientation in (pya.DTrans.R90, pya.DTrans.M45)
    key = (lambda box: box.center().y) if along_y else (lambda box: box.center().x)
    strips = sorted((box for box in shapes["Metal1"] if active.contains(box.center())), key=key)
    gates = sorted(shapes["GatPoly"], key=key)
    length = active.height() if along_y else active.width()
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"] or abs(length - nmos_length(params)) > 1e-3:
        raise RuntimeError(f"unexpected nmos geometry for {params}")
    return active, strips, gates


def contacts_along(x1, y1, x2, y2):
    """A row of contacts down the middle of a poly or diffusion box."""
    size, space = 0.16, 0.18
    vertical = (y2 - y1) > (x2 - x1)
    length = (y2 - y1) if vertical else (x2 - x1)
    count = max(1, int((length - 0.14 + space) // (size + space)))
    start = ((y1 + y2) if vertical else (x1 + x2)) / 2 - (count * size + (count - 1) * space) / 2
    for index in range(count):
        low = snap(start + index * (size + space))
        if vertical:
            middle = snap((x1 + x2) / 2 - size / 2)
            rect("Cont", middle, low, middle + size, low + size)
        else:
            middle = snap((y1 + y2) / 2 - size / 2)
            rect("Cont", low, middle, low + size, middle + size)


def gate_strap(gates, side, edge, vertical_fingers):
    """Poly strap joining the finger ends beyond one active edge, with contacts and Metal1.

    side is +1 for the top or right edge and -1 for the bottom or left one. Returns the Metal1 box.
    """
    near, far = edge + side * 0.12, edge + side * 0.46
    if vertical_fingers:
        x1, x2 = gates[0].left - 0.1, gates[-1].right + 0.1
        rect("GatPoly", x1, near, x2, far)
        middle = (near + far) / 2
        contacts_along(x1 + 0.07, middle - 0.08, x2 - 0.07, middle + 0.08)
        metal = pya.DBox(x1 + 0.02, middle - 0.08, x2 - 0.02, middle + 0.08)
    else:
        y1, y2 = gates[0].bottom - 0.1, gates[-1].top + 0.1
        rect("GatPoly", near, y1, far, y2)
        middle = (near + far) / 2
        contacts_along(middle - 0.08, y1 + 0.07, middle + 0.08, y2 - 0.07)
        metal = pya.DBox(middle - 0.08, y1 + 0.02, middle + 0.08, y2 - 0.02)
    rect("Metal1", metal.left, metal.bottom, metal.right, metal.top)
    return metal


def ptap(x1, y1, x2, y2):
    """Substrate tie over a box, with Metal1 to its edges less 0.14 um so that ties meeting at a corner join."""
    place("ptap1", dict(w=x2 - x1, l=y2 - y1), x1, y1)
    rect("Metal1", x1 + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14)


def mim(params, x, y):
    """A cap_cmim with its MIM's lower left corner at (x, y)."""
    return place("cmim", dict(w=params["w"], l=params["l"], model="cap_cmim"), x, y, anchor="MIM")


def resistor(name, params, x, y, right=False):
    """rhigh or rppd laid flat from x (its right end if right); returns its two Metal1 heads, left one first."""
    shapes = place(name, dict(w=params["w"], l=params["l"], b=0, model="res_" + name), x, y, pya.DTrans.R90, "cell", right)
    return sorted(shapes["Metal1"], key=lambda box: box.center().x)


def riser(x, y, level=5):
    """Pads and vias from a Via1 up to Metal<level> at one point."""
    for number in range(2, level):
        rect(f"Metal{number}", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        via(f"Via{number}", x, y)


def top_via(x, y):
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# Floor plan: the pair in a substrate ring on the axis, a coupling capacitor on each side
# of the ring, the tail capacitor above both between the halves of the tail leaf, and the
# band bank below them. TP stays left of the axis and TN right of it, on Metal5 and TopMetal1.

# Cross pair: two columns of horizontal fingers across the axis. The right column is the
# left one mirrored with the devices swapped, so TP and TN see the same wiring, and each
# column alternates the devices (A B A B A) between shorted dummies.
pair = SIZES["x1.M1"]
finger = pair["w"] / pair["ng"]
quarter = round(pair["ng"] / 4)
outer = (pair["ng"] - 2 * quarter) // 3
middle = pair["ng"] - 2 * quarter - 2 * outer
COLUMN = [("D", 1), ("A", outer), ("B", quarter), ("A", middle), ("B", quarter), ("A", outer), ("D", 1)]
DRAIN = {"A": "TP", "B": "TN"}
GATE = {"A": "TN", "B": "TP"}
SWAP = {"A": "B", "B": "A", "D": "D"}
# each column keeps its own tank node on its outer side and the other node on its inner side,
# so every row has its drains at one end of the fingers and its gate strap at the other
OWN = {-1: "TP", 1: "TN"}
inner_edge = 1.5
outer_edge = inner_edge + finger
tail_x = inner_edge + finger / 2
# drains reach their track on Metal1 stubs beyond the active, so the tracks sit over the gate straps
riser_x = {True: outer_edge + 0.29, False: inner_edge - 0.29}
track = {outer_side: (x - 0.1, x + 0.1) for outer_side, x in riser_x.items()}
landing_x = riser_x[True]

# The ring opening is 12.6 um across and 3.6 um above the pair, room the tail landing does
# not fill. The coupling capacitors and tank straps are placed from the ring, so a smaller
# one would move them and shift the band.
ring_inner = 6.29
ring_width = 0.78
ring_bottom = 0.0
cursor = pair_bottom = ring_bottom + ring_width + 0.5
risers = {}
tail_y = []
dummy_y = []
for kind, count in COLUMN:
    params = dict(w=finger * count, l=pair["l"], ng=count)
    for side in (-1, 1):
        device = kind if side < 0 else SWAP[kind]
        orientation = pya.DTrans.R90 if side < 0 else pya.DTrans.M45
        active, strips, gates = mos(params, -outer_edge if side < 0 else inner_edge, cursor, orientation)
        outer_active, inner_active = (active.left, active.right) if side < 0 else (active.right, active.left)
        if device == "D":
            metal = gate_strap(gates, side, outer_active, vertical_fingers=False)
            y = metal.center().y
            rect("Metal1", side * (outer_edge - 0.1), strips[0].bottom, side * (outer_edge + 0.37), strips[-1].top)
            rect("Metal1", side * (outer_edge + 0.21), y - 0.1, side * (ring_inner + 0.2), y + 0.1)
            dummy_y.append(y)
            continue
        drain_outer = DRAIN[device] == OWN[side]
        for index, strip in enumerate(strips):
            y = strip.center().y
            if index % 2 == 0:
                via1_on_strip(side * tail_x, y, vertical=False)
                tail_y.append(y)
            else:
                x = side * riser_x[drain_outer]
                rect("Metal1", side * (outer_edge if drain_outer else inner_edge), strip.bottom, x, strip.top)
                via1_on_strip(x, y, vertical=False)
                riser(x, y)
                risers.setdefault((side, drain_outer), []).append(y)
        # gate strap at the end of the fingers under the gate's track
        gate_outer = GATE[device] == OWN[side]
        strap = gate_strap(gates, side if gate_outer else -side, outer_active if gate_outer else inner_active,
                           vertical_fingers=False)
        y = strips[2 * round(count / 4)].center().y
        via1_on_strip(strap.center().x, y, vertical=True)
        riser(strap.center().x, y)
        risers.setdefault((side, gate_outer), []).append(y)
    cursor = active.top + 0.3
pair_top = active.top
pair_middle = snap((pair_bottom + pair_top) / 2)

# Metal5 tracks. The outer tracks run the full column and the inner ones reach a bar over a
# dummy row: TP's bar at the bottom and TN's at the top, so that the two nodes never cross.
bar = {"TP": min(dummy_y), "TN": max(dummy_y)}
for (side, outer_track), heights in risers.items():
    net = OWN[side] if outer_track else OWN[-side]
    low, high = min(heights) - 0.145, max(heights) + 0.145
    if outer_track:
        low, high = bar["TP"] - 0.2, bar["TN"] + 0.2
    elif net == "TP":
        low = bar["TP"] - 0.2
    else:
        high = bar["TN"] + 0.2
    x1, x2 = track[outer_track]
    rect("Metal5", side * x1, low, side * x2, high)
for net, side in (("TP", -1), ("TN", 1)):
    rect("Metal5", side * track[True][1], bar[net] - 0.2, -side * track[False][1], bar[net] + 0.2)
for side in (-1, 1):
    x = side * tail_x
    rect("Metal2", x - 0.15, min(tail_y) - 0.1, x + 0.15, pair_top + 1.4)

# Tail landing above the pair: the sources' strips meet on Metal2 and rise on the axis to TopMetal1
tail_bus = (pair_top + 0.75, pair_top + 1.35)
rect("Metal2", -tail_x - 0.15, tail_bus[0], tail_x + 0.15, tail_bus[1])
riser(0, sum(tail_bus) / 2)
tail_via_y = pair_top + 2.6
rect("Metal5", -0.4, sum(tail_bus) / 2 - 0.195, 0.4, tail_via_y + 0.31)
top_via(0, tail_via_y)
ring_top = pair_top + 3.57

# Substrate ring around the pair
for box in (
    (-ring_inner - ring_width, ring_bottom, ring_inner + ring_width, ring_bottom + ring_width),
    (-ring_inner - ring_width, ring_top, ring_inner + ring_width, ring_top + ring_width),
    (-ring_inner - ring_width, ring_bottom + ring_width, -ring_inner, ring_top),
    (ring_inner, ring_bottom + ring_width, ring_inner + ring_width, ring_top),
):
    ptap(*box)
for side in (-1, 1):
    x = side * (ring_inner + ring_width / 2)
    rect("Metal1", x - 0.25, ring_bottom + 0.14, x + 0.25, ring_top + ring_width - 0.14)
label("Metal1", "VSS", -ring_inner - ring_width / 2, pair_middle - 4.0)

# Coupling capacitors beside the ring, centred on the pair
coupling = SIZES["x3.C1"]
var_inner = ring_inner + ring_width + 0.6
var_bottom = pair_middle - coupling["l"] / 2
for side in (-1, 1):
    var_shapes = mim(coupling, var_inner if side > 0 else -var_inner - coupling["w"], var_bottom)
var_plate = var_shapes["Metal5"][0]
var_top_plate = var_shapes["TopMetal1"][0]

# Tail capacitor above the ring and the coupling capacitors: bottom plate down to the ring,
# top plate down to the tail bus
tail_cap = SIZES["x2.C1"]
# 2.4 um between the tail capacitor and the coupling capacitors keeps the tail node off the tank plates
tail_floor = max(ring_top + 0.6, var_plate.top + 2.4)
tail_shapes = mim(tail_cap, -tail_cap["w"] / 2, tail_floor)
tail_top_plate = tail_shapes["TopMetal1"][0]
for side in (-1, 1):
    x = side * (ring_inner + ring_width / 2)
    rect("Metal1", x - 0.3, ring_top + 0.14, x + 0.3, tail_floor + 0.5)
    # the stack passes beside a coupling capacitor's bottom plate, so it starts above it
    stack(x - 0.3, max(ring_top + 0.14, var_plate.top + 0.3), x + 0.3, tail_floor, 1, 5)
rect("TopMetal1", -0.82, tail_via_y - 0.82, 0.82, tail_top_plate.bottom + 1.0)

# Tank straps: TopMetal1 from each outer track to its coupling capacitor and down the bank
for net, side in (("TP", -1), ("TN", 1)):
    for y in (pair_middle, bar["TP"]):
        rect("Metal5", side * (landing_x - 0.31), y - 0.31, side * (landing_x + 0.31), y + 0.31)
        top_via(side * landing_x, y)
    rect("TopMetal1", side * (landing_x - 0.63), pair_middle - 0.82, side * (var_top_plate.left + 1.0), pair_middle + 0.82)
    label("TopMetal1", net, side * (ring_inner + ring_width / 2), pair_middle)

# Varactor devices and their gate feeds under their own coupling capacitor's bottom plate
varactor = SIZES["x3.M1"]
var_length = nmos_length(varactor)
feed = SIZES["x3.R1"]
feed_length = feed["l"] + 1.22
side_edge = max(var_plate.right, var_inner + feed_length)
edge_column = side_edge + 0.5    # Metal1 to Metal4 stacks beyond the capacitors' outer edges
vs_down = {}
vb_var_down = {}
for side in (-1, 1):
    x = -var_inner - 0.5 - var_length if side < 0 else var_inner + 0.5
    active, strips, gates = mos(varactor, x, var_bottom + 1.0)
    bus = (active.bottom + 0.5, active.top - 0.5)
    for strip in strips:
        via1_on_strip(strip.center().x, sum(bus) / 2, vertical=True)
    rect("Metal2", active.left, bus[0], active.right, bus[1])
    vs_down[side] = (active.left + 0.3 if side < 0 else active.right - 0.3, sum(bus) / 2)
    via("Via2", *vs_down[side])
    gate = gate_strap(gates, 1, active.top, vertical_fingers=True)
    inner_end = gate.right if side < 0 else gate.left
    stack(inner_end - side * 1.0, gate.bottom, inner_end, gate.top + 0.6, 1, 5)
    left_head, right_head = resistor("rhigh", feed, side * side_edge, gate.top + 1.0, right=side > 0)
    near, far = (right_head, left_head) if side < 0 else (left_head, right_head)
    rect("Metal1", near.left, gate.bottom, near.right, near.top)
    rect("Metal1", min(inner_end, near.left), gate.bottom, max(inner_end, near.right), gate.top)
    column = side * edge_column
    rect("Metal1", far.center().x, far.bottom, column, far.top)
    stack(column - 0.4, far.center().y - 0.4, column + 0.4, far.center().y + 0.4, 1, 4)
    vb_var_down[side] = (column, far.center().y)

# Band bank below the ring and the coupling capacitors. Each bit is a capacitor pair mirrored about the axis with its
# switch between them; a switch of an even finger count is split into two halves stacked on
# the axis, so that every capacitor sits at the same distance from the axis under the tank spine.
bleed = SIZES["x4.R1"]
switch_pieces = {}
for capacitor, switch in BITS:
    params = SIZES[switch]
    halves = 1 if params["ng"] % 2 else 2
    switch_pieces[switch] = (halves, dict(params, w=params["w"] / halves, ng=params["ng"] // halves))
half_switch = max(nmos_length(piece) for _, piece in switch_pieces.values()) / 2
stack_inner = half_switch + 0.3
# the spine lands on the outer track, and the capacitors' top plates reach under its inner edge
spine_inner = landing_x - 0.63
bank_inner = max(stack_inner + 1.2, spine_inner + 0.06)
plate_inner = bank_inner - 0.6
bank_outer = bank_inner + max(SIZES[capacitor]["w"] for capacitor, _ in BITS) + 0.6
bleed_inner = bank_outer + 0.6
B_X = [-0.6, 0.0, 0.6]
plate_top = min(ring_bottom, var_plate.bottom) - 0.6
bleeder_heads = []
b_tops = []
for bit, (capacitor, switch) in enumerate(BITS):
    side_length = SIZES[capacitor]["w"]
    halves, piece = switch_pieces[switch]
    switch_finger = piece["w"] / piece["ng"]
    length = nmos_length(piece)
    block = halves * (switch_finger + 0.46) + (halves - 1) * 0.5
    row = max(side_length + 1.2, block + 0.6)
    centre_y = plate_top - row / 2
    buses = []
    b_top = None
    for half in range(halves):
        bottom = centre_y - block / 2 + half * (switch_finger + 0.96)
        active, strips, gates = mos(piece, -length / 2, bottom)
        middle_y = active.center().y
        p_bus = (middle_y + 0.15, middle_y + 0.65)
        n_bus = (middle_y - 0.65, middle_y - 0.15)
        for number, strip in enumerate(strips):
            via1_on_strip(strip.center().x, sum(p_bus if number % 2 == 0 else n_bus) / 2, vertical=True)
        strap = gate_strap(sorted(gates, key=lambda box: box.left), 1, active.top, vertical_fingers=True)
        via1_on_strip(B_X[bit], strap.center().y, vertical=False)
        for metal, cut in (("Metal2", "Via2"), ("Metal3", "Via3")):
            rect(metal, B_X[bit] - 0.195, strap.center().y - 0.195, B_X[bit] + 0.195, strap.center().y + 0.195)
            via(cut, B_X[bit], strap.center().y)
        b_top = strap.center().y + 0.195
        buses.append({-1: p_bus, 1: n_bus})
    b_tops.append(b_top)
    for side in (-1, 1):
        mim(SIZES[capacitor], side * bank_inner - (side_length if side < 0 else 0), centre_y - side_length / 2)
        for found in buses:
            bus = found[side]
            stack(side * stack_inner, bus[0], side * (plate_inner + 0.1), bus[1], 2, 5)
            rect("Metal2", -side * length / 2, bus[0], side * (plate_inner + 0.1), bus[1])
        bus = buses[0][side]
        left_head, right_head = resistor("rhigh", bleed, side * bleed_inner, sum(bus) / 2 - 0.45, right=side < 0)
        near, far = (right_head, left_head) if side < 0 else (left_head, right_head)
        rect("Metal1", near.left - 0.03, near.bottom, near.right + 0.03, near.top)
        via("Via1", near.center().x, near.center().y)
        rect("Metal2", side * plate_inner, bus[0], near.center().x + side * 0.25, bus[1])
        bleeder_heads.append((side, far))
    plate_top -= row + 0.6
bank_bottom = plate_top + 0.6

# tank spines down the bank capacitors' top plates
for side in (-1, 1):
    rect("TopMetal1", side * spine_inner, bank_bottom + 0.4, side * (spine_inner + 1.64), bar["TP"] + 0.82)

# Tuning feed, bias lines and the substrate rail along the bottom
tuning = SIZES["x3.R3"]
feed_y = bank_bottom - 1.1 - tuning["w"]
left_head, right_head = resistor("rppd", tuning, -side_edge, feed_y)
label("Metal1", "VTUNE", right_head.center().x, right_head.center().y)
rect("Metal1", left_head.center().x, left_head.bottom, -edge_column, left_head.top)
stack(-edge_column - 0.4, left_head.center().y - 0.4, -edge_column + 0.4, left_head.center().y + 0.4, 1, 3)
rect("Metal3", -edge_column, left_head.center().y - 0.25, vs_down[-1][0] + 0.25, left_head.center().y + 0.25)
vb_var_y = (feed_y - 1.2, feed_y - 0.7)
vs_y = (feed_y - 2.1, feed_y - 1.6)
rail = (feed_y - 3.3, feed_y - 3.3 + ring_width)
for side in (-1, 1):
    x, y = vs_down[side]
    rect("Metal3", x - 0.25, vs_y[0], x + 0.25, y + 0.25)
    x, y = vb_var_down[side]
    rect("Metal4", x - 0.4, vb_var_y[0], x + 0.4, y + 0.4)
    stack(x - 0.4, vb_var_y[0], x + 0.4, vb_var_y[1], 2, 4)
rect("Metal3", vs_down[-1][0] - 0.25, vs_y[0], vs_down[1][0] + 0.25, vs_y[1])
rect("Metal2", -edge_column - 0.4, vb_var_y[0], edge_column + 0.4, vb_var_y[1])

# substrate ties: the rail, a strip up each side to the tail leaf's frame and one down from each ring corner
rail_outer = max(edge_column + 1.2, bleed_inner + bleed["l"] + 2.0)
ptap(-rail_outer - ring_width, rail[0], rail_outer + ring_width, rail[1])
for side in (-1, 1):
    x1 = side * rail_outer
    ptap(min(x1, x1 + side * ring_width), rail[1], max(x1, x1 + side * ring_width), tail_floor)
    x = side * (rail_outer + ring_width / 2)
    rect("Metal1", x - 0.25, rail[0] + 0.14, x + 0.25, tail_floor + 0.64)
    x1 = side * ring_inner
    ptap(min(x1, x1 + side * ring_width), rail[1], max(x1, x1 + side * ring_width), ring_bottom)
    x = side * (ring_inner + ring_width / 2)
    rect("Metal1", x - 0.25, rail[0] + 0.14, x + 0.25, ring_bottom + 0.64)
for side, far in bleeder_heads:
    rect("Metal1", far.center().x, far.bottom, side * (rail_outer + 0.2), far.top)

# Tail leaf: a frame of substrate ties above the coupling capacitors, with the tail capacitor
# between its two halves and the dummy load and inverter under that capacitor. Each half
# mirrors the other about the axis and holds eight units in four columns and two tiers; a
# unit is a steering switch piece, four tail fingers and a series switch piece on one leg
# strap. The tiers face each other across the tail bus.
units = {name: dict(SIZES[name], w=SIZES[name]["w"] / UNITS, ng=SIZES[name]["ng"] // UNITS)
         for name in ("x2.M1", "x2.M2", "x2.M3")}
widths = {params["w"] / params["ng"] for params in units.values()}
if len(widths) != 1 or any(SIZES[name]["ng"] % UNITS for name in units):
    raise RuntimeError("the tail leg's units need whole fingers of one width")
column_width = widths.pop()
tap_gap = 0.4
strap_zone = 0.92
TIERS = [("x2.M3", "x2.M1", "x2.M2"), ("x2.M2", "x2.M1", "x2.M3")]

# columns from the outer tie inward, as the tie-side edge's distance from the axis and the
# step into the column; a pair of columns shares a strap zone, and a tie column parts the pairs
ties = [(rail_outer, rail_outer + ring_width)]
columns = []
zones = []
edge_d = rail_outer - tap_gap
for _ in range(2):
    zones.append((edge_d - column_width - strap_zone, edge_d - column_width))
    columns += [(edge_d, -1), (zones[-1][0] - column_width, 1)]
    edge_d = zones[-1][0] - column_width - tap_gap
    ties.append((edge_d - ring_width, edge_d))
    edge_d -= ring_width + tap_gap
if 2 * len(TIERS) * len(columns) != UNITS:
    raise RuntimeError("the leaf's columns do not hold the tail leg's units")
leaf_inner = ties[-1][0]

# Bands and tiers from the bottom: steering gate line and dump bus, tier, tail bus and enable
# line, tier, dump bus and steering gate line
leaf_floor = tail_floor
y = leaf_floor + ring_width + 0.3
enb_lines = [(y, y + 0.4)]
dump_buses = [(y + 0.7, y + 1.7)]
y += 2.2
tiers = []
for index, names in enumerate(TIERS):
    pieces = []
    for name in names:
        pieces.append((name, y))
        y += nmos_length(units[name]) + 0.5
    tiers.append(pieces)
    if index == 0:
        tail_line = (y, y + 1.0)
        en_line = (y + 1.3, y + 1.7)
        y += 2.0
dump_buses.append((y, y + 1.0))
enb_lines.append((y + 1.3, y + 1.7))
leaf_top = y + 2.0
centres = [pieces[1][1] + nmos_length(units["x2.M1"]) / 2 for pieces in tiers]
tailg_lines = [(centre - 0.2, centre + 0.2) for centre in centres]
leg_lines = [(centre + 2.8, centre + 3.2) for centre in centres]

# Units: leg strips on slot a, switch outputs on slot b, source strips out to the tie
SLOT_A, SLOT_B = (0.4, 1.6), (2.2, 3.2)
gate_spans = {}
for side in (-1, 1):
    for number, (tie_d, step) in enumerate(columns):
        tie_x, inward = side * tie_d, side * step
        left = min(tie_x, tie_x + inward * column_width)
        orientation = pya.DTrans.R90 if inward > 0 else pya.DTrans.M45
        for tier, pieces in enumerate(tiers):
            legs = []
            for name, bottom in pieces:
                active, strips, gates = mos(units[name], left, bottom, orientation)
                gate_spans[side, number // 2, tier, name] = (gates[0].bottom - 0.1, gates[-1].top + 0.1)
                outputs = []
                for index, strip in enumerate(strips):
                    y = strip.center().y
                    role = ("LEG", "VSS")[index % 2] if name == "x2.M1" else ("OUT", "LEG")[index % 2]
                    if role == "VSS":
                        rect("Metal1", tie_x - inward * (tap_gap + 0.3), strip.bottom, tie_x + inward * 0.3, strip.top)
                        continue
                    for offset in ((0.7, 1.3) if role == "LEG" else (2.45, 2.95)):
                        via1_on_strip(tie_x + inward * offset, y, vertical=False)
                    (legs if role == "LEG" else outputs).append(y)
                if outputs:
                    bus = tail_line if name == "x2.M2" else dump_buses[tier]
                    rect("Metal2", tie_x + inward * SLOT_B[0], min(bus[0], min(outputs) - 0.2),
                         tie_x + inward * SLOT_B[1], max(bus[1], max(outputs) + 0.2))
            rect("Metal2", tie_x + inward * SLOT_A[0], min(legs) - 0.2, tie_x + inward * SLOT_A[1], max(legs) + 0.2)
            via("Via2", tie_x + inward * sum(SLOT_A) / 2, sum(leg_lines[tier]) / 2)

# Gate straps: one poly strap across each zone and piece, out to its line on Metal3
for (side, zone, tier, name), (y1, y2) in gate_spans.items():
    x1, x2 = sorted((side * zones[zone][0], side * zones[zone][1]))
    middle = (x1 + x2) / 2
    rect("GatPoly", x1 + 0.12, y1, x2 - 0.12, y2)
    contacts_along(middle - 0.08, y1 + 0.07, middle + 0.08, y2 - 0.07)
    rect("Metal1", middle - 0.08, y1 + 0.02, middle + 0.08, y2 - 0.02)
    y = sum(tailg_lines[tier]) / 2 if name == "x2.M1" else (y1 + y2) / 2
    via1_on_strip(middle, y, vertical=True)
    riser(middle, y, level=3)
    if name != "x2.M1":
        line = en_line if name == "x2.M2" else enb_lines[tier]
        rect("Metal3", middle - 0.195, min(y - 0.195, line[0]), middle + 0.195, max(y + 0.195, line[1]))

# Frame and tie columns
frame = rail_outer + ring_width
ptap(-frame, leaf_floor, frame, leaf_floor + ring_width)
ptap(-frame, leaf_top, frame, leaf_top + ring_width)
for side in (-1, 1):
    for tie in ties:
        x1, x2 = sorted((side * tie[0], side * tie[1]))
        ptap(x1, leaf_floor + ring_width, x2, leaf_top)
        rect("Metal1", x1 + 0.14, leaf_floor + 0.14, x2 - 0.14, leaf_top + ring_width - 0.14)

# Lines across the leaf: tail gate and enable out to the left edge, the rest across both halves
zone_reach = max(zones[0]) - strap_zone / 2 + 0.2
slot_a_reach = max(tie_d + step * offset for tie_d, step in columns for offset in SLOT_A)
slot_b_reach = max(tie_d + step * offset for tie_d, step in columns for offset in SLOT_B)
for line in (tailg_lines[0], en_line):
    rect("Metal3", -frame, line[0], zone_reach, line[1])
for line in (tailg_lines[1], *enb_lines):
    rect("Metal3", -zone_reach, line[0], zone_reach, line[1])
for line in leg_lines:
    rect("Metal3", -slot_a_reach, line[0], slot_a_reach, line[1])
for bus in dump_buses:
    rect("Metal2", -slot_b_reach, bus[0], slot_b_reach, bus[1])

# Tail bus up to TopMetal1 beside the tail capacitor and across to its top plate
tail_plate_edge = tail_shapes["Metal5"][0].right
for side in (-1, 1):
    x1, x2 = side * (tail_plate_edge + 0.8), side * (tail_plate_edge + 2.4)
    rect("Metal2", x1, tail_line[0], side * slot_b_reach, tail_line[1])
    stack(x1, tail_line[0], x2, tail_line[1], 2, 5)
    for offset in (1.2, 2.04):
        top_via(side * (tail_plate_edge + offset), sum(tail_line) / 2)
    rect("TopMetal1", side * (tail_top_plate.right - 0.5), sum(tail_line) / 2 - 0.82,
         side * (tail_plate_edge + 2.7), sum(tail_line) / 2 + 0.82)

# inner tie columns to the tail capacitor's bottom plate
for side in (-1, 1):
    for centre in centres:
        x1, x2 = side * (leaf_inner + 0.14), side * (leaf_inner + ring_width - 0.14)
        stack(x1, centre - 4.0, x2, centre - 3.0, 1, 5)
        rect("Metal5", side * (tail_plate_edge - 0.2), centre - 4.0, x2, centre - 3.0)

# Dummy load on the axis above the lower dump bus: diode from VDD, gate strap on the VDD bus
load = SIZES["x2.M4"]
load_length = nmos_length(load)
active, strips, gates = mos(load, -load_length / 2, dump_buses[0][1] + 0.5)
strap = gate_strap(gates, 1, active.top, vertical_fingers=True)
for index, strip in enumerate(strips):
    x = strip.center().x
    if index % 2:
        via1_on_strip(x, active.top - 0.35, vertical=True)
        via1_on_strip(x, active.top - 0.85, vertical=True)
        via1_on_strip(x, strap.center().y, vertical=False)
    else:
        via1_on_strip(x, active.bottom + 0.35, vertical=True)
        via1_on_strip(x, active.bottom + 0.85, vertical=True)
rect("Metal2", active.left, dump_buses[0][1] - 0.1, active.right, active.bottom + 1.1)
vdd_bus = (active.top - 1.1, active.top + 0.5)
rect("Metal2", active.left, vdd_bus[0], active.right, vdd_bus[1])

# VDD strap on Metal4 from the load to the pin on the top edge
stack(-1.0, vdd_bus[0], 1.0, vdd_bus[1], 2, 4)
rect("Metal4", -1.0, vdd_bus[0], 1.0, leaf_top + ring_width)
label("Metal4", "VDD", 0, leaf_top + ring_width - 0.5)

# Inverter above the enable line: nmos, joined gates, pmos and its well tie in a column
inverter_x = -load_length / 2 - 5.8
inverter_y = en_line[1] + 1.6
pmos_y = inverter_y + 2.4
place("nmos", dict(SIZES["x2.M6"], model="sg13_lv_nmos"), inverter_x, inverter_y)
place("pmos", dict(SIZES["x2.M5"], model="sg13_lv_pmos"), inverter_x, pmos_y)
place("ntap1", dict(w=1.0, l=1.0), inverter_x - 0.1, pmos_y + 2.5)
rect("NWell", inverter_x - 0.31, pmos_y - 0.31, inverter_x + 1.12, pmos_y + 3.74)
gate_y = inverter_y + 1.7
rect("GatPoly", inverter_x + 0.34, inverter_y + 1.18, inverter_x + 0.47, pmos_y - 0.18)
rect("GatPoly", inverter_x - 0.36, gate_y - 0.18, inverter_x + 0.47, gate_y + 0.18)
rect("Cont", inverter_x - 0.28, gate_y - 0.08, inverter_x - 0.12, gate_y + 0.08)
# enable in from the line below
rect("Metal1", inverter_x - 1.2, gate_y - 0.145, inverter_x - 0.07, gate_y + 0.145)
via("Via1", inverter_x - 0.95, gate_y)
riser(inverter_x - 0.95, gate_y, level=3)
rect("Metal3", inverter_x - 1.145, en_line[0], inverter_x - 0.755, gate_y + 0.195)
# output drains to the steering gate join
steering_x = inverter_x + 2.5
rect("Metal1", inverter_x + 0.58, inverter_y, inverter_x + 0.74, pmos_y + 2.0)
rect("Metal1", inverter_x + 0.58, gate_y - 0.145, inverter_x + 1.6, gate_y + 0.145)
via("Via1", inverter_x + 1.35, gate_y)
rect("Metal2", inverter_x + 1.155, gate_y - 0.195, steering_x, gate_y + 0.195)
riser(steering_x, gate_y, level=4)
# sources: nmos down to the capacitor's bottom plate, pmos up to its well tie and the VDD strap
rect("Metal1", inverter_x + 0.07, inverter_y - 0.3, inverter_x + 0.23, inverter_y + 0.5)
stack(inverter_x - 0.35, inverter_y - 1.0, inverter_x + 0.45, inverter_y - 0.2, 1, 5)
rect("Metal1", inverter_x + 0.07, pmos_y + 1.5, inverter_x + 0.23, pmos_y + 2.6)
via("Via1", inverter_x + 0.4, pmos_y + 3.0)
rect("Metal2", inverter_x + 0.2, pmos_y + 2.8, 0.0, pmos_y + 3.2)
riser(0.0, pmos_y + 3.0, level=4)

# Joins on Metal4 under and above the tail capacitor: steering gate lines, dump buses, legs, tail gate lines
rect("Metal4", steering_x - 0.3, enb_lines[0][0], steering_x + 0.3, enb_lines[1][1])
for line in enb_lines:
    via_fill("Via3", steering_x - 0.3, line[0], steering_x + 0.3, line[1])
dump_x = load_length / 2 + 2.8
for bus in dump_buses:
    stack(dump_x - 0.5, bus[0], dump_x + 0.5, bus[1], 2, 4)
rect("Metal4", dump_x - 0.5, dump_buses[0][0], dump_x + 0.5, dump_buses[1][1])
# The leg lines and their join carry only the units' mismatch current, and they are where
# a trim splits the leg into segments.
leg_x = (steering_x - 1.0) / 2
rect("Metal4", leg_x - 0.3, leg_lines[0][0], leg_x + 0.3, leg_lines[1][1])
for line in leg_lines:
    via_fill("Via3", leg_x - 0.3, line[0], leg_x + 0.3, line[1])
tailg_x = dump_x + 3.0
rect("Metal4", tailg_x - 0.3, tailg_lines[0][0], tailg_x + 0.3, tailg_lines[1][1])
for line in tailg_lines:
    via_fill("Via3", tailg_x - 0.3, line[0], tailg_x + 0.3, line[1])

# Gate feed line below the rail: twenty rhigh sections in a serpentine, from VM (the feed
# bus above) at the top row down to the VB_VAR pin at the bottom row
section = SIZES["x3.R4"]
section_params = dict(w=section["w"], l=section["l"], b=0, model="res_rhigh")
probe = layout.create_cell("rhigh", "SG13_dev", {key: (microns(value) if key in ("w", "l") else str(value))
                                                 for key, value in section_params.items()})
section_box = probe.dbbox().transformed(pya.DTrans(pya.DTrans.R90))
row_y = rail[0] - 2.6 - section_box.height()
rows = []
for index in range(LINE_SECTIONS):
    shapes = place("rhigh", section_params, -section_box.width() / 2, row_y, pya.DTrans.R90, "cell")
    rows.append(sorted(shapes["Metal1"], key=lambda head: head.center().x))
    row_y -= section_box.height() + 0.6
for index in range(LINE_SECTIONS - 1):
    end = 1 if index % 2 == 0 else 0
    upper, lower = rows[index][end], rows[index + 1][end]
    rect("Metal1", upper.left, lower.bottom, upper.right, upper.top)

# VM end up to the feed bus on Metal2, across the rail at the axis
vm_head = rows[0][0]
x = vm_head.center().x
via1_on_strip(x, vm_head.center().y, vertical=True)
rect("Metal2", x - 0.15, vm_head.center().y - 0.15, x + 0.15, vb_var_y[1])
rect("Metal2", x - 0.15, vb_var_y[0], 0.0, vb_var_y[1])
last_joint = 1 if (LINE_SECTIONS - 2) % 2 == 0 else 0
pin_head = rows[-1][1 - last_joint]
label("Metal1", "VB_VAR", pin_head.center().x, pin_head.center().y)

# Control pins on the cell's edges: the band bits down the axis, TAILG and EN on the left
edge = top.dbbox()
for bit, b_top in enumerate(b_tops):
    rect("Metal4", B_X[bit] - 0.15, edge.bottom, B_X[bit] + 0.15, b_top)
    label("Metal4", f"B{bit}", B_X[bit], edge.bottom + 0.3)
label("Metal3", "TAILG", edge.left + 0.3, sum(tailg_lines[0]) / 2)
label("Metal3", "EN", edge.left + 0.3, sum(en_line) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
