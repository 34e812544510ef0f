# Ring offset check against a deliberate tap load, test
#
# Usage: tclsh tests/rings/test_ring_fault.tcl, from the repository's root
#
# Copies block/ring_cut.tcl, block/ring_sim.tcl, block/ring_deck.sp and
# char/ into a scratch tree, applies tests/faults/ring_tap_load.patch
# there (0.2 fF more on ring B's tap), cuts the extraction of
# build/block/rings in a scratch folder and simulates the typical corner
# with ngspice (PDK_ROOT, /opt/pdk by default). The offset check must
# fail on ring A running faster, and its second method must agree.
# Takes 1 to 2 minutes with 2 ngspice jobs (about 3 minutes of CPU).
# Needs the extraction: without it, it fails.

source [file join [file dirname [info script]] .. harness.tcl]
test::setup rings

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set tree [test::scratch fault tree]
set work [test::scratch fault work]
set stage [file join $test::root build extracted sr_ring_stage_1.spice]

# Script run: exit status and output
proc run_status {args} {
    set failed [catch {exec {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "[lindex $args 1] did not run: $output"
    }
    list [lindex $code 2] $output
}

# Lines of an output that match a pattern
proc matching {output pattern} {
    lsearch -all -inline -regexp [split $output \n] $pattern
}


# Patched tree
test::case "the tap load patch applies to a copy of the ring scripts" {
    file delete -force [test::scratch fault]
    file mkdir [file join $tree block]
    foreach name {ring_cut.tcl ring_sim.tcl ring_deck.sp} {
        file copy [file join $test::root block $name] [file join $tree block $name]
    }
    file copy [file join $test::root char] [file join $tree char]
    set patch [file join $test::root tests faults ring_tap_load.patch]
    lassign [run_status patch -p1 -d $tree -i $patch] status output
    if {$status != 0} {
        error "patch does not apply: $output"
    }
    if {[string first Cfault [test::text [file join $tree block ring_cut.tcl]]] < 0} {
        error "the patched ring_cut.tcl holds no Cfault"
    }
}

# Extraction copied
test::case "the extraction of build/block/rings is copied" {
    file mkdir $work
    foreach name {puf_tracker_c.spice puf_tracker_rc.spice puf_tracker_flat.res.ext} {
        set from [file join $test::root build block rings $name]
        if {![file exists $from]} {
            error "no extraction $from: make it first"
        }
        file copy -force $from [file join $work $name]
    }
}

# Patched cut
test::case "the patched cut runs" {
    lassign [run_status tclsh [file join $tree block ring_cut.tcl] $work] status output
    if {$status != 0} {
        error "exit $status: $output"
    }
    set table [test::text [file join $work capacitance.txt]]
    if {![regexp -line {^tap (\S+) (\S+)$} $table -> first second]} {
        error "capacitance.txt has no tap line"
    }
    puts [format "rings: tap %.4f fF in ring A, %.4f fF in ring B" $first $second]
}

# Patched simulation
test::case "the offset check fails on ring A faster, and both methods agree" {
    puts "rings: simulating the typical corner with ngspice, 5 runs 2 at a time, 1 to 2 minutes"
    flush stdout
    lassign [run_status tclsh [file join $tree block ring_sim.tcl] --corner typ --jobs 2 --stage $stage $work] status output
    set offsets [matching $output {^ring sim: typ: ring A .* offset [-+]}]
    set predicted [matching $output {offset predicted from the capacitance}]
    if {[llength $offsets] != 1 || [llength $predicted] != 1} {
        error "exit $status, no figures of typ: [join [lrange [split $output \n] end-8 end] { | }]"
    }
    regexp {offset ([-+][0-9.]+)%} [lindex $offsets 0] -> simulated
    regexp {capacitance ([-+][0-9.]+)%} [lindex $predicted 0] -> expected
    puts "rings: simulated offset $simulated%, predicted $expected%"
    test::equal $status 1
    if {![llength [matching $output {FAIL typ: offset \+}]]} {
        error "no line 'FAIL typ: offset +...': [join [matching $output FAIL] { | }]"
    }
    if {[llength [matching $output differ]]} {
        error "the two methods differ: [join [matching $output differ] { | }]"
    }
}

test::summary
