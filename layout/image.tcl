# Fixed transistor image

namespace eval image {
    # Tile and row
    variable tile_width 1.92
    variable row_height 3.78

    # Device size, the same for every transistor
    variable device_width 0.74
    variable device_length 0.13

    # Island origins within a tile (lower left of the generated cell)
    variable nmos_origin {0.30 0.30}
    variable pmos_origin {-0.01 2.03}

    # Gate and diffusion columns within a tile, by centre
    variable gate_x {0.705 1.215}
    variable diffusion_x {0.45 0.96 1.47}

    # Rows by centre or extent (y from the cell's bottom edge)
    variable pad_y {nmos 1.44 pmos 2.12}
    variable diffusion_metal_y {nmos {0.55 1.15} pmos {2.41 3.01}}
    variable nwell_bottom 1.75

    # Input column Metal1, wide enough for a whole Via1 landing
    variable input_width 0.25
}

# Rectangle in microns
proc image::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square centred on a point
proc image::square {layer x y size} {
    set half [expr {$size / 2.0}]
    image::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Generator parameters
proc image::device_parameters {} {
    variable device_width
    variable device_length
    # Turn off gate contacts, vias, guard ring and port labels; the
    # generator always draws its diffusion contacts.
    return [list w $device_width l $device_length nf 2 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        guard 0 doports 0]
}

# One tile: both islands, their gate pads and bones
proc image::tile {tile} {
    variable tile_width
    variable nmos_origin
    variable pmos_origin
    variable gate_x
    variable pad_y
    set x0 [expr {$tile * $tile_width}]

    # Let the generator draw each island at its origin
    foreach {kind origin} [list nmos $nmos_origin pmos $pmos_origin] {
        lassign $origin dx dy
        box values [expr {$x0 + $dx}]um ${dy}um [expr {$x0 + $dx}]um ${dy}um
        magic::gencell sg13g2::sg13_lv_$kind ${kind}_$tile \
            {*}[image::device_parameters]
    }

    # Paint a 0.30 um pad over each gate end; the gate extension
    # reaches 0.11 um into the pad, so the pad is also the bone.
    foreach gx $gate_x {
        foreach row {nmos pmos} {
            image::square poly [expr {$x0 + $gx}] [dict get $pad_y $row] 0.30
        }
    }
}

# Bare image of N tiles in the edit cell
proc image::cell {tiles} {
    variable tile_width
    variable row_height
    variable nwell_bottom
    set width [expr {$tiles * $tile_width}]

    # Tiles
    for {set tile 0} {$tile < $tiles} {incr tile} {
        image::tile $tile
    }

    # Well as the kit's cells draw it
    image::rect nwell -0.24 $nwell_bottom [expr {$width + 0.24}] [expr {$row_height + 0.39}]

    # Tie strips under both rails
    image::rect psd 0 -0.15 $width 0.15
    image::rect nsd 0 [expr {$row_height - 0.15}] $width [expr {$row_height + 0.15}]

    # Rails
    image::rect m1 0 -0.22 $width 0.22
    image::rect m1 0 [expr {$row_height - 0.22}] $width [expr {$row_height + 0.22}]
}

# Personalisation helpers
#
# These add only Cont, Metal1, Via1, Metal2 and labels.

# Tie contacts under both rails
proc image::tie_contacts {tiles} {
    variable row_height
    set sites [expr {$tiles * 4}]

    # Place one contact per 0.48 um site, as the kit's cells do
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {0.24 + 0.48 * $site}]
        image::square psc $x 0 0.16
        image::square nsc $x $row_height 0.16
    }
}

# Contact on a gate pad, with Metal1 end caps left and right
proc image::gate_contact {tile gate row} {
    lassign [image::gate_point $tile $gate $row] x y
    image::square pc $x $y 0.16
    image::rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Centre of a gate pad
proc image::gate_point {tile gate row} {
    variable tile_width
    variable gate_x
    variable pad_y
    return [list [expr {$tile * $tile_width + [lindex $gate_x $gate]}] [dict get $pad_y $row]]
}

# Centre of a diffusion column's Metal1
proc image::diffusion_point {tile column row} {
    variable tile_width
    variable diffusion_x
    variable diffusion_metal_y
    lassign [dict get $diffusion_metal_y $row] bottom top
    return [list [expr {$tile * $tile_width + [lindex $diffusion_x $column]}] \
        [expr {($bottom + $top) / 2.0}]]
}

# Input on a gate column
#
# Contact both pads and join them by a Metal1 column that holds a whole
# Via1 landing (Via1_YX or Via1_YY, 0.21 by 0.29 um) anywhere between
# the pads.
proc image::input_column {tile gate} {
    variable input_width
    foreach row {nmos pmos} {
        image::gate_contact $tile $gate $row
    }
    lassign [image::gate_point $tile $gate nmos] x bottom
    lassign [image::gate_point $tile $gate pmos] x top
    set half [expr {$input_width / 2.0}]
    set column [list [expr {$x - $half}] [expr {$bottom - 0.08}] [expr {$x + $half}] [expr {$top + 0.08}]]
    image::rect m1 {*}$column
    return $column
}

# Metal1 from a diffusion column to its rail
proc image::diffusion_to_rail {tile column row} {
    variable tile_width
    variable diffusion_x
    variable diffusion_metal_y
    variable row_height
    set x [expr {$tile * $tile_width + [lindex $diffusion_x $column]}]
    lassign [dict get $diffusion_metal_y $row] bottom top
    if {$row eq "nmos"} {
        image::rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $top
    } else {
        image::rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $row_height
    }
}

# Via1 at a point, with Metal1 and Metal2 end caps
proc image::via1 {x y {caps vertical}} {
    image::square via1 $x $y 0.20
    if {$caps eq "vertical"} {
        image::rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    } else {
        image::rect m2 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    }
}

# Metal2 path through a list of points, 0.20 um wide
proc image::metal2_path {points} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        image::rect m2 [expr {min($x1, $x2) - 0.10}] [expr {min($y1, $y2) - 0.10}] \
            [expr {max($x1, $x2) + 0.10}] [expr {max($y1, $y2) + 0.10}]
    }
}

# Port label on a Metal1 rectangle
proc image::pin {name index class use x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m1
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# Rail ports
proc image::rail_pins {tiles first_index} {
    variable tile_width
    variable row_height
    set width [expr {$tiles * $tile_width}]
    image::pin VDD $first_index inout power 0 [expr {$row_height - 0.22}] $width [expr {$row_height + 0.22}]
    image::pin VSS [expr {$first_index + 1}] inout ground 0 -0.22 $width 0.22
}
