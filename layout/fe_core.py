# fe_core layout

import os
import sys

import pya


def fail(message):
    # KLayout ends with status 0 on sys.exit("text"), so print and exit with 1.
    print(f"fe_core.py: {message}", file=sys.stderr)
    sys.exit(1)


OUTPUT = "build/layout/fe_core.gds"

# Layers (GDS layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PIN = {METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}
VIA_BELOW = {METAL2: (METAL1, VIA1), METAL3: (METAL2, VIA2), METAL4: (METAL3, VIA3)}

# Bank of 5 x 5 pmos units, unit pitch and Metal2 tracks over each row (um)
BANK_PITCH_X = 11.68
BANK_PITCH_Y = 12.0
BANK_UNIT_X = 2.0
BANK_TRACKS = {"VDD": (0.8, 2.2), "I1": (3.0, 3.5), "VDD_SHIELD_LOW": (4.3, 5.7), "I8": (6.5, 7.0),
               "VDD_SHIELD_HIGH": (7.8, 9.2), "VBANK": (10.25, 10.75)}
BANK_SPINES = [("VDD", 1.2), ("VBANK", 0.8), ("VDD", 0.8), ("I8", 0.8), ("I1", 0.8)]

# Array of 5 x 5 npn13G2 units; neighbours overlap by the PCell's 0.5 um substrate ring and share it
ARRAY_PITCH_X = 11.35
ARRAY_PITCH_Y = 6.21
ARRAY_ORIGIN = (4.2, -33.0)
ARRAY_TRACKS = {"Q8": (-2.15, -1.75), "VSS": (-0.6, 0.6), "Q1": (1.75, 2.15)}
ARRAY_SPINES = [("VSS", 1.2), ("Q8", 0.8), ("Q1", 0.8)]
ARRAY_STUB = (-2.30, 2.30)

SPINE_SPACE = 0.5

CENTRE = (2, 2)


def nm(value):
    return int(round(value * 1000.0 / 5.0)) * 5


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fe_core")


def layer(spec):
    return layout.layer(spec[0], spec[1])


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via_array(spec, x1, y1, x2, y2, size=0.19, space=0.22, inset=0.06):
    """Fill the rectangle with square cuts, centred, at least inset from its edges."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    start_x = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    start_y = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            box(spec, x, y, x + size, y + size)


def via(upper, x1, y1, x2, y2):
    lower, cut = VIA_BELOW[upper]
    via_array(cut, x1, y1, x2, y2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"the kit has no PCell {name}; is KLAYOUT_PATH set?")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def label(spec, net, x1, y1, x2, y2):
    box(PIN[spec], x1, y1, x2, y2)
    text = pya.Text(net, pya.Trans(pya.Vector(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))
    top.shapes(layer(TEXT[spec])).insert(text)


def role(column, row):
    if (column, row) == CENTRE:
        return "one"
    if 1 <= column <= 3 and 1 <= row <= 3:
        return "eight"
    return "dummy"


def spines(nets, spec, left_edge, right_edge, tracks_of_row):
    """Draw a spine for each net on both sides, as long as its tracks reach, and join the tracks to it."""
    placed = []
    for net, width in nets:
        spans = [(y1, y2) for track_net, y1, y2 in tracks_of_row if track_net == net]
        bottom = min(y1 for y1, _ in spans)
        top_edge = max(y2 for _, y2 in spans)
        for x1, x2 in ((left_edge - width, left_edge), (right_edge, right_edge + width)):
            box(spec, x1, bottom, x2, top_edge)
            for y1, y2 in spans:
                via(spec, x1, y1, x2, y2)
        placed.append((net, left_edge - width, left_edge, bottom, top_edge))
        left_edge -= width + SPINE_SPACE
        right_edge += width + SPINE_SPACE
    return placed, (left_edge + SPINE_SPACE, right_edge - SPINE_SPACE)


# pmos bank
bank_nets = []
for row in range(5):
    y0 = row * BANK_PITCH_Y
    for column in range(5):
        x0 = column * BANK_PITCH_X + BANK_UNIT_X
        kind = role(column, row)
        pcell("pmos", {"w": "10u", "l": "8u", "ng": "1"}, x0, y0)

        # widen source and drain strips for vias
        box(METAL1, x0 - 0.03, y0, x0 + 0.33, y0 + 10.0)
        box(METAL1, x0 + 8.35, y0, x0 + 8.71, y0 + 10.0)

        # contact the gate above the channel
        box(GATPOLY, x0 + 0.34, y0 + 10.0, x0 + 8.34, y0 + 10.70)
        for index in range(20):
            x = x0 + 0.50 + 0.40 * index
            box(CONT, x, y0 + 10.40, x + 0.16, y0 + 10.56)
        box(METAL1, x0 + 0.40, y0 + 10.33, x0 + 8.28, y0 + 10.63)

        # connect source, drain and gate to the row's tracks
        track = BANK_TRACKS["VDD"]
        via(METAL2, x0 - 0.03, y0 + track[0], x0 + 0.33, y0 + track[1])
        drain_net = {"one": "I1", "eight": "I8", "dummy": "VDD"}[kind]
        track = BANK_TRACKS[drain_net]
        via(METAL2, x0 + 8.35, y0 + track[0], x0 + 8.71, y0 + track[1])
        if kind == "dummy":
            # Tie the dummy gate to its source in Metal1, under the live VBANK track.
            box(METAL1, x0 - 0.03, y0 + 9.8, x0 + 0.60, y0 + 10.63)
        else:
            for x in (2.0, 4.34, 6.68):
                box(VIA1, x0 + x - 0.095, y0 + 10.385, x0 + x + 0.095, y0 + 10.575)

    # keep unused tracks on VDD, so that every unit has the same metal above it
    for track, (y1, y2) in BANK_TRACKS.items():
        live = {"I1": row == 2, "I8": 1 <= row <= 3, "VBANK": 1 <= row <= 3}.get(track, False)
        bank_nets.append((track if live else "VDD", y0 + y1, y0 + y2))

# tie the n-well between and beside the columns
bank_top = 4 * BANK_PITCH_Y + 10.70
for strip in range(6):
    x = strip * BANK_PITCH_X
    pcell("ntap1", {"w": "1u", "l": f"{bank_top + 2.0:.2f}u"}, x, -1.0)
    for row in range(5):
        y1, y2 = BANK_TRACKS["VDD"]
        via(METAL2, x + 0.08, row * BANK_PITCH_Y + y1, x + 0.92, row * BANK_PITCH_Y + y2)
box(NWELL, -0.4, -1.4, 5 * BANK_PITCH_X + 1.4, bank_top + 1.4)

# bank tracks and spines
bank_spines, bank_extent = spines(BANK_SPINES, METAL3, -1.0, 5 * BANK_PITCH_X + 2.0, bank_nets)
for net, y1, y2 in bank_nets:
    box(METAL2, bank_extent[0], y1, bank_extent[1], y2)

# npn13G2 array
ox, oy = ARRAY_ORIGIN
array_nets = []
for row in range(5):
    for column in range(5):
        x0 = ox + column * ARRAY_PITCH_X
        y0 = oy + row * ARRAY_PITCH_Y
        kind = role(column, row)
        pcell("npn13G2", {"Nx": "4"}, x0, y0)

        # join base and collector with a bar at each end
        for bar in (-1.75, 6.90):
            box(METAL1, x0 + bar, y0 - 1.26, x0 + bar + 0.40, y0 + 1.46)
            via(METAL2, x0 + bar, y0 - 1.10, x0 + bar + 0.40, y0 + 1.30)
            box(METAL2, x0 + bar, y0 + ARRAY_STUB[0], x0 + bar + 0.40, y0 + ARRAY_STUB[1])
        box(METAL1, x0 - 1.75, y0 + 1.02, x0 - 0.90, y0 + 1.46)
        box(METAL1, x0 - 1.75, y0 - 1.26, x0 - 0.95, y0 - 1.02)
        box(METAL1, x0 + 6.45, y0 + 1.02, x0 + 7.30, y0 + 1.46)
        box(METAL1, x0 + 6.50, y0 - 1.26, x0 + 7.30, y0 - 1.02)

        # emitter up to the VSS track
        for x in (0.925, 2.775, 4.625):
            for y in (-0.30, 0.30):
                box(VIA2, x0 + x - 0.095, y0 + y - 0.095, x0 + x + 0.095, y0 + y + 0.095)

        if kind == "dummy":
            # Tie base and collector to the substrate ring and to the emitter.
            box(METAL1, x0 - 2.90, y0 - 0.20, x0 - 1.50, y0 + 0.20)
            box(METAL1, x0 + 7.10, y0 - 0.20, x0 + 8.45, y0 + 0.20)
            box(METAL2, x0 - 1.50, y0 - 0.20, x0 - 0.70, y0 + 0.20)
        else:
            y1, y2 = ARRAY_TRACKS["Q1" if kind == "one" else "Q8"]
            for bar in (-1.75, 6.90):
                middle = (y1 + y2) / 2
                box(VIA2, x0 + bar + 0.105, y0 + middle - 0.095, x0 + bar + 0.295, y0 + middle + 0.095)

    # keep unused tracks on VSS
    for track, (y1, y2) in ARRAY_TRACKS.items():
        live = {"Q1": row == 2, "Q8": 1 <= row <= 3}.get(track, False)
        y0 = oy + row * ARRAY_PITCH_Y
        array_nets.append((track if live else "VSS", y0 + y1, y0 + y2))

# contact the shared substrate rings and cover them with a Metal1 mesh
ring_x = [ox - 2.90 + column * ARRAY_PITCH_X for column in range(6)]
ring_y = [oy - 2.88 + row * ARRAY_PITCH_Y for row in range(6)]
for x in ring_x:
    box(METAL1, x - 0.20, ring_y[0] - 0.20, x + 0.20, ring_y[-1] + 0.20)
for y in ring_y:
    box(METAL1, ring_x[0] - 0.20, y - 0.20, ring_x[-1] + 0.20, y + 0.20)
for x in ring_x:
    for y in ring_y:
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
for start, end in zip(ring_x, ring_x[1:]):
    steps = int((end - start - 0.4) / 0.5)
    for y in ring_y:
        for step in range(1, steps + 1):
            x = start + 0.5 * step
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
for start, end in zip(ring_y, ring_y[1:]):
    steps = int((end - start - 0.4) / 0.5)
    for x in ring_x:
        for step in range(1, steps + 1):
            y = start + 0.5 * step
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

# array tracks and spines
array_spines, array_extent = spines(ARRAY_SPINES, METAL4, ox - 3.6, ox + 4 * ARRAY_PITCH_X + 9.15, array_nets)
for net, y1, y2 in array_nets:
    box(METAL3, array_extent[0], y1, array_extent[1], y2)

# label the ports at the top of the left spines
labelled = set()
for spec, placed in ((METAL3, bank_spines), (METAL4, array_spines)):
    for net, x1, x2, bottom, top_edge in placed:
        if net not in labelled:
            label(spec, net, x1, max(bottom, top_edge - 1.0), x2, top_edge)
            labelled.add(net)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box_um = top.dbbox()
print(f"fe_core.py: wrote {OUTPUT}, {box_um.width():.2f} x {box_um.height():.2f} um")
