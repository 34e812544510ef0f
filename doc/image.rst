The fixed image
===============

Every transistor of sown-ring is one drawn device, and every cell is a
slice of one fixed transistor image. You make a new cell by choosing how
many tiles it takes and writing its personalisation: contacts, Metal1,
Via1, Metal2 and labels. You never draw diffusion, poly, wells or
implants in a cell.

Device
------

Magic's generators ``sg13g2::sg13_lv_nmos`` and ``sg13g2::sg13_lv_pmos``
draw every island with the parameters below. ``layout/image.tcl`` holds
them in ``image::device_parameters``.

============  ========  ==================================================
parameter     value     reason
============  ========  ==================================================
W             0.74 um   The kit's own minimum logic width. It keeps the
                        flip-flop's energy per clock near the kit's
                        (design review R5) and gives the largest
                        threshold mismatch, which the PUF needs.
L             0.13 um   Minimum length, for the highest toggle rate and
                        the largest mismatch per device.
fingers       2         Two gates share the middle diffusion, so a series
                        or a parallel pair needs no metal between devices.
gate contacts off       ``topc 0 botc 0``. The image has its own pads.
vias          off       ``viasrc 0 viadrn 0 viagate 0``.
port labels   off       ``doports 0``.
guard ring    off       ``guard 0``. Ties lie under the rails instead.
============  ========  ==================================================

The generator has no parameter that turns its diffusion contacts off
(``diffcov`` is at least 20%). Every diffusion column of the image
therefore carries two contacts and a 0.26 um Metal1 strip, whether or
not the cell uses it. An unused strip is a short island of metal on its
own diffusion and adds a little capacitance to that node.

The row holds at most W = 0.95 um once the NMOS island starts at
y = 0.48 um. The rules that bound the row do not depend on W, so the
width is a choice and not a fit.

Tile
----

The image is a row of identical tiles, each 1.92 um (four 0.48 um
sites of CoreSite) wide and 3.78 um high. A cell of N tiles is
1.92 N um wide. Within a tile, x runs from the tile's left edge.

=====================  =====================  ===========================
feature                x (um)                 y (um)
=====================  =====================  ===========================
NMOS island, Activ     0.30 to 1.62           0.48 to 1.22
NMOS gates, GatPoly    0.64 to 0.77,          0.30 to 1.40
                       1.15 to 1.28
NMOS gate pads         0.555 to 0.855,        1.29 to 1.59
                       1.065 to 1.365
NWell                  -0.24 to W + 0.24      1.75 to 4.17
PMOS gate pads         as the NMOS pads       1.97 to 2.27
PMOS gates, GatPoly    as the NMOS gates      2.16 to 3.26
PMOS island, Activ     0.30 to 1.62           2.34 to 3.08
pSD bands              -0.07 to W + 0.07      -0.18 to 0.18, 1.76 to 3.60
substrate tie, Activ   0 to W                 -0.15 to 0.15
NWell tie, Activ       0 to W                 3.63 to 3.93
VSS rail, Metal1       0 to W                 -0.22 to 0.22
VDD rail, Metal1       0 to W                 3.56 to 4.00
=====================  =====================  ===========================

W in the table is the cell's width. Each gate's end reaches 0.11 um
into its pad, so the pad is also the gate's bone. The island stops
0.30 um inside each tile edge, so tiles abut each other and the kit's
cells with the Activ spacing met.

The personalisation reaches the image at fixed points, which the
procedures of ``layout/image.tcl`` name by tile, column and row.

=====================  =====================  ===========================
point                  x (um)                 y (um)
=====================  =====================  ===========================
gate pad contacts      0.705, 1.215           1.44 (NMOS), 2.12 (PMOS)
diffusion columns      0.45, 0.96, 1.47       0.55 to 1.15 (NMOS),
                                              2.41 to 3.01 (PMOS)
tie contacts           0.24 + 0.48 k          0 and 3.78
free Metal1 track      across the tile        1.70 to 1.86
=====================  =====================  ===========================

A pad contact's Metal1 has its end caps to the left and right
(0.26 um wide, 0.16 um high). With end caps above and below, its corner
comes 0.166 um from the diffusion strips' corners, under the 0.18 um
Metal1 space. With both pads of a column contacted, no Metal1 wire fits
between the two gate columns, so an output that joins an NMOS end
diffusion to the PMOS middle diffusion goes over Metal2.

Wells, ties and implants
------------------------

The image places wells, ties and implants as the kit's cells do. Magic
writes pSD grown 0.18 um around p-diffusion, which stops 0.12 um inside
the cell edge and would leave a gap under pSD.b at every junction
(design review R3). ``layout/finish_gds.py`` therefore replaces Magic's
pSD in each GDS by the two bands of the table, and sign-off reads that
finished GDS.

A spare gate is tied off by personalisation, NMOS gate to VSS and PMOS
gate to VDD, with its source and drain on one net, so LVS drops it as a
shorted dummy and the schematic does not list it.

Building a cell
---------------

``make cells`` runs ``layout/build.tcl`` in Magic for each cell. It
draws the bare image of the cell's width (``image::cell N``, which
places N copies of ``image::tile``), sources the personalisation
``layout/cells/CELL.tcl``, flattens the result, and writes the raw GDS
and the LEF. ``layout/finish_gds.py`` then draws the pSD bands. A cell
named ``sr_image_N`` is the bare image of N tiles, which the image check
compares against.

Magic's ``lef write`` lists under each pin all the geometry of its net
on the layers that the kit's Magic technology names for LEF. An input
pin therefore carries its gate poly (GatPoly, a masterslice layer of the
technology LEF) beside its Metal1, and Y carries its Metal2 beside its
two Metal1 pieces. A router reaches every signal pin on Metal1.

The image check
---------------

``layout/check_image.py`` compares each finished cell with the bare
image of the same width by XOR in KLayout, on every layer except Cont,
Metal1, Via1 and Metal2 (drawing, pin and text). That covers NWell, pSD,
Activ, GatPoly, the abutment box and any marker layer that the generator
writes. Any difference fails. ``make test`` runs it on every cell, and
``tests/image`` runs it on damaged copies (a stray Activ shape, a
removed gate pad, a grown NWell, an abutment box 0.01 um too wide, a
garbled file, a missing image), each of which must fail.

Design rule check
-----------------

The drawn positions above are those of the built GDS. The kit's KLayout
DRC deck finds no violation in sr_ring_stage_1, and none at its
junctions with itself and three kit cells, in the drc and abutment
checks of ``signoff run signoff/sown_ring.toml`` in the CI run that
doc/ci_time.rst records. The NMOS island starts at y = 0.48 um, which
keeps pSD.j, Gat.d and Cnt.f to the substrate tie (design review R4).
