# Ring offset check against a tap load in the layout, test

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] commands.tcl]
test::setup rings

# Draws, with tests/rings/load_tap.py, a 2 um Metal4 wire 0.30 um beside
# ring B's tap on a copy of build/block/6_final.gds, then runs the
# product's extraction, cut and simulation on that copy at the typical
# corner: Magic (block/ring_extract.tcl with build/block/template_dump.txt),
# block/ring_cut.tcl and block/ring_sim.tcl. The offset check must fail
# on ring A running faster, and its second method must agree. Takes 1 to
# 2 minutes with 2 ngspice jobs (about 3 minutes of CPU). Needs the
# routed block and its dump: without them, it fails.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set gds [file join $test::root build block 6_final.gds]
set dump [file join $test::root build block template_dump.txt]
set loaded [test::scratch layout_fault loaded.gds]
set work [test::scratch layout_fault work]
set stage [file join $test::root build extracted sr_ring_stage_1.spice]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Loaded copy of the routed block
test::case "a Metal4 wire is drawn beside ring B's tap on a copy" {
    foreach path [list $gds $dump] {
        if {![file exists $path]} {
            error "no $path: run make block first"
        }
    }
    file delete -force [test::scratch layout_fault]
    file mkdir $work
    lassign [commands::status $python [file join $test::root tests rings load_tap.py] $gds $dump $loaded] status output
    puts "rings: [lindex [split $output \n] end]"
    test::equal $status 0
}

# Extraction and cut of the copy
test::case "the copy is extracted and cut" {
    set ::env(RING_GDS) $loaded
    set ::env(RING_DUMP) $dump
    set ::env(RING_WORK) $work
    lassign [commands::status magic -dnull -noconsole -rcfile $magicrc [file join $test::root block ring_extract.tcl]] status output
    if {$status != 0 || ![file exists [file join $work puf_tracker_rc.spice]]} {
        error "extraction: exit $status: [join [commands::matching $output {^ring extract}] { | }]"
    }
    lassign [commands::status tclsh [file join $test::root block ring_cut.tcl] $work] status output
    if {$status != 0} {
        error "cut: exit $status: $output"
    }
    set table [test::text [file join $work capacitance.txt]]
    if {![regexp -line {^tap (\S+) (\S+)$} $table -> first second]} {
        error "capacitance.txt has no tap line"
    }
    puts [format "rings: tap %.4f fF in ring A, %.4f fF in ring B" $first $second]
    if {$second <= $first} {
        error "ring B's tap carries no more than ring A's"
    }
}

# Simulation of the copy
test::case "the offset check fails on ring A faster, and both methods agree" {
    commands::faster_a tclsh [file join $test::root block ring_sim.tcl] --stage $stage $work
}

test::summary
