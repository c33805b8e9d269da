# Layout picture
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers kept in the picture: wells, diffusion, poly, metals and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
PINS = {(68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}
SCALE_BARS = [10, 20, 50, 100, 200, 500, 1000]

# text and margins, in pixels of the picture
# KLayout draws annotation text in a bitmap font, which it doubles at a resolution of 0.5 or less.
RESOLUTION = 0.5
CHARACTER = 14.7
LINE = 24.0
REACH = 36.0


def annotation(view, p1, p2, text, style, align):
    note = lay.Annotation()
    note.p1, note.p2 = p1, p2
    note.fmt = text
    note.style = style
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign, note.main_yalign = align
    view.insert_annotation(note)


def spread(places, gap):
    """Move sorted places apart to at least gap, keeping their mean."""
    moved = sorted(places)
    for index in range(1, len(moved)):
        moved[index] = max(moved[index], moved[index - 1] + gap)
    shift = (sum(places) - sum(moved)) / len(moved) if moved else 0.0
    return [place + shift for place in moved]


def pins_by_side(cell):
    """The top cell's pins, each named once at its label nearest the cell's edge, on that side."""
    box = cell.dbbox()
    nearest = {}
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                distance = {"left": point.x - box.left, "right": box.right - point.x,
                            "bottom": point.y - box.bottom, "top": box.top - point.y}
                side = min(distance, key=distance.get)
                # Ties go to the side listed first, so that a ring's pin is named on the left.
                rank = (distance[side], list(distance).index(side))
                name = shape.text_string
                if name not in nearest or rank < nearest[name][0]:
                    nearest[name] = (rank, side, point)
    sides = {"left": [], "right": [], "bottom": [], "top": []}
    for name, (_, side, point) in nearest.items():
        sides[side].append((name, point))
    return sides


def name_pins(view, box, sides, pixel):
    """Name every pin outside its side, joined to it by a leader."""
    middle = lay.Annotation.AlignCenter
    reach = REACH * pixel
    for side, pins in sides.items():
        across = side in ("left", "right")
        pins.sort(key=lambda pin: pin[1].y if across else pin[1].x)
        longest = max((len(name) for name, _ in pins), default=0)
        gap = (1.4 * LINE if across else (longest + 1.5) * CHARACTER) * pixel
        places = spread([point.y if across else point.x for _, point in pins], gap)
        for (name, point), place in zip(pins, places):
            start, align = {
                "left": (db.DPoint(box.left - reach, place), (lay.Annotation.AlignRight, middle)),
                "right": (db.DPoint(box.right + reach, place), (lay.Annotation.AlignLeft, middle)),
                "bottom": (db.DPoint(place, box.bottom - reach), (middle, lay.Annotation.AlignTop)),
                "top": (db.DPoint(place, box.top + reach), (middle, lay.Annotation.AlignBottom)),
            }[side]
            annotation(view, start, point, name, lay.Annotation.StyleLine, align)


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the PDK's layer colours, block and pin names and a scale bar.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"plot_layout: error: {args.gds} is missing, run make layout first", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print("plot_layout: error: PDK_ROOT is not set, so the PDK's layer properties cannot be found", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: error: layer properties {properties} are missing", file=sys.stderr)
        return 1

    # load the layout with the drawn layers only
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    # fill the pin shapes solid, so that the supply rings stand out as the pins they are
    node = view.begin_layers()
    while not node.at_end():
        if not node.current().has_children():
            source = (node.current().source_layer, node.current().source_datatype)
            node.current().visible = source in SHOWN or source in PINS
            if source in PINS:
                node.current().dither_pattern = 0
        node.next()

    # size the picture to the cell, with room for the pin names and the scale bar
    cell = view.cellview(0).cell
    box = cell.dbbox()
    sides = pins_by_side(cell)
    margin = {side: REACH + 8 + (max((len(name) for name, _ in pins), default=0) * CHARACTER if side in ("left", "right") else LINE)
              for side, pins in sides.items()}
    margin["top"] = (margin["top"] if sides["top"] else 0.0) + 3.0 * LINE
    pixel = box.width() / (args.width - margin["left"] - margin["right"])
    frame = db.DBox(box.left - margin["left"] * pixel, box.bottom - margin["bottom"] * pixel,
                    box.right + margin["right"] * pixel, box.top + margin["top"] * pixel)
    height = round(frame.height() / pixel)

    # name the blocks at their centres, kept inside the cell, and the pins beside the edges
    for instance in cell.each_inst():
        centre = instance.dbbox().center()
        half = len(instance.cell.name) * CHARACTER * pixel / 2
        centre.x = min(max(centre.x, box.left + half), box.right - half)
        # A line of no length ignores its alignment, so this one is a hundredth of a pixel long.
        annotation(view, centre, centre + db.DVector(pixel / 100, 0), instance.cell.name, lay.Annotation.StyleLine,
                   (lay.Annotation.AlignCenter, lay.Annotation.AlignCenter))
    name_pins(view, box, sides, pixel)
    pins = sum(len(pins) for pins in sides.values())

    # draw a scale bar above the top left corner
    length = max([bar for bar in SCALE_BARS if bar <= box.width() / 3] or SCALE_BARS[:1])
    level = frame.top - 2.0 * LINE * pixel
    annotation(view, db.DPoint(box.left, level), db.DPoint(box.left + length, level), f"{length} um", lay.Annotation.StyleRuler,
               (lay.Annotation.AlignCenter, lay.Annotation.AlignBottom))

    view.zoom_box(frame)
    view.save_image_with_options(args.png, args.width, height, 1, 1, RESOLUTION)
    print(f"plot_layout: wrote {args.png}, {args.width} x {height} px, {cell.name} {box.width():.1f} x {box.height():.1f} um, "
          f"{len(list(cell.each_inst()))} blocks and {pins} pins named", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
