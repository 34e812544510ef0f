# Test harness

namespace eval test {
    variable passed 0
    variable failed 0
    variable label test
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scratch [file join $root build tests test]
}

# Name of the suite, which labels its lines and its files
proc test::setup {name} {
    variable label
    variable root
    variable scratch
    set label $name
    set scratch [file join $root build tests $name]
}

# One case, which passes when its body runs without error
proc test::case {name body} {
    variable label
    variable passed
    variable failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "$label: FAIL $name: $message"
    } else {
        incr passed
        puts "$label: ok   $name"
    }
    flush stdout
}

# Checks
proc test::fails {words script} {
    if {![catch {uplevel 1 $script} message]} {
        error "did not fail"
    }
    if {[string first [string tolower $words] [string tolower $message]] < 0} {
        error "failed, but not with '$words': $message"
    }
    return $message
}

proc test::equal {got wanted} {
    if {$got ne $wanted} {
        error "got $got, wanted $wanted"
    }
}

proc test::near {got wanted share} {
    if {abs($got - $wanted) > $share * abs($wanted)} {
        error "got $got, wanted $wanted within [expr {100 * $share}]%"
    }
}

# Fixtures and scratch files
proc test::fixture {name} {
    variable root
    variable label
    file join $root tests cases $label $name
}

proc test::text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc test::write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc test::scratch {args} {
    variable scratch
    file join $scratch {*}$args
}

proc test::summary {} {
    variable label
    variable passed
    variable failed
    puts "$label: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
