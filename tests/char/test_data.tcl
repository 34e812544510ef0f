# Descriptions, netlists and decks

set ring {
    area 7.2576
    supplies {VDD 1 VSS 0}
    inputs {A EN}
    outputs {Y}
    function {Y "!(A&EN)"}
    arcs {
        {from A to Y sense negative_unate side {EN 1}}
        {from EN to Y sense negative_unate side {A 1}}
    }
}

# Project's own descriptions
test::case "the project's cells and corners load" {
    set cells [char::load_cells [file join $test::root char cells.tcl]]
    test::equal [llength [dict get $cells sr_ring_stage_1 arcs]] 2
    set setup [char::load_corners [file join $test::root char corners.tcl]]
    test::equal [lsort [dict keys [dict get $setup corners]]] {slow_1p08V_125C typ_1p20V_25C}
    test::equal [llength [dict get $setup slews]] 7
    test::equal [llength [dict get $setup loads]] 7
}

# Faulty cell descriptions
test::case "a cell description with an unknown key fails" {
    test::fails "unknown key drive" {char::check_cell ring [dict merge $ring {drive 2}]}
}

test::case "a cell description without arcs fails" {
    test::fails "arcs is missing" {char::check_cell ring [dict remove $ring arcs]}
}

test::case "an arc from an output fails" {
    test::fails "no input" {char::check_cell ring [dict merge $ring {arcs {{from Y to Y sense negative_unate side {A 1 EN 1}}}}]}
}

test::case "an arc that leaves a side input open fails" {
    test::fails "without a side level" {char::check_cell ring [dict merge $ring {arcs {{from A to Y sense negative_unate side {}}}}]}
}

test::case "an arc of no unate sense fails" {
    test::fails "not positive_unate" {char::check_cell ring [dict merge $ring {arcs {{from A to Y sense non_unate side {EN 1}}}}]}
}

test::case "two supplies at vdd fail" {
    test::fails "exactly one supply" {char::check_cell ring [dict merge $ring {supplies {VDD 1 VDDA 1 VSS 0}}]}
}

test::case "an output without a function fails" {
    test::fails "has no function" {char::check_cell ring [dict merge $ring {function {}}]}
}

test::case "a cell file that is missing fails" {
    test::fails "cannot read" {char::load_cells [test::fixture absent.tcl]}
}

test::case "a cell file with an unknown command names the file" {
    set path [test::write [test::scratch cells_broken.tcl] "drive sr_ring_stage_1 2\n"]
    test::fails "cells_broken.tcl: invalid command name" {char::load_cells $path}
}

# Faulty corners
test::case "an index that does not rise fails" {
    test::fails "not positive and rising" {char::check_index slews {0.1 0.1 0.2}}
}

test::case "a corner of an unknown process fails" {
    test::fails "not one of" {char::add_corner fast {process xx vdd 1.2 temp 25}}
}

# Netlists
test::case "a missing netlist fails loudly" {
    test::fails "netlist [test::fixture absent.spice] is missing" {char::read_netlist [test::fixture absent.spice] sr_ring_stage_1}
}

test::case "a netlist cut short fails" {
    test::fails "no .ends" {char::read_netlist [test::fixture netlist_cut.spice] sr_ring_stage_1}
}

test::case "a netlist without the cell fails" {
    test::fails "no .subckt sr_other" {char::read_netlist [test::fixture netlist_continued.spice] sr_other}
}

test::case "ports on a continuation line are read" {
    set netlist [char::read_netlist [test::fixture netlist_continued.spice] sr_ring_stage_1]
    test::equal [dict get $netlist ports] {A EN Y VDD VSS}
    char::check_ports sr_ring_stage_1 $ring [dict get $netlist ports]
}

test::case "ports past a comment between continuation lines are read" {
    set netlist [char::read_netlist [test::fixture netlist_commented.spice] sr_ring_stage_1]
    test::equal [dict get $netlist ports] {A EN Y VDD VSS}
}

test::case "a netlist with other ports fails" {
    set netlist [char::read_netlist [test::fixture netlist_other_ports.spice] sr_ring_stage_1]
    test::fails "pin EN is not a port" {char::check_ports sr_ring_stage_1 $ring [dict get $netlist ports]}
}

# Decks and run folders
test::case "an arc deck fills every field, with the side input high" {
    set setup [char::load_corners [file join $test::root char corners.tcl]]
    set corner [dict get $setup corners typ_1p20V_25C]
    set deck [char::arc_deck sr_ring_stage_1 $ring [lindex [dict get $ring arcs] 0] typ_1p20V_25C $corner $setup sr_ring_stage_1.spice {A EN Y VDD VSS}]
    foreach wanted {
        ".lib cornerMOSlv.lib mos_tt"
        "vEN EN 0 {vdd*1}"
        "xcell A EN Y VDD VSS sr_ring_stage_1"
        "foreach slew 0.0186e-9 0.0966e-9 0.174e-9 0.3294e-9 0.6408e-9 1.263e-9 2.5074e-9"
        "v(Y)=$&char_mid fall=1"
        "set num_threads=1"
    } {
        if {[string first $wanted $deck] < 0} {
            error "the deck lacks $wanted"
        }
    }
}

test::case "a template with a field left empty fails" {
    test::fails "unfilled" {char::fill leakage.sp {TITLE x}}
}

test::case "a wrong kit name fails" {
    test::fails "kit nokit" {char::prepare_run [test::scratch nokit] "* deck" sr_ring_stage_1 "" nokit}
}

test::case "a run folder holds the deck, the netlist and the kit's start-up file" {
    set folder [test::scratch folder]
    char::prepare_run $folder "* deck\n" sr_ring_stage_1 "* netlist\n" ihp-sg13g2
    foreach name {deck.sp sr_ring_stage_1.spice .spiceinit} {
        if {![file exists [file join $folder $name]]} {
            error "$name is missing"
        }
    }
}
