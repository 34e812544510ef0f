# sr_ring_stage_1 personalisation
#
# Y = !(A & EN). The NMOS island is the series stack with Y on its left
# diffusion, A on the gate next to Y and EN on the gate next to VSS.
# The PMOS island is the parallel pair with Y on its middle diffusion.

set tiles 1

# Ties
image::tie_contacts $tiles

# Supplies
image::diffusion_to_rail 0 2 nmos
image::diffusion_to_rail 0 0 pmos
image::diffusion_to_rail 0 2 pmos

# Inputs, each on one gate column
foreach {gate net index} {0 A 1 1 EN 2} {
    image::gate_contact 0 $gate nmos
    image::gate_contact 0 $gate pmos
    lassign [image::gate_point 0 $gate nmos] x bottom
    lassign [image::gate_point 0 $gate pmos] x top
    image::rect m1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
    image::pin $net $index input signal [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
}

# Output through Metal2
lassign [image::diffusion_point 0 0 nmos] nx ny
lassign [image::diffusion_point 0 1 pmos] px py
image::via1 $nx $ny vertical
image::via1 $px $py horizontal
image::metal2_path [list $nx $ny $nx $py $px $py]

# Output and rail pins
image::pin Y 3 output signal [expr {$px - 0.13}] [expr {$py - 0.30}] [expr {$px + 0.13}] [expr {$py - 0.10}]
image::rail_pins $tiles 4
