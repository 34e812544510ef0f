# Verilog model of a cell from its Liberty

source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval char {
    # Point of the path delays: a moderate slew, and about one input of a like cell with a short wire
    # The index point nearest to it is taken, so that each delay is a table entry
    variable delay_slew 0.0966
    variable delay_load 0.0039
}

# Index point nearest a value, the lower one on a tie
proc char::nearest {index value} {
    set best 0
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {abs([lindex $index $at] - $value) < abs([lindex $index $best] - $value)} {
            set best $at
        }
    }
    return $best
}

# Liberty function as a Verilog expression
proc char::verilog_expression {function inputs what} {
    set text {}
    set operand 0
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]\w*$} - {^[01]$} - {^\($} - {^!$} {
                if {$operand} {
                    error "$what: function $function joins two terms with no operator"
                }
                if {[regexp {^[A-Za-z_]} $token] && $token ni $inputs} {
                    error "$what: function $function names $token, which is no input"
                }
                set operand [expr {$token ni {( !}}]
                set spelt {! ~ 0 1'b0 1 1'b1}
                append text [expr {[dict exists $spelt $token] ? [dict get $spelt $token] : $token}]
            }
            {^\)$} {
                append text )
                set operand 1
            }
            {^[&*|+^]$} {
                append text " [string map {* & + |} $token] "
                set operand 0
            }
            default {
                error "$what: function $function has $token, which is not read here"
            }
        }
    }
    return $text
}

# Table index by variable
proc char::table_index {library table variable what} {
    set template [lindex [dict get $table names] 0]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [liberty_groups $library $kind] {
            if {[lindex [dict get $group names] 0] eq $template} {
                set found $group
            }
        }
    }
    if {$found eq ""} {
        error "$what: no template $template"
    }
    foreach at {1 2} {
        if {[liberty_attribute $found variable_$at] eq $variable} {
            set index [liberty_attribute $table index_$at]
            if {$index eq ""} {
                set index [liberty_attribute $found index_$at]
            }
            return [list [expr {$at - 1}] [regexp -all -inline {[^\s,]+} [join $index]]]
        }
    }
    error "$what: template $template has no $variable"
}

# Nearest table entry, in ns
proc char::table_entry {library table slew load what} {
    lassign [table_index $library $table input_net_transition $what] slew_axis slews
    lassign [table_index $library $table total_output_net_capacitance $what] load_axis loads
    set rows {}
    foreach row [liberty_attribute $table values] {
        lappend rows [regexp -all -inline {[^\s,]+} $row]
    }
    set point [lrepeat 2 0]
    lset point $slew_axis [nearest $slews $slew]
    lset point $load_axis [nearest $loads $load]
    set value [lindex $rows {*}$point]
    if {![string is double -strict $value]} {
        error "$what: no entry at index point $point"
    }
    return [list $value [lindex $slews [nearest $slews $slew]] [lindex $loads [nearest $loads $load]]]
}

# Liberty statetable as a Verilog always block
#
# Rows are tried in order and the first that matches sets the state. A
# state of X matches no row but those that leave it free, so a decision
# that the table does not make stays unknown.
proc char::verilog_state {table inputs what} {
    set names [dict get $table names]
    if {[llength $names] != 2} {
        error "$what: a statetable names its inputs and its nodes"
    }
    set table_inputs [lindex $names 0]
    set nodes [lindex $names 1]
    if {$table_inputs ne $inputs} {
        error "$what: its inputs $table_inputs are not the cell's $inputs"
    }
    set rows [split [join [liberty_attribute $table table]] ,]
    if {![llength $rows]} {
        error "$what: no rows"
    }
    set width [expr {[llength $inputs] + [llength $nodes]}]
    set lines [list "  always @([join $inputs { or }]) begin" \
        "    casez (\{[join [concat $inputs $nodes] {, }]\})"]
    foreach row $rows {
        set fields [split $row :]
        if {[llength $fields] != 3} {
            error "$what: row '[string trim $row]' has not three parts"
        }
        lassign [lmap field $fields {regexp -all -inline {\S+} $field}] levels present next
        if {[llength $levels] != [llength $inputs] || [llength $present] != [llength $nodes] || [llength $next] != [llength $nodes]} {
            error "$what: row '[string trim $row]' does not fit [llength $inputs] inputs and [llength $nodes] nodes"
        }
        set match ""
        foreach value [concat $levels $present] {
            append match [dict get {L 0 H 1 - ?} $value]
        }
        set assigns {}
        foreach node $nodes value $next {
            if {$value ni {L H X N}} {
                error "$what: next state $value is not L, H, X or N"
            }
            if {$value ne "N"} {
                lappend assigns "$node = 1'b[dict get {L 0 H 1 X x} $value];"
            }
        }
        lappend lines "      $width'b$match: begin [join $assigns] end"
    }
    lappend lines "      default: begin [join [lmap node $nodes {string cat $node " = 1'bx;"}]] end" \
        "    endcase" "  end"
    return [list $nodes $lines]
}

proc char::verilog_model {path cell} {
    variable delay_slew
    variable delay_load
    set library [liberty_read $path]
    set found {}
    foreach group [liberty_groups $library cell] {
        if {[lindex [dict get $group names] 0] eq $cell} {
            set found $group
        }
    }
    if {$found eq ""} {
        error "$path has no cell $cell"
    }

    # Pins
    set inputs {}
    set outputs {}
    foreach pin [liberty_groups $found pin] {
        set name [lindex [dict get $pin names] 0]
        switch -- [liberty_attribute $pin direction] {
            input {lappend inputs $name}
            output {lappend outputs $name}
            default {error "$path: pin $name of $cell is neither input nor output"}
        }
    }

    # State of a cell that holds a decision
    set tables [liberty_groups $found statetable]
    if {[llength $tables] > 1} {
        error "$path: $cell has [llength $tables] statetables"
    }
    set state {}
    set nodes {}
    if {[llength $tables]} {
        lassign [verilog_state [lindex $tables 0] $inputs "$cell statetable"] nodes state
    }

    # Functions and path delays
    set assigns {}
    set paths {}
    set point {}
    foreach pin [liberty_groups $found pin] {
        set name [lindex [dict get $pin names] 0]
        if {$name ni $outputs} {
            continue
        }
        set function [liberty_attribute $pin function]
        set follows [liberty_attribute $pin state_function]
        if {$function ne "" && $follows eq ""} {
            lappend assigns "  assign $name = [verilog_expression $function $inputs "$cell $name"];"
        } elseif {$follows ne "" && $function eq "" && $follows in $nodes} {
            lappend assigns "  assign $name = $follows;"
        } else {
            error "$path: output $name of $cell has no function or state node"
        }
        foreach timing [liberty_groups $pin timing] {
            set related [liberty_attribute $timing related_pin]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set table [liberty_groups $timing $kind]
                if {![llength $table] && $follows ne ""} {
                    continue
                }
                if {[llength $table] != 1} {
                    error "$path: arc $related to $name of $cell has no single $kind"
                }
                lassign [table_entry $library [lindex $table 0] $delay_slew $delay_load "$cell $related to $name $kind"] delay slew load
                lappend delays [format %.0f [expr {$delay * 1000}]]
                set point "$slew ns and $load pF"
            }
            if {![llength $delays]} {
                error "$path: arc $related to $name of $cell has no delay table"
            }

            # Hold a path of one edge to that edge's delay
            set condition ""
            set when [liberty_attribute $timing when]
            if {$when ne ""} {
                set condition "if ([verilog_expression $when $inputs "$cell $related to $name"]) "
            }
            lappend paths "    $condition\($related => $name) = ([join $delays {, }]);"
        }
    }

    # Module
    set lines [list \
        "// Generated by char/liberty_to_verilog.tcl from $path; do not edit" \
        "// Path delays in ps: the entries nearest $delay_slew ns slew and $delay_load pF load, at $point" \
        "`timescale 1ps / 1ps" \
        "" \
        "module $cell ([join [concat $inputs $outputs] {, }]);"]
    foreach input $inputs {
        lappend lines "  input $input;"
    }
    foreach output $outputs {
        lappend lines "  output $output;"
    }
    foreach node $nodes {
        lappend lines "  reg $node;"
    }
    lappend lines "" {*}$state {*}$assigns
    if {[llength $paths]} {
        lappend lines "" "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc char::verilog_main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh char/liberty_to_verilog.tcl LIBERTY CELL OUT"
    }
    lassign $arguments path cell out
    write_text $out [verilog_model $path $cell]
    puts "liberty_to_verilog: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        char::verilog_main $argv
    } on error message {
        puts stderr "liberty_to_verilog: $message"
        exit 1
    }
}
