# Ring frequency from Liberty, tests
#
# Usage: tclsh tests/benches/test_ring_liberty.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. benches ring_liberty.tcl]
test::setup benches

set typical lib/sown_ring_typ_1p20V_25C.lib
set slow lib/sown_ring_slow_1p08V_125C.lib

# Liberty of the typical corner with one edit, in the scratch folder
proc edited {name from to} {
    set text [test::text $::typical]
    set at [string first $from $text]
    if {$at < 0} {
        error "the typical Liberty has no '$from'"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    test::write [test::scratch $name] $text
}

# Bench output with one frequency
proc bench_log {name frequency} {
    test::write [test::scratch $name] [format "Circuit: * run at tt, 1.2 v, 25 c\nfreq_ghz = %.10e\n" $frequency]
}

# Prediction of the typical Liberty, in GHz
proc typical_prediction {} {
    expr {1.0 / [dict get [ring::prediction [char::liberty_read $::typical]] period]}
}


# Bench output
test::case "the frequency is read from a ring bench log" {
    test::equal [char::printed_figure [test::fixture ring_slow.out] freq_ghz] 5.8021612703e-01
}

test::case "a missing bench log fails" {
    test::fails "cannot read" {char::printed_figure [test::fixture ring_absent.out] freq_ghz}
}

test::case "a log without the frequency fails" {
    test::fails "no figure freq_ghz" {char::printed_figure [test::fixture ring_no_figure.out] freq_ghz}
}

test::case "a garbled frequency fails" {
    test::fails "not a number" {char::printed_figure [test::fixture ring_garbled.out] freq_ghz}
}

test::case "a log cut after the name fails" {
    test::fails "not a number" {char::printed_figure [test::fixture ring_cut.out] freq_ghz}
}

test::case "a frequency followed by a word fails" {
    set path [test::write [test::scratch unit.out] "freq_ghz = 0.93 GHz\n"]
    test::fails "not a number" {char::printed_figure $path freq_ghz}
}

test::case "a figure followed by key= pairs is read" {
    set path [test::write [test::scratch pairs.out] "ours_charge = -8.17434e-13 from=  5.27080e-09 to=  2.25058e-08\n"]
    test::equal [char::printed_figure $path ours_charge] -8.17434e-13
}

test::case "two different frequencies fail" {
    test::fails "differing values" {char::printed_figure [test::fixture ring_differing.out] freq_ghz}
}

# Liberty of the corner
test::case "the corner picks its Liberty in either order" {
    test::equal [ring::corner_liberty [list $typical $slow] 1.2 25] $typical
    test::equal [ring::corner_liberty [list $slow $typical] 1.2 25] $typical
    test::equal [ring::corner_liberty [list $typical $slow] 1.08 125] $slow
    test::equal [ring::corner_liberty [list $slow $typical] 1.08 125] $slow
}

test::case "a corner with no Liberty fails" {
    test::fails "0 Liberty files" {ring::corner_liberty [list $typical $slow] 1.08 25}
}

test::case "a corner with two Liberty files fails" {
    test::fails "2 Liberty files" {ring::corner_liberty [list $typical $typical] 1.2 25}
}

test::case "a corner without a voltage fails" {
    test::fails "not a number" {ring::corner_liberty [list $typical] "" 25}
}

test::case "a Liberty without a nominal voltage fails" {
    set path [edited no_voltage.lib "nom_voltage : 1.2;" ""]
    test::fails "no nominal voltage" {ring::corner_liberty [list $path] 1.2 25}
}

# Table look-up
test::case "a grid point is read as written" {
    set table [ring::arc_table [char::liberty_read $typical] cell_rise]
    test::equal [ring::look_up $table 0.0966 0.0234] 0.153394
}

test::case "the look-up is linear between grid points, by hand" {
    set table {{0.1 0.3} {0.01 0.03} {{1.0 2.0} {3.0 5.0}}}
    test::near [ring::look_up $table 0.2 0.02] 2.75 1e-9
    test::near [ring::look_up $table 0.1 0.02] 1.5 1e-9
    test::near [ring::look_up $table 0.2 0.01] 2.0 1e-9
}

test::case "the look-up extends the end segments" {
    set table {{0.1 0.3} {0.01 0.03} {{1.0 2.0} {3.0 5.0}}}
    test::near [ring::look_up $table 0.1 0.0] 0.5 1e-9
    test::near [ring::look_up $table 0.5 0.01] 5.0 1e-9
}

test::case "a table with a transposed template is read by its variables" {
    set path [edited transposed.lib "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;" \
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"]
    set straight [ring::arc_table [char::liberty_read $typical] cell_rise]
    set turned [ring::arc_table [char::liberty_read $path] cell_rise]
    test::equal [lindex $turned 2 1 0] [lindex $straight 2 0 1]
}

# Prediction
test::case "the typical prediction is one rise and one fall per stage" {
    set ring [ring::prediction [char::liberty_read $typical]]
    test::near [dict get $ring period] [expr {15 * ([dict get $ring rise] + [dict get $ring fall])}] 1e-12
    test::near [dict get $ring load] 0.00265585 1e-9
}

test::case "the fixed point holds the slews it settles on" {
    set library [char::liberty_read $typical]
    set ring [ring::prediction $library]
    set rising [ring::look_up [ring::arc_table $library rise_transition] [dict get $ring falling] [dict get $ring load]]
    test::near $rising [dict get $ring rising] 1e-5
}

test::case "a pin without capacitance fails" {
    set path [edited no_capacitance.lib "      capacitance : 0.00265585;\n" ""]
    test::fails "no capacitance" {ring::prediction [char::liberty_read $path]}
}

test::case "a Liberty without the rise table fails" {
    set path [edited no_rise.lib "cell_rise (timing_7x7)" "ocv_rise (timing_7x7)"]
    test::fails "0 tables" {ring::prediction [char::liberty_read $path]}
}

test::case "a short table row fails" {
    set path [edited short_row.lib "\"0.0250312, 0.119935, " "\""]
    test::fails "a row of 5" {ring::prediction [char::liberty_read $path]}
}

test::case "a garbled table entry fails" {
    set path [edited garbled_entry.lib "0.0250312" "0.02x50312"]
    test::fails "not a number" {ring::prediction [char::liberty_read $path]}
}

test::case "a cut Liberty fails" {
    set text [test::text $typical]
    set path [test::write [test::scratch cut.lib] [string range $text 0 [expr {[string length $text] / 2}]]]
    test::fails "ends in the middle" {char::liberty_read $path}
}

test::case "slews that do not settle fail" {
    set path [edited growing.lib "0.0181079, 0.153043" "0.0181079, 9.153043"]
    set text [test::text $path]
    set text [string map {"\"0.0348694, 0.153083" "\"0.0348694, 9.153083"} $text]
    set path [test::write [test::scratch growing.lib] $text]
    test::fails "did not settle" {ring::prediction [char::liberty_read $path]}
}

# Bound of 15%, above and below the bench
test::case "a prediction 14.99% above the bench passes" {
    set predicted [typical_prediction]
    test::equal [ring::main [bench_log high_pass.log [expr {$predicted / 1.1499}]] $typical] 0
}

test::case "a prediction 15.01% above the bench fails" {
    set predicted [typical_prediction]
    test::equal [ring::main [bench_log high_fail.log [expr {$predicted / 1.1501}]] $typical] 1
}

test::case "a prediction 14.99% below the bench passes" {
    set predicted [typical_prediction]
    test::equal [ring::main [bench_log low_pass.log [expr {$predicted / 0.8501}]] $typical] 0
}

test::case "a prediction 15.01% below the bench fails" {
    set predicted [typical_prediction]
    test::equal [ring::main [bench_log low_fail.log [expr {$predicted / 0.8499}]] $typical] 1
}

test::case "a bench at half the frequency fails" {
    set predicted [typical_prediction]
    test::equal [ring::main [bench_log half.log [expr {$predicted / 2}]] $typical] 1
}

test::case "a bench frequency of zero fails" {
    test::fails "not positive" {ring::main [bench_log zero.log 0.0] $::typical}
}

# Whole script as signoff runs it
test::case "the script exits 1 on a missing log" {
    set folder [test::scratch corner]
    file mkdir $folder
    file delete -force [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_TEMP) 25
    test::fails "cannot read" {exec tclsh benches/ring_liberty.tcl}
}

test::case "the script passes the slow bench log at the slow corner" {
    set output [exec tclsh benches/ring_liberty.tcl [test::fixture ring_slow.out] $slow]
    if {![regexp -line {^liberty_freq_ghz = \S+$} $output]} {
        error "no figure in: $output"
    }
}

test::summary
