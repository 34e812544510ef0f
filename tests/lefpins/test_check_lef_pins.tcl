# LEF pin check tests
#
# Usage: tclsh tests/lefpins/test_check_lef_pins.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join $test::root layout check_lef_pins.tcl]
test::setup lefpins
file delete -force $test::scratch
file mkdir $test::scratch

# Committed views
set cell sr_ring_stage_1
set liberty [file join $test::root lib sown_ring_typ_1p20V_25C.lib]
set lef [file join $test::root lef $cell.lef]
set schematic [file join $test::root cells $cell.spice]
set lef_text [test::text $lef]
set schematic_text [test::text $schematic]
set liberty_text [test::text $liberty]

# Check of one cell, quiet
proc check {lef_path schematic_path {liberty_path ""}} {
    if {$liberty_path eq ""} {
        set liberty_path $::liberty
    }
    set lefpins::quiet 1
    try {
        lefpins::check $liberty_path [list [list $::cell $lef_path $schematic_path]]
    } finally {
        set lefpins::quiet 0
    }
}

# Command, its exit status and its output
proc command {args} {
    set status 0
    if {[catch {exec tclsh [file join $test::root layout check_lef_pins.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    return [list $status $output]
}

# Damaged copies in scratch
proc damaged {name text} {
    test::write [test::scratch $name] $text
}

proc substituted {text pattern replacement} {
    set count [regsub -all -- $pattern $text $replacement changed]
    if {$count == 0} {
        error "the committed view has no $pattern"
    }
    return $changed
}

# Span of PIN NAME ... END NAME in a LEF
proc pin_span {text pin} {
    if {![regexp -indices "\\mPIN $pin\\s" $text start]
        || ![regexp -indices -start [lindex $start 0] "\\mEND $pin\\M" $text end]} {
        error "the committed LEF has no PIN $pin"
    }
    return [list [lindex $start 0] [lindex $end 1]]
}

# One statement of a pin replaced
proc pin_edit {text pin from to} {
    lassign [pin_span $text $pin] first last
    set block [string range $text $first $last]
    set changed [substituted $block $from $to]
    return [string replace $text $first $last $changed]
}

proc pin_block {text pin} {
    string range $text {*}[pin_span $text $pin]
}

# Committed views
test::case "the committed views of sr_ring_stage_1 pass" {
    test::equal [check $lef $schematic] 5
}

test::case "the command passes the committed views and prints each pin" {
    lassign [command $liberty $lef $schematic] status output
    test::equal $status 0
    foreach wanted {
        "ok   sr_ring_stage_1 A: LEF INPUT SIGNAL, Liberty input"
        "ok   sr_ring_stage_1 EN: LEF INPUT SIGNAL, Liberty input"
        "ok   sr_ring_stage_1 Y: LEF OUTPUT SIGNAL, Liberty output"
        "ok   sr_ring_stage_1 VDD: LEF INOUT POWER, Liberty none"
        "ok   sr_ring_stage_1 VSS: LEF INOUT GROUND, Liberty none"
        "1 cell, 5 pins, 0 mismatches"
    } {
        if {[string first $wanted $output] < 0} {
            error "no line '$wanted' in $output"
        }
    }
}

# Direction and use of signal pins
test::case "input A as USE POWER fails, naming A" {
    set path [damaged a_power/$cell.lef [pin_edit $lef_text A {USE SIGNAL ;} {USE POWER ;}]]
    test::fails "sr_ring_stage_1 A: USE POWER, not SIGNAL" {check $path $schematic}
}

test::case "the command fails on input A as USE POWER and prints the pin" {
    set path [test::scratch a_power $cell.lef]
    lassign [command $liberty $path $schematic] status output
    test::equal $status 1
    if {![string match "*FAIL sr_ring_stage_1 A: LEF INPUT POWER, Liberty input: USE POWER, not SIGNAL*" $output]} {
        error "the output is $output"
    }
    if {![string match "*check_lef_pins: FAIL 1 LEF pin mismatch: sr_ring_stage_1 A:*" $output]} {
        error "the output is $output"
    }
}

test::case "A with DIRECTION OUTPUT fails" {
    set path [damaged a_output.lef [pin_edit $lef_text A {DIRECTION INPUT ;} {DIRECTION OUTPUT ;}]]
    test::fails "sr_ring_stage_1 A: DIRECTION OUTPUT, not INPUT" {check $path $schematic}
}

test::case "Y with DIRECTION INPUT fails" {
    set path [damaged y_input.lef [pin_edit $lef_text Y {DIRECTION OUTPUT ;} {DIRECTION INPUT ;}]]
    test::fails "sr_ring_stage_1 Y: DIRECTION INPUT, not OUTPUT" {check $path $schematic}
}

test::case "a signal pin without USE fails" {
    set path [damaged en_no_use.lef [pin_edit $lef_text EN {USE SIGNAL ;} {}]]
    test::fails "sr_ring_stage_1 EN: no USE in LEF" {check $path $schematic}
}

# Supplies
test::case "VDD with USE SIGNAL fails" {
    set path [damaged vdd_signal.lef [pin_edit $lef_text VDD {USE POWER ;} {USE SIGNAL ;}]]
    test::fails "sr_ring_stage_1 VDD: USE SIGNAL, not POWER" {check $path $schematic}
}

test::case "VSS as USE POWER, power and ground exchanged, fails" {
    set text [pin_edit $lef_text VDD {USE POWER ;} {USE GROUND ;}]
    set path [damaged supplies_exchanged.lef [pin_edit $text VSS {USE GROUND ;} {USE POWER ;}]]
    set message [test::fails "sr_ring_stage_1 VSS: USE POWER, not GROUND" {check $path $schematic}]
    if {[string first "sr_ring_stage_1 VDD: USE GROUND, not POWER" $message] < 0} {
        error "VDD is not named: $message"
    }
}

test::case "VDD with DIRECTION INPUT fails" {
    set path [damaged vdd_input.lef [pin_edit $lef_text VDD {DIRECTION INOUT ;} {DIRECTION INPUT ;}]]
    test::fails "sr_ring_stage_1 VDD: DIRECTION INPUT, not INOUT" {check $path $schematic}
}

# Pin sets
test::case "a LEF missing pin EN fails" {
    set path [damaged no_en.lef [string replace $lef_text {*}[pin_span $lef_text EN] ""]]
    test::fails "sr_ring_stage_1 EN: not a LEF pin" {check $path $schematic}
}

test::case "a LEF with an extra pin fails" {
    set extra [string map {"PIN EN" "PIN B" "END EN" "END B"} [pin_block $lef_text EN]]
    set path [damaged extra_pin.lef [substituted $lef_text {\mPIN Y\M} "$extra\n  PIN Y"]]
    test::fails "sr_ring_stage_1 B: not a port of the schematic; not a pin in Liberty" {check $path $schematic}
}

test::case "a schematic with an extra port fails" {
    set path [damaged extra_port.spice [substituted $schematic_text {(?n)^(\.subckt sr_ring_stage_1 .*)$} {\1 B}]]
    test::fails "sr_ring_stage_1 B: not a pin in Liberty; not a LEF pin" {check $lef $path}
}

test::case "a schematic with its ports on continuation lines passes" {
    set path [damaged continued.spice [substituted $schematic_text {(?n)^(\.subckt sr_ring_stage_1 A EN) } "\\1\n* outputs and supplies\n+ "]]
    test::equal [lefpins::read_ports $path $cell] {A EN Y VDD VSS}
    test::equal [check $lef $path] 5
}

test::case "a Liberty pin that is not a LEF pin fails" {
    set text [substituted $liberty_text {cell \(sr_ring_stage_1\) \{} "&\n    pin (B) {\n      direction : input;\n    }"]
    set path [damaged extra_pin.lib $text]
    test::fails "sr_ring_stage_1 B: not a port of the schematic; not a LEF pin" {check $lef $schematic $path}
}

test::case "VDD as a signal pin in Liberty fails" {
    set text [substituted $liberty_text {cell \(sr_ring_stage_1\) \{} "&\n    pin (VDD) {\n      direction : inout;\n    }"]
    set path [damaged vdd_pin.lib $text]
    test::fails "sr_ring_stage_1 VDD: a signal pin in Liberty" {check $lef $schematic $path}
}

test::case "VDD missing from both the LEF and the schematic fails" {
    set lef_path [damaged no_vdd.lef [string replace $lef_text {*}[pin_span $lef_text VDD] ""]]
    set path [damaged no_vdd.spice [substituted $schematic_text {(?n)^(\.subckt sr_ring_stage_1 .*) VDD } {\1 }]]
    test::fails "sr_ring_stage_1 VDD: not a port of the schematic; not a LEF pin" {check $lef_path $path}
}

# Liberty pg_pin groups
set pg_pins "&\n    pg_pin (VDD) {\n      pg_type : primary_power;\n    }\n    pg_pin (VSS) {\n      pg_type : primary_ground;\n    }"

test::case "Liberty pg_pin groups of the right types pass" {
    set path [damaged pg_pins.lib [substituted $liberty_text {cell \(sr_ring_stage_1\) \{} $pg_pins]]
    test::equal [check $lef $schematic $path] 5
}

test::case "Liberty pg_pin groups of exchanged types fail" {
    set exchanged [string map {primary_power primary_ground primary_ground primary_power} $pg_pins]
    set path [damaged pg_exchanged.lib [substituted $liberty_text {cell \(sr_ring_stage_1\) \{} $exchanged]]
    test::fails "sr_ring_stage_1 VDD: Liberty pg_type primary_ground, not primary_power" {check $lef $schematic $path}
}

test::case "a Liberty three-state output wants OUTPUT TRISTATE" {
    set text [substituted $liberty_text {direction : output;} "&\n      three_state : \"!EN\";"]
    set path [damaged three_state.lib $text]
    test::fails "sr_ring_stage_1 Y: DIRECTION OUTPUT, not OUTPUT TRISTATE" {check $lef $schematic $path}
    set tristate [damaged tristate.lef [pin_edit $lef_text Y {DIRECTION OUTPUT ;} {DIRECTION OUTPUT TRISTATE ;}]]
    test::equal [check $tristate $schematic $path] 5
}

# Macros
test::case "a LEF without the cell's MACRO fails" {
    set path [damaged other_macro.lef [substituted $lef_text {\msr_ring_stage_1\M} sr_other_1]]
    test::fails "has no MACRO sr_ring_stage_1" {check $path $schematic}
}

test::case "a LEF with the cell's MACRO twice fails" {
    regexp {MACRO sr_ring_stage_1.*END sr_ring_stage_1\n} $lef_text macro
    set path [damaged two_macros.lef [substituted $lef_text {END LIBRARY} "$macro&"]]
    test::fails "MACRO sr_ring_stage_1 twice" {check $path $schematic}
}

# Missing and unreadable files
test::case "a missing LEF fails" {
    test::fails "cannot read LEF" {check [test::scratch absent.lef] $schematic}
}

test::case "a LEF cut off inside a PIN fails" {
    test::fails "ends inside PORT of PIN EN of MACRO sr_ring_stage_1" {check [test::fixture cut_in_pin.lef] $schematic}
}

test::case "a LEF with random words fails" {
    test::fails "unexpected the in MACRO sr_ring_stage_1" {check [test::fixture random_words.lef] $schematic}
}

test::case "a PIN without END fails" {
    test::fails "PIN A has no END A before PIN EN" {check [test::fixture pin_without_end.lef] $schematic}
}

test::case "a MACRO without END fails" {
    test::fails "MACRO sr_ring_stage_1 has no END sr_ring_stage_1" {check [test::fixture macro_without_end.lef] $schematic}
}

test::case "a LEF without END LIBRARY fails" {
    set path [damaged no_end_library.lef [substituted $lef_text {END LIBRARY} ""]]
    test::fails "ends without END LIBRARY" {check $path $schematic}
}

test::case "an empty LEF fails" {
    test::fails "LEF is empty" {check [damaged empty.lef ""] $schematic}
}

test::case "a missing schematic fails" {
    test::fails "cannot read schematic" {check $lef [test::scratch absent.spice]}
}

test::case "a schematic without the subckt fails" {
    set path [damaged no_subckt.spice [substituted $schematic_text {\.subckt sr_ring_stage_1\M} {.subckt sr_other_1}]]
    test::fails "has no .subckt sr_ring_stage_1" {check $lef $path}
}

test::case "a missing Liberty fails" {
    test::fails "cannot read Liberty" {check $lef $schematic [test::scratch absent.lib]}
}

test::case "a Liberty without the cell fails" {
    set path [damaged other_cell.lib [substituted $liberty_text {cell \(sr_ring_stage_1\)} {cell (sr_other_1)}]]
    test::fails "has no cell sr_ring_stage_1" {check $lef $schematic $path}
}

# Command line
test::case "the command fails on a missing LEF with a message" {
    lassign [command $liberty [test::scratch absent $cell.lef] $schematic] status output
    test::equal $status 1
    if {![string match "check_lef_pins: FAIL cannot read LEF *absent/sr_ring_stage_1.lef" $output]} {
        error "the output is $output"
    }
}

test::case "the command fails on a LEF and a schematic of different cells" {
    lassign [command $liberty [test::fixture cut_in_pin.lef] $schematic] status output
    test::equal $status 1
    if {[string first "are of different cells" $output] < 0} {
        error "the output is $output"
    }
}

test::case "the command without a pair of views fails with its usage" {
    lassign [command $liberty $lef] status output
    test::equal $status 2
    if {![string match "usage: *" $output]} {
        error "the output is $output"
    }
}

test::summary
