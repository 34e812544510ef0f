# Commands of the ring tests

namespace eval commands {}

# Exit status and output of a command, its errors joined to its output
# Arguments go to exec as they are, redirections included.
proc commands::status {args} {
    set failed [catch {exec {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "[file tail [lindex $args 0]] did not run: $output"
    }
    list [lindex $code 2] $output
}

# Lines of an output that match a pattern
proc commands::matching {output pattern} {
    lsearch -all -inline -regexp [split $output \n] $pattern
}

# Ring simulation that must fail on ring A running faster
# Run the typical corner only, print both offsets, and fail unless the
# run exits 1 on the offset and the two methods agree.
proc commands::faster_a {args} {
    puts "rings: simulating the typical corner with ngspice, 5 runs 2 at a time, 1 to 2 minutes"
    flush stdout
    lassign [status {*}$args --corner typ --jobs 2] code output
    set offsets [matching $output {^ring sim: typ: ring A .* offset [-+]}]
    set predicted [matching $output {offset predicted from the capacitance}]
    if {[llength $offsets] != 1 || [llength $predicted] != 1} {
        error "exit $code, no figures of typ: [join [lrange [split $output \n] end-8 end] { | }]"
    }
    regexp {offset ([-+][0-9.]+)%} [lindex $offsets 0] -> simulated
    regexp {capacitance ([-+][0-9.]+)%} [lindex $predicted 0] -> expected
    puts "rings: simulated offset $simulated%, predicted $expected%"
    if {$code != 1} {
        error "exit $code, not 1"
    }
    if {![llength [matching $output {FAIL typ: offset \+}]]} {
        error "no line 'FAIL typ: offset +...': [join [matching $output FAIL] { | }]"
    }
    if {[llength [matching $output differ]]} {
        error "the two methods differ: [join [matching $output differ] { | }]"
    }
}
