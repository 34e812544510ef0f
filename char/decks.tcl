# ngspice decks from templates

namespace eval char {
    variable templates [file join [file dirname [file normalize [info script]]] templates]

    # Windows and steps of a grid point
    # Settle for 0.2 ns and 50 ns per pF, past 0.01% of the rail at the slow corner's 0.3 pF: a window that
    # ends sooner leaves charging current in the standing current, and takes its energy out of the load's edge
    # The output edge is taken as 0.2 ns and 5 ns per pF at the least, and the step is a fortieth of the faster edge
    variable timing {
        SETTLE_BASE 0.2e-9 SETTLE_PER_FARAD 5e4
        EDGE_BASE 0.2e-9 EDGE_PER_FARAD 5e3 STEPS_PER_EDGE 40
    }

    # Settle every arc of a cell with state for 0.6 ns, since its output
    # passes through a second stage that nears the rail slowly
    variable state_settle_base 0.6e-9
}

# Netlist
proc char::read_netlist {path cell} {
    if {![file exists $path]} {
        error "netlist $path is missing (make extract writes it)"
    }
    set text [read_text $path]

    # Drop comment lines before joining + lines, as ngspice allows comments between them
    set joined [regsub -all {\n\+} [regsub -all -line {^\*.*\n} $text ""] " "]
    if {![regexp -nocase -line "^\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s+(.*)$" $joined -> words]} {
        error "netlist $path has no .subckt $cell"
    }
    if {![regexp -nocase -line {^\.ends\M} $joined]} {
        error "netlist $path has no .ends: it is cut short"
    }
    set ports {}
    foreach word $words {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    return [dict create text $text ports $ports]
}

proc char::check_ports {cell description ports} {
    set wanted [concat [dict get $description inputs] [dict get $description outputs] [dict keys [dict get $description supplies]]]
    foreach pin $wanted {
        if {[string toupper $pin] ni [string toupper $ports]} {
            error "cell $cell: pin $pin is not a port of its netlist ($ports)"
        }
    }
    foreach port $ports {
        if {[string toupper $port] ni [string toupper $wanted]} {
            error "cell $cell: netlist port $port is not described"
        }
    }
}

# Template filling
proc char::fill {template values} {
    variable templates
    set path [file join $templates $template]
    set text [read_text $path]
    set mapping {}
    dict for {key value} $values {
        lappend mapping @$key@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "template $template leaves $left unfilled"
    }
    return $text
}

proc char::common_values {cell description corner netlist ports title} {
    set supplies {}
    dict for {port level} [dict get $description supplies] {
        lappend supplies "v$port $port 0 {vdd*$level}"
    }
    return [dict create \
        TITLE $title \
        SECTION mos_[dict get $corner process] \
        NETLIST $netlist \
        TEMP [dict get $corner temp] \
        VDD [dict get $corner vdd] \
        INSTANCE "xcell $ports $cell" \
        SUPPLIES [join $supplies \n]]
}

proc char::power_port {description} {
    dict for {port level} [dict get $description supplies] {
        if {$level == 1} {
            return $port
        }
    }
}

# Index in seconds or farads
proc char::deck_index {values exponent} {
    set texts {}
    foreach value $values {
        lappend texts $value$exponent
    }
    return $texts
}

# Deck of one arc over the grid
proc char::arc_deck {cell description arc corner_name corner setup netlist ports} {
    variable timing
    set from [dict get $arc from]
    set to [dict get $arc to]
    set values [common_values $cell $description $corner $netlist $ports \
        "$cell $from to $to at $corner_name"]

    # Side inputs, supplies and other outputs
    # An arc of one falling edge raises its high side inputs after the
    # start, so that the input holds the cell's state first.
    set release [expr {[arc_edges $arc] eq "fall"}]
    set sources [list [dict get $values SUPPLIES]]
    dict for {input level} [dict get $arc side] {
        if {$release && $level} {
            lappend sources "v$input $input 0 pwl(0 0 {ramp} {vdd})"
        } else {
            lappend sources "v$input $input 0 {vdd*$level}"
        }
    }
    set others {}
    foreach output [dict get $description outputs] {
        if {$output ne $to} {
            lappend others "cload_$output $output 0 [lindex [dict get $setup loads] 0]e-12"
        }
    }

    # Output edges, in the order of the input's
    set edges {}
    foreach input [arc_edges $arc] {
        lappend edges [output_edge $input [dict get $arc sense]]
    }

    set slews [deck_index [dict get $setup slews] e-9]
    set loads [deck_index [dict get $setup loads] e-12]
    dict unset values SUPPLIES
    set values [dict merge $values $timing [dict create \
        SLEW [lindex $slews 0] \
        LOAD [lindex $loads 0] \
        INPUT $from \
        OUTPUT $to \
        SOURCES [join $sources \n] \
        OTHER_LOADS [join $others \n] \
        POWER [power_port $description] \
        FIRST [lindex $edges 0] \
        SLEWS $slews \
        LOADS $loads]]
    if {[dict exists $description state]} {
        variable state_settle_base
        dict set values SETTLE_BASE $state_settle_base
    }
    if {$release} {
        return [fill arc_release.sp [dict merge $values [dict create SIDE_SETTLE [dict get $timing SETTLE_BASE]]]]
    }
    return [fill arc.sp [dict merge $values [dict create SECOND [lindex $edges 1]]]]
}

# Deck of every input state
proc char::leakage_deck {cell description corner_name corner netlist ports} {
    set values [common_values $cell $description $corner $netlist $ports \
        "$cell leakage at $corner_name"]
    set sources [list [dict get $values SUPPLIES]]
    set levels {}
    set loops {}
    set settings {}
    set ends {}
    set state {}
    set power {}
    foreach port [dict keys [dict get $description supplies]] {
        lappend power "v($port)*i(v$port)"
    }
    foreach input [dict get $description inputs] {
        set name level_[string tolower $input]
        lappend levels $name=0
        lappend sources "v$input $input 0 {vdd*$name}"
        lappend loops "foreach $name 0 1"
        lappend settings "    alterparam $name = \$$name"
        lappend ends end
        lappend state "$input=\$$name"
        lappend power "v($input)*i(v$input)"
    }
    # Start a cell with state on its given side
    set nodesets {}
    if {[dict exists $description state]} {
        dict for {node level} [dict get $description state start] {
            lappend nodesets "v(xcell.$node)=[number_text [expr {$level * [dict get $corner vdd]}]]"
        }
    }
    if {[llength $nodesets]} {
        lappend sources ".nodeset [join $nodesets]"
    }

    dict unset values SUPPLIES
    return [fill leakage.sp [dict merge $values [dict create \
        LEVELS [join $levels] \
        SOURCES [join $sources \n] \
        LOOPS [join $loops \n] \
        SETTINGS [join $settings \n] \
        ENDS [join $ends \n] \
        STATE [join $state] \
        POWER [join $power " + "]]]]
}

# Run folder
proc char::prepare_run {folder deck cell netlist_text kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "kit $kit has no ngspice start-up file $spiceinit"
    }
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list deck.sp $deck $cell.spice $netlist_text] {
        write_text [file join $folder $name] $text
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
}
