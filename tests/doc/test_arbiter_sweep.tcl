# Arbiter sweep tests
#
# Usage: tclsh tests/doc/test_arbiter_sweep.tcl, from the repository's root
#
# The cases in tests/cases/arbiter_sweep:
#
#   bisection.out       ngspice output of a bisection whose winner
#                       changes at 2.5 ps: the bounds give B at -50 ps
#                       and A at +50 ps, and the last interval is 26214
#                       to 26215 grains of 100 / 2^20 ps, so the
#                       balance is 26214.5 grains, 2.500009536743164 ps
#   sweep.out           ngspice output of the sweep about that balance:
#                       resolve = 100 + 20 ln(1/d) ps for d <= 1 ps,
#                       85, 70 and 55 ps at d = 3, 10 and 30 ps, off
#                       that line, and undecided at balance + 0.001 ps
#
# The whole runs take the arbiter bench's fake, tests/cases/arbiter/
# fake_arbiter.spice, a behavioural sr_arbiter_1 of B-sources and RC
# whose request delays differ by the parameter fake_balance.
#
# The whole runs take ngspice a few seconds each, one at a time.

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. doc arbiter_sweep.tcl]
test::setup arbiter_sweep

set script [file join $test::root doc arbiter_sweep.tcl]
set balance 2.500009536743164

# Fixture text with one edit
proc edited {name from to} {
    set text [test::text [test::fixture $name]]
    set at [string first $from $text]
    if {$at < 0} {
        error "$name has no '$from'"
    }
    string replace $text $at [expr {$at + [string length $from] - 1}] $to
}

# Sweep points of the fixture
proc fixture_points {{text ""}} {
    if {$text eq ""} {
        set text [test::text [test::fixture sweep.out]]
    }
    sweep::points $text [sweep::skews $::balance]
}

# Points by hand: offset, winner and resolve
proc made {entries} {
    lmap {offset winner resolve} $entries {
        dict create offset $offset skew [expr {1.0 + $offset}] winner $winner resolve $resolve
    }
}

# Fake with its balance, in scratch
proc fake {name balance} {
    set fake [file join $test::root tests cases arbiter fake_arbiter.spice]
    test::write [test::scratch $name fake_arbiter.spice] ".param fake_balance=$balance\n.include $fake\n"
}

# Whole script
proc run {netlist out args} {
    exec tclsh $::script $netlist $out {*}$args
}

proc run_fails {words netlist out} {
    set message [test::fails $words {run $netlist $out}]
    if {![regexp -line {^arbiter sweep: FAIL } $message]} {
        error "no FAIL line in: $message"
    }
    test::equal [lindex $::errorCode 0] CHILDSTATUS
    test::equal [lindex $::errorCode 2] 1
}

proc has_line {output line} {
    if {[lsearch -exact [split $output \n] $line] < 0} {
        error "no line '$line' in: $output"
    }
}


# Command line
test::case "the corner is typ unless given" {
    test::equal [sweep::arguments {a.spice out}] {netlist a.spice out out corner typ}
    test::equal [sweep::arguments {a.spice out --corner slow}] {netlist a.spice out out corner slow}
    test::equal [sweep::arguments {--corner slow a.spice out}] {netlist a.spice out out corner slow}
}

test::case "a wrong command line fails" {
    test::fails "unknown corner fast" {sweep::arguments {a.spice out --corner fast}}
    test::fails "needs a corner" {sweep::arguments {a.spice out --corner}}
    test::fails "unknown option --jobs" {sweep::arguments {a.spice out --jobs 2}}
    test::fails "got 1 arguments" {sweep::arguments {a.spice}}
}

test::case "a wrong command line exits 2 with the usage" {
    test::fails "usage: tclsh doc/arbiter_sweep.tcl" {exec tclsh $::script a.spice}
    test::equal [lindex $::errorCode 2] 2
}

# Decks
test::case "the bisection grain is 100 ps over 2^20" {
    test::near [sweep::grain] 9.5367431640625e-05 0
}

test::case "the typ deck holds mos_tt, 25 C and 1.2 V" {
    set deck [sweep::bisection_deck cells/sr_arbiter_1.spice typ]
    foreach line {
        ".lib cornerMOSlv.lib mos_tt"
        ".temp 25"
        "let half = 0.6"
        "vreqb req_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd})"
        "cgnta gnt_a 0 5f"
        "foreach end_count -524288 524288"
        "  repeat 20"
        "  tran 1p 3000p 0 1p"
    } {
        has_line $deck $line
    }
    has_line $deck ".include [file join $test::root cells sr_arbiter_1.spice]"
    has_line $deck ".param vdd=1.2 start=100p ramp=30p grain=9.5367431640625e-05p count=0 skew={count*grain}"
}

test::case "the slow deck holds mos_ss, 125 C and 1.08 V" {
    set deck [sweep::sweep_deck cells/sr_arbiter_1.spice slow [sweep::skews 0.0]]
    foreach line {
        ".lib cornerMOSlv.lib mos_ss"
        ".temp 125"
        "let half = 0.54"
        "  alterparam skew = \$skew"
        "  echo sweep skew=\$skew winner=\$winner resolve=\$resolve"
    } {
        has_line $deck $line
    }
    has_line $deck ".param vdd=1.08 start=100p ramp=30p grain=9.5367431640625e-05p count=0 skew={count*grain}"
}

test::case "the sweep deck runs every skew in one foreach" {
    set skews [sweep::skews $balance]
    set deck [sweep::sweep_deck cells/sr_arbiter_1.spice typ $skews]
    has_line $deck "foreach skew [lmap skew $skews {dict get $skew text}]"
    test::equal [regexp -all -line {^foreach } $deck] 1
}

# Skews
test::case "the skews run from balance - 30 to balance + 30 ps" {
    set skews [sweep::skews $balance]
    test::equal [llength $skews] 20
    test::equal [lmap skew $skews {dict get $skew offset}] \
        {-30 -10 -3 -1 -0.3 -0.1 -0.03 -0.01 -0.003 -0.001 0.001 0.003 0.01 0.03 0.1 0.3 1 3 10 30}
    test::equal [dict get [lindex $skews 0] text] -2.749999046326e-11
    test::equal [dict get [lindex $skews 10] text] 2.501009536743e-12
    test::near [dict get [lindex $skews 10] skew] 2.501009536743164 1e-15
}

# Parser of the bisection
test::case "the bisection gives its last interval's middle" {
    test::near [sweep::bisection [test::text [test::fixture bisection.out]]] $balance 1e-15
}

test::case "a wrong winner at an end fails clearly" {
    set text [edited bisection.out "bound count=524288 winner=A" "bound count=524288 winner=B"]
    test::fails "at skew 50.0 ps: B wins where A should, so the balance is not within -50.0 to 50.0 ps" {sweep::bisection $text}
    set text [edited bisection.out "bound count=-524288 winner=B" "bound count=-524288 winner=undecided"]
    test::fails "undecided wins where B should" {sweep::bisection $text}
}

test::case "both grants high in the bisection fails" {
    set text [edited bisection.out "step=6 count=16384 winner=B" "step=6 count=16384 winner=both"]
    test::fails "step 6: both grants are high" {sweep::bisection $text}
}

test::case "a missing or garbled bisection line fails" {
    test::fails "19 steps, wanted 20" {sweep::bisection [edited bisection.out "bisect step=20 count=26215 winner=A\n" ""]}
    test::fails "1 window ends, wanted 2" {sweep::bisection [edited bisection.out "bound count=524288 winner=A\n" ""]}
    test::fails "step 7: the line is for count 9999" {sweep::bisection [edited bisection.out "step=7 count=24576" "step=7 count=9999"]}
    test::fails "step 3: count is not a number" {sweep::bisection [edited bisection.out "step=3 count=131072" "step=3 count="]}
    test::fails "step 4: the line is for step 5" {sweep::bisection [edited bisection.out "step=4 count=65536" "step=5 count=65536"]}
    test::fails "winner 'a' is not one of" {sweep::bisection [edited bisection.out "step=2 count=262144 winner=A" "step=2 count=262144 winner=a"]}
    test::fails "unreadable line" {sweep::bisection [edited bisection.out "step=2 count=262144 winner=A" "step=2 count=262144 winner A"]}
}

test::case "an undecided step moves the low end, like B" {
    # Step 20 at count 26215 gave A, so the interval was 26214 to 26215;
    # undecided there leaves 26215 to 26216, a grain higher
    set text [edited bisection.out "step=20 count=26215 winner=A" "step=20 count=26215 winner=undecided"]
    test::near [sweep::bisection $text] [expr {26215.5 * [sweep::grain]}] 1e-15
}

# Parser of the sweep
test::case "the sweep gives every skew's winner and time in ps" {
    set points [fixture_points]
    test::equal [llength $points] 20
    test::equal [lmap point $points {dict get $point winner}] \
        {B B B B B B B B B B undecided A A A A A A A A A}
    test::near [dict get [lindex $points 0] resolve] 55.0 1e-12
    test::near [dict get [lindex $points 11] resolve] 216.183 1e-12
    test::equal [dict get [lindex $points 10] resolve] none
    test::equal [dict get [lindex $points 19] offset] 30
}

test::case "a garbled sweep line fails" {
    set line "sweep skew=2.503009536743e-12 winner=A resolve=2.16183E-10"
    foreach {garbled words} {
        "sweep skew=2.503009536743e-12 winner=A resolve=2.16x"
        "resolve is not a number (2.16x)"
        "sweep skew=2.503009536743e-12 winner=C resolve=2.16183E-10"
        "winner 'C' is not one of A, B, undecided, both"
        "sweep skew=2.503009536743e-12 winner=A"
        "resolve is missing"
        "sweep skew=2.503009536743e-12 resolve=2.16183E-10"
        "winner is missing"
        "sweep skew=2.503009536743e-12 winner=A resolve=none"
        "resolve is not a number (none)"
        "sweep skew=2.503009536743e-12 winner=undecided resolve=2.16183E-10"
        "an undecided latch with resolve"
        "sweep skew=2.503009536743e-12 winner=both resolve=none"
        "both grants are high"
        "sweep skew=2.503009536743e-12 A 2.16183E-10"
        "unreadable line"
    } {
        test::fails $words {fixture_points [edited sweep.out $line $garbled]}
    }
}

test::case "a missing skew fails" {
    set line "sweep skew=2.510009536743e-12 winner=A resolve=1.92103E-10\n"
    test::fails "no line for skew 2.510009536743e-12 s" {fixture_points [edited sweep.out $line ""]}
    test::fails "a line without its skew" {fixture_points [edited sweep.out $line "sweep winner=A resolve=1.92103E-10\n"]}
}

test::case "two lines for one skew fail" {
    set line "sweep skew=2.510009536743e-12 winner=A resolve=1.92103E-10\n"
    test::fails "at skew 2.510009536743e-12 s: two lines for one skew" {fixture_points [edited sweep.out $line $line$line]}
}

test::case "a line for a skew outside the sweep fails" {
    set line "sweep skew=2.510009536743e-12 winner=A resolve=1.92103E-10\n"
    set extra "sweep skew=2.51e-12 winner=A resolve=1.92103E-10\n"
    test::fails "outside the sweep: 2.51e-12" {fixture_points [edited sweep.out $line $line$extra]}
}

# ngspice output
test::case "a fault or a cut output fails" {
    set text [test::text [test::fixture sweep.out]]
    sweep::check_text $text sweep sweep.out
    test::fails "sweep.out: the ngspice output is cut short" {sweep::check_text [edited sweep.out "finished sweep" ""] sweep sweep.out}
    test::fails "the ngspice output is cut short" {sweep::check_text $text bisection sweep.out}
    test::fails "ngspice reports: Error: measure grant" {
        sweep::check_text [edited sweep.out "finished sweep" "Error: measure grant when(WHEN) : out of interval\nfinished sweep"] sweep sweep.out
    }
    test::fails "ngspice reports: doAnalyses: TRAN:  Timestep too small" {
        sweep::check_text [edited sweep.out "finished sweep" "doAnalyses: TRAN:  Timestep too small\nfinished sweep"] sweep sweep.out
    }
}

# Winners
test::case "A above the balance and B below pass" {
    sweep::check_winners [fixture_points]
    sweep::check_winners [made {-0.1 B 1 0.1 A 1 -30 B 1 30 A 1}]
}

test::case "a swapped winner at 0.1 ps or more fails" {
    test::fails "balance + 0.1 ps, B wins where A should" {sweep::check_winners [made {-0.1 B 1 0.1 B 1}]}
    test::fails "balance - 0.3 ps, A wins where B should" {sweep::check_winners [made {-0.3 A 1 0.3 A 1}]}
    test::fails "balance + 30 ps, B wins where A should" {sweep::check_winners [made {30 B 1}]}
    test::fails "balance - 0.1 ps, neither wins where B should" {sweep::check_winners [made {-0.1 undecided none}]}
}

test::case "below 0.1 ps any winner or none passes" {
    sweep::check_winners [made {-0.03 A 1 0.03 B 1 -0.001 undecided none 0.001 undecided none 0.01 B 1}]
}

# Least squares
test::case "three points on a line give its tau and t0" {
    # d = 1, 0.1 and 0.01 ps give ln(1/d) = 0, ln 10 and 2 ln 10; resolve
    # 50, 70 and 90 ps rises 20 ps a decade: tau = 20 / ln 10 = 8.685889638
    # ps, t0 = 50 ps
    set fitted [sweep::fit [made {1 A 50 0.1 A 70 0.01 A 90}]]
    test::near [dict get $fitted tau] 8.685889638 1e-9
    test::near [dict get $fitted t0] 50.0 1e-12
    test::equal [dict get $fitted count] 3
}

test::case "three points off a line give the least squares tau" {
    # Resolve 50, 72 and 88 ps at the same d: x mean ln 10, y mean 70;
    # sum of (x - mean)(y - mean) = (-ln 10)(-20) + 0 + (ln 10)(18) = 38 ln 10,
    # sum of (x - mean)^2 = 2 (ln 10)^2, so tau = 19 / ln 10 = 8.251595156
    # ps and t0 = 70 - 19 = 51 ps
    set fitted [sweep::fit [made {1 A 50 0.1 A 72 0.01 B 88}]]
    test::near [dict get $fitted tau] 8.251595156 1e-9
    test::near [dict get $fitted t0] 51.0 1e-12
}

test::case "the fit takes d <= 1 ps, both sides, decided only" {
    # The points of the case above, with B at -1 ps on the line at 50 ps;
    # d = 3 ps and an undecided point are left out
    set fitted [sweep::fit [made {1 A 50 -1 B 50 0.1 A 72 0.01 B 88 3 A 500 0.001 undecided none}]]
    # x 0, 0, ln 10, 2 ln 10: mean ln 10 / 4 x 3 = 0.75 ln 10, y mean 65;
    # products (-0.75)(-15) x 2 + (0.25)(7) + (1.25)(23) = 53, by ln 10;
    # squares 0.5625 x 2 + 0.0625 + 1.5625 = 2.75, by (ln 10)^2; so
    # tau = 53 / 2.75 / ln 10 = 8.370039106 ps
    test::near [dict get $fitted tau] 8.370039106 1e-9
    test::equal [dict get $fitted count] 4
}

test::case "the fixture's sweep fits tau 20 ps and t0 100 ps" {
    set fitted [sweep::fit [fixture_points]]
    test::near [dict get $fitted tau] 20.0 1e-5
    test::near [dict get $fitted t0] 100.0 1e-5
    test::equal [dict get $fitted count] 13
}

test::case "a fit of one offset fails" {
    test::fails "2 offsets or more within 1.0 ps, not 1" {sweep::fit [made {1 A 50 -1 B 51 3 A 40}]}
}

# Axes
test::case "log ticks span whole decades around the offsets" {
    test::equal [sweep::log_ticks 0.001 30] {-3 -2 -1 0 1 2}
    test::equal [sweep::log_ticks 0.002 0.5] {-3 -2 -1 0}
    test::equal [sweep::log_ticks 0.1 10] {-1 0 1}
    test::equal [sweep::log_ticks 1 1] {0 1}
    test::fails "0 < least <= greatest" {sweep::log_ticks 0 1}
    test::fails "0 < least <= greatest" {sweep::log_ticks 2 1}
}

test::case "decades are labelled in plain figures" {
    test::equal [lmap exponent {-3 -2 -1 0 1 2} {sweep::decade_label $exponent}] {0.001 0.01 0.1 1 10 100}
}

test::case "time ticks take at most ten steps of 1, 2 or 5" {
    test::equal [sweep::linear_ticks 0 589.25] {0.0 100.0 200.0 300.0 400.0 500.0 600.0}
    test::equal [sweep::linear_ticks -20 115] {-20.0 0.0 20.0 40.0 60.0 80.0 100.0 120.0}
    test::equal [sweep::linear_ticks 0 8] {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0}
}

# Outputs
test::case "the CSV has its header and an empty time where undecided" {
    set lines [split [sweep::csv [fixture_points]] \n]
    test::equal [lindex $lines 0] skew_ps,winner,resolve_ps
    test::equal [llength $lines] 22
    test::equal [lindex $lines 1] -27.499990,B,55.000
    test::equal [lindex $lines 11] 2.501010,undecided,
    test::equal [lindex $lines 12] 2.503010,A,216.183
    test::equal [lindex $lines end] ""
}

test::case "the picture names its generator and draws each series" {
    set points [fixture_points]
    set text [sweep::svg $points $balance [sweep::fit $points] typ build/extracted/sr_arbiter_1.spice]
    set lines [split $text \n]
    test::equal [lindex $lines 0] {<?xml version="1.0" encoding="UTF-8"?>}
    test::equal [lindex $lines 1] "<!-- Generated by doc/arbiter_sweep.tcl from sr_arbiter_1.spice, typ corner; do not edit -->"
    test::equal [lindex $lines end-1] </svg>
    foreach words {
        ">sr_arbiter_1 decision against request skew, typical corner (mos_tt, 25 C, 1.2 V)<"
        ">balance skew 2.5000 ps, REQ_B later than REQ_A; tau 20.00 ps, fitted to resolve = t0 + tau ln(1/d) for d &lt;= 1 ps<"
        ">1 of 20 skews undecided at the end of the 3000 ps window, not drawn<"
        ">|skew - balance| (ps), log scale<"
        ">resolution time from the later request (ps)<"
        ">A wins, skew above balance<"
        ">B wins, skew below balance<"
    } {
        if {[string first $words $text] < 0} {
            error "no text $words"
        }
    }
    test::equal [regexp -all {<circle class="A"} $text] 9
    test::equal [regexp -all {<rect class="B"} $text] 10
    test::equal [regexp -all {<polyline class="fit"} $text] 1
    set labels [lmap {whole label} [regexp -all -inline {class="x_tick"[^>]*>([^<]*)<} $text] {set label}]
    test::equal $labels {0.001 0.01 0.1 1 10 100}
}

# Whole script with ngspice, on the fake
test::case "the script finds a balance of +7 ps and writes both files" {
    set netlist [fake plus 7p]
    set out [test::scratch plus out]
    file delete -force $out
    set output [run $netlist $out]
    has_line $output "arbiter sweep: doc/arbiter_sweep.tcl on $netlist, typ corner"
    has_line $output "arbiter sweep: wrote [file join $out arbiter_sweep_typ.csv]"
    has_line $output "arbiter sweep: wrote [file join $out arbiter_sweep_typ.svg]"
    if {![regexp -line {^arbiter sweep: balance skew (\S+) ps$} $output -> found]} {
        error "no balance line in: $output"
    }
    if {abs($found - 7.0) > [sweep::grain]} {
        error "balance $found ps, wanted 7 ps within [sweep::grain] ps"
    }
    if {![regexp -line {^arbiter sweep: tau (\S+) ps} $output -> tau] || $tau <= 0} {
        error "no positive tau in: $output"
    }

    # Table and picture
    set lines [split [test::text [file join $out arbiter_sweep_typ.csv]] \n]
    test::equal [lindex $lines 0] skew_ps,winner,resolve_ps
    test::equal [llength $lines] 22
    test::equal [lindex [split [lindex $lines 1] ,] 1] B
    test::equal [lindex [split [lindex $lines 20] ,] 1] A
    set picture [test::text [file join $out arbiter_sweep_typ.svg]]
    test::equal [lindex [split $picture \n] 1] "<!-- Generated by doc/arbiter_sweep.tcl from fake_arbiter.spice, typ corner; do not edit -->"
    file exists [file join $out run_typ .spiceinit]
}

test::case "the script finds a balance of -7 ps, so the skew's sense holds" {
    set netlist [fake minus -7p]
    set out [test::scratch minus out]
    file delete -force $out
    set output [run $netlist $out]
    if {![regexp -line {^arbiter sweep: balance skew (\S+) ps$} $output -> found]} {
        error "no balance line in: $output"
    }
    if {abs($found + 7.0) > [sweep::grain]} {
        error "balance $found ps, wanted -7 ps within [sweep::grain] ps"
    }
    set first [lindex [split [test::text [file join $out arbiter_sweep_typ.csv]] \n] 1]
    test::equal [lindex [split $first ,] 1] B
    test::near [lindex [split $first ,] 0] -37.0 1e-4
}

test::case "a balance outside the window fails at its end" {
    set netlist [fake outside 70p]
    run_fails "at skew 50.0 ps: B wins where A should" $netlist [test::scratch outside out]
}

test::case "a missing netlist fails" {
    run_fails "cannot read netlist" [test::scratch absent.spice] [test::scratch absent out]
}

test::case "a netlist without sr_arbiter_1 fails in ngspice" {
    set netlist [test::write [test::scratch other other.spice] ".subckt other_cell A Y\nR1 A Y 1k\n.ends other_cell\n"]
    run_fails "ngspice reports: Error: unknown subckt" $netlist [test::scratch other out]
}

test::summary
