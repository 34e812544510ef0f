# Step checker of the tracker's gate-level log, tests
#
# Usage: tclsh tests/block/test_check_steps.tcl, from the repository's root

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block bench check_steps.tcl]
test::setup block

# Good log with one line replaced, inserted or removed, in the scratch folder
proc edited {name edits} {
    set lines [split [string trimright [test::text [test::fixture good.out]] \n] \n]
    foreach {action at text} $edits {
        set index [lsearch -exact $lines $at]
        if {$index < 0} {
            error "the good log has no line '$at'"
        }
        switch $action {
            replace {lset lines $index $text}
            before {set lines [linsert $lines $index $text]}
            after {set lines [linsert $lines [expr {$index + 1}] $text]}
            remove {set lines [lreplace $lines $index $index]}
        }
    }
    test::write [test::scratch $name] "[join $lines \n]\n"
}

# Good log with ring A and ring B swapped, test mirrored about 32
proc mirrored {name} {
    set lines {}
    foreach line [split [string trimright [test::text [test::fixture good.out]] \n] \n] {
        if {[regexp {^(step|release) (\d+) test=(\d+) stable=(\d+) response=(\d) decided=(\d)$} \
                $line -> kind time test stable response decided]} {
            set response [expr {$decided ? 1 - $response : 0}]
            set line "$kind $time test=[expr {(64 - $test) % 64}] stable=[expr {(64 - $stable) % 64}]\
                response=$response decided=$decided"
        } elseif {[regexp {^start period_([ab]) (\S+)$} $line -> ring value]} {
            set line "start period_[string map {a b b a} $ring] $value"
        } elseif {[regexp {^(event |clock rise \d+ grant=)([AB])(.*)$} $line -> head ring tail]} {
            set line "$head[string map {A B B A} $ring]$tail"
        } elseif {[regexp {^end (.*) events_a=(\d+) events_b=(\d+) (.*)$} $line -> head a b tail]} {
            set line "end $head events_a=$b events_b=$a $tail"
        }
        lappend lines $line
    }
    test::write [test::scratch $name] "[join $lines \n]\n"
}

proc check {name} {
    steps::check [test::fixture $name]
}


# Logs that pass
test::case "a good log of unequal rates passes" {
    set summary [check good.out]
    test::equal [dict get $summary steps] 97
    test::equal [dict get $summary up] 65
    test::equal [dict get $summary down] 32
    test::equal [dict get $summary wraps] 3
}

test::case "a good log of equal rates passes without a wrap" {
    set summary [check good_equal.out]
    test::equal [dict get $summary wraps] 0
    test::equal [dict get $summary decided] 0
}

# The mirror of 63 to 0 is 1 to 0, so it wraps where the good log went from 0 to 1
test::case "the same run with ring B faster passes, wrapping from 0 to 63" {
    set summary [steps::check [mirrored mirrored.out]]
    test::equal [dict get $summary down] 65
    test::equal [dict get $summary test] 63
    test::equal [dict get $summary response] 0
    test::equal [dict get $summary wraps] 1
}

# Lost steps
test::case "an event without its step fails as a lost step" {
    test::fails "lost step: 9 ring A events, only 8 up steps" {check lost_step.out}
}

test::case "a counter clock without a step fails as a lost step" {
    test::fails "lost step: the counter clock at 28605 made no step" {check clock_without_step.out}
}

test::case "a last counter clock without a step fails as a lost step" {
    set path [edited last_clock.out {
        remove "step 545166 test=1 stable=1 response=1 decided=1" {}
        replace "end 564846 result=done events_a=65 events_b=32 clocks=97 steps=97"
            "end 564846 result=done events_a=65 events_b=32 clocks=97 steps=96"
    }]
    test::fails "lost step: the counter clock at 544846 made no step" {steps::check $path}
}

# Extra steps
test::case "a step after the last event fails as an extra step" {
    test::fails "extra step: at 70320, 9 ring A steps after only 8 ring A events" {check extra_step.out}
}

test::case "a step that moves test without a counter clock fails" {
    set path [edited no_clock.out {remove "clock rise 16452 grant=A" {}}]
    test::fails "extra step: test moved at 16772 without a counter clock" {steps::check $path}
}

test::case "an event logged at its step's time before the step passes" {
    set path [edited event_same_time.out {
        remove "event A 15062" {}
        before "step 16772 test=33 stable=32 response=0 decided=0" "event A 16772"
    }]
    steps::check $path
}

test::case "an event logged after its step fails as an extra step" {
    set path [edited event_after.out {
        remove "event A 15062" {}
        after "step 16772 test=33 stable=32 response=0 decided=0" "event A 16772"
    }]
    test::fails "extra step: at 16772, 2 ring A steps after only 1 ring A events" {steps::check $path}
}

test::case "a grant that ends before its request register cleared fails" {
    test::fails "short acknowledge: grant_a fell at 8300 while request_a was still high" {check short_acknowledge.out}
}

# Size and direction of a step
test::case "a step of +2 fails" {
    test::fails "a step of +2 at 16772" {check step_plus_two.out}
}

test::case "a step of -2 fails" {
    set path [edited minus_two.out {
        replace "step 12140 test=32 stable=32 response=0 decided=0" "step 12140 test=31 stable=32 response=0 decided=0"
    }]
    test::fails "a step of -2 at 12140" {steps::check $path}
}

test::case "a step of 0 fails" {
    set path [edited zero.out {
        replace "step 12140 test=32 stable=32 response=0 decided=0" "step 12140 test=33 stable=32 response=0 decided=0"
    }]
    test::fails "a step of +0 at 12140" {steps::check $path}
}

test::case "a step against its grant fails as a wrong test value" {
    test::fails "wrong test at 16772: 31 after a ring A step, not 32 + 2 up - 1 down = 33" {check wrong_test.out}
}

test::case "reset values other than 32, 32, 0, 0 fail" {
    set path [edited reset.out {
        replace "release 2000 test=32 stable=32 response=0 decided=0" "release 2000 test=31 stable=32 response=0 decided=0"
    }]
    test::fails "not the reset values" {steps::check $path}
}

# Stable, response and decided
test::case "stable moving after alternating steps fails" {
    test::fails "wrong stable at 16772: it moved from 32 to 33" {check stable_moved.out}
}

test::case "stable not following a double step fails" {
    test::fails "wrong stable at 25150: 32 after a double ring A step, not test = 34" {check stable_stuck.out}
}

test::case "a wrong response after a double step fails" {
    test::fails "wrong response at 25150: 0 after a double ring A step, not 1" {check wrong_response.out}
}

test::case "a response moving after an alternating step fails" {
    set path [edited response_moved.out {
        replace "step 28925 test=33 stable=34 response=1 decided=1" "step 28925 test=33 stable=34 response=0 decided=1"
    }]
    test::fails "wrong response at 28925: it moved from 1 to 0" {steps::check $path}
}

test::case "decided before any double step fails" {
    test::fails "decided early: it moved from 0 to 1 at 8385" {check decided_early.out}
}

test::case "decided low after a double step fails" {
    test::fails "decided never rose: 0 at 25150" {check decided_never.out}
}

test::case "outputs that move between steps fail" {
    set path [edited outputs.out {
        after "clock fall 13230" "outputs 14000 test=32 stable=33 response=0 decided=0"
    }]
    test::fails "outputs moved without a step at 14000" {steps::check $path}
}

# Wrap of unequal rates
test::case "an unequal-rate run that reaches 63 without crossing fails" {
    test::fails "no wrap: test never crossed between 63 and 0" {check no_wrap.out}
}

test::case "an unequal-rate run that crosses once passes" {
    test::equal [dict get [check one_wrap.out] wraps] 1
}

test::case "periods 1 fs apart count as unequal rates" {
    set text [test::text [test::fixture good_equal.out]]
    set path [test::write [test::scratch near_equal.out] [string map {"start period_b 1048.439" "start period_b 1048.440"} $text]]
    test::fails "no wrap" {steps::check $path}
}

# Runs that did not finish
test::case "a run stopped at its time limit fails" {
    test::fails "did not finish: it ended on time_limit at 70000" {check time_limit.out}
}

test::case "a run stopped at its step limit fails" {
    set path [edited step_limit.out {
        replace "end 564846 result=done events_a=65 events_b=32 clocks=97 steps=97"
            "end 564846 result=step_limit events_a=65 events_b=32 clocks=97 steps=97"
    }]
    test::fails "ended on step_limit" {steps::check $path}
}

test::case "an unknown handshake net fails" {
    test::fails "net grant_a went unknown at 6955" {check unknown.out}
}

test::case "a counter clock fall before the first event fails" {
    # The slow run of case equal on the netlist of commit b908f71, whose
    # counter clock left its power-up X 148 ps after the release
    test::fails "the counter clock fell at 2148 before the first event" {check early_fall.out}
}

test::case "a counter clock rise before the first event fails" {
    set path [edited early_rise.out {after "release 2000 test=32 stable=32 response=0 decided=0" "clock rise 2100 grant=A"}]
    test::fails "the counter clock rose at 2100 before the first event" {steps::check $path}
}

test::case "a counter clock fall just after the first event passes the early edge check" {
    set path [edited late_fall.out {after "event A 6675" "clock fall 6675"}]
    steps::check $path
}

test::case "a counter clock with both grants fails" {
    set path [edited both.out {replace "clock rise 8065 grant=A" "clock rise 8065 grant=both"}]
    test::fails "rose with grant=both" {steps::check $path}
}

test::case "an unknown test value fails" {
    set path [edited unknown_test.out {
        replace "step 8385 test=33 stable=32 response=0 decided=0" "step 8385 test=x stable=32 response=0 decided=0"
    }]
    test::fails "test is 'x', not a number" {steps::check $path}
}

test::case "an unknown response fails" {
    set path [edited unknown_response.out {
        replace "step 8385 test=33 stable=32 response=0 decided=0" "step 8385 test=33 stable=32 response=z decided=0"
    }]
    test::fails "response is 'z', not 0 or 1" {steps::check $path}
}

# Missing, empty, cut and garbled logs
test::case "a missing log fails" {
    test::fails "cannot read" {check absent.out}
}

test::case "an empty log fails" {
    test::fails "empty log" {check empty.out}
}

test::case "a log cut before its end line fails" {
    test::fails "the log is cut: no end line after line 40" {check cut.out}
}

test::case "a log cut inside a line fails" {
    set text [test::text [test::fixture good.out]]
    set path [test::write [test::scratch cut_line.out] [string range $text 0 [string first "test=36" $text]]]
    test::fails "is garbled" {steps::check $path}
}

test::case "a garbled line fails" {
    test::fails "line 30 is garbled: 'clock fall 300event A 31837'" {check garbled.out}
}

test::case "an end line whose counts differ from the log fails" {
    set path [edited counts.out {
        replace "end 564846 result=done events_a=65 events_b=32 clocks=97 steps=97"
            "end 564846 result=done events_a=64 events_b=32 clocks=97 steps=97"
    }]
    test::fails "the end line gives events_a=64, the log has 65" {steps::check $path}
}

test::case "an end line of an unknown result fails" {
    set path [edited result.out {
        replace "end 564846 result=done events_a=65 events_b=32 clocks=97 steps=97"
            "end 564846 result=finished events_a=65 events_b=32 clocks=97 steps=97"
    }]
    test::fails "result 'finished' is not one of" {steps::check $path}
}

test::case "a line after the end line fails" {
    set text [test::text [test::fixture good.out]]
    set path [test::write [test::scratch after_end.out] "${text}event A 570000\n"]
    test::fails "follows the end line" {steps::check $path}
}

test::case "a time that goes back fails" {
    set path [edited back.out {replace "event B 10520" "event B 9000"}]
    test::fails "time 9000 goes back from 9375" {steps::check $path}
}

test::case "a log without its release fails" {
    set path [edited no_release.out {remove "release 2000 test=32 stable=32 response=0 decided=0" {}}]
    test::fails "event before the release" {steps::check $path}
}

test::case "a log without a period fails" {
    set path [edited no_period.out {remove "start period_a 1048.400" {}}]
    test::fails "no start line for period_a" {steps::check $path}
}

test::case "a start line after the release fails" {
    set path [edited late_start.out {after "event A 6675" "start skew 0"}]
    test::fails "a start line after the run began" {steps::check $path}
}

# Whole script
test::case "the script passes a good log" {
    set output [exec tclsh block/bench/check_steps.tcl [test::fixture good.out]]
    if {![string match "check steps: pass, 97 steps*" $output]} {
        error "unexpected output: $output"
    }
}

test::case "the script exits 1 with a FAIL line on a lost step" {
    set status [catch {exec tclsh block/bench/check_steps.tcl [test::fixture lost_step.out]} output options]
    test::equal $status 1
    test::equal [lindex [dict get $options -errorcode] 2] 1
    if {![string match "check steps: FAIL lost step*" $output]} {
        error "unexpected output: $output"
    }
}

test::case "the script without a log exits 2" {
    set status [catch {exec tclsh block/bench/check_steps.tcl} output options]
    test::equal [lindex [dict get $options -errorcode] 2] 2
}

test::summary
