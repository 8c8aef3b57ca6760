"""Draws a routed GDS as a PNG: cells by kind, each metal in its colour, the die and core outlines and a scale."""

import math
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BACKGROUND = 0x0b0e14
LABEL = 0xd8dde6
DIE = 0xf2f2f2
CORE = 0xff9f1c
POWER = 0x5a6170

# kit layer name and colour, lowest first
METALS = [
    ("M1", 0x6f7f96),
    ("M2", 0x2f7fe0),
    ("M3", 0xe5484d),
    ("M4", 0x30c060),
    ("M5", 0xf0c419),
    ("M6", 0xc061e8),
    ("M7", 0x2ad4d4),
]
CELLS = [
    ("fill, tap", 0x1c222d),
    ("logic", 0x34507f),
    ("buffer", 0x2e9c84),
    ("flip-flop", 0x9a6431),
]
VIA = re.compile(r"^VIA", re.IGNORECASE)
PHYSICAL = re.compile(r"^(TAPCELL|FILLER|DECAP)")
BUFFER = re.compile(r"^(BUF|CKINV)")
REGISTER = re.compile(r"DFF|DHL|DLL")
LAYER_NAME = re.compile(r"(\d+)\s*/\s*(\d+)\s+(M\d+)\s+drawing", re.IGNORECASE)

TEXT_PIXELS = 14
LEGEND_TEXT_PIXELS = 90
SCRATCH = 1000      # first layer number of the picture's own layers


def kit_layers(properties_file):
    """{metal: (layer, datatype)} from the kit's KLayout layer properties."""
    found = {}
    text = Path(properties_file).read_text()
    for layer, datatype, name in LAYER_NAME.findall(text):
        found.setdefault(name.upper(), (int(layer), int(datatype)))
    missing = [name for name, _ in METALS if name not in found]
    if missing:
        sys.exit(f"layout image: {properties_file} does not name {', '.join(missing)}")
    return found


def outline(text):
    x0, y0, x1, y1 = (float(value) for value in text.split(","))
    return db.DBox(x0, y0, x1, y1)


def scale_length(width):
    """The longest 1, 2 or 5 times a power of ten up to a quarter of the width."""
    decade = 10 ** math.floor(math.log10(width / 4))
    return max(step * decade for step in (1, 2, 5) if step * decade <= width / 4)


def frame(box, width):
    """Four boxes along the edges of box, each width wide, inside it."""
    return [db.DBox(box.left, box.bottom, box.right, box.bottom + width),
            db.DBox(box.left, box.top - width, box.right, box.top),
            db.DBox(box.left, box.bottom, box.left + width, box.top),
            db.DBox(box.right - width, box.bottom, box.right, box.top)]


def build(gds, metal_layers, die, core):
    """The picture as a layout of its own, placement on the left and routing on the right, and its layers as
    [(name, layer number, colour)] from the bottom up."""
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    picture = db.Layout()
    picture.dbu = source.dbu
    canvas = picture.create_cell("IMAGE")
    layers = []
    routing = db.DTrans(db.DVector(1.1 * die.width(), 0))
    text_height = die.height() / 20

    def new_layer(name, colour):
        index = picture.layer(SCRATCH + len(layers), 0)
        layers.append((name, SCRATCH + len(layers), colour))
        return index

    # CELLS
    kinds = {name: new_layer(name, colour) for name, colour in CELLS}
    for instance in top.each_inst():
        name = instance.cell.name
        if VIA.match(name):
            continue
        kind = ("fill, tap" if PHYSICAL.match(name) else "flip-flop" if REGISTER.search(name)
                else "buffer" if BUFFER.match(name) else "logic")
        canvas.shapes(kinds[kind]).insert(instance.dbbox())

    # METALS
    # Only the top cell's shapes, that is the routes and the power grid; the cells' own M1 would hide the rows.
    # Rails and stripes are told from routes by their length, which spans most of the core.
    power = new_layer("power grid", POWER)
    span = 0.9 * min(core.width(), core.height()) / picture.dbu
    shift = routing.to_itype(picture.dbu)
    used = set()
    for name, colour in METALS:
        index = new_layer(name, colour)
        shapes = source.find_layer(*metal_layers[name])
        if shapes is None:
            continue
        routes = db.Region(top.shapes(shapes))
        routes.merged_semantics = False
        grid = routes.with_bbox_max(span, None, False)
        canvas.shapes(power).insert(grid.transformed(shift))
        canvas.shapes(index).insert((routes - grid).transformed(shift))
        if not (routes - grid).is_empty():
            used.add(name)
    if not used:
        sys.exit(f"layout image: {gds} has no routes in its top cell")

    # OUTLINES AND TITLES
    # The view marks each text's origin in its layer's colour; the text itself takes the view's text colour.
    labels = new_layer("labels", BACKGROUND)
    line = die.width() / 250
    for name, box, colour in (("die", die, DIE), ("core", core, CORE)):
        index = new_layer(name, colour)
        for edge in frame(box, line):
            canvas.shapes(index).insert(edge)
            canvas.shapes(index).insert(edge.transformed(routing))
    for title, place in (("placement", db.DTrans()), ("routing", routing)):
        corner = place * db.DPoint(die.left, die.top + 0.6 * text_height)
        canvas.shapes(labels).insert(db.DText(title, corner.x, corner.y))

    # SCALE BAR
    bar = scale_length(die.width())
    scale = new_layer("scale", LABEL)
    canvas.shapes(scale).insert(db.DBox(die.left, die.bottom - 0.9 * text_height, die.left + bar,
                                        die.bottom - 0.6 * text_height))
    canvas.shapes(labels).insert(db.DText(f"{bar:g} um", die.left + bar + 0.4 * text_height,
                                          die.bottom - 0.75 * text_height))

    # LEGEND
    metals = [(name, colour) for name, colour in reversed(METALS) if name in used]
    entries = [*reversed(CELLS), ("power grid", POWER), *metals, ("die", DIE), ("core", CORE)]
    step = die.height() / len(entries)
    left = routing * db.DPoint(die.right + die.width() / 15, 0)
    swatch = 0.5 * step
    legend = {}
    for row, (name, colour) in enumerate(entries):
        if colour not in legend:
            legend[colour] = new_layer(f"legend {name}", colour)
        bottom = die.top - (row + 0.75) * step
        canvas.shapes(legend[colour]).insert(db.DBox(left.x, bottom, left.x + 1.6 * swatch, bottom + swatch))
        canvas.shapes(labels).insert(db.DText(name, left.x + 2.2 * swatch, bottom + 0.5 * swatch))
    return picture, layers


def main():
    gds, properties_file, image, pixels = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
    die, core = outline(sys.argv[5]), outline(sys.argv[6])
    picture, layers = build(gds, kit_layers(properties_file), die, core)

    view = lay.LayoutView()
    for name, value in (("background-color", f"#{BACKGROUND:06x}"), ("grid-visible", "false"),
                        ("text-visible", "true"), ("text-color", f"#{LABEL:06x}"), ("bitmap-oversampling", "2")):
        view.set_config(name, value)
    view.show_layout(picture, False)
    view.clear_layers()
    for name, number, colour in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # The labels' bitmap font keeps its size in pixels, so the titles and the legend get their room in pixels.
    bounds = picture.top_cell().dbbox().enlarged(die.width() / 40, die.height() / 40)
    bounds.top += TEXT_PIXELS * bounds.height() / (pixels - TEXT_PIXELS)
    bounds.right += LEGEND_TEXT_PIXELS * bounds.height() / pixels
    view.zoom_box(bounds)
    view.save_image(image, round(pixels * bounds.width() / bounds.height()), pixels)


if __name__ == "__main__":
    main()
