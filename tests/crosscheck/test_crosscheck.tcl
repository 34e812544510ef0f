# Cross-check tests
#
# Usage: tclsh test_crosscheck.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] crosscheck.tcl]
test::setup crosscheck


# Ngspice output
test::case "a delay is read in seconds" {
    test::equal [char::printed_figure [test::fixture delay_good.out] crosscheck_delay] 4.280891e-10
}

test::case "a missing output file fails" {
    test::fails "cannot read" {char::printed_figure [test::fixture delay_absent.out] crosscheck_delay}
}

test::case "a failed measure fails" {
    test::fails "not a number" {char::printed_figure [test::fixture delay_failed.out] crosscheck_delay}
}

test::case "an output without the figure fails" {
    test::fails "no figure" {char::printed_figure [test::fixture delay_missing.out] crosscheck_delay}
}

test::case "a cut output fails" {
    test::fails "not a number" {char::printed_figure [test::fixture delay_cut.out] crosscheck_delay}
}

test::case "two different values of the figure fail" {
    test::fails "differing values" {char::printed_figure [test::fixture delay_differing.out] crosscheck_delay}
}

# Liberty
test::case "a missing Liberty file fails" {
    test::fails "cannot read" {char::liberty_read [test::fixture absent.lib]}
}

test::case "a cut Liberty file fails" {
    test::fails "ends in the middle" {char::liberty_read [test::fixture liberty_cut.lib]}
}

test::case "a Liberty without the arc fails" {
    set library [char::liberty_read [test::fixture liberty_no_arc.lib]]
    test::fails "no cell_rise from A" {crosscheck::table_value $library sr_ring_stage_1 A cell_rise 3 3}
}

test::case "a table without the grid point fails" {
    set library [char::liberty_read [test::fixture liberty_short.lib]]
    test::fails "no row 4" {crosscheck::table_value $library sr_ring_stage_1 A cell_rise 4 3}
    test::equal [crosscheck::table_value $library sr_ring_stage_1 A cell_rise 3 3] 0.4
}

test::case "a pin without capacitance fails" {
    set library [char::liberty_read [test::fixture liberty_short.lib]]
    test::fails "no capacitance" {crosscheck::pin_capacitance $library sr_ring_stage_1 EN}
}

# Delay bound of 2%, above and below
test::case "a delay 2% off passes and one just past fails, in both senses" {
    test::equal [crosscheck::within 1.0199 1.0 0.02] 1
    test::equal [crosscheck::within 0.9801 1.0 0.02] 1
    test::equal [crosscheck::within 1.0201 1.0 0.02] 0
    test::equal [crosscheck::within 0.9799 1.0 0.02] 0
}

test::case "a reference that is not positive fails" {
    test::fails "not positive" {crosscheck::within 1.0 0.0 0.02}
}

# Capacitance bound of 30%, and a factor of 2 either way
test::case "a capacitance just past 30% fails, in both senses" {
    set hand [crosscheck::gate_capacitance]
    test::equal [crosscheck::within [expr {1.299 * $hand}] $hand 0.30] 1
    test::equal [crosscheck::within [expr {1.301 * $hand}] $hand 0.30] 0
    test::equal [crosscheck::within [expr {0.701 * $hand}] $hand 0.30] 1
    test::equal [crosscheck::within [expr {0.699 * $hand}] $hand 0.30] 0
    test::equal [crosscheck::within [expr {2.0 * 0.83 * $hand}] $hand 0.30] 0
    test::equal [crosscheck::within [expr {0.5 * 0.83 * $hand}] $hand 0.30] 0
}

test::case "the gate oxide of one NMOS and one PMOS is 3.17 fF" {
    test::near [crosscheck::gate_capacitance] 0.003168 0.005
}

test::summary
