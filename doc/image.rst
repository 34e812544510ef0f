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

==============  ========  ==================================================
parameter       value     reason
==============  ========  ==================================================
W               0.74 um   The kit's own minimum logic width. It keeps the
                          flip-flop's energy per clock near the kit's
                          (design review R5) and gives the largest
                          threshold mismatch, which the PUF needs.
L               0.13 um   Minimum length, for the highest toggle rate and
                          the largest mismatch per device.
fingers         2         Two gates share the middle diffusion, so a series
                          or a parallel pair needs no metal between devices.
gate contacts   off       ``topc 0 botc 0``. The image has its own pads.
vias            off       ``viasrc 0 viadrn 0 viagate 0``.
port labels     off       ``doports 0``.
guard ring      off       ``guard 0``. Ties lie under the rails instead.
==============  ========  ==================================================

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
input column Metal1    gate centre +/- 0.125  1.36 to 2.20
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
on the layers that the kit's Magic technology names for LEF.
``layout/build.tcl`` writes the abstract with ``-nomaster``, which
leaves out the gate poly, and then moves every pin shape that is not
Metal1 into OBS. Each pin is therefore a set of Metal1 rectangles, as in
the kit's LEF, and Y's Metal2 is an obstruction.

Pins
----

A router lands a Via1 on each signal pin. The platform's Via1 landings
are 0.29 by 0.21 um of Metal1 (Via1_XX, Via1_XY) or 0.21 by 0.29 um
(Via1_YX, Via1_YY), with Metal2 of 0.29 by 0.20 um or 0.20 by 0.29 um.
Every personalisation keeps these rules.

* Each signal pin's Metal1 holds a whole Via1_YX or Via1_YY landing. An
  input is a gate column (``image::input_column``), 0.25 um wide from
  the NMOS pad to the PMOS pad.
* Any Metal2 that the cell draws keeps the Metal2 space, 0.21 um, from
  the Metal2 of at least one landing on every signal pin. Because the
  cell's own Metal2 is an obstruction in LEF, this holds for the pin
  that the Metal2 belongs to as well.

A wider input column of 0.29 um would also hold Via1_XX and Via1_XY
landings whole, but it adds coupling to Y. In sr_ring_stage_1, Y's
wiring extracts at 0.628 fF with 0.25 um columns, against 0.629 fF in
the first layout, whose Metal2 blocked pin A. A build of the same
layout with 0.29 um columns gave 0.636 fF. Each figure is the sum of
the capacitors on Y's pieces in the netlist that ``signoff extract``
writes.

The landings that the rules leave free in sr_ring_stage_1 are these
(x and y of the landing's centre, in the cell).

=====  ===========================  ======================================
pin    landing                      what keeps it clear
=====  ===========================  ======================================
A      Via1_YY, x 0.705,            Y's Metal2 ends at x 0.395, 0.21 um
       y 1.505 to 2.055             from the landing's Metal2
EN     any, x 1.215,                no Metal2 below y 2.455
       y 1.505 to 2.055
Y      Via1_YX, x 0.45, y 0.695     Y's leg Metal2 starts at y 1.01,
                                    0.215 um above the landing's
=====  ===========================  ======================================

In sr_arbiter_1 the free landings are these (the ranges of the
landing's centre), and side B's are the mirror images about x = 3.84.

=====  ===========================  ======================================
pin    landing                      what keeps it clear
=====  ===========================  ======================================
REQ_A  Via1_YY, x 1.195 to 1.235,   GRANT_A_B's Metal2 crosses the column
       y 1.96 to 2.055              with its top at y 1.605
REQ_B  Via1_YY, x 6.445 to 6.485,   the mirror image of REQ_A's
       y 1.96 to 2.055
GNT_A  Via1_YX, x 0.425 to 0.475,   the grant leg's Metal2 starts at
       y 0.695 to 0.70              y 1.01, as Y's does in the ring stage
GNT_B  Via1_YX, x 7.205 to 7.255,   the mirror image of GNT_A's
       y 0.695 to 0.70
=====  ===========================  ======================================

``tests/pinaccess`` holds every row cell to the rules in OpenROAD's
detailed router. It places each cell between kit cells in rows of both
orientations, runs the router's pin access, and fails on any signal pin
without an access point. ``tests/lefpins`` compares each LEF pin's
DIRECTION and USE with the schematic's ports and the Liberty pin
directions. ``make test`` runs both before sign-off.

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
