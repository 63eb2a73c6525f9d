"""Draw doc/layout.png from a GDS: the whole cell (the macro, or the core alone) above a close view of the
input pair, with the dummy on INP and its drivers. The core's instance boxes come from the places file
that layout/sardrv_core.tcl writes, moved to where the core sits in the GDS's top cell; the top cell's
own labels (the macro's pins) are named too."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1100
WHOLE_HEIGHT = 640
CLOSE_HEIGHT = 280
NOTE_LAYER = (250, 0)
HIDDEN = {(117, 4)}  # the macro's metal5 fill drop, which covers the whole cell


def read_places(path):
    """Instance name and box (um) for each line that layout/sardrv_core.tcl wrote."""
    places = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 5:
                sys.exit("png: bad line in %s: %r" % (path, line))
            places[fields[0]] = db.DBox(*(float(v) for v in fields[1:]))
    if not places:
        sys.exit("png: no instances in " + path)
    return places


def core_places(gds, places_path, core):
    """The core's instance boxes in the top cell's coordinates, and the top cell's labels (name, point)."""
    places = read_places(places_path)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top.name != core:
        uses = [inst for inst in top.each_inst() if inst.cell.name == core]
        if len(uses) != 1:
            sys.exit("png: %d instances of %s in %s" % (len(uses), core, top.name))
        move = uses[0].dcplx_trans
        places = {name: box.transformed(move) for name, box in places.items()}
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.append((text.string, db.DPoint(text.x, text.y)))
    return places, labels


def render(gds, layers, places, names, text_size, height, box=None, labels=()):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    notes = layout.layer(*NOTE_LAYER)
    for name in names:
        centre = places[name].center()
        top.shapes(notes).insert(db.DText(name, db.DTrans(centre.x, centre.y)))
    for name, point in labels:
        top.shapes(notes).insert(db.DText(name, db.DTrans(point.x, point.y)))
    view.load_layer_props(layers)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            hidden = props.dup()
            hidden.visible = False
            view.set_layer_properties(node, hidden)
        node.next()
    note = lay.LayerPropertiesNode()
    note.source = "%d/%d@%d" % (NOTE_LAYER[0], NOTE_LAYER[1], index + 1)
    note.frame_color = 0x000000
    note.fill_color = 0x000000
    view.insert_layer(view.end_layers(), note)
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    return view.get_pixels(WIDTH, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--core", default="sardrv_core", help="the core's cell name")
    parser.add_argument("--places", help="the core's instance boxes (default: CORE.places beside the GDS)")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
        "libs.tech", "klayout", "tech", "sky130A.lyp"))
    parser.add_argument("--pair", default="DUML,M1A,M2A,M2B,M1B,DUMR,MDM,MSD1,MSD2",
                        help="instances that the close view spans")
    args = parser.parse_args()

    places, labels = core_places(
        args.gds, args.places or os.path.join(os.path.dirname(args.gds), args.core + ".places"), args.core)
    pair = args.pair.split(",")
    missing = [name for name in pair if name not in places]
    if missing:
        sys.exit("png: no instance %s in the places file" % ", ".join(missing))
    span = db.DBox()
    for name in pair:
        span += places[name]

    # the whole cell names its larger devices; the close view names every piece of the pair
    large = [name for name, box in places.items() if box.width() > 8.0 and box.height() > 6.0]
    whole = render(args.gds, args.layers, places, large, 2.0, WHOLE_HEIGHT, labels=labels)
    close = render(args.gds, args.layers, places, pair, 1.2, CLOSE_HEIGHT, span.enlarged(1.0, 1.0))

    image = lay.PixelBuffer(WIDTH, WHOLE_HEIGHT + CLOSE_HEIGHT + 10)
    image.fill(0xffffffff)
    for y in range(WHOLE_HEIGHT):
        for x in range(WIDTH):
            image.set_pixel(x, y, whole.pixel(x, y))
    for y in range(CLOSE_HEIGHT):
        for x in range(WIDTH):
            image.set_pixel(x, WHOLE_HEIGHT + 10 + y, close.pixel(x, y))
    image.write_png(args.png)


if __name__ == "__main__":
    main()
