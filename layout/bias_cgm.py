# Bias block layout

import pathlib

import klayout.db as db

from units import RES_HEAD, RES_LENGTH, Drawing, device, resistor, row, row_length, snap, tap_strip

# matched rows: finger width, length, each unit's drain (None for a dummy), gate
K_ROW = (5.0, 20, [None, "pbias", "pbias", "pbias", "pbias", None], "nbias")
MASTER_ROW = (5.0, 20, [None, "nbias", "iref_n", None], "nbias")
MIRROR_ROW = (12.0, 16, [None, "nbias", "pbias", "iref_p", None], "pbias")

# ladder strips from the bottom: (instance, left net, right net)
LADDER = [("dummy", "vss", "vss"),
          ("XR12", "leg0_1", "ref"), ("XR13", "leg0_1", "leg0_2"), ("XR14", "leg0_3", "leg0_2"), ("XR15", "leg0_3", "leg0_4"),
          ("XR8", "leg1_1", "ref"), ("XR9", "leg1_1", "leg1_2"),
          ("XR6", "leg2_1", "ref"),
          ("XR1", "vss", "ref"), ("XR5", "tap3", "ref"),
          ("XR7", "leg2_1", "tap2"),
          ("XR10", "leg1_3", "leg1_2"), ("XR11", "leg1_3", "tap1"),
          ("XR16", "leg0_5", "leg0_4"), ("XR17", "leg0_5", "leg0_6"), ("XR18", "leg0_7", "leg0_6"), ("XR19", "leg0_7", "tap0"),
          ("dummy", "vss", "vss")]

# met1 joins at each end of the ladder: (lower strip, upper strip, level out from the heads)
LEFT_JOINS = [(1, 2, 1), (3, 4, 1), (5, 6, 1), (7, 10, 1), (11, 12, 1), (13, 14, 1), (15, 16, 1), (0, 17, 2)]
RIGHT_JOINS = [(2, 3, 1), (6, 11, 1), (14, 15, 1), (4, 13, 2), (0, 17, 3)]

# trim bits from the left of the switch area
BITS = [3, 2, 1, 0]

# floor plan, in um
ROW_X = 8.0
K_Y = 4.0
ROW_Y = 14.5
MIRROR_X = 102.05
MIRROR_Y = 25.0
NWELL_MARGIN = 1.5
COLUMNS = {"iref_n": 1.0, "nbias": 2.5, "pbias": 4.0, "iref_p": 5.5}
LADDER_X = 10.0
LADDER_Y = 44.4
LADDER_PITCH = 1.6
LEVEL_PITCH = 1.0
SWITCH_GAP = 6.5
SWITCH_Y = 45.9
INVERTER_Y = 55.4
BIT_PITCH = 6.0
TOP = 72.9


def via_stack(draw, x, y, top="met3"):
    """Vias from met1 up to met2, or on up to met3, at one point."""
    draw.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    draw.via(x, y)
    draw.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if top == "met3":
        draw.via2(x, y)
        draw.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via2_pad(draw, x, y):
    draw.via2(x, y)
    draw.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    draw.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(draw, layer, x1, y1, x2, y2, width):
    """Wire of one width along one horizontal or vertical line, ends included."""
    half = width / 2
    draw.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def matched_rows(draw, mirror_x, drops):
    """K row, nbias master and PU mirror with the reference copies, tracks joined to the columns and the switch area's drops."""
    k_length, master_length = row_length(*K_ROW), row_length(*MASTER_ROW)
    mirror_right = mirror_x + row_length(*MIRROR_ROW)

    # place rows
    # The K row's rail is ref, so a vss tap strip of its own runs below that rail.
    k_tracks, _ = row(draw, "n", ROW_X, K_Y, *K_ROW, (ROW_X - 0.5, ROW_X + k_length + 0.5), tap=False)
    tap_strip(draw, "n", ROW_X - 2.0, ROW_X + k_length + 0.5, K_Y - 2.4)
    master_tracks, _ = row(draw, "n", ROW_X, ROW_Y, *MASTER_ROW, (ROW_X - 2.0, ROW_X + master_length + 0.5))
    mirror_tracks, _ = row(draw, "p", mirror_x, MIRROR_Y, *MIRROR_ROW, (mirror_x - 0.5, mirror_right + 0.5))
    draw.box("nwell", mirror_x - NWELL_MARGIN, MIRROR_Y - 2.5, mirror_right + NWELL_MARGIN, MIRROR_Y + MIRROR_ROW[0] + 1.5)
    print(f"bias_cgm: K row {k_length:.2f} um, master row {master_length:.2f} um, mirror row {mirror_x:.2f} to {mirror_right:.2f} um")

    # join tracks to the columns on met2, the mirror's on to the drops
    spans = {net: [] for net in COLUMNS}
    for tracks in (k_tracks, master_tracks, mirror_tracks):
        for net, (y, xs) in tracks.items():
            end = max(xs + [drops[net][0]]) if tracks is mirror_tracks and net in drops else max(xs)
            draw.box("met2", COLUMNS[net] - 0.3, y - 0.2, end + 0.3, y + 0.2)
            draw.via2(COLUMNS[net], y)
            spans[net].append(y)
    for net, x in COLUMNS.items():
        draw.box("met3", x - 0.25, 0.0, x + 0.25, max(spans[net]) + 0.25)
        draw.label("met3", net, x, 0.5)
    for net, (x, y) in drops.items():
        via2_pad(draw, x, mirror_tracks[net][0])
        wire(draw, "met3", x, mirror_tracks[net][0], x, y, 0.5)


def ladder(draw):
    """The strips with their met1 joins: the centres of each strip's heads, and the x of the vss joins."""
    heads = [resistor(draw, LADDER_X, LADDER_Y + index * LADDER_PITCH) for index in range(len(LADDER))]
    left_edge, right_edge = LADDER_X - RES_HEAD, LADDER_X + RES_LENGTH + RES_HEAD

    # merge the strips' resistor implant, whose gaps would break its 0.84 um spacing
    draw.box("rpm", left_edge - 0.2, heads[0][0][1] - 0.635, right_edge + 0.2, heads[-1][0][1] + 0.635)

    # join heads on met1, each join at its level out from the heads
    for joins, edge, side, sign in ((LEFT_JOINS, left_edge, 0, -1), (RIGHT_JOINS, right_edge, 1, 1)):
        for lower, upper, level in joins:
            x = edge + sign * (level - 0.5) * LEVEL_PITCH
            for index in (lower, upper):
                wire(draw, "met1", edge, heads[index][side][1], x, heads[index][side][1], 0.4)
            wire(draw, "met1", x, heads[lower][side][1], x, heads[upper][side][1], 0.4)
    print(f"bias_cgm: ladder of {len(LADDER)} strips from {left_edge:.2f} to {right_edge:.2f} um")
    return heads, left_edge - 1.5 * LEVEL_PITCH, right_edge + 2.5 * LEVEL_PITCH


def switches(draw, x0, heads, right_vss, right, vss_x, vdd_x):
    """Trim switches with their inverters, start-up release, injector and pull-up: where nbias and pbias drop on met3."""
    n_tap = SWITCH_Y - 1.5
    p_tap = INVERTER_Y + 3.0

    def to_vss(x, y):
        draw.box("met1", x - 0.16, n_tap - 0.25, x + 0.16, y)

    def to_vdd(x, y):
        draw.box("met1", x - 0.16, y, x + 0.16, p_tap - 0.25)

    # draw each bit's switch, inverter and trim column
    for slot, bit in enumerate(BITS):
        x = x0 + slot * BIT_PITCH
        (source, drain), gate = device(draw, "n", x, SWITCH_Y, 5.0, 0.5, ["vss", f"tap{bit}"])
        to_vss(source, SWITCH_Y + 0.5)
        via_stack(draw, drain, SWITCH_Y + 2.5)
        via_stack(draw, *gate, top="met2")
        (low, vss), trim_low = device(draw, "n", x + 2.5, SWITCH_Y, 1.0, 0.5, [f"on{bit}", "vss"])
        to_vss(vss, SWITCH_Y + 0.5)
        via_stack(draw, low, SWITCH_Y + 0.5, top="met2")
        (high, vdd), trim_high = device(draw, "p", x + 2.5, INVERTER_Y, 1.0, 0.5, [f"on{bit}", "vdd"], gate_side=-1)
        to_vdd(vdd, INVERTER_Y + 0.5)
        via_stack(draw, high, INVERTER_Y + 0.5, top="met2")
        wire(draw, "met2", low, SWITCH_Y + 0.5, high, INVERTER_Y + 0.5, 0.3)
        wire(draw, "met2", gate[0], gate[1], low, gate[1], 0.3)

        # take the trim pin from both inverter gates up to the top edge
        jog, trim_x = (SWITCH_Y + 1.0 + INVERTER_Y) / 2, snap(trim_low[0] + 1.05)
        wire(draw, "met1", trim_low[0], trim_low[1], trim_high[0], trim_high[1], 0.3)
        wire(draw, "met1", trim_low[0], jog, trim_x, jog, 0.3)
        via_stack(draw, trim_x, jog)
        draw.box("met3", trim_x - 0.25, jog, trim_x + 0.25, TOP)
        draw.label("met3", f"trim{bit}", trim_x, TOP - 0.5)

        # drop the ladder's tap onto the switch drain on met3
        index = next(index for index, (_, *nets) in enumerate(LADDER) if f"tap{bit}" in nets)
        (left_x, y), (right_x, _) = heads[index]
        if LADDER[index][1] == f"tap{bit}":
            via_stack(draw, left_x + 0.5, y)
            wire(draw, "met3", left_x + 0.5, y, drain, y, 0.5)
        else:
            via_stack(draw, right_x, y, top="met2")
            wire(draw, "met2", right_x, y, drain, y, 0.4)
            via2_pad(draw, drain, y)
        wire(draw, "met3", drain, SWITCH_Y + 2.5, drain, y, 0.5)

    # draw release, injector and the pull-up stack above them
    release_x = x0 + len(BITS) * BIT_PITCH
    injector_x = release_x + 4.0
    (start_low, release_vss), release_gate = device(draw, "n", release_x, SWITCH_Y, 2.0, 1.0, ["start", "vss"])
    (pbias_x, injector_vss), injector_gate = device(draw, "n", injector_x, SWITCH_Y, 1.0, 2.0, ["pbias", "vss"])
    (start_high, _, _, pull_vdd), pull_gate = device(draw, "p", release_x, INVERTER_Y, 0.42, 20,
                                                     ["start", "weak2", "weak1", "vdd"], gate_side=-1)
    to_vss(release_vss, SWITCH_Y + 0.5)
    to_vss(injector_vss, SWITCH_Y + 0.5)
    to_vdd(pull_vdd, INVERTER_Y + 0.21)
    pull_right = release_x + 3 * 20.41 + 0.41

    # join start, and tie the pull-up gates to vss
    bend = SWITCH_Y + 4.0
    via_stack(draw, start_low, SWITCH_Y + 1.0, top="met2")
    via_stack(draw, start_high, INVERTER_Y + 0.21, top="met2")
    via_stack(draw, *injector_gate, top="met2")
    wire(draw, "met2", start_low, SWITCH_Y + 1.0, start_high, INVERTER_Y + 0.21, 0.3)
    wire(draw, "met2", start_low, bend, injector_gate[0], bend, 0.3)
    wire(draw, "met2", injector_gate[0], injector_gate[1], injector_gate[0], bend, 0.3)
    via_stack(draw, *pull_gate, top="met2")
    via_stack(draw, pull_gate[0], n_tap - 0.25, top="met2")
    wire(draw, "met2", pull_gate[0], n_tap - 0.25, pull_gate[0], pull_gate[1], 0.3)

    # lift nbias and pbias to met3
    via_stack(draw, *release_gate)
    via_stack(draw, pbias_x, SWITCH_Y + 0.5)

    # tap the substrate and the n-well, and join them to the columns
    tap_strip(draw, "n", x0 - 0.5, injector_x + 3.5, n_tap)
    tap_strip(draw, "p", x0 + 1.0, pull_right + 1.0, p_tap)
    draw.box("met1", right_vss - 0.2, n_tap - 0.65, right - 0.5, n_tap + 0.15)
    draw.box("met1", x0 + 1.0, p_tap - 0.65, vdd_x + 0.25, p_tap + 0.15)
    via_stack(draw, vss_x, n_tap - 0.25)
    via_stack(draw, vdd_x, p_tap - 0.25)
    draw.box("nwell", x0, INVERTER_Y - 1.8, pull_right + 2.0, p_tap + 1.0)
    draw.box("hvi", x0 - 2.0, SWITCH_Y - 3.5, right, p_tap + 2.0)
    print(f"bias_cgm: switch area from {x0:.2f} to {pull_right + 2.0:.2f} um")
    return {"nbias": release_gate, "pbias": (pbias_x, SWITCH_Y + 0.5)}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias_cgm")
    draw = Drawing(cell)

    # plan the floor from the row lengths
    # The mirror row is stacked over the master row against the right edge, so that its rail
    # reaches the vdd column and the block keeps the core's width.
    master_length = row_length(*MASTER_ROW)
    right = snap(MIRROR_X + row_length(*MIRROR_ROW) + NWELL_MARGIN + 1.0)
    vss_x, vdd_x = right - 0.75, right - 2.25
    rail_y = ROW_Y - 1.1

    heads, left_vss, right_vss = ladder(draw)
    ref_x = right_vss + 1.5
    drops = switches(draw, snap(ref_x + SWITCH_GAP), heads, right_vss, right, vss_x, vdd_x)
    matched_rows(draw, MIRROR_X, drops)

    # run vss below the K row, tie the master rail to it and to the ladder's dummies
    vss_y = K_Y - 2.65
    draw.box("met1", 0.5, vss_y - 0.4, right - 0.5, vss_y + 0.4)
    via_stack(draw, vss_x, vss_y)
    for x, low, high in ((ROW_X + master_length, vss_y, rail_y), (left_vss, rail_y, LADDER_Y)):
        via_stack(draw, x, low)
        via_stack(draw, x, high)
        wire(draw, "met3", x, low, x, high, 0.5)
    (left_x, y), _ = heads[[name for name, _, _ in LADDER].index("XR1")]
    via_stack(draw, left_x - 0.5, y, top="met2")
    via_stack(draw, left_vss, y, top="met2")
    wire(draw, "met2", left_x - 0.5, y, left_vss, y, 0.4)

    # collect ref from the right heads and take it down to the K rail
    ends = [heads[index][1] for index, (_, _, net) in enumerate(LADDER) if net == "ref"]
    for x, y in ends:
        via_stack(draw, x, y, top="met2")
        wire(draw, "met2", x, y, ref_x, y, 0.4)
    wire(draw, "met2", ref_x, ends[0][1], ref_x, ends[-1][1], 0.4)
    via2_pad(draw, ref_x, ends[0][1])
    via_stack(draw, ref_x, K_Y - 1.1)
    wire(draw, "met3", ref_x, K_Y - 1.1, ref_x, ends[0][1], 0.5)

    # Label ref, which is no port, because the start-up bench reads it and a run under a layout
    # fault finds only labelled inner nets.
    draw.label("met1", "ref", ROW_X, K_Y - 1.1)

    # run the supply columns over the full height, cover the rows with the thick-oxide marker
    for net, x in (("vss", vss_x), ("vdd", vdd_x)):
        draw.box("met3", x - 0.25, 0.0, x + 0.25, TOP)
        draw.label("met3", net, x, TOP - 0.5)
    via_stack(draw, vdd_x, MIRROR_Y - 1.1)
    draw.box("hvi", 0.0, 0.0, right, MIRROR_Y + MIRROR_ROW[0] + 3.0)

    path = pathlib.Path("build/gds/bias_cgm.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"bias_cgm: wrote {path}, {box.width():.1f} x {box.height():.1f} um ({box.area() * 1e-6:.4f} mm2)")


if __name__ == "__main__":
    main()
