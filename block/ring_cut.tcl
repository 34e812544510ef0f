# Ring cut-out of puf_tracker

namespace eval cut {
    # Supplies and the block's inputs
    variable supplies {VDD VSS}
    variable inputs {enable rst_n}

    # Rings
    variable rings {ring_a ring_b}

    # Resistors shorted, Ohm
    # Short them because with the few fF of a ring net their time constant
    # is under 0.01 ps, while each would add a node to every simulation.
    variable shorted 1.0

    variable real {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Progress
proc cut::say {text} {
    puts "ring cut: $text"
    flush stdout
}

# SPICE value with a scale suffix, in base units
proc cut::value {text} {
    variable real
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set number $text
    set scale 1
    if {[regexp {^(.*[0-9.])([afpnumk])$} $text -> number suffix]} {
        set scale [dict get $scales $suffix]
    }
    if {![regexp $real $number]} {
        error "'$text' is not a value"
    }
    expr {$number * $scale}
}

# Net of a resistor node, ring_a_tap.t3 to ring_a_tap
proc cut::base {node} {
    regsub {\.[nt]\d+$} $node {} net
    return $net
}

# Node that a shorted node joins, by following the joins
proc cut::joined {joins node} {
    while {[dict exists $joins $node]} {
        set node [dict get $joins $node]
    }
    return $node
}

# Resistor nodes joined by the shorted resistors
# Keep the net's own name, the label's node, where it takes part.
proc cut::short {resistors} {
    variable shorted
    set joins [dict create]
    set kept {}
    foreach resistor $resistors {
        lassign $resistor name first second amount
        if {[value $amount] >= $shorted} {
            lappend kept $resistor
            continue
        }
        set first [joined $joins $first]
        set second [joined $joins $second]
        if {$first eq $second} {
            continue
        }
        if {$second eq [base $second]} {
            dict set joins $first $second
        } else {
            dict set joins $second $first
        }
    }
    set remaining {}
    foreach resistor $kept {
        lassign $resistor name first second amount
        set first [joined $joins $first]
        set second [joined $joins $second]
        if {$first ne $second} {
            lappend remaining [list $name $first $second $amount]
        }
    }
    list $joins $remaining
}

# Netlist as lists of devices, resistors and capacitors
proc cut::read_netlist {path} {
    if {[catch {open $path r} file]} {
        error "cannot read the extraction $path"
    }
    set text [read $file]
    close $file
    set devices {}
    set resistors {}
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # Drop an inline comment, such as Magic's "$ **FLOATING"
        regsub {\s+\$.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string index $line 0] {
            X {
                if {[llength $fields] < 6 || ![regexp {^sg13_lv_(n|p)mos$} [lindex $fields 5]]} {
                    error "$path line $number is not an image or kit MOSFET: '$line'"
                }
                lappend devices $fields
            }
            R {
                if {[llength $fields] != 4} {
                    error "$path line $number is not a resistor: '$line'"
                }
                value [lindex $fields 3]
                lappend resistors $fields
            }
            C {
                if {[llength $fields] != 4} {
                    error "$path line $number is not a capacitor: '$line'"
                }
                lappend capacitors [lreplace $fields 3 3 [value [lindex $fields 3]]]
            }
            default {
                error "$path line $number cannot be parsed: '$line'"
            }
        }
    }
    if {![llength $devices]} {
        error "$path holds no device"
    }
    dict create devices $devices resistors $resistors capacitors $capacitors
}

# Capacitance of each resistor node, by net, from Magic's .res.ext
# A node that Magic names after a cell pin, such as sr_ring_stage_1_7.Y,
# is one that ext2spice renames to the net's own name. Count its
# capacitance on that node, found through the resistors that reach it.
proc cut::read_nodes {path} {
    if {[catch {open $path r} file]} {
        error "cannot read the resistor nodes $path"
    }
    set text [read $file]
    close $file
    set amounts [dict create]
    set links {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "rnode *" $line]} {
            if {![regexp {^rnode "([^"]+)" \S+ (\S+) -?\d+ -?\d+ \S+$} $line -> name amount]} {
                error "$path line $number is not a resistor node: '$line'"
            }
            dict set amounts $name [value $amount]
        } elseif {[string match "resist *" $line]} {
            if {![regexp {^resist "([^"]+)" "([^"]+)" \S+$} $line -> first second]} {
                error "$path line $number is not a resistor: '$line'"
            }
            lappend links $first $second
        }
    }
    if {![dict size $amounts]} {
        error "$path holds no resistor node"
    }

    # Net of each node, from its name or from a named node it joins
    set owner [dict create]
    dict for {name amount} $amounts {
        if {[regexp {\.[nt]\d+$} $name] || [dict exists $amounts $name.n0] || [dict exists $amounts $name.t0]} {
            dict set owner $name [base $name]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach {first second} $links {
            foreach {one other} [list $first $second $second $first] {
                if {[dict exists $owner $one] && ![dict exists $owner $other]} {
                    dict set owner $other [dict get $owner $one]
                    set changed 1
                }
            }
        }
    }

    # Capacitance by net and node
    set nodes [dict create]
    dict for {name amount} $amounts {
        if {![dict exists $owner $name]} {
            set net [base $name]
            set node $name
        } elseif {[dict get $owner $name] eq [base $name]} {
            set net [base $name]
            set node $name
        } else {
            set net [dict get $owner $name]
            set node $net
        }
        if {![dict exists $nodes $net $node]} {
            dict set nodes $net $node 0.0
        }
        dict set nodes $net $node [expr {[dict get $nodes $net $node] + $amount}]
    }
    return $nodes
}

# Pieces of one capacitor between two sets of shares
# Fill the pieces in order from both lists, so that each node receives its
# share, and a capacitor between two resistive nets takes one piece fewer
# than both node counts together rather than their product.
proc cut::pieces {first second} {
    set one_names [dict keys $first]
    set other_names [dict keys $second]
    set pieces {}
    set one 0
    set other 0
    set one_left [dict get $first [lindex $one_names 0]]
    set other_left [dict get $second [lindex $other_names 0]]
    while {$one < [llength $one_names] && $other < [llength $other_names]} {
        set part [expr {min($one_left, $other_left)}]
        lappend pieces [lindex $one_names $one] [lindex $other_names $other] $part
        set one_left [expr {$one_left - $part}]
        set other_left [expr {$other_left - $part}]
        if {$one_left <= 1e-12} {
            incr one
            if {$one < [llength $one_names]} {
                set one_left [dict get $first [lindex $one_names $one]]
            }
        }
        if {$other_left <= 1e-12} {
            incr other
            if {$other < [llength $other_names]} {
                set other_left [dict get $second [lindex $other_names $other]]
            }
        }
    }
    return $pieces
}

# Whole extraction
# Read what block/ring_extract.tcl wrote into the folder: devices and
# resistors from the RC netlist, every capacitor from the C netlist, and
# Magic's capacitance of each resistor node. Check that both netlists
# hold the same devices, short the smallest resistors, and spread each
# capacitor end on a ring net over that net's resistor nodes in
# proportion to that capacitance, so that each net keeps the total of the
# C netlist.
proc cut::read_flat {folder} {
    set resistive [read_netlist [file join $folder puf_tracker_rc.spice]]
    set lumped [read_netlist [file join $folder puf_tracker_c.spice]]
    set nodes [read_nodes [file join $folder puf_tracker_flat.res.ext]]
    set devices [dict get $resistive devices]
    set lumped_devices [dict get $lumped devices]
    if {[llength $devices] != [llength $lumped_devices]} {
        error "the RC netlist has [llength $devices] devices, the C netlist [llength $lumped_devices]"
    }
    foreach one $devices other $lumped_devices {
        set terminals {}
        foreach node [lrange $one 1 4] {
            lappend terminals [base $node]
        }
        if {[lindex $one 0] ne [lindex $other 0] || $terminals ne [lrange $other 1 4]} {
            error "device [lindex $one 0] differs between the RC and the C netlist"
        }
    }

    # Short the smallest resistors
    lassign [short [dict get $resistive resistors]] joins resistors
    set joined_devices {}
    foreach device $devices {
        set terminals {}
        foreach node [lrange $device 1 4] {
            lappend terminals [joined $joins $node]
        }
        lappend joined_devices [lreplace $device 1 4 {*}$terminals]
    }
    set devices $joined_devices
    set joined_nodes [dict create]
    dict for {net members} $nodes {
        dict for {name amount} $members {
            set name [joined $joins $name]
            if {![dict exists $joined_nodes $net $name]} {
                dict set joined_nodes $net $name 0.0
            }
            dict set joined_nodes $net $name [expr {[dict get $joined_nodes $net $name] + $amount}]
        }
    }

    # Shares of each resistive net
    set shares [dict create]
    dict for {net members} $joined_nodes {
        set total 0.0
        dict for {name amount} $members {
            set total [expr {$total + $amount}]
        }
        dict for {name amount} $members {
            if {$total > 0} {
                dict set shares $net $name [expr {$amount / $total}]
            } else {
                dict set shares $net $name [expr {1.0 / [dict size $members]}]
            }
        }
    }

    # Capacitors spread
    set capacitors {}
    foreach capacitor [dict get $lumped capacitors] {
        lassign $capacitor name first second farad
        set first_ends [dict create $first 1.0]
        set second_ends [dict create $second 1.0]
        if {[dict exists $shares $first]} {
            set first_ends [dict get $shares $first]
        }
        if {[dict exists $shares $second]} {
            set second_ends [dict get $shares $second]
        }
        set piece 0
        foreach {one other part} [pieces $first_ends $second_ends] {
            if {$part > 0} {
                lappend capacitors [list ${name}_$piece $one $other [expr {$farad * $part}]]
                incr piece
            }
        }
    }
    dict create devices $devices resistors $resistors capacitors $capacitors
}

# Elements of one ring
# Cut each ring by one rule. Its nets are ring_a_* (ring_b_*) with every
# resistor node. A device is kept when its gate lies on a ring net or its
# source or drain on a kept net, and a net is kept when it is a ring net
# or a terminal of a kept device, supplies aside, until nothing changes.
# The cut so holds the fan-in of every kept net back to the supplies and
# the block's inputs, and leaves out the loads of kept nets other than
# the ring's own. A capacitor with an end on a kept net stays, its other
# end on VSS when that end is not kept. A kept net that nothing drives
# must be one of the block's inputs, which block/ring_sim.tcl drives.
proc cut::ring {flat ring} {
    variable supplies
    variable inputs
    set devices [dict get $flat devices]

    # Nodes of the ring's nets, and the devices on each node
    set kept [dict create]
    set on_channel [dict create]
    set on_gate [dict create]
    set by_name [dict create]
    foreach device $devices {
        lassign $device name drain gate source
        dict set by_name $name $device
        foreach node [list $drain $source] {
            dict lappend on_channel $node $name
        }
        dict lappend on_gate $gate $name
        foreach node [list $drain $gate $source] {
            if {[string match ${ring}_* [base $node]]} {
                dict set kept $node 1
            }
        }
    }
    foreach element [concat [dict get $flat resistors] [dict get $flat capacitors]] {
        foreach node [lrange $element 1 2] {
            if {[string match ${ring}_* [base $node]]} {
                dict set kept $node 1
            }
        }
    }
    if {![dict size $kept]} {
        error "the extraction has no net ${ring}_*"
    }

    # Loads of the ring's nets
    set chosen [dict create]
    set queue {}
    dict for {node _} $kept {
        if {[dict exists $on_gate $node]} {
            foreach name [dict get $on_gate $node] {
                if {![dict exists $chosen $name]} {
                    dict set chosen $name 1
                    lappend queue $name
                }
            }
        }
    }

    # Drivers and channel neighbours, until nothing changes
    set nets [dict keys $kept]
    while {[llength $queue] || [llength $nets]} {
        foreach node $nets {
            if {[dict exists $on_channel $node]} {
                foreach name [dict get $on_channel $node] {
                    if {![dict exists $chosen $name]} {
                        dict set chosen $name 1
                        lappend queue $name
                    }
                }
            }
        }
        set nets {}
        foreach name $queue {
            lassign [dict get $by_name $name] _ drain gate source
            foreach node [list $drain $gate $source] {
                if {$node ni $supplies && ![dict exists $kept $node]} {
                    dict set kept $node 1
                    lappend nets $node
                }
            }
        }
        set queue {}
    }

    # Inputs
    # A kept net that no kept device drives and no resistor joins must be
    # one of the block's inputs.
    set driven [dict create]
    dict for {name _} $chosen {
        lassign [dict get $by_name $name] _ drain gate source
        dict set driven $drain 1
        dict set driven $source 1
    }
    foreach resistor [dict get $flat resistors] {
        lassign $resistor _ first second
        if {[dict exists $kept $first] && [dict exists $kept $second]} {
            dict set driven $first 1
            dict set driven $second 1
        }
    }
    set used_inputs {}
    dict for {node _} $kept {
        if {[dict exists $driven $node]} {
            continue
        }
        if {$node ni $inputs} {
            error "$ring: net $node is kept, but no kept device drives it and it is not an input of the block"
        }
        lappend used_inputs $node
    }

    # Devices and resistors, in the order of the netlist
    # Mark each device as laid out: the kit's models otherwise add their
    # own estimate of the gate overlap on top of the extracted wiring.
    set lines {}
    foreach device $devices {
        if {[dict exists $chosen [lindex $device 0]]} {
            if {[lsearch -glob $device pre_layout=*] < 0} {
                lappend device pre_layout=0
            }
            lappend lines [join $device " "]
        }
    }
    set resistor_count 0
    foreach resistor [dict get $flat resistors] {
        lassign $resistor name first second
        if {[dict exists $kept $first] && [dict exists $kept $second]} {
            lappend lines [join $resistor " "]
            incr resistor_count
        }
    }

    # Capacitors by pair of nodes
    # Leave out a capacitor with no end kept, put an end that is not kept
    # on VSS, and sum the pieces between the same two nodes.
    set pairs [dict create]
    foreach capacitor [dict get $flat capacitors] {
        lassign $capacitor name first second farad
        if {![dict exists $kept $first] && ![dict exists $kept $second]} {
            continue
        }
        if {![dict exists $kept $first] && $first ni $supplies} {
            set first VSS
        }
        if {![dict exists $kept $second] && $second ni $supplies} {
            set second VSS
        }
        if {$first eq $second} {
            continue
        }
        set pair [lsort [list $first $second]]
        if {![dict exists $pairs $pair]} {
            dict set pairs $pair 0.0
        }
        dict set pairs $pair [expr {[dict get $pairs $pair] + $farad}]
    }
    set capacitor_count 0
    dict for {pair farad} $pairs {
        lappend lines [format "C%d %s %s %.6g" $capacitor_count {*}$pair $farad]
        incr capacitor_count
    }
    say "$ring: [dict size $chosen] devices, $resistor_count resistors, $capacitor_count capacitors,\
        [dict size $kept] nodes, inputs [join [lsort $used_inputs] {, }]"
    dict create lines $lines devices [dict size $chosen] inputs [lsort $used_inputs]
}

# Capacitance on each net of a ring, in fF
# Sum every capacitor with an end on one of the net's nodes, and count a
# capacitor between two nets of the ring on each of them.
proc cut::capacitance {flat ring} {
    set totals [dict create]
    foreach capacitor [dict get $flat capacitors] {
        lassign $capacitor _ first second farad
        set first_net [base $first]
        set second_net [base $second]
        if {$first_net eq $second_net} {
            continue
        }
        foreach net [list $first_net $second_net] {
            if {[string match ${ring}_* $net]} {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $farad * 1e15}]
            }
        }
    }
    return $totals
}

# Cut-out of both rings
# Run as tclsh block/ring_cut.tcl FOLDER. Write FOLDER/ring_a.spice and
# ring_b.spice, each ring's elements on the extraction's own node names,
# and capacitance.txt with the capacitance on each ring net of both
# rings. Exit status 2 when it cannot run.
proc cut::main {arguments} {
    variable rings
    variable supplies
    variable inputs
    if {[llength $arguments] != 1 || [string trim [lindex $arguments 0]] eq ""} {
        error "usage: tclsh block/ring_cut.tcl FOLDER"
    }
    set folder [lindex $arguments 0]
    set flat [read_flat $folder]
    say "[llength [dict get $flat devices]] devices, [llength [dict get $flat resistors]] resistors,\
        [llength [dict get $flat capacitors]] capacitor pieces in $folder"

    # One subcircuit for each ring
    set totals [dict create]
    foreach ring $rings {
        set cut [ring $flat $ring]
        set text "* $ring of puf_tracker, cut out by block/ring_cut.tcl\n"
        append text "* inputs: [join [dict get $cut inputs] { }]\n"
        append text [join [dict get $cut lines] \n]\n
        set file [open [file join $folder $ring.spice] w]
        puts -nonewline $file $text
        close $file
        dict set totals $ring [capacitance $flat $ring]
    }

    # Capacitance of both rings, net by net
    set first [lindex $rings 0]
    set second [lindex $rings 1]
    if {[dict size [dict get $totals $first]] != [dict size [dict get $totals $second]]} {
        error "the rings have [dict size [dict get $totals $first]] and\
            [dict size [dict get $totals $second]] nets with capacitance"
    }
    set lines [list "# Capacitance on each ring net in fF, written by block/ring_cut.tcl" "net $first $second"]
    foreach net [lsort -dictionary [dict keys [dict get $totals $first]]] {
        set suffix [string range $net [string length $first] end]
        set twin $second$suffix
        if {![dict exists $totals $second $twin]} {
            error "net $net has no twin $twin in the extraction"
        }
        lappend lines [format "%s %.4f %.4f" [string range $suffix 1 end] \
            [dict get $totals $first $net] [dict get $totals $second $twin]]
    }
    set file [open [file join $folder capacitance.txt] w]
    puts $file [join $lines \n]
    close $file
    say "wrote [file join $folder capacitance.txt]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cut::main $argv} message]} {
        puts "ring cut: cannot run: $message"
        exit 2
    }
}
