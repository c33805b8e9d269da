# Biquad core layout

import pathlib

import klayout.db as db

from units import CUTS, LAYERS, Drawing, block, fill_vias, mim_unit, row_length, snap

# rows from the bottom: finger width, length, each unit's drain (None for a dummy), gate
NMOS_ROWS = [(5.0, 20, [None, "in", "in", "in", "in", None], "nbias"),
             (6.375, 12, [None, "x2", "b", "out", "out", "b", "x2", None], "x2"),
             (7.0, 12, [None, "x1", "b", "b", "x1", None], "x1")]
PMOS_ROWS = [(12.375, 7, [None, "b", "x2", "x2", "b", None], "b"),
             (9.75, 7, [None, "in", "x1", "x1", "in", None], "in"),
             (12.0, 16, [None, "b", "b", "b", "b", None], "pbias")]

# floor plan
ROW_GAP = 1.0
RING_X = 8.0
RING_MARGIN = 1.5
BLOCK_GAP = 3.0
LEFT_COLUMNS = {"in": 2.0, "b": 4.5}
RIGHT_COLUMNS = {"x2": 2.0, "x1": 4.5}
PORT_X = 0.5

# joins to the capacitor array above the transistors, in um
STRAP_WIDTH = 1.0
ARRAY_GAP = 6.0
VSS_Y = 4.0
VSS_X = 7.0

# capacitor array, units
# SIDE must stay a multiple of 0.01 um, so that every unit centre is on the 5 nm grid.
SIDE = 28.0
GAP = 2.0
PITCH = SIDE + GAP
ROWS, COLUMNS = 8, 8
C1_UNITS = {(3, 3), (3, 4), (4, 3), (4, 4)}
# Two inner units are dummies, placed point-symmetric about the centre so that C2 keeps its centroid.
INNER_DUMMIES = {(1, 1), (6, 6)}

# capacitor wiring
STRAP = 3.0
RING = 2.0
PAD = 4.0
CLEARANCE = 3.0
LEAD = round(SIDE / 4, 1)
MARGIN = GAP + RING + 0.5
ARRAY_WIDTH = COLUMNS * PITCH - GAP + 2 * MARGIN


def transistors(cell):
    """Both transistor blocks, their joins and port labels: (met3 columns, their spans, right edge, top)."""
    draw = Drawing(cell)

    # stack both blocks, nMOS below
    span = max(row_length(*plan) for plan in NMOS_ROWS + PMOS_ROWS) + 2 * (0.5 + RING_MARGIN)
    right = RING_X + span
    nmos_tracks, nmos_top = block(draw, "n", NMOS_ROWS, RING_X, 0.0, span, RING_MARGIN, ROW_GAP)
    pmos_bottom = nmos_top + BLOCK_GAP
    pmos_tracks, pmos_top = block(draw, "p", PMOS_ROWS, RING_X, pmos_bottom, span, RING_MARGIN, ROW_GAP)
    print(f"biquad: nMOS block 0 to {nmos_top:.2f} um, pMOS block {pmos_bottom:.2f} to {pmos_top:.2f} um, {span:.2f} um wide")
    draw.box("nwell", RING_X - 0.4, pmos_bottom - 0.4, right + 0.4, pmos_top + 0.4)
    draw.box("hvi", RING_X - 0.9, -0.9, right + 0.9, pmos_top + 0.9)

    # join tracks by met3 columns
    columns = LEFT_COLUMNS | {net: right + x for net, x in RIGHT_COLUMNS.items()}
    spans = {}
    for tracks in nmos_tracks + pmos_tracks:
        for net, (y, xs) in tracks.items():
            column = columns.get(net, PORT_X)
            draw.box("met2", min(column, *xs) - 0.3, y - 0.2, max(column, *xs) + 0.3, y + 0.2)
            if net in columns:
                draw.via2(column, y)
                spans.setdefault(net, []).append(y)
            else:
                draw.label("met2", net, PORT_X, y)
    for net, ys in spans.items():
        draw.box("met3", columns[net] - 0.25, min(ys) - 0.25, columns[net] + 0.25, max(ys) + 0.25)

    # label ports
    draw.label("met3", "in", columns["in"], min(spans["in"]))
    draw.label("met1", "vss", RING_X + 0.25, 1.0)
    draw.label("met1", "vdd", RING_X + 0.25, pmos_bottom + 1.0)
    return columns, spans, right, pmos_top


def draw_capacitors(cell, x, y):
    """C1 and C2 with the lower-left corner at (x, y): the x1 and x2 pads on the bottom edge (DBox, met2 to met5)."""
    layout = cell.layout()
    names = ("met2", "via2", "met3", "via3", "met4", "via4", "met5", "capm")
    shapes = {name: cell.shapes(layout.layer(*LAYERS[name])) for name in names}
    left, bottom = x + MARGIN, y + PAD + CLEARANCE + MARGIN

    def unit_box(row, column):
        return db.DBox(left + column * PITCH, bottom + row * PITCH, left + column * PITCH + SIDE, bottom + row * PITCH + SIDE)

    def net(row, column):
        if row in (0, ROWS - 1) or column in (0, COLUMNS - 1) or (row, column) in INNER_DUMMIES:
            return "vss"
        return "x1" if (row, column) in C1_UNITS else "x2"

    # Magic cannot stack via4 on a top-plate via3, so every unit keeps this site on its right arm free of via3.
    def lead_site(row, column):
        centre = unit_box(row, column).center()
        return db.DBox(centre.x + LEAD - 1.2, centre.y - 1.2, centre.x + LEAD + 1.2, centre.y + 1.2)

    def stack(box, upper, lower):
        names = ["met2", "via2", "met3", "via3", "met4", "via4", "met5"]
        for name in names[names.index(lower):names.index(upper) + 1]:
            if name in CUTS:
                fill_vias(shapes[name], box, *CUTS[name], 0.4)
            else:
                shapes[name].insert(box)

    # draw shared bottom plate
    array = db.DBox(left, bottom, left + COLUMNS * PITCH - GAP, bottom + ROWS * PITCH - GAP)
    shapes["met3"].insert(array.enlarged(MARGIN, MARGIN))

    # draw units
    for row in range(ROWS):
        for column in range(COLUMNS):
            mim_unit(shapes, unit_box(row, column), STRAP, lead_site(row, column))

    # strap neighbours of one net
    for row in range(ROWS):
        for column in range(COLUMNS):
            centre = unit_box(row, column).center()
            if column + 1 < COLUMNS and net(row, column) == net(row, column + 1):
                shapes["met4"].insert(db.DBox(centre.x, centre.y - STRAP / 2, centre.x + PITCH, centre.y + STRAP / 2))
            if row + 1 < ROWS and net(row, column) == net(row + 1, column):
                shapes["met4"].insert(db.DBox(centre.x - STRAP / 2, centre.y, centre.x + STRAP / 2, centre.y + PITCH))

    # tie dummy top plates to a vss ring
    outer = array.enlarged(GAP + RING, GAP + RING)
    inner = array.enlarged(GAP, GAP)
    for side in (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), db.DBox(outer.left, inner.top, outer.right, outer.top),
                 db.DBox(outer.left, inner.bottom, inner.left, inner.top), db.DBox(inner.right, inner.bottom, outer.right, inner.top)):
        shapes["met4"].insert(side)
        fill_vias(shapes["via3"], side, 0.2, 0.6, 0.5)
    for index in range(ROWS):
        centre = unit_box(index, 0).center()
        shapes["met4"].insert(db.DBox(outer.left, centre.y - STRAP / 2, centre.x, centre.y + STRAP / 2))
        centre = unit_box(index, COLUMNS - 1).center()
        shapes["met4"].insert(db.DBox(centre.x, centre.y - STRAP / 2, outer.right, centre.y + STRAP / 2))
    for index in range(COLUMNS):
        centre = unit_box(0, index).center()
        shapes["met4"].insert(db.DBox(centre.x - STRAP / 2, outer.bottom, centre.x + STRAP / 2, centre.y))
        centre = unit_box(ROWS - 1, index).center()
        shapes["met4"].insert(db.DBox(centre.x - STRAP / 2, centre.y, centre.x + STRAP / 2, outer.top))

    # run met5 leads down to the pads
    # Every lead starts in row 3, so the units under the x1 lead see the same wiring as those under x2.
    # The column 4 and 5 leads carry no pad and only mirror the column 3 and 2 leads about C1.
    pads = {}
    for column, name in ((2, "x2"), (3, "x1"), (4, None), (5, None)):
        site = lead_site(3, column)
        centre = site.center()
        fill_vias(shapes["via4"], site, 0.8, 0.8, 0.0)
        start = y if name else outer.bottom
        shapes["met5"].insert(db.DBox(centre.x - PAD / 2, start, centre.x + PAD / 2, centre.y + PAD / 2))
        if name:
            pads[name] = db.DBox(centre.x - PAD / 2, y, centre.x + PAD / 2, y + PAD)
            stack(pads[name], "met5", "met2")

    return pads


def join(cell, transistor_part, pads, array_y):
    """met3 from the x1 and x2 columns up to the capacitor pads, and from the nMOS ring up to the bottom plate."""
    draw = Drawing(cell)
    columns, spans, right, top = transistor_part
    half = STRAP_WIDTH / 2

    # The x2 strap runs below the x1 strap and turns up left of the x1 pad, so the two never cross.
    assert pads["x2"].center().x < pads["x1"].center().x < columns["x2"] < columns["x1"]
    for net, level in (("x2", array_y - 3.5), ("x1", array_y - 2.0)):
        assert top + half < level
        pad = pads[net].center().x
        draw.box("met3", columns[net] - 0.25, max(spans[net]), columns[net] + 0.25, level + half)
        draw.box("met3", pad - half, level - half, columns[net] + 0.25, level + half)
        draw.box("met3", pad - half, level - half, pad + half, array_y + 1.0)

    # tie the bottom plate to vss on the nMOS ring, below both columns
    assert VSS_Y + half < min(spans["x2"] + spans["x1"])
    for offset in (-0.2, 0.2):
        draw.via(right - 0.25, VSS_Y + offset)
        draw.via2(right - 0.25, VSS_Y + offset)
    draw.box("met2", right - 0.45, VSS_Y - 0.45, right - 0.05, VSS_Y + 0.45)
    draw.box("met3", right - 0.45, VSS_Y - half, right + VSS_X + half, VSS_Y + half)
    draw.box("met3", right + VSS_X - half, VSS_Y - half, right + VSS_X + half, array_y + PAD + CLEARANCE + 1.0)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("biquad")
    transistor_part = transistors(cell)

    # centre the capacitor array above the transistors
    # Shift it right where it is narrower than the rows, so that the vss column, which climbs
    # outside the x1 and x2 columns, still ends under the bottom plate.
    _, _, right, top = transistor_part
    array_x = max((RING_X + right - ARRAY_WIDTH) / 2, right + VSS_X + STRAP_WIDTH + MARGIN - ARRAY_WIDTH)
    array_y = top + ARRAY_GAP
    join(cell, transistor_part, draw_capacitors(cell, snap(array_x), snap(array_y)), snap(array_y))

    path = pathlib.Path("build/gds/biquad.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"biquad: wrote {path}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
