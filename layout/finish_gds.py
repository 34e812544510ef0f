# GDS finish: kit-style pSD bands
#
# Usage: python finish_gds.py RAW.gds FINISHED.gds
#
# Magic writes pSD grown 0.18 um around p-diffusion, which leaves a gap
# under pSD.b at every cell junction. Replace it by the two bands that
# the kit's cells draw, each 0.07 um past both sides of the cell.

import sys

import klayout.db as db

PSD = (14, 0)
BOUNDARY = (189, 4)
ROW_HEIGHT = 3.78
BANDS = ((-0.18, 0.18), (1.76, 3.60))
OVERHANG = 0.07


def finish(raw_path, finished_path):
    layout = db.Layout()
    layout.read(raw_path)
    top = layout.top_cell()

    # Cell width from the abutment box
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None:
        raise SystemExit(f"finish_gds: {raw_path} has no abutment box")
    box = db.Region(top.begin_shapes_rec(boundary)).bbox()
    width = box.width() * layout.dbu
    if box.left != 0 or box.bottom != 0 or abs(box.height() * layout.dbu - ROW_HEIGHT) > 1e-6:
        raise SystemExit(f"finish_gds: {raw_path} abutment box {box} is not one row")

    # Clear Magic's pSD in every cell of the hierarchy
    psd = layout.layer(*PSD)
    for cell in layout.each_cell():
        cell.shapes(psd).clear()

    # Draw the bands
    for bottom, top_edge in BANDS:
        band = db.DBox(-OVERHANG, bottom, width + OVERHANG, top_edge)
        top.shapes(psd).insert(band)

    layout.write(finished_path)
    print(f"finish_gds: {finished_path}, {width:.2f} um wide, pSD bands drawn")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: finish_gds.py RAW.gds FINISHED.gds")
    finish(sys.argv[1], sys.argv[2])
