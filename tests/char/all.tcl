# Characteriser tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. harness.tcl]
test::setup char
source [file join $test::root char characterise.tcl]
source [file join $test::root char liberty_to_verilog.tcl]
file delete -force $test::scratch
file mkdir $test::scratch

foreach part {data measures runs verilog command state} {
    puts "char: $part"
    source [file join $here test_$part.tcl]
}
test::summary
