# Cells with state: descriptions, decks, tables, Liberty and Verilog

set arbiter [dict get [char::load_cells [file join $test::root char cells.tcl]] sr_arbiter_1]
set setup [char::load_corners [file join $test::root char corners.tcl]]
set typical [dict get $setup corners typ_1p20V_25C]
set ports {REQ_A REQ_B GNT_A GNT_B VDD VSS}

# Arc of the arbiter by its name
proc arbiter_arc {name} {
    foreach arc [dict get $::arbiter arcs] {
        if {[char::arc_name $arc] eq $name} {
            return $arc
        }
    }
    error "no arc $name"
}

# Descriptions
test::case "the arbiter names each arc by its side levels" {
    set names [lmap arc [dict get $arbiter arcs] {char::arc_name $arc}]
    test::equal [llength [lsort -unique $names]] 6
    test::equal [char::arc_edges [arbiter_arc REQ_A:GNT_B:REQ_B=1]] fall
    test::equal [char::arc_edges [arbiter_arc REQ_A:GNT_A:REQ_B=0]] {rise fall}
}

test::case "an arc of one edge on a cell without state fails" {
    test::fails "only a cell with state" {char::check_cell ring [dict merge $ring {arcs {{from A to Y sense negative_unate side {EN 1} edges fall}}}]}
}

test::case "arc edges other than both or fall fail" {
    set arcs {{from REQ_A to GNT_A sense positive_unate side {REQ_B 0} edges rise}}
    test::fails "are not" {char::check_cell arbiter [dict merge $arbiter [list arcs $arcs]]}
}

test::case "an arc with an unknown key fails" {
    set arcs {{from REQ_A to GNT_A sense positive_unate side {REQ_B 0} when x}}
    test::fails "unknown key when" {char::check_cell arbiter [dict merge $arbiter [list arcs $arcs]]}
}

test::case "the same arc twice fails" {
    set arc {from REQ_A to GNT_A sense positive_unate side {REQ_B 0}}
    test::fails "described twice" {char::check_cell arbiter [dict merge $arbiter [list arcs [list $arc $arc]]]}
}

test::case "a state row of the wrong width fails" {
    set state [dict get $arbiter state]
    dict set state table {{L L : - : L L}}
    test::fails "has 7 fields, not 8" {char::check_cell arbiter [dict merge $arbiter [list state $state]]}
}

test::case "a state row with an unknown level fails" {
    set state [dict get $arbiter state]
    dict set state table {{L Z : - - : L L}}
    test::fails "has Z where" {char::check_cell arbiter [dict merge $arbiter [list state $state]]}
}

test::case "a state row without its colons fails" {
    set state [dict get $arbiter state]
    dict set state table {{L L - - - : L L}}
    test::fails "by colons" {char::check_cell arbiter [dict merge $arbiter [list state $state]]}
}

test::case "an output that follows no state node fails" {
    test::fails "no state node" {char::check_cell arbiter [dict merge $arbiter {function {GNT_A A_HOLDS GNT_B REQ_B}}]}
}

test::case "a start level other than 0 or 1 fails" {
    set state [dict get $arbiter state]
    dict set state start {GRANT_A_B 0.5}
    test::fails "is not 0 or 1" {char::check_cell arbiter [dict merge $arbiter [list state $state]]}
}

# Decks
test::case "a release deck starts high, raises its side, then falls once" {
    set deck [char::arc_deck sr_arbiter_1 $arbiter [arbiter_arc REQ_A:GNT_B:REQ_B=1] typ_1p20V_25C $typical $setup sr_arbiter_1.spice $ports]
    foreach wanted {
        "vREQ_A REQ_A 0 pwl(0 {vdd} {lead} {vdd} {lead+ramp} 0)"
        "vREQ_B REQ_B 0 pwl(0 0 {ramp} {vdd})"
        "lead={ramp+0.2e-9}"
        "let char_window = char_ramp + 0.6e-9 + 5e4 * $load"
        "v(GNT_B)=$&char_mid td=$&char_lead rise=1"
        "cload_GNT_A GNT_A 0 0.001e-12"
    } {
        if {[string first $wanted $deck] < 0} {
            error "the deck lacks $wanted"
        }
    }
    if {[string first "char_delay2" $deck] >= 0} {
        error "the deck measures a second edge"
    }
}

test::case "an arc of both edges holds its low side input still" {
    set deck [char::arc_deck sr_arbiter_1 $arbiter [arbiter_arc REQ_A:GNT_A:REQ_B=0] typ_1p20V_25C $typical $setup sr_arbiter_1.spice $ports]
    foreach wanted {"vREQ_B REQ_B 0 {vdd*0}" "v(GNT_A)=$&char_mid rise=1" "settle={0.6e-9+5e4*load}"} {
        if {[string first $wanted $deck] < 0} {
            error "the deck lacks $wanted"
        }
    }
}

test::case "the leakage deck starts the latch on its given side" {
    set deck [char::leakage_deck sr_arbiter_1 $arbiter typ_1p20V_25C $typical sr_arbiter_1.spice $ports]
    if {[string first ".nodeset v(xcell.GRANT_A_B)=0 v(xcell.GRANT_B_B)=1.2" $deck] < 0} {
        error "the deck lacks its nodesets"
    }
}

# One edge of ngspice output
set release_slews {0.0186e-9}
set release_loads {0.001e-12 0.0648e-12}
set release_log "point slew=0.0186e-9 load=0.001e-12 ramp=3.1E-11 window=6.81E-10 delay1=1.67E-10 slew1=2.78E-11 level1=1.2 supply1=1.8E-14 input1=-4.9E-15
point slew=0.0186e-9 load=0.0648e-12 ramp=3.1E-11 window=3.871E-09 delay1=5.79E-10 slew1=5.96E-10 level1=1.19999 supply1=9.57E-14 input1=-4.99E-15
characterised
"

test::case "an arc of one falling edge gives the tables of that edge alone" {
    set points [char::arc_points $release_log release $release_slews $release_loads fall]
    set tables [char::arc_tables $points $release_slews $release_loads 1.2 negative_unate release fall]
    test::equal [lsort [dict keys $tables]] {cell_rise input_fall rise_power rise_transition}
    test::near [lindex [dict get $tables cell_rise] 0 1] 0.579 1e-9
}

test::case "a release log read as two edges fails" {
    test::fails "delay2 is missing" {char::arc_points $release_log release $release_slews $release_loads}
}

test::case "a release output that has not settled fails" {
    set text [string map {level1=1.2 level1=1.197} $release_log]
    set points [char::arc_points $text release $release_slews $release_loads fall]
    test::fails "has not settled" {char::arc_tables $points $release_slews $release_loads 1.2 negative_unate release fall}
}

# Liberty and Verilog of a cell with state
# Fill every table of each arc with its delay in ns, so that the model's
# path delays show which table each one came from.
proc state_measured {description slews loads} {
    set arcs [dict create]
    set delay 0.1
    foreach arc [dict get $description arcs] {
        set tables [dict create]
        foreach input [char::arc_edges $arc] {
            set output [char::output_edge $input [dict get $arc sense]]
            set row [lrepeat [llength $loads] $delay]
            foreach key [list cell_$output ${output}_transition ${output}_power] {
                dict set tables $key [lrepeat [llength $slews] $row]
            }
            dict set tables input_$input [lrepeat [expr {[llength $slews] * [llength $loads]}] 2e-3]
            set delay [expr {$delay + 0.01}]
        }
        dict set arcs [char::arc_name $arc] $tables
    }
    set leakage [dict create {0 0} 1e-10 {0 1} 1e-10 {1 0} 1e-10 {1 1} 1e-10]
    return [dict create arcs $arcs leakage $leakage]
}

test::case "the Liberty of a cell with state has its table, state functions and conditions" {
    set measured [state_measured $arbiter [dict get $setup slews] [dict get $setup loads]]
    set text [char::cell_text sr_arbiter_1 $arbiter $setup $measured]
    foreach wanted {
        "statetable (\"REQ_A REQ_B\", \"A_HOLDS B_HOLDS\")"
        "table : \"L L : - - : L L, \\"
        "H H : L L : X X\";"
        "state_function : \"A_HOLDS\";"
        "when : \"!REQ_B\";"
        "sdf_cond : \"REQ_A == 1'b1\";"
    } {
        if {[string first $wanted $text] < 0} {
            error "the Liberty lacks $wanted"
        }
    }
    if {[string first "function : \"A_HOLDS" $text] >= 0 && [string first "      function :" $text] >= 0} {
        error "an output of a cell with state has a plain function"
    }
}

test::case "the model of a cell with state keeps a grant until its request falls" {
    set measured [state_measured $arbiter [dict get $setup slews] [dict get $setup loads]]
    set library [char::liberty_text sr_state_typ $typical $setup test [dict create sr_arbiter_1 $arbiter] \
        [dict create sr_arbiter_1 $measured]]
    set liberty [test::write [test::scratch state.lib] $library]
    set model [test::write [test::scratch sr_arbiter_1.v] [char::verilog_model $liberty sr_arbiter_1]]
    foreach wanted {
        "if (~REQ_B) (REQ_A => GNT_A) = (100, 110);"
        "if (REQ_B) (REQ_A => GNT_B) = (150);"
        "4'b1110: begin A_HOLDS = 1'b1; B_HOLDS = 1'b0; end"
    } {
        if {[string first $wanted [test::text $model]] < 0} {
            error "the model lacks $wanted"
        }
    }
    set bench [test::write [test::scratch state_bench.v] {`timescale 1ps/1ps
module state_bench;
  reg a = 0, b = 0;
  wire ga, gb;
  sr_arbiter_1 arbiter (.REQ_A(a), .REQ_B(b), .GNT_A(ga), .GNT_B(gb));
  initial begin
    #1 a = 1; #1000 $display("a first %b%b", ga, gb);
    b = 1; #1000 $display("b waits %b%b", ga, gb);
    a = 0; #1000 $display("b takes %b%b", ga, gb);
    a = 1; #1000 $display("a waits %b%b", ga, gb);
    b = 0; #1000 $display("a takes %b%b", ga, gb);
    a = 0; #1000 $display("idle %b%b", ga, gb);
    a = 1; b = 1; #1000 $display("tie %b%b", ga, gb);
    $finish;
  end
endmodule
}]
    exec iverilog -g2012 -gspecify -o [test::scratch state_bench.vvp] $bench $model
    set output [exec vvp -n [test::scratch state_bench.vvp]]
    foreach wanted {"a first 10" "b waits 10" "b takes 01" "a waits 01" "a takes 10" "idle 00" "tie xx"} {
        if {[string first $wanted $output] < 0} {
            error "the model does not give '$wanted':\n$output"
        }
    }
    exec yosys -q -p "read_verilog -lib $model"
}

test::case "a statetable row of two parts fails" {
    set table [dict create kind statetable names {{REQ_A REQ_B} {A_HOLDS B_HOLDS}} \
        attributes [list table {{L L : L L}}] groups {}]
    test::fails "has not three parts" {char::verilog_state $table {REQ_A REQ_B} test}
}

test::case "a statetable over other inputs fails" {
    set table [dict create kind statetable names {{REQ_B REQ_A} {A_HOLDS B_HOLDS}} \
        attributes [list table {{L L : - - : L L}}] groups {}]
    test::fails "are not the cell's" {char::verilog_state $table {REQ_A REQ_B} test}
}

test::case "a statetable next state other than L, H, X or N fails" {
    set table [dict create kind statetable names {{REQ_A REQ_B} {A_HOLDS B_HOLDS}} \
        attributes [list table {{L L : - - : L -}}] groups {}]
    test::fails "is not L, H, X or N" {char::verilog_state $table {REQ_A REQ_B} test}
}
