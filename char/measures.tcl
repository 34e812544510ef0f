# ngspice output, read and checked

namespace eval char {
    # Lines that make a run worthless
    variable faults {(?i)\mfailed\M|^\s*error\M|\merror:|timestep too small|simulation\(s\) aborted|no such (vector|variable)|interrupted|\mfatal\M}

    # Share of vdd by which an output may miss its rail at the end of a window
    # More leaves charging current in the standing current, and so takes energy off the edge
    variable settled 0.001

    variable point_keys {ramp window}
    variable edge_keys {delay slew level supply input}
    variable real {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Figure printed as "name = value", once or with equal values
# A .meas line may go on with its own "key= value" pairs, such as targ
# and trig, and nothing else.
proc char::printed_figure {path name} {
    variable real
    if {![file readable $path]} {
        error "cannot read ngspice output $path"
    }
    set values {}
    foreach line [split [read_text $path] \n] {
        if {![regexp "^\\s*$name\\s*=\\s*(\\S*)(.*)$" $line -> value rest]} continue
        if {![regexp $real $value] || ![regexp {^(\s+\w+=\s*\S+)*\s*$} $rest]} {
            error "$path: $name is '[string trim $value$rest]', not a number"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "$path: no figure $name"
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        error "$path: $name has differing values [join $values {, }]"
    }
    return [lindex $values 0]
}

proc char::read_log {path} {
    if {![file exists $path]} {
        error "ngspice wrote no log $path"
    }
    return [read_text $path]
}

# Faults and the closing line
proc char::check_text {text what} {
    variable faults
    foreach line [split $text \n] {
        if {[regexp $faults $line]} {
            error "$what: ngspice reports: [string trim $line]"
        }
    }
    if {![regexp -line {^characterised\s*$} $text]} {
        error "$what: the ngspice output is cut short"
    }
}

proc char::fields {line what} {
    set fields [dict create]
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
            error "$what: unreadable line: $line"
        }
        dict set fields $key $value
    }
    return $fields
}

proc char::number {fields key what} {
    variable real
    if {![dict exists $fields $key]} {
        error "$what: $key is missing"
    }
    set value [dict get $fields $key]
    if {![regexp $real $value]} {
        error "$what: $key is not a number ($value)"
    }
    return $value
}

# Keys of a point, by the input edges that it measures
proc char::point_keys {edges} {
    variable point_keys
    variable edge_keys
    set keys $point_keys
    for {set edge 1} {$edge <= [llength $edges]} {incr edge} {
        foreach key $edge_keys {
            lappend keys $key$edge
        }
    }
    return $keys
}

# Points of an arc
proc char::arc_points {text what slews loads {edges {rise fall}}} {
    set keys [point_keys $edges]
    check_text $text $what
    set points [dict create]
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set fields [fields $line $what]
        foreach key {slew load} {
            if {![dict exists $fields $key]} {
                error "$what: a point has no $key: $line"
            }
        }
        set at [list [lsearch -exact $slews [dict get $fields slew]] [lsearch -exact $loads [dict get $fields load]]]
        if {-1 in $at} {
            error "$what: a point off the grid: $line"
        }
        if {[dict exists $points $at]} {
            error "$what: a point given twice: $line"
        }
        set values [dict create]
        foreach key $keys {
            dict set values $key [number $fields $key "$what at slew [dict get $fields slew], load [dict get $fields load]"]
        }
        dict set points $at $values
    }
    set wanted [expr {[llength $slews] * [llength $loads]}]
    if {[dict size $points] != $wanted} {
        error "$what: ngspice gave [dict size $points] of $wanted points"
    }
    return $points
}

# Limits on one point
proc char::check_point {values vdd sense what {edges {rise fall}}} {
    variable settled
    set ramp [dict get $values ramp]
    set window [dict get $values window]
    set edge 0
    foreach input $edges {
        incr edge
        set output [output_edge $input $sense]
        set rail [expr {$output eq "rise" ? $vdd : 0.0}]
        set level [dict get $values level$edge]
        if {abs($level - $rail) > $settled * $vdd} {
            error "$what: the output ends its $output at $level V, further than [expr {100 * $settled}]% of vdd from $rail V: it has not settled"
        }
        set delay [dict get $values delay$edge]
        if {$delay <= -$ramp / 2 || $delay >= $window - $ramp / 2} {
            error "$what: the $output delay $delay s lies outside its window"
        }
        set slew [dict get $values slew$edge]
        if {$slew <= 0 || $slew >= $window} {
            error "$what: the $output slew $slew s lies outside its window"
        }
        set charge [dict get $values input$edge]
        if {($input eq "rise") != ($charge > 0)} {
            error "$what: the input $input draws charge $charge C, of the wrong sign"
        }
    }
}

proc char::output_edge {input sense} {
    if {$sense eq "positive_unate"} {
        return $input
    }
    return [expr {$input eq "rise" ? "fall" : "rise"}]
}

# Tables in library units: ns, pF, pJ
#
# An arc of one input edge gives the tables of that edge alone.
proc char::arc_tables {points slews loads vdd sense what {edges {rise fall}}} {
    set tables [dict create]
    foreach input $edges {
        set output [output_edge $input $sense]
        foreach key [list cell_$output ${output}_transition ${output}_power input_$input] {
            dict set tables $key {}
        }
    }
    for {set slew_at 0} {$slew_at < [llength $slews]} {incr slew_at} {
        set rows [dict create]
        for {set load_at 0} {$load_at < [llength $loads]} {incr load_at} {
            set values [dict get $points [list $slew_at $load_at]]
            check_point $values $vdd $sense "$what at slew [lindex $slews $slew_at], load [lindex $loads $load_at]" $edges
            set load [lindex $loads $load_at]
            set edge 0
            foreach input $edges {
                incr edge
                set output [output_edge $input $sense]
                dict lappend rows cell_$output [expr {[dict get $values delay$edge] * 1e9}]
                dict lappend rows ${output}_transition [expr {[dict get $values slew$edge] * 1e9}]

                # Energy from the supply, less the load's CV2 where the supply charges it
                set energy [expr {[dict get $values supply$edge] * $vdd}]
                if {$output eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                dict lappend rows ${output}_power [expr {$energy * 1e12}]
                dict lappend tables input_$input [expr {abs([dict get $values input$edge]) / $vdd * 1e12}]
            }
        }
        dict for {key row} $rows {
            dict lappend tables $key $row
        }
    }
    return $tables
}

# Leakage of every input state
proc char::leakage_states {text what inputs} {
    check_text $text $what
    set states [dict create]
    foreach line [split $text \n] {
        if {![string match "state *" $line]} {
            continue
        }
        set fields [fields $line $what]
        set state {}
        foreach input $inputs {
            if {![dict exists $fields $input] || [dict get $fields $input] ni {0 1}} {
                error "$what: a state without a level of $input: $line"
            }
            lappend state [dict get $fields $input]
        }
        if {[dict exists $states $state]} {
            error "$what: a state given twice: $line"
        }
        set power [number $fields power "$what in state $state"]
        if {$power <= 0} {
            error "$what: the leakage in state $state is $power W, not above zero"
        }
        dict set states $state $power
    }
    set wanted [expr {1 << [llength $inputs]}]
    if {[dict size $states] != $wanted} {
        error "$what: ngspice gave [dict size $states] of $wanted states"
    }
    return $states
}

# Mean, least and greatest
proc char::spread {values} {
    set least [lindex $values 0]
    set greatest $least
    set sum 0.0
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
        set sum [expr {$sum + $value}]
    }
    return [list [expr {$sum / [llength $values]}] $least $greatest]
}
