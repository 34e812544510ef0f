# Block selection, ring periods and probe check of the gate-level cases, tests
#
# Usage: tclsh tests/block/test_run_cases.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block bench run_cases.tcl]
test::setup block
unset -nocomplain env(RING_FIGURES)

# Repository root in the scratch folder with the given files and good ring figures
proc stub_root {name files} {
    file delete -force [test::scratch $name]
    file mkdir [test::scratch $name]
    set figures [dict create build/block/rings/figures.txt [test::text [test::fixture figures_good.txt]]]
    dict for {path text} [dict merge $figures $files] {
        test::write [test::scratch $name $path] $text
    }
    return [test::scratch $name]
}

# Result of run_cases.tcl's main in a root, from the default block
proc run_main {root arguments} {
    set cases::root $root
    set cases::block netlist
    set here [pwd]
    try {
        return [cases::main $arguments]
    } finally {
        cd $here
    }
}

# Netlist of one ring's prescaler and the counter clock
#
# The prescaler is a ripple chain of two registers; with buffered, a
# buffer takes the counter clock register's load off counter_clock.
proc netlist {{buffered 0}} {
    set clock [expr {$buffered ? "net1" : "counter_clock"}]
    set text "module puf_tracker (enable);\n input enable;\n"
    append text " sg13g2_dfrbp_1 prescale_a_0 (.CLK(ring_a_tap), .D(n0), .Q(q0), .Q_N(n0), .RESET_B(run_n));\n"
    append text " sg13g2_dfrbp_1 prescale_a_1 (.CLK(n0), .D(n1), .Q(prescaled_a), .Q_N(n1), .RESET_B(run_n));\n"
    append text " sg13g2_and2_2 chain_3 (.A(delay_3), .B(grant_any), .X(counter_clock));\n"
    if {$buffered} {
        append text " sg13g2_buf_1 fanout1 (.A(counter_clock), .X(net1));\n"
    }
    append text " sg13g2_dfrbpq_1 _57_ (.CLK($clock), .D(d), .Q(q), .RESET_B(run_n));\n"
    append text "endmodule\n"
    return $text
}

# Block selection
test::case "the routed block without its netlist fails, though the synthesised files are there" {
    set root [stub_root cases_netlist [dict create build/block/puf_tracker.v [netlist] \
        build/block/puf_tracker_typ.sdf "" build/block/puf_tracker_slow.sdf ""]]
    test::fails "build/block/6_final.v does not exist" {run_main $root {--block routed}}
    test::equal [file exists $root/build/block/routed] 0
    test::equal [file exists $root/build/block/sim] 0
}

test::case "the routed block without one of its SDF files fails" {
    set root [stub_root cases_sdf [dict create build/block/puf_tracker.v [netlist] \
        build/block/puf_tracker_typ.sdf "" build/block/puf_tracker_slow.sdf "" \
        build/block/6_final.v [netlist] build/block/routed/puf_tracker_typ.sdf ""]]
    test::fails "build/block/routed/puf_tracker_slow.sdf does not exist" {run_main $root {--block routed}}
    test::equal [file exists $root/build/block/routed/sim] 0
}

test::case "the routed block without the synthesised netlist to check its probes against fails" {
    set root [stub_root cases_reference [dict create build/block/6_final.v [netlist] \
        build/block/routed/puf_tracker_typ.sdf "" build/block/routed/puf_tracker_slow.sdf ""]]
    test::fails "build/block/puf_tracker.v does not exist" {run_main $root {--block routed}}
}

test::case "the routed block with a buffered probe fails before any run" {
    set root [stub_root cases_buffered [dict create build/block/puf_tracker.v [netlist] \
        build/block/6_final.v [netlist 1] build/block/routed/puf_tracker_typ.sdf "" \
        build/block/routed/puf_tracker_slow.sdf ""]]
    test::fails "net counter_clock, which the bench probes, is on chain_3/X, fanout1/A" {run_main $root {--block routed}}
    test::equal [file exists $root/build/block/routed/sim] 0
}

test::case "an unknown block fails" {
    test::fails "unknown block 'placed'" {run_main [stub_root cases_unknown {}] {--block placed}}
}

test::case "without --block the cases run on the synthesised netlist" {
    set root [stub_root cases_default [dict create build/block/6_final.v [netlist] \
        build/block/routed/puf_tracker_typ.sdf "" build/block/routed/puf_tracker_slow.sdf ""]]
    test::fails "build/block/puf_tracker.v does not exist" {run_main $root {}}
}

test::case "the routed block has its own known misses" {
    set root [stub_root cases_misses {}]
    catch {run_main $root {--block routed}}
    test::equal $cases::misses {}
    catch {run_main $root {}}
    test::equal [lsort [dict keys $cases::misses]] {slow/skew_0.0 typ/skew_0.0}
}

# Ring periods
test::case "missing ring figures fail before the netlist is read" {
    set root [stub_root cases_figures [dict create build/block/puf_tracker.v [netlist] \
        build/block/puf_tracker_typ.sdf "" build/block/puf_tracker_slow.sdf ""]]
    file delete $root/build/block/rings/figures.txt
    test::fails "cannot read the ring figures build/block/rings/figures.txt" {run_main $root {}}
    test::equal [file exists $root/build/block/sim] 0
}

test::case "ring figures without a corner's period fail" {
    set env(RING_FIGURES) [test::fixture figures_no_typ_period.txt]
    try {
        test::fails "has no period_ns for corner typ" {run_main [stub_root cases_period {}] {}}
    } finally {
        unset env(RING_FIGURES)
    }
}

test::case "each corner's taps run at its period from the ring figures, in ps" {
    set stubs {prepare schedule report}
    foreach name $stubs {
        rename cases::$name cases::saved_$name
    }
    proc cases::prepare {} {
        variable divide 4
        return program
    }
    proc cases::schedule {program} {}
    proc cases::report {} {
        return 0
    }
    set cases::queue {}
    try {
        run_main [stub_root cases_periods {}] {--only */equal}
        set periods [lmap item $cases::queue {
            lassign $item corner case
            list $corner [dict get $case period_a] [dict get $case period_b]
        }]
        test::equal $periods {{typ 1341.03 1341.03} {slow 2161.18 2161.18}}
    } finally {
        set cases::queue {}
        foreach name $stubs {
            rename cases::$name {}
            rename cases::saved_$name cases::$name
        }
    }
}

# Probes
test::case "the bench's probes are the nets it reads or forces in the block" {
    test::equal [cases::probes [test::text [file join $test::root block bench puf_tracker_bench.v]]] \
        {counter_clock grant_a grant_b prescaled_a prescaled_b request_a request_b ring_a_tap ring_b_tap}
}

test::case "probes on the same cell pins pass" {
    cases::same_pins [netlist] [netlist] {counter_clock prescaled_a ring_a_tap}
}

test::case "a probe that the flow buffered fails" {
    test::fails "is on chain_3/X, fanout1/A, not on _57_/CLK, chain_3/X" {
        cases::same_pins [netlist] [netlist 1] {counter_clock ring_a_tap}
    }
}

test::case "a probe that the flow renamed fails" {
    test::fails "net prescaled_a, which the bench probes, is on no cell pin" {
        cases::same_pins [netlist] [string map {prescaled_a net9} [netlist]] {prescaled_a}
    }
}

# Calibrated skews
test::case "a clock_high case's event lands in the middle of the other ring's pulse" {
    # Ring A's pulse 8065 to 9375 after its event at 6675, ring B's 12179 to 13579 after 10869
    test::near [cases::pulse_skew [test::fixture good_equal.out] A] 2045.0 1e-9
    test::near [cases::pulse_skew [test::fixture good_equal.out] B] -2010.0 1e-9
}

test::case "a follow case's event lands at nine tenths of the other ring's pulse" {
    test::near [cases::pulse_skew [test::fixture good_equal.out] A $cases::follow] 2569.0 1e-9
    test::near [cases::pulse_skew [test::fixture good_equal.out] B $cases::follow] -2570.0 1e-9
}

test::case "a log without a pulse after the ring's event fails" {
    test::fails "has no counter clock pulse after an event of ring A" {
        cases::pulse_skew [test::fixture empty_pulses.out] A
    }
}

# Prescaler ratio
test::case "the prescaler's ratio follows its ripple chain" {
    test::equal [cases::divide_ratio [netlist] a] 4
}

test::summary
