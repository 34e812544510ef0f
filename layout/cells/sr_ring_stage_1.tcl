# sr_ring_stage_1 personalisation
#
# Y = !(A & EN). The NMOS island is the series stack with Y on its left
# diffusion, A on the gate next to Y and EN on the gate next to VSS.
# The PMOS island is the parallel pair with Y on its middle diffusion.
#
# Y's Metal2 runs left of A, 0.21 um from the Metal2 of a Via1_YY
# landing on A, so every pin takes a Via1 landing with its own Metal2
# clear of the cell's. Y's own landing is at the foot of its NMOS strip.

set tiles 1

# Ties
image::tie_contacts $tiles

# Supplies
image::diffusion_to_rail 0 2 nmos
image::diffusion_to_rail 0 0 pmos
image::diffusion_to_rail 0 2 pmos

# Inputs, each on one gate column
foreach {gate net index} {0 A 1 1 EN 2} {
    lassign [image::input_column 0 $gate] x1 y1 x2 y2
    image::pin $net $index input signal $x1 $y1 $x2 $y2
}

# Output leg left of A
# Raise its Via1 to y = 1.16 so that a Via1_YX landing at the foot of
# the NMOS strip keeps 0.21 um of Metal2 space below the leg's Metal2.
set leg_x 0.295
set leg_via_y 1.16
image::rect m1 [expr {$leg_x - 0.105}] 0.95 [expr {$leg_x + 0.105}] [expr {$leg_via_y + 0.145}]
image::via1 $leg_x $leg_via_y vertical

# Output over Metal2
# Keep the PMOS Via1 as low as its end caps allow, which shortens the
# Metal2 and still leaves 0.215 um of Metal2 space above any input landing.
lassign [image::diffusion_point 0 1 pmos] px py
set run_y 2.555
image::via1 $px $run_y horizontal
image::metal2_path [list $leg_x $leg_via_y $leg_x $run_y $px $run_y]

# Output and rail pins
# Label Y where its landing lies, at the foot of the NMOS strip.
lassign [image::diffusion_point 0 0 nmos] nx ny
image::pin Y 3 output signal [expr {$nx - 0.13}] 0.55 [expr {$nx + 0.13}] 0.84
image::rail_pins $tiles 4
