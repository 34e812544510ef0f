# Cell and corner descriptions

namespace eval char {}

# Data file in a safe interpreter
proc char::evaluate {path commands} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [read_text $path]
    set reader [interp create -safe]
    foreach {command target} $commands {
        $reader alias $command {*}$target
    }
    try {
        $reader eval $text
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $reader
    }
}

proc char::is_number {value} {
    string is double -strict $value
}

# Cells
proc char::load_cells {path} {
    variable cells [dict create]
    evaluate $path [list cell [list char::add_cell]]
    if {![dict size $cells]} {
        error "$path describes no cell"
    }
    return $cells
}

proc char::add_cell {name description} {
    variable cells
    if {[dict exists $cells $name]} {
        error "cell $name is described twice"
    }
    dict set cells $name [check_cell $name $description]
}

proc char::check_cell {name description} {
    set keys {area supplies inputs outputs function arcs}
    if {[llength $description] % 2} {
        error "cell $name: the description is not a list of keys and values"
    }
    foreach key [dict keys $description] {
        if {$key ni $keys && $key ne "state"} {
            error "cell $name: unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $description $key]} {
            error "cell $name: $key is missing"
        }
    }

    # Area and pins
    set area [dict get $description area]
    if {![is_number $area] || $area <= 0} {
        error "cell $name: area $area is not a positive number"
    }
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set supplies [dict get $description supplies]
    set pins [concat $inputs $outputs [dict keys $supplies]]
    if {[llength [lsort -unique [string toupper $pins]]] != [llength $pins]} {
        error "cell $name: a pin is named twice in $pins"
    }
    if {![llength $inputs] || ![llength $outputs]} {
        error "cell $name needs inputs and outputs"
    }

    # Supplies, one of them at vdd
    set powered 0
    dict for {port level} $supplies {
        if {$level ni {0 1}} {
            error "cell $name: supply $port has level $level, not 0 or 1"
        }
        incr powered $level
    }
    if {$powered != 1} {
        error "cell $name needs exactly one supply at level 1, and has $powered"
    }

    # Functions
    set functions [dict get $description function]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "cell $name: output $output has no function"
        }
    }
    foreach output [dict keys $functions] {
        if {$output ni $outputs} {
            error "cell $name: function of $output, which is no output"
        }
    }

    # State of a cell that holds a decision
    set nodes {}
    if {[dict exists $description state]} {
        set nodes [check_state $name [dict get $description state] $inputs]
    }
    dict for {output function} $functions {
        if {[llength $nodes] && $function ni $nodes} {
            error "cell $name: output $output follows $function, which is no state node of $nodes"
        }
    }

    # Arcs and side inputs
    set names {}
    foreach arc [dict get $description arcs] {
        foreach key {from to sense side} {
            if {![dict exists $arc $key]} {
                error "cell $name: arc $arc has no $key"
            }
        }
        foreach key [dict keys $arc] {
            if {$key ni {from to sense side edges}} {
                error "cell $name: arc $arc has an unknown key $key"
            }
        }
        if {[dict exists $arc edges] && [dict get $arc edges] ni {{rise fall} fall}} {
            error "cell $name: arc edges [dict get $arc edges] are not \"rise fall\" or \"fall\""
        }
        if {[dict exists $arc edges] && ![llength $nodes]} {
            error "cell $name: only a cell with state has an arc of one edge"
        }
        set arc_name [arc_name $arc]
        if {$arc_name in $names} {
            error "cell $name: arc $arc_name is described twice"
        }
        lappend names $arc_name
        set from [dict get $arc from]
        if {$from ni $inputs} {
            error "cell $name: arc from $from, which is no input"
        }
        if {[dict get $arc to] ni $outputs} {
            error "cell $name: arc to [dict get $arc to], which is no output"
        }
        if {[dict get $arc sense] ni {positive_unate negative_unate}} {
            error "cell $name: arc sense [dict get $arc sense] is not positive_unate or negative_unate"
        }
        set side [dict get $arc side]
        foreach input $inputs {
            if {$input ne $from && ![dict exists $side $input]} {
                error "cell $name: arc from $from leaves input $input without a side level"
            }
        }
        dict for {input level} $side {
            if {$input ni $inputs || $input eq $from} {
                error "cell $name: arc from $from sets side input $input, which is no other input"
            }
            if {$level ni {0 1}} {
                error "cell $name: side input $input has level $level, not 0 or 1"
            }
        }
    }
    return $description
}

# Name of an arc, with its side levels
proc char::arc_name {arc} {
    set name [dict get $arc from]:[dict get $arc to]
    dict for {input level} [dict get $arc side] {
        append name :$input=$level
    }
    return $name
}

# Edges of the input that an arc measures
proc char::arc_edges {arc} {
    if {[dict exists $arc edges]} {
        return [dict get $arc edges]
    }
    return {rise fall}
}

# State table, as Liberty writes it
#
# Each row is input levels (L, H or -), a colon, the present state (L,
# H or -), a colon, and the next state (L, H, X or N for no change).
proc char::check_state {name state inputs} {
    foreach key [dict keys $state] {
        if {$key ni {nodes table start}} {
            error "cell $name: state has an unknown key $key"
        }
    }
    foreach key {nodes table start} {
        if {![dict exists $state $key]} {
            error "cell $name: state has no $key"
        }
    }
    set nodes [dict get $state nodes]
    if {![llength $nodes]} {
        error "cell $name: state has no nodes"
    }
    foreach node $nodes {
        if {$node in $inputs} {
            error "cell $name: state node $node is also an input"
        }
    }
    set width [expr {[llength $inputs] + 1 + [llength $nodes] + 1 + [llength $nodes]}]
    foreach row [dict get $state table] {
        if {[llength $row] != $width} {
            error "cell $name: state row {$row} has [llength $row] fields, not $width"
        }
        set columns [list [lrange $row 0 [expr {[llength $inputs] - 1}]] \
            [lrange $row [expr {[llength $inputs] + 1}] [expr {[llength $inputs] + [llength $nodes]}]] \
            [lrange $row end-[expr {[llength $nodes] - 1}] end]]
        set colons [list [lindex $row [llength $inputs]] [lindex $row [expr {[llength $inputs] + [llength $nodes] + 1}]]]
        if {$colons ne {: :}} {
            error "cell $name: state row {$row} does not part its fields by colons"
        }
        foreach column $columns allowed {{L H -} {L H -} {L H X N}} {
            foreach value $column {
                if {$value ni $allowed} {
                    error "cell $name: state row {$row} has $value where [join $allowed {, }] may stand"
                }
            }
        }
    }
    dict for {node level} [dict get $state start] {
        if {$level ni {0 1}} {
            error "cell $name: start level $level of $node is not 0 or 1"
        }
    }
    return $nodes
}

# Corners and grid
proc char::load_corners {path} {
    variable setup [dict create corners [dict create]]
    set commands {}
    foreach command {library kit slews loads} {
        lappend commands $command [list char::set_value $command]
    }
    evaluate $path [list {*}$commands corner [list char::add_corner]]
    foreach key {library kit slews loads} {
        if {![dict exists $setup $key]} {
            error "$path does not set $key"
        }
    }
    foreach key {slews loads} {
        check_index $key [dict get $setup $key]
    }
    return $setup
}

proc char::set_value {key value} {
    variable setup
    dict set setup $key $value
}

proc char::check_index {name values} {
    if {[llength $values] < 2} {
        error "the index $name needs two points or more"
    }
    set last 0
    foreach value $values {
        if {![is_number $value] || $value <= $last} {
            error "the index $name is not positive and rising: $values"
        }
        set last $value
    }
}

proc char::add_corner {name description} {
    variable setup
    foreach key {process vdd temp} {
        if {![dict exists $description $key]} {
            error "corner $name: $key is missing"
        }
    }
    if {[dict get $description process] ni {tt ss ff sf fs}} {
        error "corner $name: process [dict get $description process] is not one of tt ss ff sf fs"
    }
    set vdd [dict get $description vdd]
    if {![is_number $vdd] || $vdd <= 0} {
        error "corner $name: vdd $vdd is not a positive number"
    }
    if {![is_number [dict get $description temp]]} {
        error "corner $name: temp [dict get $description temp] is not a number"
    }
    dict set setup corners $name $description
}
