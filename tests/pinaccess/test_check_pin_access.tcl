# Pin access check tests
#
# Usage: tclsh tests/pinaccess/test_check_pin_access.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
test::setup pinaccess
set check [file join $test::root layout check_pin_access.tcl]
set kit_nand2 [file join $test::root tests fixtures pinaccess kit_nand2_renamed.lef]
file delete -force $test::scratch

# Check in a run folder of its own
# Return its exit status and output, and show its last line.
proc check {name lefs} {
    set work [test::scratch $name]
    file mkdir $work
    set ::env(PIN_ACCESS_LEFS) $lefs
    set ::env(PIN_ACCESS_WORK) $work
    set status 0
    if {[catch {exec openroad -no_splash -exit -no_init $::check 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error "openroad did not run: $output"
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "pinaccess: $name: [last_line $output]"
    return [list $status $output]
}

proc last_line {output} {
    lindex [split [string trim $output] \n] end
}

proc expect_outcome {result wanted words} {
    lassign $result status output
    if {$status != $wanted} {
        error "exit status $status, wanted $wanted: [last_line $output]"
    }
    if {[string first $words $output] < 0} {
        error "no '$words' in the output: [last_line $output]"
    }
}

# Pins that the summary names, without their orientations
proc blocked_pins {result} {
    if {![regexp -line {without access point: (.*)$} [lindex $result 1] -> pins]} {
        error "no pin named: [lindex $result 1]"
    }
    lsort [regexp -all -inline {[^\s,(]+/[^\s,(]+} $pins]
}

# Derived LEF, with the given text replaced
proc derived {name source replacements} {
    set text [test::text $source]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "$source has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    test::write [test::scratch $name $name.lef] $text
}

# Pin with its Metal1 turned into GatPoly, as a replacement
proc without_metal {text pin} {
    set start [string first "  PIN $pin\n" $text]
    set end [string first "  END $pin\n" $text $start]
    if {$start < 0 || $end < 0} {
        error "no pin $pin"
    }
    set old [string range $text $start $end]
    list $old [string map {"LAYER Metal1" "LAYER GatPoly"} $old]
}

# Failures
test::case "the landed sr_ring_stage_1 fails on pin A" {
    set result [check landed [test::fixture sr_ring_stage_1_landed.lef]]
    expect_outcome $result 1 "FAIL"
    test::equal [blocked_pins $result] sr_ring_stage_1/A
}

test::case "a pin without metal fails on that pin" {
    set lef [derived no_metal_b $kit_nand2 [without_metal [test::text $kit_nand2] B]]
    set result [check no_metal_b $lef]
    expect_outcome $result 1 "FAIL"
    test::equal [blocked_pins $result] sr_test_nand2/B
}

test::case "every pin without access point is named, not only the first" {
    set text [test::text $kit_nand2]
    set lef [derived no_metal_a_b $kit_nand2 [concat [without_metal $text A] [without_metal $text B]]]
    set result [check no_metal_a_b $lef]
    expect_outcome $result 1 "FAIL"
    test::equal [blocked_pins $result] {sr_test_nand2/A sr_test_nand2/B}
}

test::case "two cells in one run: only the landed cell's pin A is named" {
    set result [check two_cells [list [test::fixture sr_ring_stage_1_landed.lef] $kit_nand2]]
    expect_outcome $result 1 "of 24 pins"
    test::equal [blocked_pins $result] sr_ring_stage_1/A
}

test::case "a missing LEF fails" {
    set result [check missing [test::fixture absent.lef]]
    expect_outcome $result 2 "missing LEF"
}

test::case "a garbled LEF fails" {
    set result [check garbled [test::fixture garbled.lef]]
    expect_outcome $result 2 "cannot read LEF"
}

test::case "a LEF without a macro fails" {
    set lef [test::write [test::scratch no_macro no_macro.lef] "VERSION 5.7 ;\nEND LIBRARY\n"]
    set result [check no_macro $lef]
    expect_outcome $result 2 "defines no macro"
}

test::case "no LEF at all fails" {
    set result [check no_lef ""]
    expect_outcome $result 2 "PIN_ACCESS_LEFS is not set"
}

# Passes
test::case "the kit nand2, renamed, passes" {
    set result [check kit_nand2 $kit_nand2]
    expect_outcome $result 0 "pass, 12 pins"
}

test::case "the built sr_ring_stage_1 passes" {
    set result [check built [file join $test::root build lef sr_ring_stage_1.lef]]
    expect_outcome $result 0 "pass, 12 pins"
}

test::summary
