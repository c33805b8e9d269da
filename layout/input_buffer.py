# Input buffer layout

import pathlib

import klayout.db as db

from units import Drawing, block, row_length

# rows from the bottom: finger width, length, each unit's drain (None for a dummy), gate
# Diode XMD (iin) and copy XMC (out) are eight units each of two 7.5 um gates, two of
# each in every row. ABBA and BAAB rows alternate, which gives both one centroid.
DIODE, COPY = "iin", "out"
ABBA = [None, DIODE, COPY, COPY, DIODE, None]
BAAB = [None, COPY, DIODE, DIODE, COPY, None]
NMOS_ROWS = [(7.5, 5, units, DIODE) for units in (ABBA, BAAB, ABBA, BAAB)]
PMOS_ROWS = []

# floor plan
RING_X = 1.0
RING_Y = 1.0
RING_MARGIN = 1.5
ROW_GAP = 1.0
HVI_MARGIN = 0.9
COLUMN_WIDTH = 0.5


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("input_buffer")
    draw = Drawing(cell)

    # stack the rows in one tap ring
    span = max(row_length(*plan) for plan in NMOS_ROWS) + 2 * (0.5 + RING_MARGIN)
    right = RING_X + span
    rows, top = block(draw, "n", NMOS_ROWS, RING_X, RING_Y, span, RING_MARGIN, ROW_GAP)
    draw.box("hvi", RING_X - HVI_MARGIN, RING_Y - HVI_MARGIN, right + HVI_MARGIN, top + HVI_MARGIN)
    edge = right + RING_X

    # run iin to the left edge and out to the right edge on met2
    levels = {DIODE: [], COPY: []}
    for tracks in rows:
        for net, (y, xs) in tracks.items():
            start, end = (0.0, max(xs) + 0.3) if net == DIODE else (min(xs) - 0.3, edge)
            draw.box("met2", start, y - 0.2, end, y + 0.2)
            levels[net].append(y)

    # join each net's tracks on met2 outside the ring, label it on the bottom track
    # The block keeps met3 and above free, so that the level above can cross it there.
    for net, x in ((DIODE, 0.0), (COPY, edge - COLUMN_WIDTH)):
        low, high = min(levels[net]), max(levels[net])
        draw.box("met2", x, low - 0.2, x + COLUMN_WIDTH, high + 0.2)
        draw.label("met2", net, 0.3 if net == DIODE else edge - 0.3, low)

    # label the ring
    draw.label("met1", "vss", RING_X + 0.25, RING_Y + 1.0)

    path = pathlib.Path("build/gds/input_buffer.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"input_buffer: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {box.area() / 1e6:.5f} mm2")


if __name__ == "__main__":
    main()
