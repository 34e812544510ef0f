# Routed figures tests
#
# Usage: tclsh tests/doc/test_routed_figures.tcl, from the repository's root
#
# The cases in tests/cases/doc, cut from a routed build:
#
#   route_log.out       the detailed router's log from its 2nd
#                       optimization iteration, 12 violations, to its
#                       closing summary: 0 violations, 3121 um of wire,
#                       1592 um on Metal2, 1517 on Metal3, 11 on Metal4,
#                       none on the other four layers, 702 vias
#   flow_log.out        the flow log's table after one step, without a
#                       Total, then the whole flow's table of 19 steps
#                       with a Total of 56 s
#   drc_report.txt      two violations in the router's report format,
#                       as ORFS's util/viewDrc.py reads it
#
# The whole runs need openroad, which starts in a second or so.

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. doc routed_figures.tcl]
test::setup routed_figures

set script [file join $test::root doc routed_figures.tcl]

# Case file of tests/cases/doc
proc case_file {name} {
    file join $test::root tests cases doc $name
}

# Case text with its last match of a string edited
# The router's closing summary comes last in its log.
proc edited {name from to} {
    set text [test::text [case_file $name]]
    set at [string last $from $text]
    if {$at < 0} {
        error "$name has no '$from'"
    }
    string replace $text $at [expr {$at + [string length $from] - 1}] $to
}

# Block folder of the flow's logs in scratch, without a database
proc block {name {route ""}} {
    set folder [test::scratch $name]
    file delete -force $folder
    if {$route eq ""} {
        set route [test::text [case_file route_log.out]]
    }
    test::write [file join $folder flow logs ihp-sg13g2 puf_tracker base 5_2_route.log] $route
    test::write [file join $folder flow reports ihp-sg13g2 puf_tracker base 5_route_drc.rpt] ""
    test::write [file join $folder flow.log] [test::text [case_file flow_log.out]]
    return $folder
}

# Whole script in openroad
proc run {folder out} {
    set ::env(ROUTED_FIGURES_BLOCK) $folder
    set ::env(ROUTED_FIGURES_OUT) $out
    exec openroad -no_splash -no_init -exit $::script
}

proc run_fails {words folder out} {
    set message [test::fails $words {run $folder $out}]
    if {![regexp -line {^routed figures: FAIL } $message]} {
        error "no FAIL line in: $message"
    }
}


# Router's log
test::case "the closing summary and the last violation count are read" {
    set route [figures::route_summary [test::text [case_file route_log.out]]]
    test::equal [dict get $route violations] 0
    test::equal [dict get $route length] 3121
    test::equal [dict get $route vias] 702
    test::equal [dict get $route layers] \
        {Metal1 0 Metal2 1592 Metal3 1517 Metal4 11 Metal5 0 TopMetal1 0 TopMetal2 0}
}

test::case "a log that stops before the end of routing fails" {
    set text [test::text [case_file route_log.out]]
    set cut [string range $text 0 [string first {[INFO DRT-0198]} $text]-1]
    test::fails "no '\[INFO DRT-0198\] Complete detail routing.'" {figures::route_summary $cut}
}

test::case "a garbled layer length fails" {
    set text [edited route_log.out "LAYER Metal2 = 1592 um." "LAYER Metal2 = 15 92 um."]
    test::fails "layers sum to 1528 um, not its total of 3121 um" {figures::route_summary $text}
}

test::case "a via count against its up-via table fails" {
    set text [edited route_log.out "Total number of vias = 702." "Total number of vias = 720."]
    test::fails "via count 720 disagrees" {figures::route_summary $text}
}

test::case "a garbled up-via row fails" {
    set text [edited route_log.out "   Metal2    311" "   Metal2    3i1"]
    test::fails "no layer and count: Metal2    3i1" {figures::route_summary $text}
}

# DRC report
test::case "an empty DRC report counts none and a full one each violation" {
    test::equal [figures::report_violations ""] 0
    test::equal [figures::report_violations [test::text [case_file drc_report.txt]]] 2
}

test::case "a garbled DRC report fails" {
    test::fails "neither empty nor a list" {figures::report_violations "no violations\n"}
    set text [edited drc_report.txt "\tbbox = ( 80.1" "\tbox ( 80.1"]
    test::fails "2 violation types but 1 boxes" {figures::report_violations $text}
}

# Flow log
test::case "the wall time is the Total of the whole flow's table" {
    set flow [figures::flow_seconds [test::text [case_file flow_log.out]]]
    test::equal [dict get $flow seconds] 56
    test::equal [dict get $flow steps] 19
}

test::case "a flow log without a Total fails" {
    set text [edited flow_log.out "Total                             56" "Tot"]
    test::fails "no elapsed table with a Total line" {figures::flow_seconds $text}
}

test::case "a garbled Total or step fails" {
    set text [edited flow_log.out "Total                             56" "Total                             5x6"]
    test::fails "is not 'Total SECONDS MEGABYTES'" {figures::flow_seconds $text}
    set text [edited flow_log.out "5_2_route                         28" "5_2_route                         82"]
    test::fails "steps sum to 110 s, not its Total of 56 s" {figures::flow_seconds $text}
    set text [edited flow_log.out "4_1_cts                            7" "4_1_cts                            seven"]
    test::fails "a line that is no step: 4_1_cts" {figures::flow_seconds $text}
}

# Whole runs
test::case "a missing routed database fails and leaves no figures" {
    set folder [block no_database]
    set out [test::write [file join $folder routed_figures.txt] "stale\n"]
    run_fails "no routed database [file join $folder 6_final.odb]" $folder $out
    test::equal [file exists $out] 0
}

test::case "a missing router log fails" {
    set folder [block no_route_log]
    file delete [file join $folder flow logs ihp-sg13g2 puf_tracker base 5_2_route.log]
    run_fails "no router log" $folder [file join $folder routed_figures.txt]
}

test::case "a DRC report that disagrees with the log fails" {
    set folder [block drc_disagrees]
    file copy -force [case_file drc_report.txt] [file join $folder flow reports ihp-sg13g2 puf_tracker base 5_route_drc.rpt]
    run_fails "the DRC report lists 2 violations, the router's log 0" $folder [file join $folder routed_figures.txt]
}

test::summary
