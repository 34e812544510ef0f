# Image check
#
# Usage: python check_image.py GDS_DIR CELL [CELL ...]
#
# Each finished cell must equal the bare image of the same width on
# every layer that the personalisation may not touch. The image of N
# tiles is GDS_DIR/sr_image_N.gds.

import os
import sys

import klayout.db as db

TILE_WIDTH = 1.92
ROW_HEIGHT = 3.78
BOUNDARY = (189, 4)

# Personalisation layers: Cont, Metal1, Via1, Metal2 (drawing, pin, text)
PERSONAL = {(6, 0), (8, 0), (8, 2), (8, 25), (19, 0), (10, 0), (10, 2), (10, 25)}

# Fixed layers that the bare image must hold
REQUIRED = {"NWell": (31, 0), "pSD": (14, 0), "Activ": (1, 0), "GatPoly": (5, 0)}


class ImageError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ImageError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ImageError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImageError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def layer_regions(layout, cell):
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def tile_count(layout, cell, path):
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None:
        raise ImageError(f"{path}: no abutment box on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    width = box.width() * layout.dbu
    height = box.height() * layout.dbu
    tiles = round(width / TILE_WIDTH)
    if tiles < 1 or abs(tiles * TILE_WIDTH - width) > 1e-6 or abs(height - ROW_HEIGHT) > 1e-6:
        raise ImageError(f"{path}: abutment box {width:.3f} x {height:.3f} um is not whole tiles")
    return tiles


def compare(cell_path, image_dir):
    """Return the list of differences between a cell and its bare image."""
    layout, cell = read(cell_path)
    tiles = tile_count(layout, cell, cell_path)
    image_path = os.path.join(image_dir, f"sr_image_{tiles}.gds")
    image_layout, image_cell = read(image_path)

    cell_regions = layer_regions(layout, cell)
    image_regions = layer_regions(image_layout, image_cell)

    # Refuse an image without its fixed layers
    for name, layer in REQUIRED.items():
        if layer not in image_regions:
            raise ImageError(f"{image_path}: no {name} ({layer[0]}/{layer[1]})")

    # XOR every layer that is not personalisation
    differences = []
    scale = image_layout.dbu / layout.dbu
    for layer in sorted(set(cell_regions) | set(image_regions)):
        if layer in PERSONAL:
            continue
        ours = cell_regions.get(layer, db.Region())
        theirs = image_regions.get(layer, db.Region())
        if scale != 1:
            theirs = theirs.transformed(db.ICplxTrans(scale))
        xor = ours ^ theirs
        if not xor.is_empty():
            box = xor.bbox()
            differences.append(
                f"{layer[0]}/{layer[1]}: {xor.count()} shapes differ within "
                f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
                f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")
    return tiles, differences


def main(arguments):
    if len(arguments) < 2:
        print("usage: check_image.py GDS_DIR CELL [CELL ...]")
        return 2
    gds_dir, cells = arguments[0], arguments[1:]
    failed = 0
    for name in cells:
        path = os.path.join(gds_dir, f"{name}.gds")
        try:
            tiles, differences = compare(path, gds_dir)
        except ImageError as error:
            print(f"image: FAIL {name}: {error}")
            failed += 1
            continue
        if differences:
            print(f"image: FAIL {name}: differs from the bare image of {tiles} tiles")
            for line in differences:
                print(f"    {line}")
            failed += 1
        else:
            print(f"image: pass {name}: equal to the bare image of {tiles} tiles on fixed layers")
    print(f"image: {len(cells) - failed} of {len(cells)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
