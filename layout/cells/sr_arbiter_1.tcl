# sr_arbiter_1 personalisation
#
# Mutual exclusion element: two cross-coupled NANDs hold the decision on
# GRANT_A_B and GRANT_B_B, and a filter on each side drives its grant.
# Side A takes tiles 0 and 1, side B mirrors it about x = 3.84. Columns
# and gates from left to right:
#   tile 0 NMOS  GNT_A, GRANT_A_B, VSS, REQ_A, MID_A (filter, request)
#   tile 0 PMOS  VDD, VDD, VDD, REQ_A, GRANT_A_B (dummy, request)
#   tile 1 NMOS  VSS, REQ_A, MID_A, GRANT_B_B, GRANT_A_B (NAND stack)
#   tile 1 PMOS  GNT_A, GRANT_A_B, GRANT_B_B, GRANT_A_B, VDD (filter,
#                side B's feedback)
# Each latch output stays within three tiles; the two cross once.

set tiles 4

# Mirrored x
proc mirror_x {x} {
    expr {$::tiles * $image::tile_width - $x}
}

# Mirrored rectangle
proc both_rect {layer x1 y1 x2 y2} {
    image::rect $layer $x1 $y1 $x2 $y2
    image::rect $layer [mirror_x $x2] $y1 [mirror_x $x1] $y2
}

# Mirrored Via1
proc both_via1 {x y caps} {
    image::via1 $x $y $caps
    image::via1 [mirror_x $x] $y $caps
}

# Mirrored Metal2 path
proc both_path {points} {
    image::metal2_path $points
    image::metal2_path [concat {*}[lmap {x y} $points {list [mirror_x $x] $y}]]
}

# Mirrored image procedure
proc both {command tile index args} {
    set last [expr {$command eq "gate_contact" ? 1 : 2}]
    image::$command $tile $index {*}$args
    image::$command [expr {$::tiles - 1 - $tile}] [expr {$last - $index}] {*}$args
}

# Ties
image::tie_contacts $tiles

# Supplies
both diffusion_to_rail 0 1 nmos
both diffusion_to_rail 1 0 nmos
both diffusion_to_rail 0 0 pmos
both diffusion_to_rail 0 1 pmos
both diffusion_to_rail 1 2 pmos

# Dummy PMOS
# Join its gate pad and both VDD strips in one block: a narrower bridge
# would touch the right strip at a corner.
both gate_contact 0 0 pmos
both_rect m1 0.32 2.04 0.835 3.56

# Request inputs
foreach {tile gate net index} {0 1 REQ_A 1 3 0 REQ_B 2} {
    lassign [image::input_column $tile $gate] x1 y1 x2 y2
    image::pin $net $index input signal $x1 $y1 $x2 $y2
}

# First request NMOS
both gate_contact 1 0 nmos
both_rect m1 1.215 1.36 2.755 1.52

# Stack middle
both_via1 1.47 0.75 horizontal
both_via1 2.88 0.75 horizontal
both_path {1.47 0.75 2.88 0.75}

# Grant output
# Take its Metal2 from a leg left of the filter NMOS gate up to y = 3.20
# and over to the filter PMOS drain in tile 1, clear of the latch
# output's Metal1 below, which it would load.
both_rect m1 0.19 0.95 0.40 1.305
both_via1 0.295 1.16 vertical
both_via1 2.37 2.865 vertical
both_path {0.295 1.16 0.295 3.20 2.37 3.20 2.37 2.865}

# Latch output on Metal1
# Join the PMOS gates of tile 1 in a bar at the pads' height, the
# request PMOS drain through the gap between the tiles, and the NAND's
# NMOS drain by a leg at its right. Keep the leg 0.16 um wide, 0.47 um
# from the other side's, but where it takes a Via1.
both gate_contact 1 0 pmos
both gate_contact 1 1 pmos
both_rect m1 1.765 2.04 3.655 2.20
both_rect m1 1.47 2.41 1.975 2.57
both_rect m1 1.765 2.04 1.975 2.57
both_rect m1 3.445 0.95 3.605 2.20

# Filter NMOS gate
# Raise the pad's Metal1 to 1.71 for a whole Via1 and the Metal1 area,
# and set the Via1 0.025 um right of the pad's centre, away from the
# grant output's Metal2.
both gate_contact 0 0 nmos
both_rect m1 0.575 1.36 0.835 1.71
both_via1 0.73 1.505 vertical
both_via1 1.87 2.30 vertical
both_path {0.73 1.505 1.87 1.505 1.87 2.30}

# Feedback gate and filter source
# Fill the Metal2 between the pad's Via1 and the rise to the PMOS
# strip, where a path would leave a notch 0.055 um wide.
both gate_contact 1 1 nmos
both_rect m1 3.005 1.36 3.265 1.71
both_via1 3.135 1.505 vertical
both_via1 2.88 2.60 horizontal
both_rect m2 2.78 1.405 3.235 1.655
both_path {2.88 1.505 2.88 2.60}

# Crossing
# Cross the latch outputs 0.69 um apart, the one place where the sides
# differ: GRANT_A_B at y = 2.05 from a Via1 at the top of its leg,
# GRANT_B_B at y = 1.16 from one at the foot of its own.
image::rect m1 3.445 1.905 3.655 2.20
image::rect m1 [mirror_x 3.655] 1.015 [mirror_x 3.445] 1.305
image::via1 3.55 2.05 vertical
image::via1 [mirror_x 3.55] 1.16 vertical
image::metal2_path {3.55 2.05 4.80 2.05}
image::metal2_path [list [mirror_x 3.55] 1.16 3.135 1.16 3.135 1.505]

# Output and rail pins
# Label each grant on its NMOS strip, which holds a Via1_YX landing.
image::pin GNT_A 3 output signal 0.32 0.55 0.58 0.84
image::pin GNT_B 4 output signal [mirror_x 0.58] 0.55 [mirror_x 0.32] 0.84
image::rail_pins $tiles 5
