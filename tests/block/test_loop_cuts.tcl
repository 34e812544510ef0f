# Loop cuts of block/loop_cuts.tcl, tests
#
# Usage: tclsh tests/block/test_loop_cuts.tcl, from the repository's root,
# with OpenSTA's sta on the path and PDK_ROOT set

source [file join [file dirname [info script]] .. harness.tcl]
test::setup block

# Exit status and output of sta cutting the two loops of the case netlist at the given pins
proc run_cuts {name pins} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set script [test::write [test::scratch loop_cuts $name.tcl] [join [list \
        [list source [file join $test::root block loop_cuts.tcl]] \
        [list read_liberty $kit] \
        [list read_verilog [test::fixture two_loops.v]] \
        [list link_design two_loops] \
        [list cut_loops $pins] \
        [list puts "cuts done"]] \n]\n]

    # Keep the exit status, which an uncaught error in the script sets to 1
    set status 0
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sta did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Loop cuts
test::case "a loop without a cut fails, naming the edge that OpenSTA disabled" {
    lassign [run_cuts incomplete {gate/A}] status output
    test::equal $status 1
    if {[string first "loop left after the cuts: gate B Y loop" $output] < 0} {
        error "unexpected output: $output"
    }
    if {[string first "cuts done" $output] >= 0} {
        error "the script went on after the failure: $output"
    }
}

test::case "a cut on each loop leaves none and stays quiet" {
    lassign [run_cuts complete {stage_a/A stage_b/A}] status output
    test::equal $status 0
    if {[string first "sta: 2 loop cuts, slews settled" $output] < 0} {
        error "unexpected output: $output"
    }
    if {[string first "loop left" $output] >= 0} {
        error "a loop is left: $output"
    }
    if {[string first "cuts done" $output] < 0} {
        error "the script stopped early: $output"
    }
}

test::summary
