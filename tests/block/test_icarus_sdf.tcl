# Netlist and SDF as Icarus reads them, tests
#
# Usage: tclsh tests/block/test_icarus_sdf.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block bench icarus_sdf.tcl]
test::setup block

# Time units of the cells in these tests: the kit's nanosecond
set units {sr_arbiter_1 1e-9 sg13g2_inv_1 1e-9 sr_ring_stage_1 1e-12 puf_tracker 1e-12}

# SDF of one cell with the given delay entries
proc cell_sdf {instance entries {type sr_arbiter_1}} {
    return "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DIVIDER /)\n (TIMESCALE 1ns)\n\
        (CELL\n  (CELLTYPE \"$type\")\n  (INSTANCE $instance)\n  (DELAY\n   (ABSOLUTE\n$entries\n   )\n  )\n )\n)\n"
}

proc rewritten {text} {
    icarus::sdf $text $::units
}

# Entries of the rewritten SDF, one per line, without indentation
proc entries {text} {
    set lines {}
    foreach line [split [rewritten $text] \n] {
        set line [string trim $line]
        if {[string match "(IOPATH*" $line] || [string match "(INTERCONNECT*" $line]} {
            lappend lines [string trimright $line ")"]
        }
    }
    return $lines
}


# Conditional paths
test::case "conditional paths become one path with the larger delay of each edge" {
    set text [cell_sdf arbiter {
    (COND REQ_B == 1'b1
     (IOPATH REQ_A GNT_A () (0.202::0.230)))
    (COND REQ_B == 1'b0
     (IOPATH REQ_A GNT_A (0.331::0.400) (0.178::0.204)))}]
    test::equal [entries $text] [list "(IOPATH REQ_A GNT_A (0.331::0.400) (0.202::0.230"]
}

test::case "a plain path and its conditional copies merge" {
    set text [cell_sdf g {
    (IOPATH B1 X (0.155::0.216) (0.187::0.218))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 X (0.150::0.209) (0.157::0.287)))}]
    test::equal [entries $text] [list "(IOPATH B1 X (0.155::0.216) (0.187::0.287"]
}

test::case "a single value stands for both edges when merged" {
    set text [cell_sdf arbiter {
    (COND REQ_B == 1'b1
     (IOPATH REQ_A GNT_B (0.227::0.240)))
    (COND REQ_B == 1'b0
     (IOPATH REQ_A GNT_B (0.100::0.300) (0.100::0.100)))}]
    test::equal [entries $text] [list "(IOPATH REQ_A GNT_B (0.227::0.300) (0.227::0.240"]
}

test::case "triples with a typical value merge field by field" {
    set text [cell_sdf g {
    (COND A == 1'b1
     (IOPATH B Y (0.1:0.5:0.2)))
    (COND A == 1'b0
     (IOPATH B Y (0.3:0.4:0.1)))}]
    test::equal [entries $text] [list "(IOPATH B Y (0.3:0.5:0.2"]
}

test::case "edge-specific paths stay apart" {
    set text [cell_sdf f {
    (IOPATH (posedge CLK) Q (0.2::0.3))
    (IOPATH (negedge CLK) Q (0.4::0.5))}]
    test::equal [llength [entries $text]] 2
}

test::case "delays of differing form fail" {
    set text [cell_sdf g {
    (COND A == 1'b1
     (IOPATH B Y (0.1:0.5:0.2)))
    (COND A == 1'b0
     (IOPATH B Y (0.3)))}]
    test::fails "differ in form" {rewritten $text}
}

# Time units
test::case "delays of a cell in picoseconds are written in picoseconds" {
    set text [cell_sdf ring_a_stage_0 {
    (IOPATH A Y (0.0387:0.0398:0.0409) (0.0393::0.0404))} sr_ring_stage_1]
    test::equal [entries $text] [list "(IOPATH A Y (38.7:39.8:40.9) (39.3::40.4"]
}

test::case "an SDF in picoseconds is written in nanoseconds for a kit cell" {
    set text [string map {"(TIMESCALE 1ns)" "(TIMESCALE 100 ps)"} [cell_sdf u {
    (IOPATH A Y (1.5::2))} sg13g2_inv_1]]
    test::equal [entries $text] [list "(IOPATH A Y (0.15::0.2"]
}

test::case "edge names are no numbers" {
    set text [cell_sdf f {
    (IOPATH (posedge CLK) Q (0.2::0.3))} sr_ring_stage_1]
    test::equal [entries $text] [list "(IOPATH (posedge CLK) Q (200::300"]
}

test::case "a cell type without a Verilog module fails" {
    test::fails "'sg13g2_nand2_1' has no Verilog module" {rewritten [cell_sdf u {
    (IOPATH A Y (0.1::0.2))} sg13g2_nand2_1]}
}

test::case "an odd SDF timescale fails" {
    set text [string map {"(TIMESCALE 1ns)" "(TIMESCALE 2ns)"} [cell_sdf u {
    (IOPATH A Y (0.1::0.2))} sg13g2_inv_1]]
    test::fails "is not one of 1, 10 or 100" {rewritten $text}
}

test::case "modules take the timescale in force, file after file" {
    set first [test::write [test::scratch first.v] "`timescale 1ps / 1fs\nmodule bench;\nendmodule\n"]
    set second [test::write [test::scratch second.v] "module puf_tracker (a);\n  input a;\nendmodule\n"]
    set third [test::write [test::scratch third.v] "`timescale 1ns/10ps\n`celldefine\nmodule sg13g2_inv_1 (Y, A);\nendmodule\n"]
    test::equal [icarus::time_units [list $first $second $third]] {bench 1e-12 puf_tracker 1e-12 sg13g2_inv_1 1e-9}
}

test::case "a module before any timescale fails" {
    set path [test::write [test::scratch bare.v] "module puf_tracker (a);\nendmodule\n"]
    test::fails "has no timescale in force" {icarus::time_units [list $path]}
}

# Interconnect and timing checks
test::case "zero interconnect goes and the rest stays" {
    set text [cell_sdf top {
    (INTERCONNECT a/Y b/A (0.000::0.000))
    (INTERCONNECT a/Y c/A (0.0000:0.0000:0.0000) (0.0000:0.0000:0.0000))
    (INTERCONNECT a/Y d/A (0.000::0.012))}]
    test::equal [entries $text] [list "(INTERCONNECT a/Y d/A (0.000::0.012"]
}

test::case "a cell left without delays goes" {
    set text [cell_sdf top {
    (INTERCONNECT rst_n clear/A (0.000::0.000))}]
    test::equal [string first CELL [rewritten $text]] -1
}

test::case "timing checks go" {
    set text "(DELAYFILE (CELL (CELLTYPE \"sg13g2_inv_1\") (INSTANCE f) (DELAY (ABSOLUTE (IOPATH CLK Q (0.1::0.2))))\
        (TIMINGCHECK (SETUP D (posedge CLK) (0.05::0.06)))))"
    set rewritten [rewritten $text]
    test::equal [string first TIMINGCHECK $rewritten] -1
    test::equal [llength [entries $text]] 1
}

# Names
test::case "escaped names become plain in the SDF" {
    set text [cell_sdf {ring_a\.stage\[0\]} {
    (IOPATH A Y (0.064::0.068) (0.066::0.068))}]
    if {[string first "(INSTANCE ring_a_stage_0_)" [rewritten $text]] < 0} {
        error "no plain instance in: [rewritten $text]"
    }
}

test::case "escaped names become the same plain names in the netlist" {
    set netlist "module m (a);\n  input a;\n  wire \\ring_a.node\[1\] ;\n  sr_ring_stage_1 \\ring_a.stage\[0\]  (\n    .A(a),\n    .Y(\\ring_a.node\[1\] )\n  );\nendmodule\n"
    set plain [icarus::netlist $netlist]
    test::equal [string first "\\" $plain] -1
    if {[string first "sr_ring_stage_1 ring_a_stage_0_  (" $plain] < 0 || [string first ".Y(ring_a_node_1_ )" $plain] < 0} {
        error "unexpected netlist: $plain"
    }
}

test::case "a plain name that clashes with an existing one fails" {
    set netlist "module m;\n  wire ring_a_tap;\n  wire \\ring_a.tap ;\nendmodule\n"
    test::fails "which the netlist already has" {icarus::netlist $netlist}
}

test::case "two escaped names that meet fail" {
    set netlist "module m;\n  wire \\a.b ;\n  wire \\a\[b ;\nendmodule\n"
    test::fails "would both become 'a_b'" {icarus::netlist $netlist}
}

test::case "a netlist without escaped names stays as it is" {
    set netlist "module m (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\n"
    test::equal [icarus::netlist $netlist] $netlist
}

# Arcs at zero delay
test::case "arcs that STA wrote as zero are listed" {
    set text [cell_sdf arbiter {
    (COND REQ_A == 1'b1
     (IOPATH REQ_B GNT_B () (0.000::0.000)))
    (COND REQ_A == 1'b0
     (IOPATH REQ_B GNT_B (0.000::0.000)))
    (IOPATH REQ_A GNT_A (0.331::0.400) (0.178::0.204))}]
    test::equal [icarus::zero_arcs $text] [list arbiter/REQ_B->GNT_B]
}

# Broken SDF
test::case "an SDF with an open parenthesis fails" {
    test::fails "ends inside 2 open parentheses" {rewritten "(DELAYFILE (CELL (CELLTYPE \"x\")"}
}

test::case "an SDF with a stray closing parenthesis fails" {
    test::fails "without its '('" {rewritten "(DELAYFILE))"}
}

test::case "a file that is no DELAYFILE fails" {
    test::fails "not one DELAYFILE" {rewritten "(CELL (CELLTYPE \"x\"))"}
}

test::case "a missing SDF fails" {
    test::fails "cannot read" {icarus::text_of [test::fixture absent.sdf]}
}

test::summary
