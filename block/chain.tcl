# Delay chain of the tracker block

# Delay chain stages, in order
proc chain_stages {} {
    set stages [lsort -dictionary [lmap cell [get_cells -quiet chain_*] {get_full_name $cell}]]
    if {[llength $stages] == 0} {
        error "the netlist has no delay chain stages chain_*"
    }
    return $stages
}

# Delay chain hops
# The clock rises through the reset buffer and every stage, and falls
# through the last stage's own OR input.
proc chain_hops {transition} {
    if {$transition eq "fall"} {
        return [list [list [lindex [chain_stages] end] B X fall]]
    }
    return [concat [list [list reset_buffer A X rise]] [lmap instance [chain_stages] {list $instance A X rise}]]
}

# Chain stages' reset arcs off
# An AND stage rises on its last input and falls on its first, but OpenSTA
# takes an early arrival from the earliest input and a late one from the
# latest. With these arcs it reads the rise as one stage wherever the
# early arrival counts, and the fall as the whole ripple. Disable them only after the SDF is written, which must
# keep every arc for the gate-level simulation, and after the last sum
# that reads an arc: a disabled arc that has not been read reads as zero.
proc disable_reset_arcs {stages} {
    foreach instance $stages {
        set_disable_timing -from B -to X [get_cells $instance]
    }
    say "arcs from B to X disabled on [join $stages {, }]"
}
