# Liberty reader

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval char {
    variable tokens {}
    variable at 0
}

# Tokens: strings, punctuation and words
proc char::liberty_tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    return [regexp -all -inline {"[^"]*"|[(){};:,]|[^\s(){};:,"]+} $text]
}

# A group as a dict: kind, names, attributes (pairs, in order), groups
proc char::liberty_read {path} {
    variable tokens
    variable at
    if {![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set text [read_text $path]
    set tokens [liberty_tokens $text]
    set at 0
    set statement [liberty_statement $path]
    if {[dict get $statement type] ne "group" || [dict get $statement group kind] ne "library"} {
        error "$path: Liberty starts with no library group"
    }
    if {$at != [llength $tokens]} {
        error "$path: text after the library group"
    }
    return [dict get $statement group]
}

proc char::next_token {path} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "$path: Liberty ends in the middle of a statement"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc char::expect_token {path wanted} {
    set token [next_token $path]
    if {$token ne $wanted} {
        error "$path: expected $wanted, found $token"
    }
}

proc char::bare {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc char::liberty_statement {path} {
    variable tokens
    variable at
    set key [next_token $path]
    set token [next_token $path]

    # Simple attribute
    if {$token eq ":"} {
        set value {}
        while {[set token [next_token $path]] ne ";"} {
            lappend value [bare $token]
        }
        return [dict create type attribute key $key value [join $value]]
    }
    if {$token ne "("} {
        error "$path: expected : or ( after $key, found $token"
    }

    # Arguments of a group or complex attribute
    set arguments {}
    while {[set token [next_token $path]] ne ")"} {
        if {$token ne ","} {
            lappend arguments [bare $token]
        }
    }
    set token [next_token $path]
    if {$token eq ";"} {
        return [dict create type attribute key $key value $arguments]
    }
    if {$token ne "\{"} {
        error "$path: expected \{ or ; after $key (...), found $token"
    }
    set group [dict create kind $key names $arguments attributes {} groups {}]
    while {[lindex $tokens $at] ne "\}"} {
        set statement [liberty_statement $path]
        if {[dict get $statement type] eq "group"} {
            dict lappend group groups [dict get $statement group]
        } else {
            dict lappend group attributes [dict get $statement key] [dict get $statement value]
        }
    }
    incr at
    return [dict create type group group $group]
}

# Lookups
proc char::liberty_groups {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc char::liberty_attribute {group key} {
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            return $value
        }
    }
    return ""
}

# One group by kind and name
proc char::liberty_group {parent kind name} {
    foreach child [liberty_groups $parent $kind] {
        if {[lindex [dict get $child names] 0] eq $name} {
            return $child
        }
    }
    error "no $kind ($name)"
}
