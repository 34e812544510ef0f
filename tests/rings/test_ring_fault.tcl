# Ring offset check against a deliberate tap load, test

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] commands.tcl]
test::setup rings

# Copies block/ring_cut.tcl, block/ring_sim.tcl, block/ring_deck.sp and
# char/ into a scratch tree, applies tests/faults/ring_tap_load.patch
# there (0.2 fF more on ring B's tap), cuts the extraction of
# build/block/rings in a scratch folder and simulates the typical corner
# with ngspice (PDK_ROOT, /opt/pdk by default). The offset check must
# fail on ring A running faster, and its second method must agree.
# Takes 1 to 2 minutes with 2 ngspice jobs (about 3 minutes of CPU).
# Needs the extraction: without it, it fails.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set tree [test::scratch fault tree]
set work [test::scratch fault work]
set stage [file join $test::root build extracted sr_ring_stage_1.spice]

# Patched tree
test::case "the tap load patch applies to a copy of the ring scripts" {
    file delete -force [test::scratch fault]
    file mkdir [file join $tree block]
    foreach name {ring_cut.tcl ring_sim.tcl ring_deck.sp} {
        file copy [file join $test::root block $name] [file join $tree block $name]
    }
    file copy [file join $test::root char] [file join $tree char]
    set patch [file join $test::root tests faults ring_tap_load.patch]
    lassign [commands::status patch -p1 -d $tree -i $patch] status output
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
    lassign [commands::status tclsh [file join $tree block ring_cut.tcl] $work] status output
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
    commands::faster_a tclsh [file join $tree block ring_sim.tcl] --stage $stage $work
}

test::summary
