# Output adder layout

import pathlib

import klayout.db as db

from units import Drawing, block, ring, row_length

# rows from the bottom: finger width, length, each unit's drain (None for a dummy), gate
# P_C is four P_B units of the core. Diode, feedback and output copies are 1, 2 and 2
# units of two 2.83 um gates, centred on the diode.
PMOS_ROWS = [(12.0, 16, [None, "in", "in", "in", "in", None], "pbias"),
             (2.83, 4, [None, "fb", "out", "in", "out", "fb", None], "in")]
NMOS_ROWS = []

# floor plan
SUBSTRATE_RING = 0.9
WELL_GAP = 1.0
WELL_MARGIN = 0.4
RING_MARGIN = 1.0
ROW_GAP = 1.0
HVI_MARGIN = 0.9
IN_COLUMN = 0.5
SUPPLY_TAB = 2.0


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("out_adder")
    draw = Drawing(cell)

    # place both rows in the vdd ring
    span = max(row_length(*plan) for plan in PMOS_ROWS) + 2 * (0.5 + RING_MARGIN)
    well_x = SUBSTRATE_RING + 0.5 + WELL_GAP + WELL_MARGIN
    well_y = SUBSTRATE_RING + 0.5 + WELL_GAP + WELL_MARGIN
    right = well_x + span
    (bottom_tracks, top_tracks), top = block(draw, "p", PMOS_ROWS, well_x, well_y, span, RING_MARGIN, ROW_GAP)
    draw.box("nwell", well_x - WELL_MARGIN, well_y - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)

    # surround the well by the vss substrate ring
    outer = WELL_MARGIN + WELL_GAP + 0.5
    ring(draw, "n", well_x - outer, well_y - outer, right + outer, top + outer)
    draw.box("hvi", SUBSTRATE_RING - HVI_MARGIN, SUBSTRATE_RING - HVI_MARGIN, right + outer + HVI_MARGIN, top + outer + HVI_MARGIN)
    edge = right + outer + SUBSTRATE_RING
    print(f"out_adder: vdd ring {well_x:.2f} to {right:.2f} um by {well_y:.2f} to {top:.2f} um")

    # run in, fb and pbias to the left edge and out to the right edge on met2
    for tracks in (bottom_tracks, top_tracks):
        for net, (y, xs) in tracks.items():
            start, end = (0.0, max(xs) + 0.3) if net != "out" else (min(xs) - 0.3, edge)
            draw.box("met2", start, y - 0.2, end, y + 0.2)
            if net != "in":
                draw.label("met2", net, start + 0.3 if net != "out" else end - 0.3, y)

    # join the two in tracks at the left edge
    low, high = bottom_tracks["in"][0], top_tracks["in"][0]
    for y in (low, high):
        draw.via2(IN_COLUMN, y)
    draw.box("met3", IN_COLUMN - 0.25, low - 0.25, IN_COLUMN + 0.25, high + 0.25)
    draw.label("met3", "in", IN_COLUMN, low)

    # bring vdd out through the bottom edge
    tab_x = right - 2 * SUPPLY_TAB
    draw.cuts("via", tab_x, well_y + 0.25, tab_x + SUPPLY_TAB, well_y + 0.25, 0.15, 0.32)
    draw.box("met2", tab_x - 0.2, 0.0, tab_x + SUPPLY_TAB + 0.2, well_y + 0.45)
    draw.label("met2", "vdd", tab_x + SUPPLY_TAB / 2, 0.3)

    # label both rings
    draw.label("met1", "vdd", well_x + 0.25, well_y + 1.0)
    draw.label("met1", "vss", SUBSTRATE_RING + 0.25, SUBSTRATE_RING + 1.0)

    path = pathlib.Path("build/gds/out_adder.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"out_adder: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {box.area() / 1e6:.5f} mm2")


if __name__ == "__main__":
    main()
