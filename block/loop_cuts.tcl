# Loop cuts of the tracker block's timing

# Progress line
proc say {text} {
    puts "sta: $text"
    flush stdout
}

# Loop cuts
# OpenSTA breaks every combinational loop at an edge of its own choice and
# gives that edge no delay, which here would be a grant or a chain arc. So
# each analysis cuts the loops itself, at load pins: the pin moves to a
# net of its own, its capacitance stays on the old net as a load, and its
# slew is the old net's driver slew, assigned until it settles. A cut
# drops the old net's parasitics, so their wire capacitance joins that
# load, and the net's wires then count as no delay.
proc cut_loops {pins} {
    set cuts {}
    set added {}
    foreach name $pins {
        set pin [get_pins $name]
        set net [get_nets -of_objects $pin]
        set net_name [get_full_name $net]
        set driver [get_pins -of_objects $net -filter "direction==output"]
        set cell [get_cells -of_objects $pin]
        set port [get_lib_pins */[get_property $cell ref_name]/[get_property $pin lib_pin_name]]
        if {![dict exists $added $net_name]} {
            dict set added $net_name [sta::capacitance_sta_ui [$net wire_capacitance [sta::cmd_scene] max]]
        }
        dict set added $net_name [expr {[dict get $added $net_name] + [get_property $port capacitance]}]
        disconnect_pin $net_name $pin
        connect_pin [make_net cut_[string map {/ _ . _} $name]] $pin
        lappend cuts $pin $driver
    }
    dict for {net_name capacitance} $added {
        set_load $capacitance [get_nets $net_name]
    }
    for {set round 1} {$round <= 10} {incr round} {
        set change 0.0
        foreach {pin driver} $cuts {
            foreach transition {rise fall} {
                foreach bound {min max} {
                    set slew [get_property $driver slew_${bound}_$transition]
                    set change [expr {max($change, abs($slew - [get_property $pin slew_${bound}_$transition]))}]
                    set_assigned_transition -$transition -$bound $slew $pin
                }
            }
        }
        if {$change < 1e-4} {
            break
        }
    }
    if {$change >= 1e-4} {
        error "slews at the loop cuts did not settle"
    }
    sta::with_output_to_variable edges {report_disabled_edges}
    if {[regexp -line {^.* loop$} $edges line]} {
        error "loop left after the cuts: $line"
    }
    say "[llength $pins] loop cuts, slews settled in $round rounds"
}
