# Ring template boxes of the routed block
#
# Usage: TEMPLATE_BOXES_ODB=build/block/6_final.odb TEMPLATE_BOXES_OUT=build/doc/template_boxes.txt \
#            openroad -no_splash -no_init -exit doc/template_boxes.tcl
#
# Reads from the routed database, for each ring, the box of the template's
# cells (stages, tie and guard fill), the halo around it by the margins of
# block/template.tcl, and the boxes of the entry buffer and the first
# prescaler stage. Writes them one a line, in um, for doc/block_pictures.py:
#
#   ring_a template X1 Y1 X2 Y2
#
# Exits 1 when a cell is missing or a box is not where block/template.tcl
# puts the template.

source [file join [file dirname [file normalize [info script]]] .. block template.tcl]

namespace eval boxes {
    # Rings, each with the letter of its prescaler
    variable rings {ring_a a ring_b b}

    # Agreement with block/template.tcl, in um
    variable tolerance 0.001
}

# Progress
proc boxes::say {text} {
    puts "template boxes: $text"
    flush stdout
}

# Arguments
proc boxes::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    string trim $::env($name)
}

# Box in um, from a box in database units
proc boxes::microns {box} {
    set units [[ord::get_db_block] getDbUnitsPerMicron]
    lmap corner [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
        expr {double($corner) / $units}
    }
}

# Union of boxes in um
proc boxes::union {boxes} {
    set first [lindex $boxes 0]
    foreach box [lrange $boxes 1 end] {
        lassign $box x1 y1 x2 y2
        lset first 0 [expr {min([lindex $first 0], $x1)}]
        lset first 1 [expr {min([lindex $first 1], $y1)}]
        lset first 2 [expr {max([lindex $first 2], $x2)}]
        lset first 3 [expr {max([lindex $first 3], $y2)}]
    }
    return $first
}

# Template box of one ring, from its stages, tie and guard fill
proc boxes::template_box {ring} {
    set found {}
    foreach pattern [list ${ring}_stage_* ${ring}_tie ${ring}_guard_fill_*] {
        dict set found $pattern {}
    }
    foreach cell [[ord::get_db_block] getInsts] {
        foreach pattern [dict keys $found] {
            if {[string match $pattern [$cell getName]]} {
                dict lappend found $pattern [microns [$cell getBBox]]
            }
        }
    }
    dict for {pattern shapes} $found {
        if {![llength $shapes]} {
            error "no instance $pattern in the database"
        }
    }
    union [concat {*}[dict values $found]]
}

# Template box against block/template.tcl
proc boxes::check {ring box} {
    variable tolerance
    set wanted {}
    foreach {name origin_x origin_y} [template::origins] {
        if {$name eq $ring} {
            set wanted [list $origin_x $origin_y [expr {$origin_x + $template::width}] \
                [expr {$origin_y + $template::row}]]
        }
    }
    if {![llength $wanted]} {
        error "block/template.tcl has no origin for $ring"
    }
    foreach got $box want $wanted {
        if {abs($got - $want) > $tolerance} {
            error [format "%s cells span %s um, not the template box %s um of block/template.tcl" \
                $ring [format_box $box] [format_box $wanted]]
        }
    }
}

# Box as text
proc boxes::format_box {box} {
    format "%.3f %.3f %.3f %.3f" {*}$box
}

proc boxes::main {} {
    variable rings
    set database [setting TEMPLATE_BOXES_ODB]
    set out [setting TEMPLATE_BOXES_OUT]

    # Routed database
    if {![file isfile $database]} {
        error "no routed database $database"
    }
    read_db $database
    say "read $database"

    # Boxes of each ring
    set lines {}
    foreach {ring letter} $rings {
        set box [template_box $ring]
        check $ring $box
        lassign $box x1 y1 x2 y2
        set halo [list [expr {$x1 - $template::halo_x}] [expr {$y1 - $template::halo_y}] \
            [expr {$x2 + $template::halo_x}] [expr {$y2 + $template::halo_y}]]
        set buffer [microns [[template::instance ${ring}_enable_buffer] getBBox]]
        set prescaler [microns [[template::instance prescale_${letter}_0] getBBox]]
        foreach {part shape} [list template $box halo $halo buffer $buffer prescaler $prescaler] {
            lappend lines "$ring $part [format_box $shape]"
        }
        say "$ring template [format_box $box] um, halo [format_box $halo] um"
    }

    # Boxes file
    file mkdir [file dirname $out]
    set file [open $out.part w]
    puts $file [join $lines \n]
    close $file
    file rename -force $out.part $out
    say "wrote $out"
}

if {[catch {boxes::main} message]} {
    puts "template boxes: FAIL $message"
    exit 1
}
exit 0
