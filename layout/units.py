# Unit devices of every drawn block

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# MOS unit rows
STRIP = 0.41
TRACK_PITCH = 0.9

# MIM unit, cuts of each via layer (size, space)
CUTS = {"via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}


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


def tap_strip(draw, mos, x1, x2, y):
    """Substrate or well tap from x1 to x2 with its top edge at y, contacted up to met1."""
    tap_implant = "psdm" if mos == "n" else "nsdm"
    draw.box("tap", x1, y - 0.5, x2, y)
    draw.box(tap_implant, x1 - 0.125, y - 0.625, x2 + 0.125, y + 0.125)
    draw.cuts("licon", x1 + 0.6, y - 0.25, x2 - 0.6, y - 0.25, 0.17, 0.5)
    draw.box("li", x1, y - 0.415, x2, y - 0.085)
    draw.cuts("mcon", x1 + 0.6, y - 0.25, x2 - 0.6, y - 0.25, 0.17, 0.5)


def row(draw, mos, x0, y0, width, length, units, gate, rail, tap=True):
    """One row of two-gate units (source, gate, drain, gate, source) on the diffusion from (x0, y0).

    Each unit's drain net is named in units (None for a dummy, wholly on the rail). Every source
    and dummy sits on a met1 rail below the row from rail[0] to rail[1], with a tap strip under it
    unless tap is False (a rail that is not a supply, such as a common source net).
    Returns {net: (track y, [via x])} and the row's top.
    """
    nets = list(dict.fromkeys([net for net in units if net] + [gate]))
    tracks = {net: (y0 + width + 1.8 + index * TRACK_PITCH, []) for index, net in enumerate(nets)}
    step = STRIP + length
    right = x0 + 2 * len(units) * step + STRIP

    # draw diffusion, implants and rail
    # A row has a tap strip under its rail, because diffusion more than 15 um from a tap breaks LU.2 and LU.3.
    implant = "nsdm" if mos == "n" else "psdm"
    draw.box("diff", x0, y0, right, y0 + width)
    draw.box(implant, x0 - 0.25, y0 - 0.25, right + 0.25, y0 + width + 0.25)
    if mos == "n":
        draw.box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + width + 0.185)
    if tap:
        tap_strip(draw, mos, rail[0], rail[1], y0 - 1.4)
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


def row_length(width, length, units, gate):
    return 2 * len(units) * (STRIP + length) + STRIP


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


def block(draw, mos, rows, x1, y1, span, ring_margin, row_gap):
    """Rows stacked from (x1, y1) inside one tap ring of width span: (the tracks of every row, the ring's top)."""
    x0 = x1 + 0.5 + ring_margin
    right = x1 + span
    y = y1 + 0.5 + ring_margin + 2.0
    tracks = []
    for width, length, units, gate in rows:
        found, top = row(draw, mos, x0, y, width, length, units, gate, (x1, right))
        tracks.append(found)
        y = top + row_gap + 2.0
    y2 = y - 2.0 - row_gap + ring_margin + 0.5
    ring(draw, mos, x1, y1, right, y2)
    return tracks, y2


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


def mim_unit(shapes, plate, strap, hole):
    """One cap_mim_m3_1 unit: the capm plate, contacted by via3 along a met4 cross, clear of the hole.

    The top plate is contacted along a cross and not over its whole area, because Magic counts
    met4 over met3 as wiring capacitance even where the top plate lies between them.
    """
    centre = plate.center()
    across = db.DBox(plate.left, centre.y - strap / 2, plate.right, centre.y + strap / 2)
    up = db.DBox(centre.x - strap / 2, plate.bottom, centre.x + strap / 2, plate.top)
    shapes["capm"].insert(plate)
    shapes["met4"].insert(across)
    shapes["met4"].insert(up)
    fill_vias(shapes["via3"], across, 0.2, 0.6, 0.5, holes=(hole,))
    fill_vias(shapes["via3"], up, 0.2, 0.6, 0.5, holes=(across,))


# res_high_po unit, as the kit's generator draws it
LAYERS.update({"polyres": (66, 13), "rpm": (86, 20)})
RES_WIDTH = 0.69
RES_LENGTH = 135.0
RES_HEAD = 2.08
RES_SLOT = 2.0
RES_MCON_PITCH = 0.36


def resistor(draw, x, y, length=RES_LENGTH, width=RES_WIDTH):
    """Straight res_high_po strip along x, its body from x to x + length and centred on y, with a contact head at each end.

    The body is where the resistor marker (66/13) lies, and each head carries one licon slot of
    0.19 by 2.0 um from the body's end outward, covered by li and met1. Returns the centres of the
    left and right heads.
    """
    half = width / 2
    left, right = x, x + length

    # draw body, heads and their implants
    draw.box("poly", left - RES_HEAD, y - half, right + RES_HEAD, y + half)
    draw.box("polyres", left, y - half, right, y + half)
    draw.box("npc", left - RES_HEAD - 0.095, y - half - 0.095, right + RES_HEAD + 0.095, y + half + 0.095)
    draw.box("psdm", left - RES_HEAD - 0.11, y - half - 0.11, right + RES_HEAD + 0.11, y + half + 0.11)
    draw.box("rpm", left - RES_HEAD - 0.2, y - 0.635, right + RES_HEAD + 0.2, y + 0.635)

    # contact both heads up to met1
    heads = []
    for start, sign in ((left, -1), (right, 1)):
        centre = start + sign * RES_SLOT / 2
        draw.box("licon", start, y - 0.095, start + sign * RES_SLOT, y + 0.095)
        draw.box("li", start - sign * 0.08, y - half, start + sign * RES_HEAD, y + half)
        draw.cuts("mcon", centre - RES_SLOT / 2 + 0.1, y, centre + RES_SLOT / 2 - 0.1, y, 0.17, RES_MCON_PITCH)
        draw.box("met1", start - sign * 0.08, y - half, start + sign * RES_HEAD, y + half)
        heads.append((snap(centre), snap(y)))
    return heads


def device(draw, mos, x0, y0, width, length, nets, gate_side=1):
    """Single MOS on the diffusion from (x0, y0), with len(nets) - 1 gates in series between the strips of nets.

    Every strip is contacted up to met1 over the diffusion only. The gates meet on one poly bar
    above the diffusion (below it when gate_side is -1), contacted up to a met1 pad over the first
    gate. Returns the x of each strip and the centre of the gate pad.
    """
    step = STRIP + length
    right = x0 + (len(nets) - 1) * step + STRIP

    # draw diffusion and implants
    draw.box("diff", x0, y0, right, y0 + width)
    draw.box("nsdm" if mos == "n" else "psdm", x0 - 0.25, y0 - 0.25, right + 0.25, y0 + width + 0.25)
    if mos == "n":
        draw.box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + width + 0.185)

    # contact every strip
    bottom, top = y0 + 0.1, y0 + width - 0.1
    strips = []
    for index in range(len(nets)):
        x = x0 + index * step + STRIP / 2
        draw.cuts("licon", x, bottom, x, top, 0.17, 0.34)
        draw.box("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        draw.cuts("mcon", x, bottom, x, top, 0.17, 0.68)
        draw.box("met1", x - 0.16, bottom - 0.08, x + 0.16, top + 0.08)
        strips.append(snap(x))

    # join gates on one bar
    bar = y0 + width + 0.8 if gate_side > 0 else y0 - 0.8
    for index in range(len(nets) - 1):
        x = x0 + index * step + STRIP
        draw.box("poly", x, min(y0 - 0.3, bar - 0.2), x + length, max(y0 + width + 0.3, bar + 0.2))
    draw.box("poly", x0 + STRIP, bar - 0.2, right - STRIP, bar + 0.2)
    pad = (snap(x0 + STRIP + length / 2), snap(bar))
    draw.poly_contact(*pad)
    draw.box("met1", pad[0] - 0.16, pad[1] - 0.16, pad[0] + 0.16, pad[1] + 0.16)
    return strips, pad
