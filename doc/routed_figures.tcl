# Routed block figures
#
# Usage: ROUTED_FIGURES_BLOCK=build/block ROUTED_FIGURES_OUT=build/doc/routed_figures.txt \
#            openroad -no_splash -no_init -exit doc/routed_figures.tcl
#
# Prints the datasheet's figures of the routed puf_tracker, one
# `name = value` a line, and writes the same lines to OUT:
#
#   - instances, standard-cell area, core utilisation, die and core, from
#     BLOCK/6_final.odb
#   - routed wire length, in all and per routing layer, and vias, from the
#     detailed router's closing summary in its log; these count the signal
#     nets the router drew, not the supply grid nor the templates' special
#     wires
#   - DRC violations of the router's last iteration, held to its DRC report
#   - the flow's wall time, the Total of the elapsed table in BLOCK/flow.log
#
# Exits 1 when a file or a figure is missing or unreadable, and then leaves
# no OUT behind. The tests source this file in tclsh for its parsers.

namespace eval figures {
    variable flow_folder {flow ihp-sg13g2 puf_tracker base}
    variable route_log 5_2_route.log
    variable drc_report 5_route_drc.rpt

    # Master types of physical-only cells
    variable physical_only {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP ENDCAP_PRE ENDCAP_POST
        ENDCAP_TOPLEFT ENDCAP_TOPRIGHT ENDCAP_BOTTOMLEFT ENDCAP_BOTTOMRIGHT}

    variable number {\d+(?:\.\d+)?}
}

# Progress
proc figures::say {text} {
    puts "routed figures: $text"
    flush stdout
}

# Arguments
proc figures::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    string trim $::env($name)
}

# Whole text of a file, or fail
proc figures::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Router's closing summary
# Take the last violation count before "Complete detail routing" and the
# wire lengths and vias after it, up to the router's next message. Hold the
# layers to the total and the up-via table to the via count, so that a
# garbled summary fails rather than print a wrong figure.
proc figures::route_summary {text} {
    variable number
    set marker {[INFO DRT-0198] Complete detail routing.}
    set at [string last $marker $text]
    if {$at < 0} {
        error "the router log has no '$marker'"
    }

    # Violations of the last iteration
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} \
        [string range $text 0 $at]]
    if {![llength $counts]} {
        error "the router log has no violation count before '$marker'"
    }
    set violations [lindex $counts end]

    # Summary block
    set block [string range $text [expr {$at + [string length $marker]}] end]
    set next [string first "\n\[INFO " $block]
    if {$next >= 0} {
        set block [string range $block 0 $next]
    }

    # Wire lengths
    set totals [regexp -all -inline -line "^Total wire length = ($number) um\\.\\s*\$" $block]
    if {[llength $totals] != 2} {
        error "the router's summary has [expr {[llength $totals] / 2}] total wire lengths, not one"
    }
    set length [lindex $totals 1]
    set layers {}
    foreach {line layer value} [regexp -all -inline -line \
            "^Total wire length on LAYER (\\S+) = ($number) um\\.\\s*\$" $block] {
        if {[dict exists $layers $layer]} {
            error "the router's summary gives layer $layer twice"
        }
        dict set layers $layer $value
    }
    if {![dict size $layers]} {
        error "the router's summary has no wire length per layer"
    }
    set sum [tcl::mathop::+ {*}[dict values $layers]]
    if {abs($sum - $length) > [dict size $layers] + 1} {
        error "the router's layers sum to $sum um, not its total of $length um"
    }

    # Vias against the up-via table
    if {![regexp -line {^Total number of vias = (\d+)\.\s*$} $block -> vias]} {
        error "the router's summary has no via count"
    }
    set table [up_vias $block]
    if {[lindex $table 0] != $vias || [lindex $table 1] != $vias || [lindex $table 2] != $vias} {
        error "the router's via count $vias disagrees with its up-via table: [join $table {, }]"
    }
    dict create violations $violations length $length layers $layers vias $vias
}

# Up-via table: its stated total, its closing total and the sum of its rows
proc figures::up_vias {block} {
    set lines [lmap line [split $block \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    set at [lsearch -regexp $lines {^Up-via summary \(total \d+\):$}]
    if {$at < 0} {
        error "the router's summary has no up-via table"
    }
    regexp {(\d+)} [lindex $lines $at] -> stated
    set rule {^-+$}
    if {![regexp $rule [lindex $lines [incr at]]]} {
        error "the router's up-via table has no rule under its title"
    }
    set sum 0
    while {![regexp $rule [lindex $lines [incr at]]]} {
        if {![regexp {^(\S+)\s+(\d+)$} [lindex $lines $at] -> layer count]} {
            error "the router's up-via table has a line that is no layer and count: [lindex $lines $at]"
        }
        incr sum $count
    }
    if {![regexp {^(\d+)$} [lindex $lines [incr at]] -> total]} {
        error "the router's up-via table has no total under its rows"
    }
    list $stated $total $sum
}

# Violations in the router's DRC report
# An empty report is the router's way of saying none.
proc figures::report_violations {text} {
    set types [regexp -all -line {^\s*violation type:} $text]
    set boxes [regexp -all -line {^\s*bbox = \(} $text]
    if {$types != $boxes} {
        error "the DRC report has $types violation types but $boxes boxes"
    }
    if {!$types && [string trim $text] ne ""} {
        error "the DRC report is neither empty nor a list of violations"
    }
    return $types
}

# Flow's wall time
# Take the Total of the last elapsed table, which ORFS prints after the
# whole flow, and hold it to the sum of the table's steps.
proc figures::flow_seconds {text} {
    set lines [split $text \n]
    set end [lsearch -all -regexp $lines {^Total\s}]
    if {![llength $end]} {
        error "the flow log has no elapsed table with a Total line"
    }
    set end [lindex $end end]
    if {![regexp {^Total\s+(\d+)\s+\d+\s*$} [lindex $lines $end] -> total]} {
        error "the flow log's Total line is not 'Total SECONDS MEGABYTES': [lindex $lines $end]"
    }
    set sum 0
    set steps 0
    for {set index [expr {$end - 1}]} {$index >= 0} {incr index -1} {
        set line [lindex $lines $index]
        if {[regexp {^Log\s+Elapsed/s\s} $line]} {
            break
        }
        if {![regexp {^(\S+)\s+(\d+)\s+\d+\s+\S+\s*$} $line -> step seconds]} {
            error "the flow log's elapsed table has a line that is no step: $line"
        }
        incr sum $seconds
        incr steps
    }
    if {$index < 0} {
        error "the flow log's Total line has no table header above it"
    }
    if {!$steps} {
        error "the flow log's elapsed table has no steps"
    }
    if {$sum != $total} {
        error "the flow log's steps sum to $sum s, not its Total of $total s"
    }
    dict create seconds $total steps $steps
}

# Figures of the routed database
proc figures::database {path} {
    variable physical_only
    if {![file isfile $path]} {
        error "no routed database $path"
    }
    read_db $path
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]

    # Instances and cell area
    set all 0
    set logic 0
    set fill 0
    set area 0.0
    foreach cell [$block getInsts] {
        set master [$cell getMaster]
        set kind [$master getType]
        incr all
        if {$kind eq "CORE_SPACER"} {
            incr fill
        }
        if {$kind in $physical_only} {
            continue
        }
        incr logic
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
    if {!$logic} {
        error "the routed database has no instance other than physical-only cells"
    }

    # Die and core
    set sizes {}
    foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
        set width [expr {double([$box dx]) / $units}]
        set height [expr {double([$box dy]) / $units}]
        if {$width <= 0 || $height <= 0} {
            error "the routed database has an empty $name area"
        }
        dict set sizes $name [list $width $height]
    }
    lassign [dict get $sizes core] core_width core_height
    dict create all $all logic $logic fill $fill area $area sizes $sizes \
        utilisation [expr {100.0 * $area / ($core_width * $core_height)}]
}

# Figure lines
proc figures::lines {database route drc flow} {
    set lines {}
    lappend lines "instances_with_fill = [dict get $database all]"
    lappend lines "instances_without_physical_only = [dict get $database logic]"
    lappend lines "fill_cells = [dict get $database fill]"
    lappend lines [format "standard_cell_area_um2 = %.2f" [dict get $database area]]
    lappend lines [format "core_utilisation_pct = %.2f" [dict get $database utilisation]]
    foreach name {die core} {
        lappend lines [format "%s_um = %.2f x %.2f" $name {*}[dict get $database sizes $name]]
    }
    lappend lines "routed_wire_length_um = [dict get $route length]"
    dict for {layer length} [dict get $route layers] {
        lappend lines "routed_wire_length_${layer}_um = $length"
    }
    lappend lines "routed_vias = [dict get $route vias]"
    lappend lines "drc_violations = $drc"
    lappend lines "flow_wall_time_s = [dict get $flow seconds]"
    return $lines
}

proc figures::main {} {
    variable flow_folder
    variable route_log
    variable drc_report
    set folder [setting ROUTED_FIGURES_BLOCK]
    set out [setting ROUTED_FIGURES_OUT]

    # Remove old figures, so that a failed run leaves none behind
    file delete $out

    # Router's log and DRC report
    set logs [file join $folder {*}[linsert $flow_folder 1 logs]]
    set reports [file join $folder {*}[linsert $flow_folder 1 reports]]
    set route [route_summary [read_text [file join $logs $route_log] "router log"]]
    set drc [report_violations [read_text [file join $reports $drc_report] "DRC report"]]
    if {$drc != [dict get $route violations]} {
        error "the DRC report lists $drc violations, the router's log [dict get $route violations]"
    }
    say "read the router's summary and DRC report, $drc violations"

    # Flow's elapsed table
    set flow [flow_seconds [read_text [file join $folder flow.log] "flow log"]]
    say "read the flow's elapsed table, [dict get $flow steps] steps"

    # Routed database
    set database [database [file join $folder 6_final.odb]]
    say "read [file join $folder 6_final.odb]"

    # Figures out
    set lines [lines $database $route $drc $flow]
    foreach line $lines {
        puts $line
    }
    file mkdir [file dirname $out]
    set file [open $out.part w]
    puts $file [join $lines \n]
    close $file
    file rename -force $out.part $out
    say "wrote $out"
}

# Run by openroad, not when the tests source this file
if {[namespace exists ::ord]} {
    if {[catch {figures::main} message]} {
        puts "routed figures: FAIL $message"
        exit 1
    }
    exit 0
}
