"""vco_core layout from the SG13G2 PCells, written to build/gds/vco_core.gds."""

import os

import pya

# Device sizes in um, by schematic instance; the second half of each matched pair is the same
SIZES = {
    "x1.M1": dict(w=50, l=0.13, ng=25),
    "x2.M1": dict(w=32, l=0.3, ng=16),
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
# sections of the gate feed line, x3.R4 to x3.R23
LINE_SECTIONS = 20
OUTPUT = "build/gds/vco_core.gds"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126, "MIM": 36,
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


def riser(x, y):
    """Pads and vias from a Via1 up to Metal5 at one point."""
    for metal, cut in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
        rect(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        via(cut, x, y)


def top_via(x, y):
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# Floor plan: the pair and the tail device in one substrate ring on the axis, a coupling
# capacitor on each side of the ring, the tail capacitor above both and the band bank
# below them. TP stays left of the axis and TN right of it, on Metal5 and TopMetal1.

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

tail = SIZES["x2.M1"]
tail_length = nmos_length(tail)
ring_inner = max(tail_length / 2, outer_edge + 0.46) + 0.7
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

# Tail device above the pair: drains down to the tail bus, sources up to the VSS bus
active, strips, gates = mos(tail, -tail_length / 2, pair_top + 0.6)
tail_bus = (active.bottom + 0.15, active.bottom + 0.75)
vss_bus = (active.top - 0.75, active.top - 0.15)
for index, strip in enumerate(strips):
    via1_on_strip(strip.center().x, sum(vss_bus if index % 2 == 0 else tail_bus) / 2, vertical=True)
rect("Metal2", active.left, tail_bus[0], active.right, tail_bus[1])
rect("Metal2", -ring_inner - 0.6, vss_bus[0], ring_inner + 0.6, vss_bus[1])
riser(0, sum(tail_bus) / 2)
tail_via_y = active.top
rect("Metal5", -0.4, sum(tail_bus) / 2 - 0.195, 0.4, tail_via_y + 0.31)
top_via(0, tail_via_y)
tail_gate = gate_strap(gates, 1, active.top, vertical_fingers=True)
tailg_y = tail_gate.center().y
tailg_x = tail_gate.left + 0.3
via1_on_strip(tailg_x, tailg_y, vertical=False)
ring_top = tail_gate.top + 0.6

# Substrate ring around the pair and the tail device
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
    via_fill("Via1", x - 0.3, vss_bus[0], x + 0.3, vss_bus[1])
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
    rect("Metal1", x - 0.3, ring_top + 0.14, x + 0.3, tail_floor)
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

# substrate ties: the rail, a strip up each side and one down from each ring corner
rail_outer = max(edge_column + 1.2, bleed_inner + bleed["l"] + 2.0)
ptap(-rail_outer - ring_width, rail[0], rail_outer + ring_width, rail[1])
for side in (-1, 1):
    x1 = side * rail_outer
    ptap(min(x1, x1 + side * ring_width), rail[1], max(x1, x1 + side * ring_width), var_plate.top)
    x = side * (rail_outer + ring_width / 2)
    rect("Metal1", x - 0.25, rail[0] + 0.14, x + 0.25, var_plate.top - 0.14)
    x1 = side * ring_inner
    ptap(min(x1, x1 + side * ring_width), rail[1], max(x1, x1 + side * ring_width), ring_bottom)
    x = side * (ring_inner + ring_width / 2)
    rect("Metal1", x - 0.25, rail[0] + 0.14, x + 0.25, ring_bottom + 0.64)
for side, far in bleeder_heads:
    rect("Metal1", far.center().x, far.bottom, side * (rail_outer + 0.2), far.top)

# VDD has no device in the core; its pin sits beside the rail
cell_bottom = rail[0] - 1.6
rect("Metal3", rail_outer - 1.0, cell_bottom, rail_outer, rail[0] - 0.6)
label("Metal3", "VDD", rail_outer - 0.5, rail[0] - 1.1)

# Gate feed line below the rail: twenty rhigh sections in a serpentine, from VM (the feed
# bus above) at the top row down to the VB_VAR pin at the bottom row
section = SIZES["x3.R4"]
section_params = dict(w=section["w"], l=section["l"], b=0, model="res_rhigh")
probe = layout.create_cell("rhigh", "SG13_dev", {key: (microns(value) if key in ("w", "l") else str(value))
                                                 for key, value in section_params.items()})
section_box = probe.dbbox().transformed(pya.DTrans(pya.DTrans.R90))
row_y = cell_bottom - 1.0 - section_box.height()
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

# Control pins out to the cell's edges: the band bits down the axis, TAILG to the left
edge = top.dbbox()
for bit, b_top in enumerate(b_tops):
    rect("Metal4", B_X[bit] - 0.15, edge.bottom, B_X[bit] + 0.15, b_top)
    label("Metal4", f"B{bit}", B_X[bit], edge.bottom + 0.3)
rect("Metal2", edge.left, tailg_y - 0.15, tailg_x + 0.145, tailg_y + 0.15)
label("Metal2", "TAILG", edge.left + 0.3, tailg_y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
