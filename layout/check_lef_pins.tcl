# LEF pin check
#
# Usage: tclsh layout/check_lef_pins.tcl LIBERTY CELL.lef CELL.spice [CELL.lef CELL.spice ...]

source [file join [file dirname [file normalize [info script]]] .. char liberty_reader.tcl]
source [file join [file dirname [file normalize [info script]]] .. char decks.tcl]

namespace eval lefpins {
    variable tokens {}
    variable at 0
    variable path ""
    variable inside {}
    variable written ""
    variable quiet 0

    # Supply pins
    variable supplies {
        VDD {use POWER pg_type primary_power}
        VSS {use GROUND pg_type primary_ground}
    }

    # LEF direction of each Liberty direction
    # Map a three-state inout to plain INOUT, as LEF has no INOUT TRISTATE
    variable directions {
        input INPUT
        output OUTPUT
        {output three_state} {OUTPUT TRISTATE}
        inout INOUT
        {inout three_state} INOUT
    }

    # Statements
    variable header_statements {
        VERSION NAMESCASESENSITIVE BUSBITCHARS DIVIDERCHAR NOWIREEXTENSIONATPIN
        MANUFACTURINGGRID USEMINSPACING CLEARANCEMEASURE FIXEDMASK
    }
    variable macro_statements {CLASS FOREIGN ORIGIN EEQ LEQ SIZE SYMMETRY SITE SOURCE FIXEDMASK PROPERTY}
    variable pin_statements {TAPERRULE SHAPE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY PROPERTY}
    variable geometry_statements {LAYER RECT POLYGON PATH VIA CLASS WIDTH}
}

# Output
proc lefpins::say {text} {
    variable quiet
    if {!$quiet} {
        puts $text
        flush stdout
    }
}

# Whole text of a file
proc lefpins::read_file {file what} {
    if {![file isfile $file] || ![file readable $file]} {
        error "cannot read $what $file"
    }
    if {[catch {char::read_text $file} text]} {
        error "cannot read $what $file: $text"
    }
    return $text
}

# LEF tokens: strings, semicolons and words
proc lefpins::lef_tokens {text} {
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|"|#[^\n]*|;|[^\s;"]+} $text] {
        if {[string index $token 0] ne "#"} {
            lappend tokens $token
        }
    }
    return $tokens
}

# Place in the LEF, innermost first
proc lefpins::where {} {
    variable inside
    return [join [lreverse $inside] " of "]
}

# Next token
proc lefpins::next_token {} {
    variable tokens
    variable at
    variable path
    variable inside
    if {$at >= [llength $tokens]} {
        if {[llength $inside] > 0} {
            error "$path: LEF ends inside [where]"
        }
        error "$path: LEF ends in the middle of a statement"
    }
    set token [lindex $tokens $at]
    incr at
    if {$token eq "\""} {
        error "$path: LEF has a string without its closing quote"
    }
    return $token
}

# Match keywords in any case, keep names as written
proc lefpins::next_keyword {} {
    variable written
    set written [next_token]
    string toupper $written
}

# Name after a keyword
proc lefpins::next_name {after} {
    variable path
    set name [next_token]
    if {$name eq ";"} {
        error "$path: $after without a name in [where]"
    }
    return $name
}

# Words of a statement up to its semicolon
proc lefpins::statement_words {} {
    set words {}
    while {[set token [next_token]] ne ";"} {
        lappend words $token
    }
    return $words
}

# END and the block's name
proc lefpins::block_end {kind name} {
    variable path
    variable inside
    set end [next_token]
    if {$end eq "LIBRARY"} {
        error "$path: $kind $name has no END $name before END LIBRARY"
    }
    if {$end ne $name} {
        error "$path: $kind $name ends with END $end"
    }
    set inside [lrange $inside 0 end-1]
}

# Skipped geometry
proc lefpins::skip_geometry {kind} {
    variable written
    variable path
    variable inside
    variable geometry_statements
    lappend inside $kind
    while {[set word [next_keyword]] ne "END"} {
        if {$word ni $geometry_statements} {
            error "$path: unexpected $written in [where]"
        }
        statement_words
    }
    set inside [lrange $inside 0 end-1]
}

# Skipped named block
proc lefpins::skip_block {kind name} {
    variable path
    variable inside
    lappend inside "$kind $name"
    while {[set word [next_keyword]] ne "END"} {
        if {$word eq ";"} {
            error "$path: stray ; in [where]"
        }
        statement_words
    }
    block_end $kind $name
}

# PIN: its DIRECTION and USE
proc lefpins::read_pin {pin} {
    variable written
    variable tokens
    variable at
    variable path
    variable inside
    variable pin_statements
    lappend inside "PIN $pin"
    set found [dict create direction "" use ""]
    while {1} {
        set word [next_keyword]
        if {$word in {DIRECTION USE}} {
            set key [string tolower $word]
            if {[dict get $found $key] ne ""} {
                error "$path: $word twice in [where]"
            }
            set value [string toupper [join [statement_words]]]
            if {$value eq ""} {
                error "$path: $word without a value in [where]"
            }
            dict set found $key $value
        } elseif {$word in {PIN MACRO}} {
            error "$path: PIN $pin has no END $pin before $written [lindex $tokens $at]"
        } elseif {$word eq "PORT"} {
            skip_geometry PORT
        } elseif {$word eq "END"} {
            block_end PIN $pin
            return $found
        } elseif {$word in $pin_statements || [string match ANTENNA* $word]} {
            statement_words
        } else {
            error "$path: unexpected $written in [where]"
        }
    }
}

# MACRO: its pins in order
proc lefpins::read_macro {name} {
    variable written
    variable tokens
    variable at
    variable path
    variable inside
    variable macro_statements
    lappend inside "MACRO $name"
    set pins {}
    while {1} {
        set word [next_keyword]
        if {$word eq "PIN"} {
            set pin [next_name PIN]
            if {[dict exists $pins $pin]} {
                error "$path: PIN $pin twice in [where]"
            }
            dict set pins $pin [read_pin $pin]
        } elseif {$word eq "MACRO"} {
            error "$path: MACRO $name has no END $name before MACRO [lindex $tokens $at]"
        } elseif {$word in {OBS DENSITY}} {
            skip_geometry $word
        } elseif {$word eq "END"} {
            block_end MACRO $name
            return $pins
        } elseif {$word in $macro_statements} {
            statement_words
        } else {
            error "$path: unexpected $written in [where]"
        }
    }
}

# LEF: its macros by name
# Fail on any word outside the known statements, so that garbage cannot pass as a skipped statement
proc lefpins::read_lef {file} {
    variable written
    variable tokens
    variable at
    variable path
    variable inside
    variable header_statements
    set tokens [lef_tokens [read_file $file LEF]]
    set at 0
    set path $file
    set inside {}
    if {[llength $tokens] == 0} {
        error "$path: LEF is empty"
    }
    set macros {}
    while {1} {
        if {$at >= [llength $tokens]} {
            error "$path: LEF ends without END LIBRARY"
        }
        set word [next_keyword]
        if {$word eq "MACRO"} {
            set name [next_name MACRO]
            if {[dict exists $macros $name]} {
                error "$path: MACRO $name twice"
            }
            dict set macros $name [read_macro $name]
        } elseif {$word eq "END"} {
            set end [next_token]
            if {$end ne "LIBRARY"} {
                error "$path: END $end outside any MACRO"
            }
            break
        } elseif {$word in {UNITS PROPERTYDEFINITIONS}} {
            skip_block $word $word
        } elseif {$word eq "SITE"} {
            skip_block SITE [next_name SITE]
        } elseif {$word in $header_statements} {
            statement_words
        } else {
            error "$path: unexpected $written outside any MACRO"
        }
    }
    if {$at < [llength $tokens]} {
        error "$path: text after END LIBRARY"
    }
    return $macros
}

# Schematic: ports of the cell's .subckt
proc lefpins::read_ports {file cell} {
    set text [read_file $file schematic]
    if {[llength [regexp -all -inline -nocase -line "^\\.subckt\\s+$cell\\M" $text]] > 1} {
        error "schematic $file has .subckt $cell twice"
    }
    set ports [dict get [char::read_netlist $file $cell] ports]
    foreach port $ports {
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            error "schematic $file: .subckt $cell names port $port twice"
        }
    }
    return $ports
}

# Liberty cell group
proc lefpins::liberty_cell {library liberty cell} {
    set found {}
    foreach group [char::liberty_groups $library cell] {
        if {[lindex [dict get $group names] 0] eq $cell} {
            lappend found $group
        }
    }
    if {[llength $found] == 0} {
        error "Liberty $liberty has no cell $cell"
    }
    if {[llength $found] > 1} {
        error "Liberty $liberty has cell $cell twice"
    }
    return [lindex $found 0]
}

# Liberty pins and pg_pins
# Refuse bus and bundle groups: their pins would otherwise go unchecked
proc lefpins::liberty_pins {group liberty cell} {
    foreach kind {bus bundle} {
        if {[llength [char::liberty_groups $group $kind]] > 0} {
            error "Liberty $liberty: cell $cell has a $kind group, which this check does not read"
        }
    }
    set pins {}
    foreach {kind attribute} {pin direction pg_pin pg_type} {
        foreach pin [char::liberty_groups $group $kind] {
            set value [char::liberty_attribute $pin $attribute]
            if {$kind eq "pin" && [char::liberty_attribute $pin three_state] ne ""} {
                append value " three_state"
            }
            foreach name [dict get $pin names] {
                if {[dict exists $pins $name]} {
                    error "Liberty $liberty: cell $cell has pin $name twice"
                }
                dict set pins $name [dict create kind [expr {$kind eq "pin" ? "signal" : "supply"}] value $value]
            }
        }
    }
    return $pins
}

# Liberty side, as printed
proc lefpins::liberty_text {liberty_pins pin} {
    if {![dict exists $liberty_pins $pin]} {
        return none
    }
    set value [dict get $liberty_pins $pin value]
    if {$value eq ""} {
        set value "no [expr {[dict get $liberty_pins $pin kind] eq "signal" ? "direction" : "pg_type"}]"
    }
    if {[dict get $liberty_pins $pin kind] eq "supply"} {
        return "pg_pin $value"
    }
    return $value
}

# Mismatches of one pin
# Require USE on every LEF pin rather than take a missing one as SIGNAL: Magic always writes it
proc lefpins::pin_problems {pin ports lef_pins liberty_pins} {
    variable supplies
    variable directions
    set problems {}
    if {$pin ni $ports} {
        lappend problems "not a port of the schematic"
    }
    set liberty_kind ""
    if {[dict exists $liberty_pins $pin]} {
        set liberty_kind [dict get $liberty_pins $pin kind]
        set liberty_value [dict get $liberty_pins $pin value]
    }

    # Wanted LEF direction and use
    if {[dict exists $supplies $pin]} {
        set wanted_direction INOUT
        set wanted_use [dict get $supplies $pin use]
        set pg_type [dict get $supplies $pin pg_type]
        set has_pg_pins 0
        dict for {name description} $liberty_pins {
            if {[dict get $description kind] eq "supply"} {
                set has_pg_pins 1
            }
        }
        if {$liberty_kind eq "signal"} {
            lappend problems "a signal pin in Liberty"
        } elseif {$has_pg_pins && $liberty_kind eq ""} {
            lappend problems "no pg_pin in Liberty, which has pg_pin groups"
        } elseif {$liberty_kind eq "supply" && $liberty_value ne $pg_type} {
            lappend problems "Liberty pg_type [expr {$liberty_value eq "" ? "missing" : $liberty_value}], not $pg_type"
        }
    } else {
        set wanted_direction ""
        set wanted_use SIGNAL
        if {$liberty_kind eq ""} {
            lappend problems "not a pin in Liberty"
        } elseif {$liberty_kind eq "supply"} {
            lappend problems "a pg_pin in Liberty, not a signal pin"
        } elseif {![dict exists $directions $liberty_value]} {
            lappend problems "Liberty direction '$liberty_value' has no LEF direction"
        } else {
            set wanted_direction [dict get $directions $liberty_value]
        }
    }

    # LEF direction and use
    if {![dict exists $lef_pins $pin]} {
        lappend problems "not a LEF pin"
        return $problems
    }
    set direction [dict get $lef_pins $pin direction]
    set use [dict get $lef_pins $pin use]
    if {$direction eq ""} {
        lappend problems "no DIRECTION in LEF"
    } elseif {$wanted_direction ne "" && $direction ne $wanted_direction} {
        lappend problems "DIRECTION $direction, not $wanted_direction"
    }
    if {$use eq ""} {
        lappend problems "no USE in LEF"
    } elseif {$use ne $wanted_use} {
        lappend problems "USE $use, not $wanted_use"
    }
    return $problems
}

# One cell
proc lefpins::check_cell {library liberty cell lef schematic} {
    variable supplies
    set macros [read_lef $lef]
    if {![dict exists $macros $cell]} {
        error "LEF $lef has no MACRO $cell"
    }
    if {[dict size $macros] > 1} {
        error "LEF $lef holds MACRO [join [lsearch -all -inline -exact -not [dict keys $macros] $cell] {, }] besides $cell"
    }
    set lef_pins [dict get $macros $cell]
    set ports [read_ports $schematic $cell]
    set liberty_pins [liberty_pins [liberty_cell $library $liberty $cell] $liberty $cell]

    # Pins of every view and the supplies
    set pins $ports
    foreach pin [concat [dict keys $lef_pins] [dict keys $liberty_pins] [dict keys $supplies]] {
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }

    # Pin lines
    set mismatches {}
    foreach pin $pins {
        if {[dict exists $lef_pins $pin]} {
            set lef_text "LEF"
            foreach key {direction use} {
                set value [dict get $lef_pins $pin $key]
                append lef_text " " [expr {$value eq "" ? "no-[string toupper $key]" : $value}]
            }
        } else {
            set lef_text "LEF none"
        }
        set line "$cell $pin: $lef_text, Liberty [liberty_text $liberty_pins $pin]"
        set problems [pin_problems $pin $ports $lef_pins $liberty_pins]
        if {[llength $problems] == 0} {
            say "check_lef_pins: ok   $line"
        } else {
            say "check_lef_pins: FAIL $line: [join $problems {; }]"
            lappend mismatches "$cell $pin: [join $problems {; }]"
        }
    }
    return [dict create pins [llength $pins] mismatches $mismatches]
}

# Count and noun
proc lefpins::plural {count noun} {
    if {$count == 1} {
        return "1 $noun"
    }
    if {[string match *ch $noun]} {
        return "$count ${noun}es"
    }
    return "$count ${noun}s"
}

# Cells as name, LEF and schematic
proc lefpins::check {liberty cells} {
    if {[llength $cells] == 0} {
        error "no cells to check"
    }
    set library [char::liberty_read $liberty]
    set count 0
    set mismatches {}
    foreach triple $cells {
        lassign $triple cell lef schematic
        set result [check_cell $library $liberty $cell $lef $schematic]
        incr count [dict get $result pins]
        lappend mismatches {*}[dict get $result mismatches]
    }

    # Summary
    set total [llength $mismatches]
    say "check_lef_pins: [plural [llength $cells] cell], [plural $count pin], [plural $total mismatch]"
    if {$total > 0} {
        error "[plural $total {LEF pin mismatch}]: [join $mismatches {; }]"
    }
    return $count
}

# Cells from the file names
proc lefpins::main {arguments} {
    set liberty [lindex $arguments 0]
    set cells {}
    foreach {lef schematic} [lrange $arguments 1 end] {
        set cell [file rootname [file tail $lef]]
        if {[file rootname [file tail $schematic]] ne $cell} {
            error "LEF $lef and schematic $schematic are of different cells"
        }
        lappend cells [list $cell $lef $schematic]
    }
    check $liberty $cells
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
        puts stderr "usage: tclsh layout/check_lef_pins.tcl LIBERTY CELL.lef CELL.spice \[CELL.lef CELL.spice ...\]"
        exit 2
    }
    try {
        lefpins::main $argv
    } on error message {
        puts stderr "check_lef_pins: FAIL $message"
        exit 1
    }
}
