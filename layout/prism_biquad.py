# Filter macro layout

import pathlib
import sys

import klayout.db as db

from units import LAYERS, TEXTS, Drawing, fill_vias, snap

GDS = pathlib.Path("build/gds")
LEAVES = ["bias_cgm", "input_buffer", "biquad", "out_adder"]

# supply rings, vss outside
RING_WIDTH = 2.0
RING_GAP = 1.0
RING_CLEARANCE = 2.0
RING_VIA_SPACE = 0.6

# pin shapes, which give Magic's LEF pins their extent
PIN_LAYERS = {"met4": (71, 16)}

# channel left of the blocks, nets from the blocks outward
CHANNEL = ["pbias", "nbias", "c", "a"]
CHANNEL_PITCH = 1.5

# floor plan, in um
BIAS_GAP = 4.5
ROW_GAP = 4.0
CORE_GAP = 3.5
BIAS_TRACKS = {"nbias": 1.0, "iref_p": 1.75, "pbias": 2.5, "iref_n": 3.25}
A_TRACK = 1.5
EDGE_REACH = 3.0
CROSSING_VIA = 0.9

# wires and via pads, and the spacing kept to foreign metal
WIDTH = {"met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5}
PAD = {"met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5}
CUT = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
SPACING = {"met1": 0.3, "met2": 0.3, "met3": 0.4, "met4": 0.4}
METALS = ["met1", "met2", "met3", "met4"]


def fail(message):
    print(f"prism_biquad: error: {message}", file=sys.stderr)
    sys.exit(1)


class Leaf:
    """One placed block: its box and port labels in the macro's coordinates."""

    def __init__(self, layout, name):
        self.name = name
        self.cell = layout.cell(name)
        if self.cell is None:
            fail(f"{GDS / name}.gds holds no cell {name}")
        self.labels = []
        for layer, number in TEXTS.items():
            for shape in self.cell.shapes(layout.layer(*number)).each():
                if shape.is_text():
                    self.labels.append((shape.text_string, layer, db.DPoint(shape.dtext.x, shape.dtext.y)))
        self.trans = db.DTrans()

    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def port(self, net, layer=None):
        found = [(found_layer, self.trans * point) for text, found_layer, point in self.labels
                 if text == net and (layer is None or layer == found_layer)]
        if len(found) != 1:
            fail(f"{self.name} has {len(found)} labels {net}{' on ' + layer if layer else ''}, one expected")
        return found[0]


class Macro:
    """The top cell, with every strap kept for the clearance checks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(self.cell)
        self.leaves = {}
        self.straps = []
        self.ports = {}
        self.outline = None

    def place(self, leaf, x, y, orientation=db.DTrans.R0):
        box = leaf.cell.dbbox().transformed(db.DTrans(orientation))
        leaf.trans = db.DTrans(db.DVector(snap(x - box.left), snap(y - box.bottom))) * db.DTrans(orientation)
        self.cell.insert(db.DCellInstArray(leaf.cell.cell_index(), leaf.trans))
        self.leaves[leaf.name] = leaf
        placed = leaf.box()
        print(f"prism_biquad: {leaf.name} at ({placed.left:.2f}, {placed.bottom:.2f}), {placed.width():.2f} x {placed.height():.2f} um")
        return placed

    def box(self, layer, net, x1, y1, x2, y2):
        # clip wire ends at the outline, so that pins end on the macro's edge
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if self.outline:
            box &= self.outline
        self.draw.box(layer, box.left, box.bottom, box.right, box.top)
        self.straps.append((layer, net, box))

    def wire(self, layer, net, x1, y1, x2, y2, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, net, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, net, x, y, lower, upper):
        """Cuts and pads from metal lower up to metal upper at one point."""
        span = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in span:
            self.wire(metal, net, x, y, x, y, PAD[metal])
        for metal in span[:-1]:
            self.draw.cut(CUT[metal][0], x, y, CUT[metal][1])

    def join(self, net, *ports):
        """Record (block, label point) of a port that the straps of net may touch."""
        self.ports.setdefault(net, []).extend(ports)

    def label(self, layer, text, x, y):
        self.draw.label(layer, text, x, y)

    def pin(self, layer, net, box):
        """A pin shape over metal already drawn, labelled at its centre."""
        self.cell.shapes(self.layout.layer(*PIN_LAYERS[layer])).insert(box)
        self.label(layer, net, box.center().x, box.center().y)


def read_leaves(layout):
    leaves = {}
    for name in LEAVES:
        path = GDS / f"{name}.gds"
        if not path.is_file():
            fail(f"{path} is missing, run make layout first")
        layout.read(str(path))
        leaves[name] = Leaf(layout, name)
        names = sorted({text for text, _, _ in leaves[name].labels})
        print(f"prism_biquad: read {path}, labels {' '.join(names)}")
    return leaves


def ring(macro, net, left, bottom, right, top):
    """One supply ring, whole on met4 and labelled as its pin, with met3 under its sides for the blocks' ties."""
    width = RING_WIDTH
    sides = [db.DBox(left, bottom, right, bottom + width), db.DBox(left, top - width, right, top),
             db.DBox(left, bottom + width, left + width, top - width), db.DBox(right - width, bottom + width, right, top - width)]
    for side in sides:
        macro.box("met4", net, side.left, side.bottom, side.right, side.top)

    # stitch the met3 sides to the met4 above them
    shapes = macro.cell.shapes(macro.layout.layer(*LAYERS["via3"]))
    for x in (left, right - width):
        macro.box("met3", net, x, bottom, x + width, top)
        fill_vias(shapes, db.DBox(x, bottom, x + width, top), 0.2, RING_VIA_SPACE, 0.2)

    # label every side as a pin
    # The four pin shapes must not overlap: Magic's lef write drops a pin shape that overlaps one
    # already written for the same port.
    for side in sides:
        macro.pin("met4", net, side)


def tie_supply(macro, leaf, net, x_ring):
    """Via from a block's met1 supply ring at its label, met2 across to the macro's ring."""
    _, point = leaf.port(net, "met1")
    macro.join(net, (leaf.name, point))
    macro.via(net, point.x, point.y, "met1", "met2")
    macro.wire("met2", net, point.x, point.y, x_ring, point.y)
    macro.via(net, x_ring, point.y, "met2", "met3")


def to_met2(macro, net, leaf, port):
    """A block port brought to met2 at its label: (x, y)."""
    layer, point = leaf.port(port)
    macro.join(net, (leaf.name, point))
    if layer == "met1":
        macro.via(net, point.x, point.y, "met1", "met2")
    elif layer == "met3":
        macro.via(net, point.x, point.y, "met2", "met3")
    elif layer != "met2":
        fail(f"{leaf.name} {port} is labelled on {layer}")
    return point.x, point.y


def check_clearances(macro):
    """Fail on a strap that comes near foreign metal of a block or of another net."""
    dbu = macro.layout.dbu
    problems = []
    for layer in METALS:
        straps = [(net, box) for strap_layer, net, box in macro.straps if strap_layer == layer]
        for index, (net, box) in enumerate(straps):
            for other_net, other in straps[index + 1:]:
                if other_net != net and box.enlarged(SPACING[layer], SPACING[layer]).overlaps(other):
                    problems.append(f"{layer} of {net} at {box} meets {other_net} at {other}")
        for leaf in macro.leaves.values():
            region = db.Region(leaf.cell.begin_shapes_rec(macro.layout.layer(*LAYERS[layer]))).merged()
            region.transform(leaf.trans.to_itype(dbu))
            for net, box in straps:
                near = db.Region(box.enlarged(SPACING[layer], SPACING[layer]).to_itype(dbu))
                allowed = [point.to_itype(dbu) for name, point in macro.ports.get(net, []) if name == leaf.name]
                for polygon in region.interacting(near).each():
                    if not any(polygon.inside(point) for point in allowed):
                        problems.append(f"{layer} of {net} at {box} meets {leaf.name} at {polygon.bbox().to_dtype(dbu)}")
    for problem in problems:
        print(f"prism_biquad: error: {problem}", file=sys.stderr)
    if problems:
        fail(f"{len(problems)} straps too close to foreign metal")
    print(f"prism_biquad: {len(macro.straps)} straps clear of foreign metal")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = read_leaves(layout)
    macro = Macro(layout, "prism_biquad")
    bias, buffer, core, adder = (leaves[name] for name in LEAVES)

    # stack bias, adder and buffer row, core, right of the channel
    # The bias is mirrored so that its trim pins face the bottom edge and nbias and pbias the blocks
    # above, and the buffer so that its output faces the adder and iin the right edge.
    vdd_ring = RING_WIDTH + RING_GAP
    inside = vdd_ring + RING_WIDTH + RING_CLEARANCE
    x0 = inside + len(CHANNEL) * CHANNEL_PITCH
    columns = {net: x0 - (index + 1) * CHANNEL_PITCH for index, net in enumerate(CHANNEL)}
    bias_box = macro.place(bias, x0, inside, db.DTrans.M0)
    adder_box = macro.place(adder, x0, bias_box.top + BIAS_GAP)
    buffer_box = macro.place(buffer, adder_box.right + ROW_GAP, adder_box.bottom, db.DTrans.M90)
    row_top = max(adder_box.top, buffer_box.top)
    core_box = macro.place(core, x0, row_top + CORE_GAP)
    right = max(box.right for box in (bias_box, adder_box, buffer_box, core_box)) + inside
    top = core_box.top + inside

    # draw vss and vdd rings
    macro.outline = db.DBox(0.0, 0.0, right, top)
    ring(macro, "vss", 0.0, 0.0, right, top)
    ring(macro, "vdd", vdd_ring, vdd_ring, right - vdd_ring, top - vdd_ring)
    left_rings = {"vss": RING_WIDTH / 2, "vdd": vdd_ring + RING_WIDTH / 2}
    right_rings = {"vss": right - RING_WIDTH / 2, "vdd": right - vdd_ring - RING_WIDTH / 2}

    # tie the blocks' supply rings to the macro's rings
    for leaf in (core, adder):
        for net in ("vss", "vdd"):
            tie_supply(macro, leaf, net, left_rings[net])
    tie_supply(macro, buffer, "vss", right_rings["vss"])

    # take the bias columns down onto the bottom of the rings
    for net, level in (("vss", 0.0), ("vdd", vdd_ring)):
        _, point = bias.port(net, "met3")
        macro.join(net, ("bias_cgm", point))
        macro.wire("met3", net, point.x, level, point.x, point.y)
        fill_vias(macro.cell.shapes(layout.layer(*LAYERS["via3"])),
                  db.DBox(point.x - 0.25, level, point.x + 0.25, level + RING_WIDTH), 0.2, 0.2, 0.1)

    # run the trim pins down to the bottom edge
    for bit in range(4):
        net = f"trim{bit}"
        _, point = bias.port(net, "met3")
        if point.y > bias_box.bottom + EDGE_REACH:
            fail(f"bias_cgm {net} is not on its bottom edge as placed")
        macro.join(net, ("bias_cgm", point))
        macro.wire("met3", net, point.x, 0.0, point.x, point.y)
        macro.label("met3", net, point.x, 0.5)

    # lift nbias and pbias from the bias into the channel, and the reference pins out to the left edge
    for net, offset in BIAS_TRACKS.items():
        _, point = bias.port(net, "met3")
        if point.y < bias_box.top - EDGE_REACH:
            fail(f"bias_cgm {net} is not on its top edge as placed")
        macro.join(net, ("bias_cgm", point))
        level = bias_box.top + offset
        macro.wire("met3", net, point.x, point.y, point.x, level)
        macro.via(net, point.x, level, "met2", "met3")
        if net in columns:
            macro.wire("met2", net, columns[net], level, point.x, level)
            macro.via(net, columns[net], level, "met2", "met3")
        else:
            macro.wire("met2", net, 0.0, level, point.x, level)
            macro.label("met2", net, 0.5, level)

    # bring the ports on the blocks' left edges out to their channel columns
    a_level = row_top + A_TRACK
    ends = {net: [] for net in CHANNEL}
    ends["a"].append(a_level)
    for net in ("nbias", "pbias"):
        ends[net].append(bias_box.top + BIAS_TRACKS[net])
    for leaf, port, net in ((adder, "pbias", "pbias"), (adder, "in", "c"), (adder, "fb", "a"),
                            (core, "nbias", "nbias"), (core, "pbias", "pbias"), (core, "out", "c")):
        x, y = to_met2(macro, net, leaf, port)
        macro.wire("met2", net, columns[net], y, x, y)
        macro.via(net, columns[net], y, "met2", "met3")
        ends[net].append(y)
    for net, levels in ends.items():
        macro.wire("met3", net, columns[net], min(levels), columns[net], max(levels))

    # join a above the row: the buffer's output, the core's input column and the channel
    gap_x = (adder_box.right + buffer_box.left) / 2
    x, y = to_met2(macro, "a", buffer, "out")
    macro.wire("met2", "a", gap_x, y, x, y)
    macro.via("a", gap_x, y, "met2", "met3")
    macro.wire("met3", "a", gap_x, y, gap_x, a_level)
    macro.via("a", gap_x, a_level, "met2", "met3")
    macro.wire("met2", "a", columns["a"], a_level, gap_x, a_level)
    macro.via("a", columns["a"], a_level, "met2", "met3")
    layer, point = core.port("in")
    if layer != "met3":
        fail(f"biquad in is labelled on {layer}, its met3 column is expected")
    macro.join("a", ("biquad", point))
    macro.wire("met3", "a", point.x, a_level, point.x, point.y)
    macro.via("a", point.x, a_level, "met2", "met3")

    # run iin out through the right edge
    x, y = to_met2(macro, "iin", buffer, "iin")
    macro.wire("met2", "iin", x, y, right, y)
    macro.label("met2", "iin", right - 0.5, y)

    # run iout over the buffer on met3, back on met2 through the rings
    # The buffer holds no met3, so iout crosses it there. The rings' sides are met3 and met4, so
    # iout drops to met2 in the clearance between the buffer and the vdd ring.
    x, y = to_met2(macro, "iout", adder, "out")
    up, down = buffer_box.left - CROSSING_VIA, buffer_box.right + CROSSING_VIA
    macro.wire("met2", "iout", x, y, up, y)
    macro.via("iout", up, y, "met2", "met3")
    macro.wire("met3", "iout", up, y, down, y)
    macro.via("iout", down, y, "met2", "met3")
    macro.wire("met2", "iout", down, y, right, y)
    macro.label("met2", "iout", right - 0.5, y)

    # check and write
    check_clearances(macro)
    path = GDS / "prism_biquad.gds"
    layout.write(str(path))
    box = macro.cell.dbbox()
    print(f"prism_biquad: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {box.area() * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()
