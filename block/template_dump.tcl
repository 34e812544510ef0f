# Template dump of puf_tracker
#
# Usage: TEMPLATE_ODB=BLOCK.odb TEMPLATE_DUMP=DUMP.txt openroad -no_init -no_splash -exit block/template_dump.tcl
#
# Reads the routed block, leaves it unchanged, and writes the record list
# that block/template_check.tcl compares:
#
#   template dump DESIGN units UNITS
#   section instances
#   instance NAME MASTER ORIENT ORIGIN_X ORIGIN_Y X1 Y1 X2 Y2
#   section nets
#   net NAME SIGNAL_TYPE
#   section shapes
#   shape NET special|regular|pin LAYER X1 Y1 X2 Y2 SOURCE
#   end instances COUNT nets COUNT shapes COUNT
#
# Every instance and every net of the block is listed. A shape is of a
# special wire, of a routed (regular) wire, or of a block pin. Its SOURCE
# is wire for a wire segment, special box or pin box, rect for a patch of
# a routed wire, or the via's name for each layer box of a via, cut layers
# included.
# Coordinates are in database units. Exit status 2 when it cannot run.

namespace eval dump {
    variable tech
    variable block
    variable records {}

    # Operations of the dbWire encoding
    # Copy the values of odb's dbWireOpcode.h, which the Tcl API does not export.
    variable operation_mask 0x1F
    variable extension_flag 0x80
    variable exit_top_flag 0x80
    variable block_rule_flag 0x80
    array set operation {
        path 0 short 1 junction 2 rule 3 x 4 y 5 colinear 6 via 7 tech_via 8
        iterm 9 bterm 10 operand 11 property 12 virtual 13 rect 14 nop 15
        color 16 via_color 17
    }
}

# Progress
proc dump::say {text} {
    puts "template dump: $text"
    flush stdout
}

# Arguments
proc dump::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    string trim $::env($name)
}

# One record
proc dump::record {args} {
    variable records
    lappend records [join $args " "]
}

# Layer boxes of a via at a point
proc dump::via_boxes {net kind via x y} {
    foreach box [$via getBoxes] {
        record shape $net $kind [[$box getTechLayer] getName] \
            [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
            [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}] [$via getName]
    }
}

# Wire segment between two points
# Follow dbShape::setSegment: a point without an extension extends the
# segment by half its width.
proc dump::segment {from_x from_y from_extension to_x to_y to_extension half} {
    if {$from_extension eq ""} {
        set from_extension $half
    }
    if {$to_extension eq ""} {
        set to_extension $half
    }
    if {$from_x == $to_x} {
        if {$to_y >= $from_y} {
            return [list [expr {$from_x - $half}] [expr {$from_y - $from_extension}] \
                [expr {$from_x + $half}] [expr {$to_y + $to_extension}]]
        }
        return [list [expr {$from_x - $half}] [expr {$to_y - $to_extension}] \
            [expr {$from_x + $half}] [expr {$from_y + $from_extension}]]
    }
    if {$to_x > $from_x} {
        return [list [expr {$from_x - $from_extension}] [expr {$from_y - $half}] \
            [expr {$to_x + $to_extension}] [expr {$from_y + $half}]]
    }
    list [expr {$to_x - $to_extension}] [expr {$from_y - $half}] \
        [expr {$from_x + $from_extension}] [expr {$from_y + $half}]
}

# Point and layer before an index of a wire
# Follow getPrevPoint of dbWireOpcode.h, which a junction refers to.
proc dump::previous_point {wire index} {
    variable tech
    variable block
    variable operation
    variable operation_mask
    variable exit_top_flag
    set x ""
    set y ""
    set layer ""
    while {$index >= 0 && ($x eq "" || $y eq "" || $layer eq "")} {
        set code [$wire getOpcode $index]
        set value [$wire getData $index]
        switch -- [expr {$code & $operation_mask}] \
            $operation(path) - $operation(short) {
                if {$layer eq ""} {
                    set layer [odb::dbTechLayer_getTechLayer $tech $value]
                }
            } $operation(junction) {
                set index $value
                continue
            } $operation(x) {
                if {$x eq ""} {
                    set x $value
                }
            } $operation(y) {
                if {$y eq ""} {
                    set y $value
                }
            } $operation(via) - $operation(tech_via) {
                if {$layer eq ""} {
                    if {($code & $operation_mask) == $operation(via)} {
                        set via [odb::dbVia_getVia $block $value]
                    } else {
                        set via [odb::dbTechVia_getTechVia $tech $value]
                    }
                    if {$code & $exit_top_flag} {
                        set layer [$via getTopLayer]
                    } else {
                        set layer [$via getBottomLayer]
                    }
                }
            }
        incr index -1
    }
    if {$x eq "" || $y eq "" || $layer eq ""} {
        error "a junction of net [[$wire getNet] getName] has no point before it"
    }
    list $x $y $layer
}

# Shapes of a routed wire
# Decode the dbWire as odb's dbWireShapeItr does, which the Tcl API lacks.
# dbWirePathItr, which it has, skips the patches (RECT) that the detailed
# router adds for minimum area.
proc dump::wire_shapes {net wire} {
    variable tech
    variable block
    variable operation
    variable operation_mask
    variable extension_flag
    variable exit_top_flag
    variable block_rule_flag
    set name [$net getName]
    set length [$wire length]
    set layer ""
    set half 0
    set has_width 0
    set points 0
    set previous_x 0
    set previous_y 0
    set previous_extension ""
    set index 0
    set shapes {}
    while {$index < $length} {
        set code [$wire getOpcode $index]
        set value [$wire getData $index]
        incr index
        set kind [expr {$code & $operation_mask}]

        # Path starts
        if {$kind in [list $operation(path) $operation(short) $operation(virtual)]} {
            set layer [odb::dbTechLayer_getTechLayer $tech $value]
            set points 0
            set half [expr {[$layer getWidth] >> 1}]
            continue
        }
        if {$kind == $operation(junction)} {
            lassign [previous_point $wire $value] previous_x previous_y layer
            set previous_extension ""
            set points 0
            set half [expr {[$layer getWidth] >> 1}]
            continue
        }
        if {$kind == $operation(rule)} {
            if {$code & $block_rule_flag} {
                set rule [odb::dbTechLayerRule_getTechLayerRule $block $value]
            } else {
                set rule [odb::dbTechLayerRule_getTechLayerRule $tech $value]
            }
            set half [expr {[$rule getWidth] >> 1}]
            set has_width 1
            continue
        }

        # Points
        if {$kind == $operation(x) || $kind == $operation(y)} {
            if {$kind == $operation(x)} {
                set x $value
                if {$points == 0} {
                    set code [$wire getOpcode $index]
                    set y [$wire getData $index]
                    incr index
                } else {
                    set y $previous_y
                }
            } else {
                if {$points == 0} {
                    error "net $name: a y coordinate starts a path"
                }
                set x $previous_x
                set y $value
            }
            set extension ""
            if {$code & $extension_flag} {
                set extension [$wire getData $index]
                incr index
            }
            if {[incr points] > 1} {
                set box [segment $previous_x $previous_y $previous_extension $x $y $extension $half]
                lappend shapes [list [$layer getName] {*}$box wire]
            }
            set previous_x $x
            set previous_y $y
            set previous_extension $extension
            continue
        }
        if {$kind == $operation(colinear)} {
            incr points
            if {$code & $extension_flag} {
                set previous_extension $value
                continue
            }
            if {$previous_extension ne ""} {
                set previous_extension ""
                continue
            }
            if {$points > 1} {
                set box [segment $previous_x $previous_y "" $previous_x $previous_y "" $half]
                lappend shapes [list [$layer getName] {*}$box wire]
            }
            continue
        }

        # Vias at the last point
        if {$kind == $operation(via) || $kind == $operation(tech_via)} {
            if {$kind == $operation(via)} {
                set via [odb::dbVia_getVia $block $value]
            } else {
                set via [odb::dbTechVia_getTechVia $tech $value]
            }
            if {$code & $exit_top_flag} {
                set layer [$via getTopLayer]
            } else {
                set layer [$via getBottomLayer]
            }
            if {!$has_width} {
                set half [expr {[$layer getWidth] >> 1}]
            }
            set previous_extension ""
            lappend shapes [list via $via $previous_x $previous_y]
            continue
        }

        # Patches, four offsets from the last point
        if {$kind == $operation(rect)} {
            set offsets [list $value]
            for {set operand 0} {$operand < 3} {incr operand} {
                lappend offsets [$wire getData $index]
                incr index
            }
            lassign $offsets x1 y1 x2 y2
            lappend shapes [list [$layer getName] \
                [expr {$previous_x + min($x1, $x2)}] [expr {$previous_y + min($y1, $y2)}] \
                [expr {$previous_x + max($x1, $x2)}] [expr {$previous_y + max($y1, $y2)}] rect]
            continue
        }

        # Terminals, properties and colours
        if {$kind in [list $operation(iterm) $operation(bterm) $operation(operand) $operation(property) \
                $operation(nop) $operation(color) $operation(via_color)]} {
            continue
        }
        error "net $name: unknown wire operation $code at $index"
    }
    return $shapes
}

# Shapes of dbWirePathItr, for comparison
proc dump::path_shapes {wire} {
    set shapes {}
    set iterator [odb::dbWirePathItr]
    set path [odb::dbWirePath]
    set step [odb::dbWirePathShape]
    $iterator begin $wire
    while {[$iterator getNextPath $path]} {
        while {[$iterator getNextShape $step]} {
            set shape [$step cget -shape]
            if {[$shape isVia]} {
                set via [$shape getTechVia]
                if {$via eq "NULL"} {
                    set via [$shape getVia]
                }
                lappend shapes [list [$via getName] [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
            } else {
                lappend shapes [list [[$shape getTechLayer] getName] \
                    [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
            }
        }
    }
    lsort $shapes
}

# Routed wire of a net, as records
# Check the decoding against dbWirePathItr on every segment and via, so
# that a change of the encoding in a later OpenROAD stops the dump.
proc dump::routed {net} {
    set wire [$net getWire]
    if {$wire eq "NULL" || $wire eq ""} {
        return 0
    }
    set name [$net getName]
    set decoded {}
    set count 0
    foreach shape [wire_shapes $net $wire] {
        if {[lindex $shape 0] eq "via"} {
            lassign $shape - via x y
            set bounds [$via getBBox]
            lappend decoded [list [$via getName] [expr {$x + [$bounds xMin]}] [expr {$y + [$bounds yMin]}] \
                [expr {$x + [$bounds xMax]}] [expr {$y + [$bounds yMax]}]]
            via_boxes $name regular $via $x $y
            incr count [llength [$via getBoxes]]
            continue
        }
        lassign $shape layer x1 y1 x2 y2 source
        if {$source eq "wire"} {
            lappend decoded [list $layer $x1 $y1 $x2 $y2]
        }
        record shape $name regular $layer $x1 $y1 $x2 $y2 $source
        incr count
    }
    if {[lsort $decoded] ne [path_shapes $wire]} {
        error "the wire of net $name decodes differently from dbWirePathItr"
    }
    return $count
}

# Special wires of a net, as records
proc dump::special {net} {
    set name [$net getName]
    set count 0
    foreach special [$net getSWires] {
        foreach box [$special getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL" || $via eq ""} {
                    set via [$box getBlockVia]
                }
                lassign [$box getViaXY] x y
                via_boxes $name special $via $x $y
                incr count [llength [$via getBoxes]]
                continue
            }
            record shape $name special [[$box getTechLayer] getName] \
                [$box xMin] [$box yMin] [$box xMax] [$box yMax] wire
            incr count
        }
    }
    return $count
}

# Block pins of a net, as records
proc dump::pins {net} {
    set name [$net getName]
    set count 0
    foreach terminal [$net getBTerms] {
        foreach pin [$terminal getBPins] {
            foreach box [$pin getBoxes] {
                record shape $name pin [[$box getTechLayer] getName] \
                    [$box xMin] [$box yMin] [$box xMax] [$box yMax] wire
                incr count
            }
        }
    }
    return $count
}

# Whole dump
proc dump::run {} {
    variable tech
    variable block
    variable records
    set odb [setting TEMPLATE_ODB]
    set output [setting TEMPLATE_DUMP]
    if {![file isfile $odb] || ![file readable $odb]} {
        error "cannot read $odb"
    }

    # Remove an earlier dump, so that a failed run leaves none to check
    file delete -force $output
    say "reading $odb"
    read_db $odb
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} {
        error "$odb holds no block"
    }
    set tech [[ord::get_db] getTech]

    # Header and instances
    record template dump [$block getName] units [$block getDbUnitsPerMicron]
    record section instances
    set instances 0
    foreach instance [$block getInsts] {
        set bounds [$instance getBBox]
        record instance [$instance getName] [[$instance getMaster] getName] [$instance getOrient] \
            {*}[$instance getOrigin] [$bounds xMin] [$bounds yMin] [$bounds xMax] [$bounds yMax]
        incr instances
    }

    # Nets
    record section nets
    set nets [$block getNets]
    foreach net $nets {
        record net [$net getName] [$net getSigType]
    }

    # Shapes, special, routed, then pins
    record section shapes
    set shapes 0
    foreach net $nets {
        incr shapes [special $net]
        incr shapes [routed $net]
        incr shapes [pins $net]
    }
    record end instances $instances nets [llength $nets] shapes $shapes

    file mkdir [file dirname $output]
    set file [open $output w]
    puts $file [join $records \n]
    close $file
    say "$instances instances, [llength $nets] nets, $shapes shapes in $output"
}

if {[catch {dump::run} message]} {
    puts "template dump: cannot run: $message"
    exit 2
}
