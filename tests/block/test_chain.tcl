# Delay chain timing of block/chain.tcl, tests

source [file join [file dirname [info script]] .. harness.tcl]
test::setup block

# Figures of sta on the case chain, with reset arcs disabled as given
# The script prints one line per figure: the capture clock's early and
# late delay at the register, and the sums of the chain's rise and fall
# hops from the grant's OR, all in ns. Needs OpenSTA's sta and PDK_ROOT.
proc chain_figures {name disable} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set body [string map [list @KIT@ $kit @NETLIST@ [test::fixture chain.v] @DISABLE@ $disable \
            @LOOP_CUTS@ [file join $test::root block loop_cuts.tcl] @CHAIN@ [file join $test::root block chain.tcl]] {
        source @LOOP_CUTS@
        source @CHAIN@
        read_liberty @KIT@
        read_verilog @NETLIST@
        link_design chain_case
        create_clock -name grant -period 10 [get_ports grant_a]
        set_propagated_clock [all_clocks]
        set_input_delay 0 -clock grant [get_ports data]
        foreach transition {rise fall} {
            set total [lindex [lmap edge [get_timing_edges -from grant_gate/A -to grant_gate/X] {
                get_property $edge delay_max_$transition
            }] 0]
            foreach hop [chain_hops $transition] {
                lassign $hop instance from to
                foreach edge [get_timing_edges -from $instance/$from -to $instance/$to] {
                    set total [expr {$total + [get_property $edge delay_max_$transition]}]
                }
            }
            puts "figure ${transition}_hops $total"
        }
        switch @DISABLE@ {
            all {disable_reset_arcs [chain_stages]}
            but_last {disable_reset_arcs [lrange [chain_stages] 0 end-1]}
        }
        foreach {kind delay} {early max late min} {
            set end [lindex [find_timing_paths -path_delay $delay -to [get_pins register/D]] 0]
            puts "figure $kind [sta::time_sta_ui [$end target_clk_delay]]"
        }
    }]
    set script [test::write [test::scratch chain $name.tcl] $body]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^figure (\S+) (\S+)$} $output] {
        dict set figures $key $value
    }
    if {[dict size $figures] != 4} {
        error "sta gave [dict size $figures] figures, not 4: $output"
    }
    return $figures
}

# Fail unless two times in ns lie within a span of each other
proc within {got wanted span} {
    if {abs($got - $wanted) > $span} {
        error "got $got ns, wanted $wanted ns within $span ns"
    }
}

# Exit status and output of sta printing the chain's hops of a netlist
proc hops_of {name netlist top transitions} {
    set lines [list \
        [list source [file join $test::root block chain.tcl]] \
        [list read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib] \
        [list read_verilog $netlist] \
        [list link_design $top]]
    foreach transition $transitions {
        lappend lines "puts \"$transition \[chain_hops $transition\]\""
    }
    set script [test::write [test::scratch chain $name.tcl] "[join $lines \n]\n"]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    return [list $status $output]
}

# Hops
test::case "the chain rises through the reset buffer and every stage and falls through the last stage's OR input" {
    lassign [hops_of hops [test::fixture chain.v] chain_case {rise fall}] status output
    test::equal $status 0
    if {[string first "rise {reset_buffer A X rise} {chain_0 A X rise} {chain_1 A X rise} {chain_2 A X rise} {chain_3 A X rise}" $output] < 0
            || [string first "fall {chain_3 B X fall}" $output] < 0} {
        error "unexpected hops: $output"
    }
}

test::case "a netlist without chain stages fails" {
    lassign [hops_of none [test::fixture two_loops.v] two_loops rise] status output
    test::equal $status 1
    if {[string first "the netlist has no delay chain stages chain_*" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::case "a stage fed through a cell of two inputs fails" {
    set netlist [string map {
        "sg13g2_buf_1 reset_buffer (.A(grant_any), .X(grant_reset));"
        "sg13g2_and2_1 reset_buffer (.A(grant_any), .B(grant_b), .X(grant_reset));"
    } [test::text [test::fixture chain.v]]]
    set path [test::write [test::scratch chain two_inputs.v] $netlist]
    lassign [hops_of two_inputs $path chain_case rise] status output
    test::equal $status 1
    if {[string first "chain_0/A is fed from grant_any through reset_buffer, not a cell of one input" $output] < 0} {
        error "unexpected output: $output"
    }
}

# Capture clock
test::case "with every stage's reset arc off, the register's clock rises through the ripple, early and late" {
    set figures [chain_figures all all]
    puts "block: ripple [dict get $figures rise_hops] ns, early [dict get $figures early] ns, late [dict get $figures late] ns"
    # Allow 0.03 ns for the early arcs' smaller slews, under half a stage
    within [dict get $figures early] [dict get $figures rise_hops] 0.03
    within [dict get $figures late] [dict get $figures rise_hops] 0.03
}

test::case "with the last stage's reset arc on, the early clock takes one stage, a third of the ripple or less" {
    set figures [chain_figures but_last but_last]
    puts "block: ripple [dict get $figures rise_hops] ns, early [dict get $figures early] ns"
    if {[dict get $figures early] > [dict get $figures rise_hops] / 3.0} {
        error "early clock [dict get $figures early] ns, not one stage of a [dict get $figures rise_hops] ns ripple"
    }
    within [dict get $figures late] [dict get $figures rise_hops] 0.03
}

test::case "the fall through the last stage's OR input takes under half the rise" {
    set figures [chain_figures fall none]
    puts "block: rise [dict get $figures rise_hops] ns, fall [dict get $figures fall_hops] ns"
    if {[dict get $figures fall_hops] >= [dict get $figures rise_hops] / 2.0} {
        error "fall [dict get $figures fall_hops] ns against a rise of [dict get $figures rise_hops] ns"
    }
}

test::summary
