# Ring cut-out of puf_tracker, tests

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] commands.tcl]
source [file join [file dirname [info script]] .. .. block ring_cut.tcl]
test::setup rings

# The case tests/cases/rings/tiny is a small extraction in Magic's
# formats, with two rings alike: for ring A (ring B on a_*_900#)
#
#   - ring_a_node_0, a NAND of the tap and ring_a_enable_high (X0 to X3,
#     series node a_100_200#), resistor nodes .t0 (drains, 30 aF) and
#     the label's node (90 aF), 20 Ohm apart;
#   - ring_a_tap, an inverter of node_0 (X4, X5), nodes .t0 (drains,
#     20 aF), the label's (100 aF) and .t1 (gates, 180 aF); .t0 to the
#     label 0.5 Ohm, the label to .t1 12.5 Ohm (ring B: the label first
#     in the 0.5 Ohm one, second in the 12.5 Ohm one; rnodes 60, 40, 300
#     aF; node_0 label 60 aF, .t0 60 aF);
#   - ring_a_enable_high, a buffer from the input enable (X6 to X9,
#     middle a_300_200#);
#   - the tap's load, an inverter to a_500_200# (X10, X11), which drives
#     a further inverter to a_600_200# (X12, X13): left out;
#   - an unrelated inverter from rst_n to a_700_200# (X14, X15);
#   - capacitors, C netlist, fF: tap-VSS 2.0 (B 2.4), node_0-tap 0.5
#     (B written tap first), node_0-VSS 1.2 (B 1.0), enable_high-VSS 3.0
#     (B 2.5), a_500-VSS 0.6, tap-a_600 0.3, a_600-a_700 0.7,
#     node_0-a_700 0 (B written a_600 and a_700 first), enable_high-a_300
#     1.2e-16 F, VDD-tap 0.1.

# Quiet product progress
proc cut::say {text} {}

set script [file join $test::root block ring_cut.tcl]

# Copy of the tiny case
# Keep the resistor nodes as .res.txt in the repository, which takes no
# extraction output, and give them Magic's name in the copy.
proc tiny {name} {
    set folder [test::scratch cut $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [test::fixture tiny] $folder
    file rename [file join $folder puf_tracker_flat.res.txt] [file join $folder puf_tracker_flat.res.ext]
    return $folder
}

# Copy with one file edited
# Each edit replaces text that occurs exactly once.
proc edited {name file edits} {
    set folder [tiny $name]
    set path [file join $folder $file]
    set text [test::text $path]
    foreach {from to} $edits {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "$file holds '$from' not exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    test::write $path $text
    return $folder
}

# Copy without one file
proc without {name file} {
    set folder [tiny $name]
    file delete [file join $folder $file]
    return $folder
}

# Script run: exit status and output
proc run_script {arguments {here ""}} {
    set before [pwd]
    if {$here ne ""} {
        cd $here
    }
    set outcome [commands::status tclsh $::script {*}$arguments]
    cd $before
    return $outcome
}

# Failure in the procs and through the script
proc cannot_run {words arguments {here ""}} {
    set before [pwd]
    if {$here ne ""} {
        cd $here
    }
    set failed [catch {test::fails $words {cut::main $arguments}} message]
    cd $before
    if {$failed} {
        error $message
    }
    lassign [run_script $arguments $here] status output
    test::equal $status 2
    set line [lsearch -inline -glob [split $output \n] "ring cut: cannot run: *"]
    if {$line eq "" || [string first [string tolower $words] [string tolower $line]] < 0} {
        error "no line 'ring cut: cannot run: ...$words...' in: $output"
    }
}

# Cut of the tiny case, once
proc flat {} {
    global flat_cache
    if {![info exists flat_cache]} {
        set flat_cache [cut::read_flat [tiny whole]]
    }
    return $flat_cache
}

proc cut_out {ring} {
    cut::ring [flat] $ring
}

# Elements of a cut by kind
proc names {cut letter} {
    set found {}
    foreach line [dict get $cut lines] {
        if {[string index $line 0] eq $letter} {
            lappend found [lindex $line 0]
        }
    }
    return $found
}

# Capacitors of a cut, pair of nodes to fF
proc capacitors {cut} {
    set pairs [dict create]
    foreach line [dict get $cut lines] {
        if {[string index $line 0] eq "C"} {
            lassign $line _ first second farad
            if {[dict exists $pairs "$first $second"]} {
                error "two capacitors between $first and $second"
            }
            dict set pairs "$first $second" [expr {$farad * 1e15}]
        }
    }
    return $pairs
}

# Capacitors against a hand table, pair to fF
proc capacitors_are {cut wanted} {
    set got [capacitors $cut]
    test::equal [lsort [dict keys $got]] [lsort [dict keys $wanted]]
    dict for {pair amount} $wanted {
        if {abs([dict get $got $pair] - $amount) > 1e-6} {
            error "$pair: got [dict get $got $pair] fF, wanted $amount fF"
        }
    }
}

# Line of a cut that starts with a word
proc line_of {cut word} {
    lsearch -inline -glob [dict get $cut lines] "$word *"
}

# Pieces against a hand list, by node pair and share
proc pieces_are {got wanted} {
    test::equal [llength $got] [llength $wanted]
    foreach {one other part} $got {wanted_one wanted_other wanted_part} $wanted {
        test::equal "$one $other" "$wanted_one $wanted_other"
        test::near $part $wanted_part 1e-9
    }
}


# Devices kept
test::case "ring A keeps the NAND, the inverter, the enable buffer and the tap's load" {
    # X0-X3 NAND, X4-X5 inverter, X6-X9 buffer back to enable, X10-X11 load
    set cut [cut_out ring_a]
    test::equal [names $cut X] {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11}
    test::equal [dict get $cut devices] 12
}

test::case "ring B keeps its own twelve devices" {
    set cut [cut_out ring_b]
    test::equal [names $cut X] {X16 X17 X18 X19 X20 X21 X22 X23 X24 X25 X26 X27}
    test::equal [dict get $cut devices] 12
}

test::case "the load of the load and the unrelated inverter are left out" {
    # X12-X13 (X28-X29) take the load's output on their gates only
    foreach ring {ring_a ring_b} {
        set text [join [dict get [cut_out $ring] lines] \n]
        foreach net {a_600_200# a_700_200# a_600_900# a_700_900# rst_n} {
            if {[string first $net $text] >= 0} {
                error "$ring holds $net"
            }
        }
    }
}

test::case "each ring reports enable as its only input" {
    test::equal [dict get [cut_out ring_a] inputs] enable
    test::equal [dict get [cut_out ring_b] inputs] enable
}

# Capacitance table
test::case "capacitance.txt holds the tap and node_0 totals by hand" {
    # tap A: 2.0 + 0.5 + 0.3 (to a_600) + 0.1 (to VDD) = 2.9 fF
    # tap B: 2.4 + 0.5 + 0.3 + 0.1 = 3.3 fF
    # node_0 A: 0.5 (to the tap) + 1.2 + 0 (to a_700) = 1.7 fF
    # node_0 B: 0.5 + 1.0 + 0 = 1.5 fF
    # enable_high A: 3.0 + 0.12 = 3.12 fF, B: 2.5 + 0.12 = 2.62 fF
    set folder [tiny table]
    lassign [run_script [list $folder]] status output
    test::equal $status 0
    set lines [split [string trim [test::text [file join $folder capacitance.txt]]] \n]
    test::equal [lrange $lines 1 end] {{net ring_a ring_b} {enable_high 3.1200 2.6200} {node_0 1.7000 1.5000} {tap 2.9000 3.3000}}
}

test::case "the script writes both rings with their inputs" {
    set folder [tiny written]
    lassign [run_script [list $folder]] status output
    test::equal $status 0
    foreach ring {ring_a ring_b} {
        set lines [split [test::text [file join $folder $ring.spice]] \n]
        test::equal [lindex $lines 1] "* inputs: enable"
        test::equal [lrange $lines 2 end-1] [dict get [cut_out $ring] lines]
    }
}

# Capacitors of the cut
test::case "a capacitor to a net not kept lands on VSS" {
    # tap-a_600 0.3 fF spread 0.4 : 0.6 (120 : 180 aF) = 0.12 + 0.18,
    # on VSS beside tap-VSS 2.0 fF spread 0.8 + 1.2
    set pairs [capacitors [cut_out ring_a]]
    test::near [dict get $pairs "VSS ring_a_tap"] 0.92 1e-6
    test::near [dict get $pairs "VSS ring_a_tap.t1"] 1.38 1e-6

    # Ring B, a_600-tap written the other way round: 0.3 x 0.25 = 0.075
    # beside 2.4 x 0.25 = 0.6
    set pairs [capacitors [cut_out ring_b]]
    test::near [dict get $pairs "VSS ring_b_tap"] 0.675 1e-6
}

test::case "a capacitor with no kept end is left out" {
    # Kept C netlist capacitors of ring A: 2.0 + 0.5 + 1.2 + 3.0 + 0.6
    # + 0.3 + 0 + 0.12 + 0.1 = 7.82 fF, without a_600-a_700 0.7 fF
    set total 0.0
    dict for {pair amount} [capacitors [cut_out ring_a]] {
        set total [expr {$total + $amount}]
    }
    test::near $total 7.82 1e-6
}

test::case "pieces between the same two nodes are summed, each pair once" {
    # Ring B, shares tap 0.25 : 0.75 (60 + 40 : 300 aF), node_0 0.5 : 0.5
    # VSS-tap 2.4 x 0.25 + 0.3 x 0.25 = 0.675, VSS-tap.t1 1.8 + 0.225 = 2.025
    # tap-node_0 0.5 fF: 0.25, 0.25, 0.5 of it (see the spreading case)
    capacitors_are [cut_out ring_b] {
        {VSS ring_b_tap} 0.675
        {VSS ring_b_tap.t1} 2.025
        {ring_b_node_0 ring_b_tap} 0.125
        {ring_b_node_0 ring_b_tap.t1} 0.125
        {ring_b_node_0.t0 ring_b_tap.t1} 0.25
        {VSS ring_b_node_0} 0.5
        {VSS ring_b_node_0.t0} 0.5
        {VSS ring_b_enable_high} 2.5
        {VSS a_500_900#} 0.6
        {a_300_900# ring_b_enable_high} 0.12
        {VDD ring_b_tap} 0.025
        {VDD ring_b_tap.t1} 0.075
    }
}

# Resistors
test::case "the resistor under 1 Ohm is shorted onto the label's node" {
    # A: R0 ring_a_tap.t0 ring_a_tap 0.5, B: R3 ring_b_tap ring_b_tap.t0 0.5
    foreach ring {ring_a ring_b} {
        set cut [cut_out $ring]
        set text [join [dict get $cut lines] \n]
        if {[string first ${ring}_tap.t0 $text] >= 0} {
            error "$ring still holds ${ring}_tap.t0"
        }
    }
    test::equal [lrange [line_of [cut_out ring_a] X4] 1 4] {VDD ring_a_node_0 ring_a_tap VDD}
    test::equal [lrange [line_of [cut_out ring_a] X5] 1 4] {ring_a_tap ring_a_node_0 VSS VSS}
    test::equal [lrange [line_of [cut_out ring_b] X21] 1 4] {ring_b_tap ring_b_node_0 VSS VSS}
}

test::case "the resistors over 1 Ohm stay" {
    test::equal [lmap name [names [cut_out ring_a] R] {line_of [cut_out ring_a] $name}] \
        {{R1 ring_a_tap ring_a_tap.t1 12.5} {R2 ring_a_node_0.t0 ring_a_node_0 20.0}}
    test::equal [lmap name [names [cut_out ring_b] R] {line_of [cut_out ring_b] $name}] \
        {{R4 ring_b_tap.t1 ring_b_tap 12.5} {R5 ring_b_node_0 ring_b_node_0.t0 20.0}}
}

test::case "just under 1 Ohm is shorted, 1 Ohm and just over stay" {
    lassign [cut::short {{R0 x.t0 x 0.999} {R1 y y.t0 1.0} {R2 z.t0 z 1.001}}] joins remaining
    test::equal $joins {x.t0 x}
    test::equal $remaining {{R1 y y.t0 1.0} {R2 z.t0 z 1.001}}
}

# Spreading over resistor nodes
test::case "cut::pieces fills both share lists in order, by hand" {
    # a 0.25 to c: 0.25, leaving c 0.15; b 0.75 to c: 0.15, then to d: 0.6
    pieces_are [cut::pieces {a 0.25 b 0.75} {c 0.4 d 0.6}] {a c 0.25 b c 0.15 b d 0.6}
}

test::case "cut::pieces in the other order, by hand" {
    # c 0.4 to a: 0.25, leaving c 0.15 to b; d 0.6 to b
    pieces_are [cut::pieces {c 0.4 d 0.6} {a 0.25 b 0.75}] {c a 0.25 c b 0.15 d b 0.6}
}

test::case "node_0 to tap is spread by rnode capacitance through the whole cut" {
    # Ring A, C1 node_0-tap 0.5 fF; node_0 .t0 30 : label 90 aF = 0.25 :
    # 0.75, tap label 100 + .t0 20 : .t1 180 aF = 0.4 : 0.6:
    # .t0-tap 0.25 x 0.5 = 0.125, label-tap 0.15 x 0.5 = 0.075,
    # label-tap.t1 0.6 x 0.5 = 0.3; node_0-VSS 1.2 fF: 0.3 and 0.9
    capacitors_are [cut_out ring_a] {
        {VSS ring_a_tap} 0.92
        {VSS ring_a_tap.t1} 1.38
        {ring_a_node_0.t0 ring_a_tap} 0.125
        {ring_a_node_0 ring_a_tap} 0.075
        {ring_a_node_0 ring_a_tap.t1} 0.3
        {VSS ring_a_node_0.t0} 0.3
        {VSS ring_a_node_0} 0.9
        {VSS ring_a_enable_high} 3.0
        {VSS a_500_200#} 0.6
        {a_300_200# ring_a_enable_high} 0.12
        {VDD ring_a_tap} 0.04
        {VDD ring_a_tap.t1} 0.06
    }
}

# Devices laid out
test::case "every kept device carries pre_layout=0" {
    foreach ring {ring_a ring_b} {
        foreach line [dict get [cut_out $ring] lines] {
            if {[string index $line 0] eq "X" && ([lindex $line end] ne "pre_layout=0"
                    || [llength [lsearch -all -glob $line pre_layout=*]] != 1)} {
                error "$ring: '$line'"
            }
        }
    }
}

# Missing files
test::case "a missing RC netlist fails" {
    cannot_run "cannot read the extraction" [list [without no_rc puf_tracker_rc.spice]]
}

test::case "a missing C netlist fails" {
    cannot_run "cannot read the extraction" [list [without no_c puf_tracker_c.spice]]
}

test::case "a missing .res.ext fails" {
    cannot_run "cannot read the resistor nodes" [list [without no_nodes puf_tracker_flat.res.ext]]
}

# Garbled lines
test::case "a garbled X line fails" {
    set folder [edited garbled_x puf_tracker_rc.spice {
        "X3 a_100_200# ring_a_enable_high VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u"
        "X3 a_100_200# ring_a_enable_high VSS"
    }]
    cannot_run "is not an image or kit MOSFET" [list $folder]
}

test::case "a garbled R line fails" {
    set folder [edited garbled_r puf_tracker_rc.spice {"R1 ring_a_tap ring_a_tap.t1 12.5" "R1 ring_a_tap ring_a_tap.t1 12,5"}]
    cannot_run "'12,5' is not a value" [list $folder]
}

test::case "a garbled C line fails" {
    set folder [edited garbled_c puf_tracker_c.spice {"C2 ring_a_node_0 VSS 1.2f" "C2 ring_a_node_0 VSS 1.2ff"}]
    cannot_run "'1.2ff' is not a value" [list $folder]
}

test::case "a .res.ext with no rnode fails" {
    set folder [tiny no_rnode]
    set path [file join $folder puf_tracker_flat.res.ext]
    test::write $path [join [lsearch -all -inline -not -glob [split [test::text $path] \n] "rnode *"] \n]
    cannot_run "holds no resistor node" [list $folder]
}

# Netlists that disagree
test::case "a device wired differently in the C netlist fails" {
    set folder [edited other_gate puf_tracker_c.spice {"X5 ring_a_tap ring_a_node_0 VSS" "X5 ring_a_tap ring_a_enable_high VSS"}]
    cannot_run "device X5 differs" [list $folder]
}

test::case "a device missing from the C netlist fails" {
    set folder [edited fewer puf_tracker_c.spice {
        "X31 a_700_900# rst_n VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u\n" ""
    }]
    cannot_run "the RC netlist has 32 devices, the C netlist 31" [list $folder]
}

# Nets nothing drives
test::case "a kept net that nothing drives and is not an input fails" {
    # The enable buffer of ring A takes a_800_200# instead of enable
    set edits {
        "X6 a_300_200# enable" "X6 a_300_200# a_800_200#"
        "X7 a_300_200# enable" "X7 a_300_200# a_800_200#"
    }
    set folder [edited undriven puf_tracker_rc.spice $edits]
    set text [test::text [file join $folder puf_tracker_c.spice]]
    test::write [file join $folder puf_tracker_c.spice] [string map $edits $text]
    cannot_run "net a_800_200# is kept, but no kept device drives it" [list $folder]
}

# Folder arguments
test::case "an empty folder fails" {
    set folder [test::scratch cut empty]
    file delete -force $folder
    file mkdir $folder
    cannot_run "cannot read the extraction" [list $folder]
}

test::case "an empty folder argument fails, even beside an extraction" {
    # Run where the tiny case's files lie, so that "" cannot pass as "."
    cannot_run "folder" [list ""] [tiny beside]
}

test::case "no folder argument fails" {
    cannot_run "usage" {}
}

test::summary
