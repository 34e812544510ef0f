# Pictures of the routed block
#
# Usage: python doc/block_pictures.py BLOCK_GDS TEMPLATE_BOXES LAYER_PROPERTIES OUT_FOLDER
#
# Draws the datasheet's pictures of puf_tracker from the routed GDS in the
# platform's layer colours on black: the whole block with each ring template's box
# and halo outlined and named, routed_block.png, and a close-up of ring A's
# template with its entry buffer and first prescaler stage, on Metal1 to
# Metal4 and their vias, ring_a_template.png. The boxes come from
# doc/template_boxes.tcl. Exits 1 on any doubt.

import os
import sys

import klayout.db as db
import klayout.lay as lay

RINGS = {"ring_a": "ring A", "ring_b": "ring B"}
PARTS = ("template", "halo", "buffer", "prescaler")
RING_STAGE = "sr_ring_stage_1"

# Picture widths, in px
BLOCK_WIDTH = 1200
CLOSE_UP_WIDTH = 2400

# Margins and label heights, in um
BLOCK_MARGIN = 2.0
BLOCK_LABEL = 3.0
CLOSE_UP_MARGIN = 1.0
CLOSE_UP_LABEL = 0.8
PADDING = 0.3

# Clearance of a close-up's label from the lines and supply rails about it, in um
CLEARANCE = 0.4

# Layers of the close-up, by their names in the layer properties
# The legend names all but the cell outlines.
CLOSE_UP_LAYERS = ("Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing",
                   "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "prBoundary.boundary")
LEGEND_LAYERS = CLOSE_UP_LAYERS[:-1]

# Black background, as the platform's light Metal2 fades on white
BACKGROUND = "#000000"
INK = "#ffffff"

# Overlay layers, numbered clear of the kit's, drawn in this order
# KLayout draws the layer list from its first entry to its last, so that
# the overlay goes last, on top of the layout. Each is a name, a GDS layer,
# a colour, a dither pattern (1 hollow), a line style (2 dashed) and a line
# width in px.
OVERLAY = (("halo", 1000, INK, 1, 2, 2),
           ("outline", 1001, INK, 1, 0, 3),
           ("backing", 1002, BACKGROUND, 0, 0, 1),
           ("label", 1003, INK, 0, 0, 1))
LEGEND_NUMBER = 1010


class Doubt(Exception):
    pass


def say(text):
    print(f"block pictures: {text}", flush=True)


# Template boxes
def read_boxes(path):
    if not os.path.isfile(path):
        raise Doubt(f"no template boxes file {path}")
    boxes = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words:
                continue
            where = f"{path} line {number}"
            if len(words) != 6 or words[0] not in RINGS or words[1] not in PARTS:
                raise Doubt(f"{where} is not 'RING PART X1 Y1 X2 Y2': {line.strip()}")
            try:
                x1, y1, x2, y2 = (float(word) for word in words[2:])
            except ValueError:
                raise Doubt(f"{where} has a coordinate that is no number: {line.strip()}")
            if x2 <= x1 or y2 <= y1:
                raise Doubt(f"{where} is an empty box: {line.strip()}")
            if (words[0], words[1]) in boxes:
                raise Doubt(f"{where} repeats {words[0]} {words[1]}")
            boxes[words[0], words[1]] = db.DBox(x1, y1, x2, y2)
    for ring in RINGS:
        for part in PARTS:
            if (ring, part) not in boxes:
                raise Doubt(f"{path} has no {ring} {part} box")
    return boxes


# Routed layout in a view
def open_view(gds, layer_properties):
    if not os.path.isfile(gds):
        raise Doubt(f"no routed GDS {gds}")
    if not os.path.isfile(layer_properties):
        raise Doubt(f"no layer properties {layer_properties}")
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(layer_properties)
    view.max_hier()
    return view


# Ring stages of the GDS inside each template box
# Fail on none, as then the boxes and the GDS are of different blocks.
def check_stages(view, boxes):
    top = view.cellview(0).cell
    for ring, name in RINGS.items():
        template = boxes[ring, "template"]
        inside = sum(1 for instance in top.each_inst()
                     if instance.cell.name == RING_STAGE and template.contains(instance.dbbox().center()))
        if inside == 0:
            raise Doubt(f"the GDS has no {RING_STAGE} in the {name} template box {template}")
        say(f"{name}: {inside} {RING_STAGE} in the template box")


# Layer properties by name, or fail
def layer_node(view, name):
    for node in view.each_layer():
        if node.name == name:
            return node
    raise Doubt(f"the layer properties have no layer {name}")


# Overlay layers after the layout's
def add_overlay(view):
    layout = view.cellview(0).layout()
    layers = {}
    for name, number, colour, dither, line, width in OVERLAY:
        layers[name] = layout.layer(number, 0)
        node = lay.LayerProperties()
        node.source = f"{number}/0"
        node.name = f"overlay {name}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.line_style = line
        node.width = width
        view.insert_layer(view.end_layers(), node)
    return layers


# Box on a hollow overlay layer, which draws its outline
def outline(view, layer, box):
    view.cellview(0).cell.shapes(layer).insert(box)


# Text as polygons on a backing of the background's colour
# Put the backing's lower left corner at x y, or with below or right set
# its upper or right edge there. Return the backing's box.
def label(view, layers, text, x, y, height, below=False, right=False):
    layout = view.cellview(0).layout()
    generator = db.TextGenerator.default_generator()
    glyphs = generator.text(text, layout.dbu, height / generator.dheight())
    size = glyphs.bbox().to_dtype(layout.dbu)
    shift_x = x - size.width() - PADDING if right else x + PADDING
    shift_y = y - size.height() - PADDING if below else y + PADDING
    glyphs.move(db.DVector(shift_x - size.left, shift_y - size.bottom).to_itype(layout.dbu))
    backing = glyphs.bbox().to_dtype(layout.dbu).enlarged(PADDING, PADDING)
    top = view.cellview(0).cell
    top.shapes(layers["label"]).insert(glyphs)
    top.shapes(layers["backing"]).insert(backing)
    return backing


# Picture of one box, its height by the box's shape
def save(view, path, box, width):
    height = round(width * box.height() / box.width())
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Doubt(f"KLayout wrote no picture {path}")
    say(f"wrote {path}, {width} x {height} px")


# Whole block, each template's box and halo outlined and named
def draw_block(view, layers, boxes, out):
    for ring, name in RINGS.items():
        halo = boxes[ring, "halo"]
        outline(view, layers["outline"], boxes[ring, "template"])
        outline(view, layers["halo"], halo)
        label(view, layers, name, halo.left, halo.top, BLOCK_LABEL)
    die = view.cellview(0).cell.dbbox()
    save(view, out, die.enlarged(BLOCK_MARGIN, BLOCK_MARGIN), BLOCK_WIDTH)


# Close-up of ring A's template on the metals and vias
def draw_close_up(view, layers, boxes, out):
    # Clear the block picture's outlines and names
    for layer in layers.values():
        view.cellview(0).cell.shapes(layer).clear()

    # Metals, vias and cell outlines only
    for name in CLOSE_UP_LAYERS:
        layer_node(view, name)
    for node in view.each_layer():
        if not node.name.startswith("overlay "):
            node.visible = node.name in CLOSE_UP_LAYERS

    # Template, halo, buffer and prescaler
    template = boxes["ring_a", "template"]
    halo = boxes["ring_a", "halo"]
    buffer = boxes["ring_a", "buffer"]
    prescaler = boxes["ring_a", "prescaler"]
    outline(view, layers["outline"], template)
    outline(view, layers["halo"], halo)
    label(view, layers, "ring A template", template.left, halo.top - CLEARANCE, CLOSE_UP_LABEL, below=True)
    label(view, layers, "halo", halo.right - CLEARANCE, halo.top - CLEARANCE, CLOSE_UP_LABEL,
          below=True, right=True)
    label(view, layers, "entry buffer", buffer.left, buffer.bottom - CLEARANCE, CLOSE_UP_LABEL, below=True)
    label(view, layers, "first prescaler stage", prescaler.left, prescaler.bottom - CLEARANCE, CLOSE_UP_LABEL,
          below=True)
    region = (halo + buffer + prescaler).enlarged(CLOSE_UP_MARGIN, CLOSE_UP_MARGIN)

    # Legend strip below, a swatch of each layer in its own colours
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    strip_height = CLOSE_UP_LABEL + 3 * PADDING
    strip = db.DBox(region.left, region.bottom - strip_height, region.right, region.bottom)
    top.shapes(layers["backing"]).insert(strip)
    x = strip.left + PADDING
    for index, name in enumerate(LEGEND_LAYERS):
        swatch_layer = layout.layer(LEGEND_NUMBER + index, 0)
        style = layer_node(view, name).dup()
        style.source = f"{LEGEND_NUMBER + index}/0"
        style.name = f"overlay legend {name}"
        style.visible = True
        view.insert_layer(view.end_layers(), style)
        swatch = db.DBox(x, strip.bottom + PADDING, x + 2 * CLOSE_UP_LABEL, strip.bottom + PADDING + CLOSE_UP_LABEL)
        top.shapes(swatch_layer).insert(swatch)
        backing = label(view, layers, name.split(".")[0], swatch.right, swatch.bottom - PADDING, CLOSE_UP_LABEL)
        x = backing.right + 3 * PADDING
    save(view, out, region + strip, CLOSE_UP_WIDTH)


def main(arguments):
    if len(arguments) != 4:
        print("usage: python doc/block_pictures.py BLOCK_GDS TEMPLATE_BOXES LAYER_PROPERTIES OUT_FOLDER",
              file=sys.stderr)
        return 2
    gds, boxes_path, layer_properties, folder = arguments
    try:
        # Boxes and layout
        boxes = read_boxes(boxes_path)
        say(f"read {boxes_path}")
        view = open_view(gds, layer_properties)
        say(f"read {gds}")
        check_stages(view, boxes)

        # Pictures
        os.makedirs(folder, exist_ok=True)
        layers = add_overlay(view)
        draw_block(view, layers, boxes, os.path.join(folder, "routed_block.png"))
        draw_close_up(view, layers, boxes, os.path.join(folder, "ring_a_template.png"))
    except Doubt as doubt:
        print(f"block pictures: FAIL {doubt}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
