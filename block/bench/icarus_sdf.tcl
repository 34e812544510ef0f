# Netlist and SDF as Icarus reads them
#
# Icarus Verilog 13 annotates an SDF with gaps that would leave cells
# at wrong delays without a word: it reads each delay in the time unit
# of the cell's Verilog module and not in the SDF's TIMESCALE (so 0.27 ns
# became 0.27 ps in a cell of 1 ps units), it skips every IOPATH under
# COND (the arbiter has no other), it splits instance names at every
# escaped dot (a flat netlist keeps ring_a.stage_0), and it cannot place
# an INTERCONNECT on a port of the top module. So the bench reads copies
# in which
# - each cell's delays are written in its module's time unit, as the
#   Verilog files set it in the order that they are compiled,
# - each IOPATH under COND joins the plain IOPATH of the same ports,
#   with the largest delay of each edge over its conditions,
# - escaped names have each character that is no letter, digit, _ or $
#   written as _, in the netlist and in the SDF alike,
# - INTERCONNECT entries whose delays are all zero are left out, and
# - TIMINGCHECK blocks, which Icarus does not apply, are left out,
# so that any SDF message of the run is a real error. A renaming that
# would merge two names fails.

namespace eval icarus {
    variable word {^[A-Za-z_][A-Za-z0-9_$]*$}
    variable seconds {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}

    # Entries that hold others, one to a line
    variable blocks {DELAYFILE CELL DELAY ABSOLUTE INCREMENT TIMINGCHECK}
}

# Text of a file
proc icarus::text_of {path} {
    if {[catch {open $path r} file]} {
        error "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

# Time unit of each module in seconds, from files in compile order
#
# A file without a timescale takes the one in force from the file
# compiled before it.
proc icarus::time_units {paths} {
    variable seconds
    set unit ""
    set units [dict create]
    foreach path $paths {
        foreach line [split [text_of $path] \n] {
            if {[regexp {^\s*`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/} $line -> count name]} {
                set unit [expr {$count * [dict get $seconds $name]}]
            } elseif {[regexp {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $line -> module]} {
                if {$unit eq ""} {
                    error "module $module in $path has no timescale in force"
                }
                dict set units $module $unit
            }
        }
    }
    return $units
}

# Escaped Verilog name as a plain one
proc icarus::plain {name} {
    variable word
    set plain [regsub -all {[^A-Za-z0-9_$]} $name _]
    if {![regexp $word $plain]} {
        error "escaped name '$name' cannot become a plain name"
    }
    return $plain
}

# Netlist with plain names only
proc icarus::netlist {text} {
    set names [dict create]
    foreach {match name} [regexp -all -inline {\\(\S+)} $text] {
        dict set names $name [plain $name]
    }

    # Plain names already in use
    set used [dict create]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} [regsub -all {\\\S+} $text " "]] {
        dict set used $name 1
    }
    set taken [dict create]
    dict for {name plain} $names {
        if {$plain ne $name && [dict exists $used $plain]} {
            error "escaped name '$name' would become '$plain', which the netlist already has"
        }
        if {[dict exists $taken $plain]} {
            error "escaped names '[dict get $taken $plain]' and '$name' would both become '$plain'"
        }
        dict set taken $plain $name
    }

    # Replace each escaped name, keeping the space that ends it
    set at 0
    set result ""
    foreach {whole name} [regexp -all -indices -inline {\\(\S+)(?=\s)} $text] {
        lassign $whole from to
        lassign $name name_from name_to
        append result [string range $text $at [expr {$from - 1}]]
        append result [dict get $names [string range $text $name_from $name_to]]
        set at [expr {$to + 1}]
    }
    append result [string range $text $at end]
    return $result
}

# SDF as tokens: parentheses, quoted strings and words
proc icarus::tokens {text} {
    set tokens {}
    foreach {token} [regexp -all -inline {\(|\)|"[^"]*"|(?:\\.|[^\s()"\\])+} $text] {
        lappend tokens $token
    }
    return $tokens
}

# Tokens as a tree: a node is {word TEXT} or {list NODES}
proc icarus::tree {tokens} {
    set stack [list {}]
    foreach token $tokens {
        if {$token eq "("} {
            lappend stack {}
        } elseif {$token eq ")"} {
            if {[llength $stack] < 2} {
                error "the SDF has a ')' without its '('"
            }
            set inner [lindex $stack end]
            set stack [lreplace $stack end end]
            set outer [lindex $stack end]
            lappend outer [list list $inner]
            lset stack end $outer
        } else {
            set outer [lindex $stack end]
            lappend outer [list word $token]
            lset stack end $outer
        }
    }
    if {[llength $stack] != 1} {
        error "the SDF ends inside [expr {[llength $stack] - 1}] open parentheses"
    }
    return [lindex $stack 0]
}

proc icarus::head {node} {
    lassign $node kind value
    if {$kind ne "list"} {
        return ""
    }
    lassign [lindex $value 0] first text
    return [expr {$first eq "word" ? [string toupper $text] : ""}]
}

# Tree as SDF text, each entry of a block on its own line
proc icarus::write {node indent} {
    variable blocks
    lassign $node kind value
    if {$kind eq "word"} {
        if {[string index $value 0] eq "\""} {
            return $value
        }
        return [regsub -all {\\.} $value _]
    }
    set nested [expr {[head $node] in $blocks}]
    set text "("
    set first 1
    foreach child $value {
        if {$nested && [lindex $child 0] eq "list"} {
            append text "\n$indent " [write $child "$indent "]
        } else {
            append text [expr {$first ? "" : " "}] [write $child "$indent "]
        }
        set first 0
    }
    return "$text)"
}

# Largest delay of each field over two values such as (0.1::0.2)
proc icarus::larger {first second} {
    if {[llength $first] == 0} {
        return $second
    }
    if {[llength $second] == 0} {
        return $first
    }
    set one [split [lindex $first 0 1] :]
    set two [split [lindex $second 0 1] :]
    if {[llength $one] != [llength $two]} {
        error "delays '[lindex $first 0 1]' and '[lindex $second 0 1]' differ in form"
    }
    set fields {}
    foreach a $one b $two {
        if {$a eq ""} {
            lappend fields $b
        } elseif {$b eq "" || $a >= $b} {
            lappend fields $a
        } else {
            lappend fields $b
        }
    }
    return [list [list word [join $fields :]]]
}

proc icarus::zero {node} {
    lassign $node kind value
    if {$kind eq "word"} {
        foreach field [split $value :] {
            if {$field ne "" && [string is double -strict $field] && $field != 0} {
                return 0
            }
        }
        return 1
    }
    foreach child $value {
        if {![zero $child]} {
            return 0
        }
    }
    return 1
}

# One ABSOLUTE or INCREMENT block
proc icarus::delays {entries} {
    set kept {}
    set paths [dict create]
    foreach entry $entries {
        set name [head $entry]
        if {$name eq "COND"} {
            set entry [lindex $entry 1 end]
            set name [head $entry]
            if {$name ne "IOPATH"} {
                error "a COND holds $name, not an IOPATH"
            }
        }
        if {$name eq "INTERCONNECT"} {
            if {![zero [list list [lrange [lindex $entry 1] 3 end]]]} {
                lappend kept $entry
            }
            continue
        }
        if {$name ne "IOPATH"} {
            lappend kept $entry
            continue
        }

        # Merge the values of one pair of ports
        set items [lindex $entry 1]
        set key [lrange $items 0 2]
        set values [lmap item [lrange $items 3 end] {lindex $item 1}]
        if {![dict exists $paths $key]} {
            dict set paths $key $values
            lappend kept [list path $key]
            continue
        }
        # One value stands for every edge
        set before [dict get $paths $key]
        if {[llength $before] == 1 && [llength $values] > 1} {
            set before [lrepeat [llength $values] [lindex $before 0]]
        }
        if {[llength $values] == 1 && [llength $before] > 1} {
            set values [lrepeat [llength $before] [lindex $values 0]]
        }
        set merged {}
        foreach one $before two $values {
            lappend merged [larger $one $two]
        }
        dict set paths $key $merged
    }
    return [lmap entry $kept {
        if {[lindex $entry 0] eq "path"} {
            set key [lindex $entry 1]
            list list [concat $key [lmap value [dict get $paths $key] {list list $value}]]
        } else {
            set entry
        }
    }]
}

# Walk the tree and rewrite each delay block, as a list of no node or one
#
# A block left empty goes, and so does a cell left without delays, since
# Icarus reads an empty (ABSOLUTE) as a syntax error.
proc icarus::rewrite {node} {
    lassign $node kind value
    if {$kind eq "word"} {
        return [list $node]
    }
    set name [head $node]
    if {$name eq "TIMINGCHECK"} {
        return {}
    }
    if {$name in {ABSOLUTE INCREMENT}} {
        set entries [delays [lrange $value 1 end]]
        if {[llength $entries] == 0} {
            return {}
        }
        return [list [list list [concat [lrange $value 0 0] $entries]]]
    }
    set kept {}
    foreach child $value {
        lappend kept {*}[rewrite $child]
    }
    if {$name eq "DELAY" && [llength $kept] == 1} {
        return {}
    }
    if {$name eq "CELL" && "DELAY" ni [lmap child $kept {head $child}]} {
        return {}
    }
    return [list [list list $kept]]
}

# Numbers of a node times a factor, names left alone
proc icarus::scaled {node factor} {
    lassign $node kind value
    if {$kind eq "word"} {
        if {![regexp {^[-+0-9.eE:]*[0-9][-+0-9.eE:]*$} $value]} {
            return $node
        }
        set fields [lmap field [split $value :] {
            expr {$field eq "" ? "" : [format %.6g [expr {$field * $factor}]]}
        }]
        return [list word [join $fields :]]
    }
    return [list list [lmap child $value {scaled $child $factor}]]
}

# Delays of each cell in its module's time unit
proc icarus::in_units {file units} {
    variable seconds
    set timescale 1.0e-9
    set cells {}
    foreach node [lindex $file 1] {
        if {[head $node] eq "TIMESCALE"} {
            set text [join [lmap item [lrange [lindex $node 1] 1 end] {lindex $item 1}] ""]
            if {![regexp {^(1|10|100)(?:\.0*)?(s|ms|us|ns|ps|fs)$} $text -> count name]} {
                error "SDF timescale '$text' is not one of 1, 10 or 100 of a unit"
            }
            set timescale [expr {$count * [dict get $seconds $name]}]
        }
    }
    foreach node [lindex $file 1] {
        if {[head $node] ne "CELL"} {
            lappend cells $node
            continue
        }
        set type ""
        foreach part [lindex $node 1] {
            if {[head $part] eq "CELLTYPE"} {
                set type [string trim [lindex $part 1 1 1] \"]
            }
        }
        if {![dict exists $units $type]} {
            error "the SDF's cell type '$type' has no Verilog module"
        }
        set factor [expr {$timescale / [dict get $units $type]}]
        if {$factor == 1.0} {
            lappend cells $node
            continue
        }
        lappend cells [list list [lmap part [lindex $node 1] {
            expr {[head $part] eq "DELAY" ? [scaled $part $factor] : $part}
        }]]
    }
    return [list list $cells]
}

# SDF as a tree, rewritten for Icarus
proc icarus::parsed {text} {
    set nodes [tree [tokens $text]]
    if {[llength $nodes] != 1 || [head [lindex $nodes 0]] ne "DELAYFILE"} {
        error "the SDF is not one DELAYFILE"
    }
    return [lindex [rewrite [lindex $nodes 0]] 0]
}

# SDF as Icarus reads it, given each module's time unit in seconds
proc icarus::sdf {text units} {
    return "[write [in_units [parsed $text] $units] {}]\n"
}

# Arcs whose every delay is zero, as INSTANCE/FROM->TO
#
# STA writes zero for an arc that it disabled, such as the one that
# breaks a combinational loop, and the bench then runs that arc at
# zero delay.
proc icarus::zero_arcs {text} {
    set arcs {}
    foreach cell [lindex [parsed $text] 1] {
        if {[head $cell] ne "CELL"} continue
        set instance ""
        foreach part [lindex $cell 1] {
            if {[head $part] eq "INSTANCE"} {
                set instance [write [lindex $part 1 1] {}]
            }
            if {[head $part] ne "DELAY"} continue
            foreach block [lrange [lindex $part 1] 1 end] {
                foreach entry [lrange [lindex $block 1] 1 end] {
                    if {[head $entry] ne "IOPATH" || ![zero [list list [lrange [lindex $entry 1] 3 end]]]} continue
                    lassign [lmap item [lrange [lindex $entry 1] 1 2] {write $item {}}] from to
                    lappend arcs "$instance/$from->$to"
                }
            }
        }
    }
    return $arcs
}
