# Block pictures tests
#
# Usage: tclsh tests/doc/test_block_pictures.tcl, from the repository's root
#
# The case tests/cases/doc/template_boxes.txt is doc/template_boxes.tcl's
# file of a routed build: the template, halo, entry buffer and prescaler
# boxes of ring_a and ring_b. doc/block_pictures.py reads it before the
# GDS, so a good file and a missing GDS fail on the GDS alone.
#
# The runs need the Python of PYTHON_EXE, or else python3, with KLayout's
# module, and openroad.

source [file join [file dirname [info script]] .. harness.tcl]
test::setup block_pictures

set pictures [file join $test::root doc block_pictures.py]
set boxes_script [file join $test::root doc template_boxes.tcl]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set good_boxes [file join $test::root tests cases doc template_boxes.txt]

# Boxes file with one edit, in scratch
proc boxes {name from to} {
    set text [test::text $::good_boxes]
    set at [string first $from $text]
    if {$at < 0} {
        error "template_boxes.txt has no '$from'"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    test::write [test::scratch $name template_boxes.txt] $text
}

# Pictures script on a boxes file and a GDS that is not there
proc pictures_fail {words boxes} {
    set gds [test::scratch missing.gds]
    set message [test::fails $words {exec $::python $::pictures $gds $boxes layers.lyp [test::scratch out]}]
    if {![regexp -line {^block pictures: FAIL } $message]} {
        error "no FAIL line in: $message"
    }
    test::equal [lindex $::errorCode 2] 1
    return $message
}

# Boxes script in openroad
proc boxes_fail {words database} {
    set ::env(TEMPLATE_BOXES_ODB) $database
    set ::env(TEMPLATE_BOXES_OUT) [test::scratch template_boxes.txt]
    set message [test::fails $words {exec openroad -no_splash -no_init -exit $::boxes_script}]
    if {![regexp -line {^template boxes: FAIL } $message]} {
        error "no FAIL line in: $message"
    }
}


# Boxes file
test::case "a good boxes file is read, then the missing GDS fails" {
    set message [pictures_fail "no routed GDS [test::scratch missing.gds]" $good_boxes]
    if {[lsearch -exact [split $message \n] "block pictures: read $good_boxes"] < 0} {
        error "the boxes were not read: $message"
    }
}

test::case "a missing boxes file fails" {
    pictures_fail "no template boxes file [test::scratch none.txt]" [test::scratch none.txt]
}

test::case "a garbled coordinate fails" {
    set path [boxes garbled "ring_b halo 37.920" "ring_b halo 37,920"]
    pictures_fail "line 6 has a coordinate that is no number" $path
}

test::case "a line of another shape fails" {
    set path [boxes shape "ring_a buffer 35.520" "ring_a buffer"]
    pictures_fail "line 3 is not 'RING PART X1 Y1 X2 Y2'" $path
    set path [boxes part "ring_a buffer" "ring_a stub"]
    pictures_fail "line 3 is not 'RING PART X1 Y1 X2 Y2'" $path
}

test::case "an empty or repeated box fails" {
    set path [boxes empty "ring_a prescaler 77.760 45.360 91.680" "ring_a prescaler 91.680 45.360 77.760"]
    pictures_fail "line 4 is an empty box" $path
    set path [boxes repeated "ring_b template" "ring_a template"]
    pictures_fail "line 5 repeats ring_a template" $path
}

test::case "a missing box fails" {
    set path [boxes missing "ring_b halo 37.920 118.960 77.280 126.740\n" ""]
    pictures_fail "has no ring_b halo box" $path
}

test::case "a wrong command line exits 2 with the usage" {
    test::fails "usage: python doc/block_pictures.py" {exec $python $pictures a.gds}
    test::equal [lindex $::errorCode 2] 2
}

# Boxes script
test::case "the boxes script fails on a missing database" {
    boxes_fail "no routed database [test::scratch none.odb]" [test::scratch none.odb]
}

test::case "the boxes script fails without its settings" {
    unset -nocomplain ::env(TEMPLATE_BOXES_ODB)
    test::fails "TEMPLATE_BOXES_ODB is not set" {exec openroad -no_splash -no_init -exit $boxes_script}
}

test::summary
