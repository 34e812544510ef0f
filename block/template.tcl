# Ring templates of puf_tracker
#
# Sourced by block/template_place.tcl after the power grid and by
# block/template_wire.tcl after fill. Ring B is ring A moved up by an even
# number of rows. Coordinates are in um from the template origin, the
# lower left corner of its row slot 0, in a row of orientation R0.

namespace eval template {
    # Image and kit grid
    variable site 0.48
    variable row 3.78
    variable slot 1.92

    # Template origin in the core, in sites and rows
    # A TopMetal1 strap crosses both templates at the same x and drops
    # supply via stacks onto their rails, alike in both rings.
    variable origin_sites 42
    variable origin_row 6

    # Ring B above ring A
    # 20 rows is 75.6 um, the pitch of the TopMetal2 straps as well.
    variable ring_rows 20

    # Halo around the template box
    variable halo_x 2.40
    variable halo_y 2.00
    variable halo_layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # Template box, slot 0 to slot 17
    variable width [expr {18 * 1.92}]

    # Chain hops on Metal2, from each stage's Metal2 for Y to the next
    # stage's A, at the height of the A landing
    variable hop_y 1.505

    # Tap on Metal4: the run over the stages, the jog up past the row's top
    # and the high run to the prescaler's clock
    # The run stays 0.48 um below the VDD rail, clear of the via stacks that
    # a TopMetal1 strap drops onto the rail. The jog and the high run keep
    # 2.0 um from the prescaler's D and RESET_B pins, which the router
    # reaches from below.
    variable tap_y 2.98
    variable tap_jog 35.00
    variable tap_high 4.35
    variable pickup_y 1.54
    variable bus_y 0.65

    # Cells, relative x
    # Stages sit in slots 1 to 15, mirrored (MY) so that each stage's Y
    # faces the next stage's A, and the tie in slot 16. Slots 0 and 17 hold
    # the guard's side bars over fill. The prescaler starts at the halo's
    # edge, so that its other pins lie outside the box halo.
    variable buffer_x -4.80
    variable prescaler_x 36.96

    # Pin landings, cell coordinates in the placed orientation
    # For a stage (MY): A at 1.21, 5 nm left of the pin's centre, so that
    # its Via1 landing keeps 0.215 um of Metal2 space from the stage's own
    # Metal2 for Y at 1.525 to 1.725; the tap's Via2 pickup on that strip
    # 5 nm right of its centre, away from A; EN high on its column, so that
    # its landing keeps 0.305 um from the hop below it; A low, its landing
    # 0.80 um below the stage's own Metal2 for Y across the top.
    variable a_x 1.210
    variable y_x 1.630
    variable en_at {0.705 2.055}
    variable tie_at {1.445 2.54}
    variable buffer_at {1.45 2.60}
    variable clock_at {6.72 1.68}

    variable guard_x {0.815 1.105}
    variable guard_top 3.40

    # Shapes drawn, or only reserved for the router
    variable mode draw
    variable reserved {}

    # Clearance of a reserved shape of the enable nets outside the halo
    # The nets that the ring drives, its nodes and tap, keep a whole halo
    # around each piece instead.
    variable clearance 0.30
    variable piece_halo 2.0
}

# Progress
proc template::say {text} {
    puts "template: $text"
    flush stdout
}

# Database units
proc template::dbu {value} {
    set units [[ord::get_db_block] getDbUnitsPerMicron]
    expr {int(round($value * $units))}
}

# Instance by name, or fail
proc template::instance {name} {
    set found [[ord::get_db_block] findInst $name]
    if {$found eq "NULL" || $found eq ""} {
        error "template: no instance $name"
    }
    return $found
}

# Net by name, or fail
proc template::net {name} {
    set found [[ord::get_db_block] findNet $name]
    if {$found eq "NULL" || $found eq ""} {
        error "template: no net $name"
    }
    return $found
}

# Technology layer or via, or fail
proc template::layer {name} {
    set found [[[ord::get_db] getTech] findLayer $name]
    if {$found eq "NULL" || $found eq ""} {
        error "template: no layer $name"
    }
    return $found
}

proc template::via {name} {
    set found [[[ord::get_db] getTech] findVia $name]
    if {$found eq "NULL" || $found eq ""} {
        error "template: no via $name"
    }
    return $found
}

# Cell at a fixed place, its lower left corner at x y
proc template::place {name x y {orient R0}} {
    set cell [instance $name]
    $cell setOrient $orient
    $cell setLocation [dbu $x] [dbu $y]
    $cell setPlacementStatus FIRM
}

# Special wiring of one net
# Mark the net special when reserving, so that the routers leave it alone.
proc template::wiring {name} {
    variable mode
    set wired [net $name]
    if {$mode eq "reserve"} {
        $wired setSpecial
        $wired setDoNotTouch 1
        foreach pin [$wired getITerms] {
            $pin setSpecial
        }
        return $wired
    }
    odb::dbSWire_create $wired ROUTED
}

# Net name of a reserved shape
# The guard is reserved under the name of its supply, not as a net.
proc template::owner {wire} {
    if {$wire eq "VSS"} {
        return VSS
    }
    return [$wire getName]
}

# Rectangle on a layer
proc template::box {wire layer x1 y1 x2 y2} {
    variable mode
    variable reserved
    set corners [list [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]]
    if {$mode eq "reserve"} {
        lappend reserved [list [owner $wire] $layer {*}$corners]
        return
    }
    odb::dbSBox_create $wire [layer $layer] {*}$corners NONE
}

# Horizontal and vertical wires, 0.20 um wide
# End each 0.145 um past its via centres, which covers the via's end
# enclosure of 0.05 um.
proc template::horizontal {wire layer x1 x2 y} {
    box $wire $layer [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.10}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.10}]
}

proc template::vertical {wire layer x y1 y2} {
    box $wire $layer [expr {$x - 0.10}] [expr {min($y1, $y2) - 0.145}] \
        [expr {$x + 0.10}] [expr {max($y1, $y2) + 0.145}]
}

# Via of the technology LEF
proc template::cut {wire name x y} {
    variable mode
    variable reserved
    if {$mode eq "reserve"} {
        foreach shape [[via $name] getBoxes] {
            set kind [[$shape getTechLayer] getType]
            if {$kind eq "ROUTING"} {
                lappend reserved [list [owner $wire] [[$shape getTechLayer] getName] \
                    [expr {[dbu $x] + [$shape xMin]}] [expr {[dbu $y] + [$shape yMin]}] \
                    [expr {[dbu $x] + [$shape xMax]}] [expr {[dbu $y] + [$shape yMax]}]]
            }
        }
        return
    }
    odb::dbSBox_create $wire [via $name] [dbu $x] [dbu $y] NONE
}

# Via landing inside a pin's Metal1, or fail
# A landing that misses the pin would leave the ring open, which only LVS
# of the whole block would show. Cells are placed R0 or MY in rows of
# orientation R0, so a pin shape is mirrored in x for MY and then moved
# by the cell's lower left corner.
proc template::landing {name pin x y} {
    set cell [instance $name]
    set terminal [$cell findITerm $pin]
    if {$terminal eq "NULL" || $terminal eq ""} {
        error "template: no pin $pin on $name"
    }
    set box [$cell getBBox]
    set width [expr {[$box xMax] - [$box xMin]}]
    set orient [$cell getOrient]
    if {$orient ni {R0 MY}} {
        error "template: $name is placed $orient, not R0 or MY"
    }
    set half [dbu 0.095]
    set center_x [expr {[dbu $x] - [$box xMin]}]
    set center_y [expr {[dbu $y] - [$box yMin]}]
    set shapes {}
    foreach port [[$terminal getMTerm] getMPins] {
        foreach shape [$port getGeometry] {
            if {[[$shape getTechLayer] getName] ne "Metal1"} {
                continue
            }
            set x1 [$shape xMin]
            set x2 [$shape xMax]
            if {$orient eq "MY"} {
                lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
            }
            lappend shapes [list $x1 [$shape yMin] $x2 [$shape yMax]]
        }
    }

    # Cut covered by the pin's rectangles, on the manufacturing grid
    set step [dbu 0.005]
    set covered 1
    for {set point_x [expr {$center_x - $half}]} {$point_x <= $center_x + $half} {incr point_x $step} {
        for {set point_y [expr {$center_y - $half}]} {$point_y <= $center_y + $half} {incr point_y $step} {
            set inside 0
            foreach shape $shapes {
                lassign $shape x1 y1 x2 y2
                if {$point_x >= $x1 && $point_x <= $x2 && $point_y >= $y1 && $point_y <= $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                set covered 0
            }
        }
    }
    if {$covered} {
        return
    }
    error "template: via at $x $y misses pin $name/$pin"
}

# Cells of one template, fixed
# Fill the guard slots 0 and 17 with the template's own fill cells, as the
# placer would otherwise use those free sites under the routing blockage.
proc template::place_cells {ring origin_x origin_y} {
    variable slot
    variable buffer_x
    variable prescaler_x
    for {set stage 0} {$stage < 15} {incr stage} {
        place ${ring}_stage_$stage [expr {$origin_x + ($stage + 1) * $slot}] $origin_y MY
    }
    place ${ring}_tie [expr {$origin_x + 16 * $slot}] $origin_y
    place ${ring}_enable_buffer [expr {$origin_x + $buffer_x}] $origin_y
    place prescale_[string index $ring end]_0 [expr {$origin_x + $prescaler_x}] $origin_y

    set block [ord::get_db_block]
    set fill [[ord::get_db] findMaster sg13g2_fill_2]
    foreach guard_slot {0 17} {
        foreach half {0 1} {
            set name ${ring}_guard_fill_${guard_slot}_$half
            odb::dbInst_create $block $fill $name
            place $name [expr {$origin_x + $guard_slot * $slot + $half * $slot / 2.0}] $origin_y
        }
    }
}

# Wiring of one template
proc template::draw {ring origin_x origin_y} {
    variable slot
    variable hop_y
    variable tap_y
    variable tap_jog
    variable tap_high
    variable pickup_y
    variable bus_y
    variable buffer_x
    variable prescaler_x
    variable a_x
    variable y_x
    variable en_at
    variable tie_at
    variable buffer_at
    variable clock_at
    variable guard_x
    variable guard_top
    variable mode
    set prescaler prescale_[string index $ring end]_0

    # Stage corner
    set x0 [expr {$origin_x + $slot}]
    set y0 $origin_y
    set hop [expr {$y0 + $hop_y}]

    # Chain, Y of each stage to A of the next on Metal2
    # Start each hop on the stage's own Metal2 strip for Y, at its left
    # edge, and end it over the Via1 landing on the next stage's A.
    for {set node 0} {$node < 14} {incr node} {
        set strip [expr {$x0 + $node * $slot + $y_x - 0.105}]
        set to [expr {$x0 + ($node + 1) * $slot + $a_x}]
        set wire [wiring ${ring}_node_$node]
        landing ${ring}_stage_[expr {$node + 1}] A $to $hop
        cut $wire Via1_YY $to $hop
        box $wire Metal2 $strip [expr {$hop - 0.10}] [expr {$to + 0.10}] [expr {$hop + 0.10}]
    }

    # Tap, Y of the last stage to A of the first and the prescaler clock
    # Rise from the last stage's strip to the Metal4 run over the stages,
    # and leave the row upward before the prescaler, so that the tap passes
    # no other pin of it within 2 um.
    set wire [wiring ${ring}_tap]
    set last [expr {$x0 + 14 * $slot + $y_x}]
    set first [expr {$x0 + $a_x}]
    set low [expr {$y0 + $pickup_y}]
    set run [expr {$y0 + $tap_y}]
    set jog [expr {$origin_x + $tap_jog}]
    set high [expr {$y0 + $tap_high}]
    lassign $clock_at clock_x clock_y
    set clock_x [expr {$origin_x + $prescaler_x + $clock_x}]
    set clock_y [expr {$y0 + $clock_y}]
    landing ${ring}_stage_0 A $first $hop
    landing $prescaler CLK $clock_x $clock_y

    riser $wire $last $low $run
    a_stack $wire $first $hop
    riser $wire $first $hop $run
    box $wire Metal4 [expr {$first - 0.10}] [expr {$run - 0.10}] [expr {$jog + 0.10}] [expr {$run + 0.10}]
    vertical $wire Metal4 $jog $run $high
    box $wire Metal4 [expr {$jog - 0.10}] [expr {$high - 0.10}] [expr {$clock_x + 0.10}] [expr {$high + 0.10}]
    a_stack $wire $clock_x $clock_y
    riser $wire $clock_x $clock_y $high

    # Tied enables of stages 1 to 14, a Metal3 bus from the tie
    # Land each EN at the top of its column, stack Via2 on the landing and
    # stretch the landing's Metal2 left for the minimum area, away from the
    # hop that crosses the column below it.
    set wire [wiring ${ring}_enable_high]
    lassign $en_at en_x en_y
    lassign $tie_at tie_x tie_y
    set tie_x [expr {$origin_x + 16 * $slot + $tie_x}]
    set en_y [expr {$y0 + $en_y}]
    landing ${ring}_tie L_HI $tie_x [expr {$y0 + $tie_y}]
    cut $wire Via1_YY $tie_x [expr {$y0 + $tie_y}]
    vertical $wire Metal2 $tie_x $en_y [expr {$y0 + $tie_y}]
    cut $wire Via2_YY $tie_x $en_y
    for {set stage 1} {$stage < 15} {incr stage} {
        set x [expr {$x0 + $stage * $slot + $en_x}]
        landing ${ring}_stage_$stage EN $x $en_y
        cut $wire Via1_YY $x $en_y
        box $wire Metal2 [expr {$x - 0.605}] [expr {$en_y - 0.145}] [expr {$x + 0.10}] [expr {$en_y + 0.145}]
        cut $wire Via2_YY $x $en_y
    }
    horizontal $wire Metal3 [expr {$x0 + $slot + $en_x}] $tie_x $en_y

    # Enable stub, entry buffer to stage 0 on Metal3 across the guard bar
    set wire [wiring ${ring}_enable_stage]
    lassign $buffer_at out_x out_y
    set out_x [expr {$origin_x + $buffer_x + $out_x}]
    set out_y [expr {$y0 + $out_y}]
    set bus [expr {$y0 + $bus_y}]
    set x [expr {$x0 + $en_x}]
    landing ${ring}_stage_0 EN $x $en_y
    landing ${ring}_enable_buffer X $out_x $out_y
    cut $wire Via1_YY $x $en_y
    vertical $wire Metal2 $x $bus $en_y
    cut $wire Via2_XX $x $bus
    horizontal $wire Metal3 $out_x $x $bus
    cut $wire Via2_XX $out_x $bus
    vertical $wire Metal2 $out_x $bus $out_y
    cut $wire Via1_YY $out_x $out_y

    # Guard, side bars on Metal2 from the VSS rail
    # The rails close the guard above and below. A top bar under the VDD
    # rail would lie 0.12 um from the tap's run and load it.
    if {$mode eq "reserve"} {
        set wire VSS
    } else {
        set wire [odb::dbSWire_create [net VSS] ROUTED]
    }
    lassign $guard_x left right
    foreach side [list $origin_x [expr {$origin_x + 17 * $slot}]] {
        box $wire Metal2 [expr {$side + $left}] [expr {$y0 - 0.10}] [expr {$side + $right}] [expr {$y0 + $guard_top}]
        cut $wire Via1_XX [expr {$side + ($left + $right) / 2.0}] $y0
    }
}

# Via stack onto a pin, Metal1 to Metal2
# Stretch the Metal2 to 0.72 um downward, for the 0.144 um2 minimum area.
proc template::a_stack {wire x y} {
    cut $wire Via1_YY $x $y
    box $wire Metal2 [expr {$x - 0.10}] [expr {$y + 0.145 - 0.72}] [expr {$x + 0.10}] [expr {$y + 0.145}]
}

# Via stack from Metal2 to the tap's Metal4 run
# Stretch the Metal3 pad to 0.72 um, for the minimum area.
proc template::riser {wire x y run} {
    cut $wire Via2_YY $x $y
    box $wire Metal3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.575}] [expr {$y + 0.10}]
    cut $wire Via3_YY $x $y
    vertical $wire Metal4 $x $y $run
}

# Blockages of one template
# Routing obstructions on every routing layer over the template box and
# its halo, and over each piece of a node or the tap grown by a whole
# halo where that reaches past the box's halo; over each other reserved
# shape outside the halo, with a clearance. Placement blockages over the
# box's halo, and over the grown pieces above and below the row; never
# over the row itself, as fixed cells under a placement blockage fail the
# placer's checks.
proc template::block_out {origin_x origin_y} {
    variable width
    variable row
    variable halo_x
    variable halo_y
    variable halo_layers
    variable reserved
    variable clearance
    variable piece_halo
    set block [ord::get_db_block]
    set x1 [dbu [expr {$origin_x - $halo_x}]]
    set y1 [dbu [expr {$origin_y - $halo_y}]]
    set x2 [dbu [expr {$origin_x + $width + $halo_x}]]
    set y2 [dbu [expr {$origin_y + $row + $halo_y}]]
    foreach name $halo_layers {
        odb::dbObstruction_create $block [layer $name] $x1 $y1 $x2 $y2
    }

    # Reserved shapes reaching past the box's halo
    set row_bottom [dbu $origin_y]
    set row_top [dbu [expr {$origin_y + $row}]]
    set outside 0
    foreach shape $reserved {
        lassign $shape net name left bottom right top
        if {[regexp {_(node_\d+|tap)$} $net]} {
            set margin [dbu $piece_halo]
        } else {
            set margin [dbu $clearance]
        }
        set left [expr {$left - $margin}]
        set bottom [expr {$bottom - $margin}]
        set right [expr {$right + $margin}]
        set top [expr {$top + $margin}]
        if {$left >= $x1 && $right <= $x2 && $bottom >= $y1 && $top <= $y2} {
            continue
        }
        incr outside
        if {$margin != [dbu $piece_halo]} {
            odb::dbObstruction_create $block [layer $name] $left $bottom $right $top
            continue
        }
        foreach name $halo_layers {
            odb::dbObstruction_create $block [layer $name] $left $bottom $right $top
        }
        if {$top > $row_top} {
            odb::dbBlockage_create $block $left [expr {max($bottom, $row_top)}] $right $top
        }
        if {$bottom < $row_bottom} {
            odb::dbBlockage_create $block $left $bottom $right [expr {min($top, $row_bottom)}]
        }
    }
    set reserved {}

    # Placement around the box
    set inner_x1 [dbu $origin_x]
    set inner_x2 [dbu [expr {$origin_x + $width}]]
    set inner_y1 [dbu $origin_y]
    set inner_y2 [dbu [expr {$origin_y + $row}]]
    foreach frame [list \
            [list $x1 $y1 $x2 $inner_y1] \
            [list $x1 $inner_y2 $x2 $y2] \
            [list $x1 $inner_y1 $inner_x1 $inner_y2] \
            [list $inner_x2 $inner_y1 $x2 $inner_y2]] {
        odb::dbBlockage_create $block {*}$frame
    }
    return $outside
}

# Row orientation at a height, or fail
proc template::check_row {y} {
    foreach candidate [[ord::get_db_block] getRows] {
        set box [$candidate getBBox]
        if {[$box yMin] == [dbu $y]} {
            if {[$candidate getOrient] ne "R0"} {
                error "template: row at $y um is [$candidate getOrient], not R0"
            }
            return
        }
    }
    error "template: no row at $y um"
}

# Origins of both rings
proc template::origins {} {
    variable site
    variable row
    variable origin_sites
    variable origin_row
    variable ring_rows
    set core [[ord::get_db_block] getCoreArea]
    set units [[ord::get_db_block] getDbUnitsPerMicron]
    set x [expr {double([$core xMin]) / $units + $origin_sites * $site}]
    set y [expr {double([$core yMin]) / $units + $origin_row * $row}]
    list ring_a $x $y ring_b $x [expr {$y + $ring_rows * $row}]
}

# Cells, special nets and blockages, before placement
proc template::reserve {} {
    variable mode
    foreach {ring x y} [origins] {
        check_row $y
        say [format "%s at %.2f %.2f um" $ring $x $y]
        place_cells $ring $x $y
        set mode reserve
        draw $ring $x $y
        set mode draw
        say "$ring: [block_out $x $y] reserved shapes outside the halo"
    }
}

# Special wires, after routing and fill
proc template::wire {} {
    foreach {ring x y} [origins] {
        draw $ring $x $y
        say "$ring wired"
    }
}
