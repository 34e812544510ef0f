# Delay chain of the tracker block

# Delay chain stages, in order
proc chain_stages {} {
    set stages [lsort -dictionary [lmap cell [get_cells -quiet chain_*] {get_full_name $cell}]]
    if {[llength $stages] == 0} {
        error "the netlist has no delay chain stages chain_*"
    }
    return $stages
}

# Hops from the OR of the grants to a chain input pin
# Walks back through cells of one input, the reset buffer or any delay
# cell, to grant_any, and returns them in order, each as instance,
# input, output and transition.
proc feed_hops {pin transition} {
    set hops {}
    set net [get_nets -of_objects [get_pins $pin]]
    while {[get_full_name $net] ne "grant_any"} {
        set driver [get_pins -quiet -of_objects $net -filter "direction==output"]
        if {[llength $driver] != 1} {
            error "net [get_full_name $net] on the way to $pin has no single driver"
        }
        set cell [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction==input"]
        if {[llength $inputs] != 1} {
            error "$pin is fed from grant_any through [get_full_name $cell], not a cell of one input"
        }
        if {[llength $hops] >= 16} {
            error "$pin is 16 cells or more from grant_any, or on a loop"
        }
        set hops [linsert $hops 0 [list [get_full_name $cell] [get_property $inputs lib_pin_name] \
            [get_property $driver lib_pin_name] $transition]]
        set net [get_nets -of_objects $inputs]
    }
    return $hops
}

# Delay chain hops
# The clock rises through the cells that feed the first stage and through
# every stage, and falls through the last stage's own OR input.
proc chain_hops {transition} {
    set stages [chain_stages]
    if {$transition eq "fall"} {
        return [concat [feed_hops [lindex $stages end]/B fall] [list [list [lindex $stages end] B X fall]]]
    }
    return [concat [feed_hops [lindex $stages 0]/A rise] [lmap instance $stages {list $instance A X rise}]]
}

# Hops of a stage's clear, from the OR of the grants
proc clear_hops {stage} {
    return [concat [feed_hops $stage/B fall] [list [list $stage B X fall]]]
}

# Chain stages' reset arcs off
# An AND stage rises on its last input and falls on its first, but OpenSTA
# takes an early arrival from the earliest input and a late one from the
# latest. With these arcs it reads the rise as one stage wherever the
# early arrival counts, and the fall as the whole ripple. Disable them
# only after the SDF is written, since STA writes a disabled arc as zero
# delay and the gate-level runs need every arc, and after the sums that
# read them, since a disabled arc whose delay was never calculated reads
# as zero.
proc disable_reset_arcs {stages} {
    foreach instance $stages {
        set_disable_timing -from B -to X [get_cells $instance]
    }
    say "arcs from B to X disabled on [join $stages {, }]"
}
