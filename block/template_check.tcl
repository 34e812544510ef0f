# Template check of puf_tracker
#
# Usage: tclsh block/template_check.tcl DUMP
#
# Compares the two ring templates in the dump of block/template_dump.tcl.
# A finding is written as one line and makes the check fail (exit 1):
#
#   - ring B is not ring A moved vertically by an even number of 3.78 um
#     rows or horizontally by a multiple of the 75.6 um strap pitch, the
#     move being the one from ring_a_stage_0 to ring_b_stage_0;
#   - an instance of ring A (ring_a_*, prescale_a_0) has no ring B twin,
#     or the other way round, or the twins differ in master, orientation
#     or moved origin;
#   - a shape of a ring A net (ring_a_*) has no equal shape, moved, in the
#     ring B twin net, or the other way round;
#   - a shape of any net other than the ring's own nets (ring_a_* for
#     ring A) and the supply nets (of type POWER or GROUND: VDD, VSS)
#     overlaps the ring's halo: the bounding box of its stages, tie and
#     guard fills grown by 2.0 um; a shape touching the halo's edge lies
#     outside it;
#   - a shape of any net other than the ring's own nets and the supply
#     nets overlaps the halo of a piece of a net the ring drives: a shape
#     of a chain node or of the tap (ring_a_node_N, ring_a_tap for ring A)
#     grown by 2.0 um; a shape touching the halo's edge lies outside it,
#     and a shape near several pieces is named once, with the first piece
#     in the order of net names and dump lines;
#   - an instance other than the ring's own (ring_a_*, prescale_a_0) and
#     the fill cells (sg13g2_fill_*) overlaps the halo of such a piece; an
#     instance touching the halo's edge lies outside it;
#   - the supply shapes clipped to ring A's halo, moved, differ from those
#     clipped to the same halo moved onto ring B.
#
# Exit status 2, with a line "template check: cannot run: ...", for a
# missing, empty, cut or garbled dump and for a missing ring_a_stage_0 or
# ring_b_stage_0.

namespace eval check {
    # Rules of the templates
    # An odd number of rows would put ring B in a row of flipped
    # orientation, and a horizontal move off the 75.6 um pitch of the
    # platform's straps would put other straps over it.
    variable row 3.78
    variable strap_pitch 75.6
    variable halo 2.0

    # Anchors of the move from ring A to ring B
    variable anchor_a ring_a_stage_0
    variable anchor_b ring_b_stage_0

    # Words of the dump
    variable orientations {R0 R90 R180 R270 MX MY MXR90 MYR90}
    variable signal_types {SIGNAL POWER GROUND CLOCK ANALOG RESET SCAN TIEOFF}
    variable supply_types {POWER GROUND}

    # Output and findings of the current run
    variable verbose 1
    variable findings {}
    variable units 1000
}

# Progress
proc check::say {text} {
    variable verbose
    if {$verbose} {
        puts "template check: $text"
        flush stdout
    }
}

# Finding, printed as it is found
proc check::finding {text} {
    variable findings
    lappend findings $text
    say $text
}

# Database units as um
proc check::um {value} {
    variable units
    format %.3f [expr {double($value) / $units}]
}

proc check::point {x y} {
    return "[um $x] [um $y] um"
}

proc check::box {x1 y1 x2 y2} {
    return "[um $x1] [um $y1] [um $x2] [um $y2] um"
}

# Dump as a dict
#
# Keys: design, units, instances (name to master, orientation, origin and
# box), nets (name to signal type) and shapes (net to a list of kind,
# layer, box and source).
proc check::read_dump {path} {
    variable orientations
    variable signal_types
    if {[catch {open $path r} file]} {
        error "cannot read $path"
    }
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} {
        error "$path is an empty dump"
    }

    set number 0
    set section header
    set ended 0
    set instances [dict create]
    set nets [dict create]
    set shapes [dict create]
    set shape_count 0
    set integer {(-?\d+)}
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$ended} {
            error "line $number follows the end line: '$line'"
        }

        # Header
        if {$number == 1} {
            if {![regexp {^template dump (\S+) units (\d+)$} $line -> design units] || $units == 0} {
                error "$path is not a template dump: line 1 is '$line'"
            }
            continue
        }

        # Sections in order
        if {[regexp {^section (\S+)$} $line -> name]} {
            set next [dict get {header instances instances nets nets shapes shapes none} $section]
            if {$name ne $next} {
                error "line $number: section $name where section $next belongs"
            }
            set section $name
            continue
        }

        # One pattern per kind of record
        if {$section eq "instances" && [regexp "^instance (\\S+) (\\S+) (\\S+)[string repeat " $integer" 6]\$" \
                $line -> name master orientation x y x1 y1 x2 y2]} {
            if {$orientation ni $orientations} {
                error "line $number: orientation $orientation is not one of [join $orientations {, }]"
            }
            if {[dict exists $instances $name]} {
                error "line $number: a second instance $name"
            }
            dict set instances $name [dict create master $master orientation $orientation \
                x $x y $y box [list $x1 $y1 $x2 $y2]]
        } elseif {$section eq "nets" && [regexp {^net (\S+) (\S+)$} $line -> name type]} {
            if {$type ni $signal_types} {
                error "line $number: signal type $type is not one of [join $signal_types {, }]"
            }
            if {[dict exists $nets $name]} {
                error "line $number: a second net $name"
            }
            dict set nets $name $type
            dict set shapes $name {}
        } elseif {$section eq "shapes" && [regexp "^shape (\\S+) (special|regular|pin) (\\S+)[string repeat " $integer" 4] (\\S+)\$" \
                $line -> name kind layer x1 y1 x2 y2 source]} {
            if {![dict exists $nets $name]} {
                error "line $number: a shape of net $name, which the dump does not list"
            }
            if {$x1 > $x2 || $y1 > $y2} {
                error "line $number: the box of $name runs backwards: '$line'"
            }
            dict lappend shapes $name [list $kind $layer $x1 $y1 $x2 $y2 $source]
            incr shape_count
        } elseif {$section eq "shapes" && [regexp {^end instances (\d+) nets (\d+) shapes (\d+)$} \
                $line -> instance_total net_total shape_total]} {
            foreach {name total counted} [list instances $instance_total [dict size $instances] \
                    nets $net_total [dict size $nets] shapes $shape_total $shape_count] {
                if {$total != $counted} {
                    error "the end line gives $total $name, the dump has $counted: cut or garbled"
                }
            }
            set ended 1
        } else {
            error "line $number cannot be parsed in section $section: '$line'"
        }
    }

    # Whole dump
    if {$section ne "shapes"} {
        error "the dump is cut: no section [dict get {header instances instances nets nets shapes} $section]"
    }
    if {!$ended} {
        error "the dump is cut: no end line after line $number"
    }
    dict create design $design units $units instances $instances nets $nets shapes $shapes
}

# Instances of one ring, its own and the prescaler it drives
proc check::ring_instances {instances ring} {
    set letter [string index $ring end]
    set names {}
    foreach name [dict keys $instances] {
        if {[string match ${ring}_* $name] || $name eq "prescale_${letter}_0"} {
            lappend names $name
        }
    }
    lsort -dictionary $names
}

# Name of the twin in the other ring
proc check::twin {name from to} {
    set from_letter [string index $from end]
    set to_letter [string index $to end]
    if {$name eq "prescale_${from_letter}_0"} {
        return prescale_${to_letter}_0
    }
    return $to[string range $name [string length $from] end]
}

# Halo of one ring
# Grow the box of the template cells only: the enable buffer and the
# prescaler sit outside the halo and are reached by the ring's own nets.
proc check::halo {instances ring} {
    set bounds {}
    foreach name [dict keys $instances] {
        if {![regexp "^${ring}_(stage_\\d+|tie|guard_fill_\\d+_\\d+)\$" $name]} {
            continue
        }
        lassign [dict get $instances $name box] x1 y1 x2 y2
        if {$bounds eq ""} {
            set bounds [list $x1 $y1 $x2 $y2]
        } else {
            lassign $bounds left bottom right top
            set bounds [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
                [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
        }
    }
    grown $bounds
}

# Box grown by the halo
proc check::grown {shape} {
    variable halo
    variable units
    set grow [expr {round($halo * $units)}]
    lassign $shape left bottom right top
    list [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
}

# Overlap of a box with a halo, or nothing when they only touch or miss
proc check::overlap {shape halo} {
    lassign $shape x1 y1 x2 y2
    lassign $halo left bottom right top
    set x1 [expr {max($x1, $left)}]
    set y1 [expr {max($y1, $bottom)}]
    set x2 [expr {min($x2, $right)}]
    set y2 [expr {min($y2, $top)}]
    if {$x1 < $x2 && $y1 < $y2} {
        return [list $x1 $y1 $x2 $y2]
    }
    return {}
}

# Box moved
proc check::moved {shape shift_x shift_y} {
    lassign $shape x1 y1 x2 y2
    list [expr {$x1 + $shift_x}] [expr {$y1 + $shift_y}] [expr {$x2 + $shift_x}] [expr {$y2 + $shift_y}]
}

# Move from ring A to ring B
proc check::translation {instances} {
    variable anchor_a
    variable anchor_b
    variable row
    variable strap_pitch
    variable units
    foreach name [list $anchor_a $anchor_b] {
        if {![dict exists $instances $name]} {
            error "the dump has no instance $name"
        }
    }
    set shift_x [expr {[dict get $instances $anchor_b x] - [dict get $instances $anchor_a x]}]
    set shift_y [expr {[dict get $instances $anchor_b y] - [dict get $instances $anchor_a y]}]
    set pair [expr {2 * round($row * $units)}]
    set pitch [expr {round($strap_pitch * $units)}]
    set move "ring B is ring A moved by [point $shift_x $shift_y]"
    if {$shift_x == 0 && $shift_y != 0 && $shift_y % $pair == 0} {
        say "$move: vertical by [expr {$shift_y / ($pair / 2)}] rows of $row um, an even number"
    } elseif {$shift_y == 0 && $shift_x != 0 && $shift_x % $pitch == 0} {
        set count [expr {$shift_x / $pitch}]
        say "$move: horizontal by $count strap [expr {abs($count) == 1 ? "pitch" : "pitches"}] of $strap_pitch um"
    } else {
        finding "$move, neither vertical by an even number of $row um rows\
            nor horizontal by a multiple of $strap_pitch um"
    }
    list $shift_x $shift_y
}

# Instances of both rings
proc check::compare_instances {instances shift_x shift_y} {
    set pairs 0
    set ring_a [ring_instances $instances ring_a]
    foreach name $ring_a {
        set other [twin $name ring_a ring_b]
        if {![dict exists $instances $other]} {
            finding "$name has no twin $other in ring B"
            continue
        }
        incr pairs
        set first [dict get $instances $name]
        set second [dict get $instances $other]
        foreach field {master orientation} {
            if {[dict get $first $field] ne [dict get $second $field]} {
                finding "$other has $field [dict get $second $field], its twin $name [dict get $first $field]"
            }
        }
        set x [expr {[dict get $first x] + $shift_x}]
        set y [expr {[dict get $first y] + $shift_y}]
        if {[dict get $second x] != $x || [dict get $second y] != $y} {
            finding "$other has its origin at [point [dict get $second x] [dict get $second y]],\
                its twin $name moved has it at [point $x $y]"
        }
    }
    foreach name [ring_instances $instances ring_b] {
        set other [twin $name ring_b ring_a]
        if {$other ni $ring_a} {
            finding "$name has no twin $other in ring A"
        }
    }
    say "$pairs instance pairs compared"
}

# Multiset of shapes, as a dict of shape to count
proc check::counted {shapes} {
    set counts [dict create]
    foreach shape $shapes {
        dict incr counts $shape
    }
    return $counts
}

# Shapes of the first multiset that the second lacks
proc check::missing {first second} {
    set lacking {}
    dict for {shape count} $first {
        set present 0
        if {[dict exists $second $shape]} {
            set present [dict get $second $shape]
        }
        for {set extra $present} {$extra < $count} {incr extra} {
            lappend lacking $shape
        }
    }
    return $lacking
}

# Nets of both rings, shape by shape
proc check::compare_nets {nets shapes shift_x shift_y} {
    set pairs 0
    set compared 0
    set ring_a [lsort -dictionary [lsearch -all -inline -glob [dict keys $nets] ring_a_*]]
    foreach name $ring_a {
        set other [twin $name ring_a ring_b]
        if {![dict exists $nets $other]} {
            finding "net $name has no twin $other in ring B"
            continue
        }
        incr pairs
        set first {}
        foreach shape [dict get $shapes $name] {
            lassign $shape kind layer x1 y1 x2 y2 source
            lappend first [list $kind $layer {*}[moved [list $x1 $y1 $x2 $y2] $shift_x $shift_y] $source]
        }
        set first [counted $first]
        set second [counted [dict get $shapes $other]]
        incr compared [llength [dict get $shapes $name]]
        foreach shape [missing $first $second] {
            lassign $shape kind layer x1 y1 x2 y2 source
            lassign [moved [list $x1 $y1 $x2 $y2] [expr {-$shift_x}] [expr {-$shift_y}]] left bottom right top
            finding "$name $kind $layer [box $left $bottom $right $top] ($source), moved to [box $x1 $y1 $x2 $y2],\
                has no twin in $other"
        }
        foreach shape [missing $second $first] {
            lassign $shape kind layer x1 y1 x2 y2 source
            finding "$other $kind $layer [box $x1 $y1 $x2 $y2] ($source) has no twin in $name"
        }
    }
    foreach name [lsearch -all -inline -glob [dict keys $nets] ring_b_*] {
        if {[twin $name ring_b ring_a] ni $ring_a} {
            finding "net $name has no twin [twin $name ring_b ring_a] in ring A"
        }
    }
    say "$pairs net pairs compared, $compared shapes of ring A"
}

# Foreign shapes in each ring's halo
proc check::foreign {nets shapes halos} {
    variable supply_types
    foreach {ring halo} $halos {
        set letter [string toupper [string index $ring end]]
        set checked 0
        foreach name [lsort -dictionary [dict keys $nets]] {
            if {[string match ${ring}_* $name] || [dict get $nets $name] in $supply_types} {
                continue
            }
            foreach shape [dict get $shapes $name] {
                incr checked
                lassign $shape kind layer x1 y1 x2 y2 source
                if {[overlap [list $x1 $y1 $x2 $y2] $halo] ne ""} {
                    finding "net $name $kind $layer [box $x1 $y1 $x2 $y2] ($source) lies in the halo of ring $letter,\
                        [box {*}$halo]"
                }
            }
        }
        say "$checked shapes of other nets checked against the halo of ring $letter"
    }
}

# Pieces of the nets a ring drives
# Each piece is its text for a finding and its halo, in the order of net
# names and, within a net, of the dump's lines.
proc check::pieces {nets shapes ring} {
    set pieces {}
    foreach name [lsort -dictionary [dict keys $nets]] {
        if {![regexp "^${ring}_(node_\\d+|tap)\$" $name]} {
            continue
        }
        foreach shape [dict get $shapes $name] {
            lassign $shape kind layer x1 y1 x2 y2 source
            lappend pieces "$name $kind $layer [box $x1 $y1 $x2 $y2] ($source)" [grown [list $x1 $y1 $x2 $y2]]
        }
    }
    return $pieces
}

# First piece whose halo a box overlaps, or nothing
proc check::piece_near {shape pieces} {
    foreach {piece halo} $pieces {
        if {[overlap $shape $halo] ne ""} {
            return $piece
        }
    }
    return {}
}

# Foreign shapes and cells near each ring's pieces
proc check::near_pieces {nets shapes instances} {
    variable supply_types
    variable halo
    foreach ring {ring_a ring_b} {
        set letter [string toupper [string index $ring end]]
        set pieces [pieces $nets $shapes $ring]

        # Shapes of other nets
        set checked 0
        foreach name [lsort -dictionary [dict keys $nets]] {
            if {[string match ${ring}_* $name] || [dict get $nets $name] in $supply_types} {
                continue
            }
            foreach shape [dict get $shapes $name] {
                incr checked
                lassign $shape kind layer x1 y1 x2 y2 source
                set piece [piece_near [list $x1 $y1 $x2 $y2] $pieces]
                if {$piece ne ""} {
                    finding "net $name $kind $layer [box $x1 $y1 $x2 $y2] ($source) lies in the $halo um halo\
                        of ring $letter's piece $piece"
                }
            }
        }

        # Other cells
        set own [ring_instances $instances $ring]
        set cells 0
        foreach name [lsort -dictionary [dict keys $instances]] {
            set master [dict get $instances $name master]
            if {$name in $own || [string match sg13g2_fill_* $master]} {
                continue
            }
            incr cells
            set piece [piece_near [dict get $instances $name box] $pieces]
            if {$piece ne ""} {
                finding "instance $name $master [box {*}[dict get $instances $name box]] lies in the $halo um halo\
                    of ring $letter's piece $piece"
            }
        }
        say "$checked shapes of other nets and $cells other cells checked against the halos\
            of ring $letter's [expr {[llength $pieces] / 2}] pieces"
    }
}

# Supply shapes in both halos
# Clip ring B's shapes to ring A's halo moved, so that this comparison
# sees the supply alone when an instance has moved.
proc check::compare_supply {nets shapes halo shift_x shift_y} {
    variable supply_types
    set first {}
    set second {}
    set moved_halo [moved $halo $shift_x $shift_y]
    foreach name [lsort -dictionary [dict keys $nets]] {
        if {[dict get $nets $name] ni $supply_types} {
            continue
        }
        foreach shape [dict get $shapes $name] {
            lassign $shape kind layer x1 y1 x2 y2
            set clipped [overlap [list $x1 $y1 $x2 $y2] $halo]
            if {$clipped ne ""} {
                lappend first [list $name $layer {*}[moved $clipped $shift_x $shift_y]]
            }
            set clipped [overlap [list $x1 $y1 $x2 $y2] $moved_halo]
            if {$clipped ne ""} {
                lappend second [list $name $layer {*}$clipped]
            }
        }
    }
    set first_counts [counted $first]
    set second_counts [counted $second]
    foreach shape [missing $first_counts $second_counts] {
        lassign $shape name layer x1 y1 x2 y2
        lassign [moved [list $x1 $y1 $x2 $y2] [expr {-$shift_x}] [expr {-$shift_y}]] left bottom right top
        finding "supply $name $layer [box $left $bottom $right $top] in the halo of ring A has no twin in ring B"
    }
    foreach shape [missing $second_counts $first_counts] {
        lassign $shape name layer x1 y1 x2 y2
        finding "supply $name $layer [box $x1 $y1 $x2 $y2] in the halo of ring B has no twin in ring A"
    }
    say "[llength $first] supply shapes in the halo of ring A, [llength $second] in that of ring B, compared"
}

# Whole check, as its list of findings
proc check::run {path} {
    variable findings
    variable units
    set findings {}
    say "reading $path"
    set dump [read_dump $path]
    set units [dict get $dump units]
    set instances [dict get $dump instances]
    set nets [dict get $dump nets]
    set shapes [dict get $dump shapes]
    set total 0
    dict for {name net_shapes} $shapes {
        incr total [llength $net_shapes]
    }
    say "[dict get $dump design]: [dict size $instances] instances, [dict size $nets] nets, $total shapes"

    # Rings against each other
    lassign [translation $instances] shift_x shift_y
    compare_instances $instances $shift_x $shift_y
    compare_nets $nets $shapes $shift_x $shift_y

    # Halos
    set halos [list ring_a [halo $instances ring_a] ring_b [halo $instances ring_b]]
    foreach {ring halo} $halos {
        say "halo of [string map {ring_a {ring A} ring_b {ring B}} $ring]: [box {*}$halo]"
    }
    foreign $nets $shapes $halos
    near_pieces $nets $shapes $instances
    compare_supply $nets $shapes [dict get $halos ring_a] $shift_x $shift_y
    return $findings
}

proc check::main {path} {
    if {[catch {run $path} message]} {
        puts "template check: cannot run: $message"
        return 2
    }
    set count [llength $message]
    if {$count == 1} {
        puts "template check: FAIL, 1 finding"
        return 1
    }
    if {$count > 1} {
        puts "template check: FAIL, $count findings"
        return 1
    }
    puts "template check: pass"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts "template check: cannot run: usage: tclsh block/template_check.tcl DUMP"
        exit 2
    }
    exit [check::main [lindex $argv 0]]
}
