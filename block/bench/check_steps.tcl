# Step checker of the tracker's gate-level log
#
# Usage: tclsh block/bench/check_steps.tcl LOG
#
# Reads the log of block/bench/puf_tracker_bench.v and exits 1 with a
# line "check steps: FAIL ..." on a lost or extra step, a step other
# than +1 or -1 modulo 64, a wrong test, stable, response or decided,
# a run of unequal rates whose test never wrapped, a grant that ended
# before its request register cleared, a counter clock edge before the
# first event, and a missing, cut, empty or garbled log. Steps pair with
# events by counts, since the arbiter may serve pending events in either
# order.

namespace eval steps {
    variable modulus 64
    variable reset_test 32
    variable reset_stable 32
    variable required {period_a period_b skew mode}
    variable results {done time_limit step_limit unknown}
    variable outputs {test=(\S+) stable=(\S+) response=(\S+) decided=(\S+)}
}

# Log as start values and records
#
# A record is a dict with kind, line and time, and the fields of its kind.
proc steps::read_log {path} {
    variable outputs
    variable required
    if {[catch {open $path r} file]} {
        error "cannot read $path"
    }
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} {
        error "$path is an empty log"
    }

    set start [dict create]
    set records {}
    set number 0
    set ended 0
    set released 0
    set last 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$ended} {
            error "line $number follows the end line: $line"
        }

        # One pattern per kind of line
        if {[regexp {^start (\S+) (\S+)$} $line -> name value]} {
            if {$released || [llength $records] > 0} {
                error "line $number: a start line after the run began: $line"
            }
            dict set start $name $value
            continue
        }
        if {[regexp "^release (\\d+) $outputs\$" $line -> time test stable response decided]} {
            set record [dict create kind release test $test stable $stable response $response decided $decided]
        } elseif {[regexp {^event ([AB]) (\d+)$} $line -> ring time]} {
            set record [dict create kind event ring $ring]
        } elseif {[regexp {^clock rise (\d+) grant=(A|B|none|both|unknown)$} $line -> time grant]} {
            set record [dict create kind rise grant $grant]
        } elseif {[regexp {^clock fall (\d+)$} $line -> time]} {
            set record [dict create kind fall]
        } elseif {[regexp "^(step|outputs) (\\d+) $outputs\$" $line -> kind time test stable response decided]} {
            set record [dict create kind $kind test $test stable $stable response $response decided $decided]
        } elseif {[regexp {^short_acknowledge ([AB]) (\d+)$} $line -> ring time]} {
            set record [dict create kind short ring $ring]
        } elseif {[regexp {^unknown (\w+) (\d+)$} $line -> net time]} {
            set record [dict create kind unknown net $net]
        } elseif {[regexp {^end (\d+) result=(\w+) events_a=(\d+) events_b=(\d+) clocks=(\d+) steps=(\d+)$} \
                $line -> time result events_a events_b clocks steps]} {
            set record [dict create kind end result $result events_a $events_a events_b $events_b \
                clocks $clocks steps $steps]
            set ended 1
        } else {
            error "line $number is garbled: '$line'"
        }

        # Order of the run
        if {[dict get $record kind] eq "release"} {
            if {$released} {
                error "line $number: a second release"
            }
            set released 1
        } elseif {!$released && [dict get $record kind] ne "end"} {
            error "line $number: [dict get $record kind] before the release"
        }
        if {$time < $last} {
            error "line $number: time $time goes back from $last"
        }
        set last $time
        dict set record line $number
        dict set record time $time
        lappend records $record
    }

    # Whole log
    foreach name $required {
        if {![dict exists $start $name]} {
            error "the log has no start line for $name"
        }
    }
    foreach name {period_a period_b} {
        if {![string is double -strict [dict get $start $name]] || [dict get $start $name] <= 0} {
            error "start $name '[dict get $start $name]' is not a positive number"
        }
    }
    if {!$released} {
        error "the log has no release line"
    }
    if {!$ended} {
        error "the log is cut: no end line after line $number"
    }
    return [list $start $records]
}

# Outputs of a record as numbers
proc steps::values {record} {
    variable modulus
    set what "[dict get $record kind] at [dict get $record time]"
    foreach name {test stable} {
        set value [dict get $record $name]
        if {![string is integer -strict $value] || $value < 0 || $value >= $modulus} {
            error "$what: $name is '$value', not a number from 0 to [expr {$modulus - 1}]"
        }
    }
    foreach name {response decided} {
        if {[dict get $record $name] ni {0 1}} {
            error "$what: $name is '[dict get $record $name]', not 0 or 1"
        }
    }
    dict with record {
        return [list $test $stable $response $decided]
    }
}

# Fail on a counter clock edge before the first event
# Only a request can move the counter clock. An edge before any event is
# a real fault, or a net that the reset had not settled by the release.
proc steps::early_edge {events edge time} {
    if {[dict get $events A] + [dict get $events B] == 0} {
        error "the counter clock $edge at $time before the first event"
    }
}

# Checks, then a summary of the run
proc steps::check {path} {
    variable modulus
    variable reset_test
    variable reset_stable
    variable results
    lassign [read_log $path] start records

    set unequal [expr {[dict get $start period_a] != [dict get $start period_b]}]
    set events [dict create A 0 B 0]
    set counted [dict create A 0 B 0]
    set clocks 0
    set steps 0
    set wraps 0
    set pending ""
    set previous ""

    foreach record $records {
        set time [dict get $record time]
        switch [dict get $record kind] {
            release {
                lassign [values $record] test stable response decided
                if {$test != $reset_test || $stable != $reset_stable || $response != 0 || $decided != 0} {
                    error "at release $time the outputs are test=$test stable=$stable response=$response\
                        decided=$decided, not the reset values test=$reset_test stable=$reset_stable response=0 decided=0"
                }
            }
            event {
                dict incr events [dict get $record ring]
            }
            rise {
                early_edge $events rose $time
                incr clocks
                if {$pending ne ""} {
                    error "lost step: the counter clock at $pending_time made no step before the next at $time"
                }
                set grant [dict get $record grant]
                if {$grant ni {A B}} {
                    error "the counter clock at $time rose with grant=$grant, not one ring's grant"
                }
                set pending $grant
                set pending_time $time
            }
            step {
                incr steps
                if {$pending eq ""} {
                    error "extra step: test moved at $time without a counter clock"
                }
                set ring $pending
                set pending ""
                lassign [values $record] next next_stable next_response next_decided

                # Size and direction of the step
                set move [expr {($next - $test) % $modulus}]
                if {$move != 1 && $move != $modulus - 1} {
                    set shown [expr {$move > $modulus / 2 ? $move - $modulus : $move}]
                    error [format "a step of %+d at %d: test went from %d to %d" $shown $time $test $next]
                }
                dict incr counted $ring
                set wanted [expr {($reset_test + [dict get $counted A] - [dict get $counted B]) % $modulus}]
                if {$next != $wanted} {
                    error "wrong test at $time: $next after a ring $ring step, not $reset_test +\
                        [dict get $counted A] up - [dict get $counted B] down = $wanted modulo $modulus"
                }
                if {[dict get $counted $ring] > [dict get $events $ring]} {
                    error "extra step: at $time, [dict get $counted $ring] ring $ring steps\
                        after only [dict get $events $ring] ring $ring events"
                }
                if {($test == $modulus - 1 && $next == 0) || ($test == 0 && $next == $modulus - 1)} {
                    incr wraps
                }

                # Stable, response and decided follow a double step only
                if {$ring eq $previous} {
                    set direction [expr {$ring eq "A" ? 1 : 0}]
                    if {$next_stable != $next} {
                        error "wrong stable at $time: $next_stable after a double ring $ring step, not test = $next"
                    }
                    if {$next_response != $direction} {
                        error "wrong response at $time: $next_response after a double ring $ring step, not $direction"
                    }
                    if {$next_decided != 1} {
                        error "decided never rose: 0 at $time after a double ring $ring step"
                    }
                } else {
                    if {$next_stable != $stable} {
                        error "wrong stable at $time: it moved from $stable to $next_stable after a step that was no double step"
                    }
                    if {$next_response != $response} {
                        error "wrong response at $time: it moved from $response to $next_response after a step that was no double step"
                    }
                    if {$next_decided != $decided} {
                        error "decided early: it moved from $decided to $next_decided at $time after a step that was no double step"
                    }
                }
                set previous $ring
                set test $next
                set stable $next_stable
                set response $next_response
                set decided $next_decided
            }
            fall {
                early_edge $events fell $time
            }
            outputs {
                lassign [values $record] next next_stable next_response next_decided
                error "outputs moved without a step at $time: stable=$next_stable response=$next_response\
                    decided=$next_decided (were $stable, $response, $decided)"
            }
            short {
                set ring [dict get $record ring]
                error "short acknowledge: grant_[string tolower $ring] fell at $time while request_[string tolower $ring]\
                    was still high, which can leave the register set and count one edge twice"
            }
            unknown {
                error "net [dict get $record net] went unknown at $time"
            }
            end {
                set result [dict get $record result]
                if {$result ni $results} {
                    error "the end line's result '$result' is not one of: [join $results {, }]"
                }
                if {$result ne "done"} {
                    error "the run did not finish: it ended on $result at $time"
                }
                foreach {name counted_here} [list events_a [dict get $events A] events_b [dict get $events B] \
                        clocks $clocks steps $steps] {
                    if {[dict get $record $name] != $counted_here} {
                        error "the end line gives $name=[dict get $record $name], the log has $counted_here: cut or garbled"
                    }
                }
            }
        }
    }

    # After the run has drained
    if {$pending ne ""} {
        error "lost step: the counter clock at $pending_time made no step"
    }
    foreach ring {A B} direction {up down} {
        set made [dict get $counted $ring]
        set arrived [dict get $events $ring]
        if {$made < $arrived} {
            error "lost step: $arrived ring $ring events, only $made $direction steps"
        }
    }
    if {$unequal && $wraps == 0} {
        error "no wrap: test never crossed between [expr {$modulus - 1}] and 0 in a run of unequal rates"
    }
    return [dict create steps $steps up [dict get $counted A] down [dict get $counted B] \
        events_a [dict get $events A] events_b [dict get $events B] wraps $wraps \
        test $test stable $stable response $response decided $decided]
}

proc steps::main {path} {
    if {[catch {check $path} summary]} {
        puts "check steps: FAIL $summary"
        return 1
    }
    dict with summary {
        puts "check steps: pass, $steps steps ($up up, $down down) for $events_a A and $events_b B events,\
            wraps $wraps, test=$test stable=$stable response=$response decided=$decided"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/bench/check_steps.tcl LOG"
        exit 2
    }
    exit [steps::main [lindex $argv 0]]
}
