# Biquad core layout

import pathlib

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
GRID = 0.005

# rows from the bottom: finger width, length, each unit's drain (None for a dummy), gate
NMOS_ROWS = [(5.0, 20, [None, "in", "in", "in", "in", None], "nbias"),
             (6.375, 12, [None, "x2", "b", "out", "out", "b", "x2", None], "x2"),
             (7.0, 12, [None, "x1", "b", "b", "x1", None], "x1")]
PMOS_ROWS = [(12.375, 7, [None, "b", "x2", "x2", "b", None], "b"),
             (9.75, 7, [None, "in", "x1", "x1", "in", None], "in"),
             (12.0, 16, [None, "b", "b", "b", "b", None], "pbias")]

# floor plan
STRIP = 0.41
TRACK_PITCH = 0.9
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
ROWS, COLUMNS = 7, 9
C1_UNITS = {(3, 4), (2, 4), (4, 4), (3, 3), (3, 5)}

# capacitor wiring
STRAP = 3.0
RING = 2.0
PAD = 4.0
CLEARANCE = 3.0
LEAD = round(SIDE / 4, 1)
CUTS = {"via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}
MARGIN = GAP + RING + 0.5
ARRAY_WIDTH = COLUMNS * PITCH - GAP + 2 * MARGIN


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layer = {name: cell.layout().layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer[layer]).insert(box)

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Cuts of one size along a horizontal or vertical line, centred between its ends."""
        length = max(abs(x2 - x1), abs(y2 - y1))
        count = int((length - size) / pitch + 1e-6) + 1
        # Snap the first cut once, so that every gap stays a whole pitch.
        start = snap((length - (count - 1) * pitch) / 2)
        for index in range(count):
            along = start + index * pitch
            if x1 == x2:
                self.cut(layer, x1, min(y1, y2) + along, size)
            else:
                self.cut(layer, min(x1, x2) + along, y1, size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.cell.layout().layer(*TEXTS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def poly_contact(self, x, y):
        self.cut("licon", x, y, 0.17)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.cut("mcon", x, y, 0.17)

    def via(self, x, y):
        self.cut("via", x, y, 0.15)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)


def row(draw, mos, x0, y0, width, length, units, gate, rail):
    """One row of two-gate units on the diffusion from (x0, y0), its rail from rail[0] to rail[1].

    Returns {net: (track y, [via x])} and the row's top.
    """
    nets = list(dict.fromkeys([net for net in units if net] + [gate]))
    tracks = {net: (y0 + width + 1.8 + index * TRACK_PITCH, []) for index, net in enumerate(nets)}
    step = STRIP + length
    right = x0 + 2 * len(units) * step + STRIP

    # draw diffusion, implants and rail
    # Every row has a tap strip under its rail, because diffusion more than 15 um from a tap breaks LU.2 and LU.3.
    implant, tap_implant = ("nsdm", "psdm") if mos == "n" else ("psdm", "nsdm")
    draw.box("diff", x0, y0, right, y0 + width)
    draw.box(implant, x0 - 0.25, y0 - 0.25, right + 0.25, y0 + width + 0.25)
    if mos == "n":
        draw.box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + width + 0.185)
    draw.box("tap", rail[0], y0 - 1.9, rail[1], y0 - 1.4)
    draw.box(tap_implant, rail[0] - 0.125, y0 - 2.025, rail[1] + 0.125, y0 - 1.275)
    draw.cuts("licon", rail[0] + 0.6, y0 - 1.65, rail[1] - 0.6, y0 - 1.65, 0.17, 0.5)
    draw.box("li", rail[0], y0 - 1.815, rail[1], y0 - 1.485)
    draw.cuts("mcon", rail[0] + 0.6, y0 - 1.65, rail[1] - 0.6, y0 - 1.65, 0.17, 0.5)
    draw.box("met1", rail[0], y0 - 1.9, rail[1], y0 - 0.35)

    # contact sources and drains
    bottom, top = y0 + 0.1, y0 + width - 0.1
    for index in range(2 * len(units) + 1):
        x = x0 + index * step + STRIP / 2
        draw.cuts("licon", x, bottom, x, top, 0.17, 0.34)
        draw.box("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        draw.cuts("mcon", x, bottom, x, top, 0.17, 0.68)
        drain = units[index // 2] if index % 2 else None
        if drain:
            track = tracks[drain][0]
            draw.box("met1", x - 0.16, bottom - 0.08, x + 0.16, track + 0.16)
            draw.via(x, track)
            tracks[drain][1].append(x)
        else:
            draw.box("met1", x - 0.16, y0 - 1.0, x + 0.16, top + 0.08)

    # join active gates above the row
    bar = y0 + width + 0.8
    active = [index for index in range(2 * len(units)) if units[index // 2]]
    for index in range(2 * len(units)):
        x = x0 + index * step + STRIP
        if index in active:
            draw.box("poly", x, y0 - 0.3, x + length, bar + 0.2)
            draw.poly_contact(x + length / 2, bar)
            draw.box("met1", x + length / 2 - 0.16, bar - 0.16, x + length / 2 + 0.16, tracks[gate][0] + 0.16)
            draw.via(x + length / 2, tracks[gate][0])
            tracks[gate][1].append(x + length / 2)
        else:
            draw.box("poly", x, y0 - 0.75, x + length, y0 + width + 0.3)
            draw.poly_contact(x + length / 2, y0 - 0.55)
    start, end = x0 + active[0] * step + STRIP, x0 + (active[-1] + 1) * step
    draw.box("poly", start, bar - 0.2, end, bar + 0.2)

    # tie dummy gates to the rail
    for index in range(len(units)):
        if not units[index]:
            x = x0 + 2 * index * step + STRIP
            draw.box("poly", x, y0 - 0.75, x + 2 * length + STRIP, y0 - 0.35)
    return tracks, tracks[nets[-1]][0] + 0.2


def ring(draw, mos, x1, y1, x2, y2):
    """Tap ring with its outer edge on the box, contacted to met1 all round."""
    for layer, inset, band in [("tap", 0, 0.5), ("psdm" if mos == "n" else "nsdm", -0.125, 0.75), ("li", 0.085, 0.33),
                               ("met1", 0.05, 0.4)]:
        inner, outer = inset + band, inset
        for box in [(x1 + outer, y1 + outer, x2 - outer, y1 + inner), (x1 + outer, y2 - inner, x2 - outer, y2 - outer),
                    (x1 + outer, y1 + outer, x1 + inner, y2 - outer), (x2 - inner, y1 + outer, x2 - outer, y2 - outer)]:
            draw.box(layer, *box)
    for line in [(x1 + 0.6, y1 + 0.25, x2 - 0.6, y1 + 0.25), (x1 + 0.6, y2 - 0.25, x2 - 0.6, y2 - 0.25),
                 (x1 + 0.25, y1 + 0.6, x1 + 0.25, y2 - 0.6), (x2 - 0.25, y1 + 0.6, x2 - 0.25, y2 - 0.6)]:
        draw.cuts("licon", *line, 0.17, 0.5)
        draw.cuts("mcon", *line, 0.17, 0.5)


def block(draw, mos, rows, y1, span):
    """Rows stacked from y1 inside one ring: (the tracks of every row, the ring's top)."""
    x0 = RING_X + 0.5 + RING_MARGIN
    right = RING_X + span
    y = y1 + 0.5 + RING_MARGIN + 2.0
    tracks = []
    for width, length, units, gate in rows:
        found, top = row(draw, mos, x0, y, width, length, units, gate, (RING_X, right))
        tracks.append(found)
        y = top + ROW_GAP + 2.0
    y2 = y - 2.0 - ROW_GAP + RING_MARGIN + 0.5
    ring(draw, mos, RING_X, y1, right, y2)
    return tracks, y2


def row_length(width, length, units, gate):
    return 2 * len(units) * (STRIP + length) + STRIP


def transistors(cell):
    """Both transistor blocks, their joins and port labels: (met3 columns, their spans, right edge, top)."""
    draw = Drawing(cell)

    # stack both blocks, nMOS below
    span = max(row_length(*plan) for plan in NMOS_ROWS + PMOS_ROWS) + 2 * (0.5 + RING_MARGIN)
    right = RING_X + span
    nmos_tracks, nmos_top = block(draw, "n", NMOS_ROWS, 0.0, span)
    pmos_bottom = nmos_top + BLOCK_GAP
    pmos_tracks, pmos_top = block(draw, "p", PMOS_ROWS, pmos_bottom, span)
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


def fill_vias(shapes, box, size, space, margin, holes=()):
    # centre an array of cuts in box, 0.5 um clear of the holes
    pitch = size + space
    count_x = int((box.width() - 2 * margin - size) / pitch + 1e-9) + 1
    count_y = int((box.height() - 2 * margin - size) / pitch + 1e-9) + 1
    x0 = snap(box.center().x - ((count_x - 1) * pitch + size) / 2)
    y0 = snap(box.center().y - ((count_y - 1) * pitch + size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            cut = db.DBox(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            if not any(hole.overlaps(cut.enlarged(0.5, 0.5)) for hole in holes):
                shapes.insert(cut)


def draw_capacitors(cell, x, y):
    """C1 and C2 with the lower-left corner at (x, y): the x1 and x2 pads on the bottom edge (DBox, met2 to met5)."""
    layout = cell.layout()
    names = ("met2", "via2", "met3", "via3", "met4", "via4", "met5", "capm")
    shapes = {name: cell.shapes(layout.layer(*LAYERS[name])) for name in names}
    left, bottom = x + MARGIN, y + PAD + CLEARANCE + MARGIN

    def unit_box(row, column):
        return db.DBox(left + column * PITCH, bottom + row * PITCH, left + column * PITCH + SIDE, bottom + row * PITCH + SIDE)

    def net(row, column):
        if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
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

    # draw units with a met4 cross
    # The top plate is contacted along a cross and not over its whole area, because Magic counts
    # met4 over met3 as wiring capacitance even where the top plate lies between them.
    for row in range(ROWS):
        for column in range(COLUMNS):
            plate = unit_box(row, column)
            centre = plate.center()
            across = db.DBox(plate.left, centre.y - STRAP / 2, plate.right, centre.y + STRAP / 2)
            up = db.DBox(centre.x - STRAP / 2, plate.bottom, centre.x + STRAP / 2, plate.top)
            shapes["capm"].insert(plate)
            shapes["met4"].insert(across)
            shapes["met4"].insert(up)
            fill_vias(shapes["via3"], across, 0.2, 0.6, 0.5, holes=(lead_site(row, column),))
            fill_vias(shapes["via3"], up, 0.2, 0.6, 0.5, holes=(across,))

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
    # All three leads start in row 2, so the units under the x1 lead see the same wiring as those under x2.
    # The column 5 lead carries no pad and only mirrors the column 3 lead about C1.
    pads = {}
    for column, name in ((3, "x2"), (4, "x1"), (5, None)):
        site = lead_site(2, column)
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
    _, _, right, top = transistor_part
    array_x, array_y = (RING_X + right - ARRAY_WIDTH) / 2, top + ARRAY_GAP
    join(cell, transistor_part, draw_capacitors(cell, snap(array_x), snap(array_y)), snap(array_y))

    path = pathlib.Path("build/gds/biquad.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"biquad: wrote {path}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
