# Ring simulation figures of puf_tracker, tests

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block ring_sim.tcl]
test::setup rings

# Figures and findings from hand-chosen periods, without ngspice. Offsets
# are 200 (Pb - Pa) / (Pa + Pb) percent for periods Pa and Pb of ring A
# and ring B. Logs in tests/cases/rings/runs are cut from a run of
# block/ring_sim.tcl on the routed block; capacitance tables in
# tests/cases/rings from block/ring_cut.tcl.

# Periods of one corner, in ps
proc periods {a b bench {node ""} {tap ""} {corner typ}} {
    set periods [dict create ${corner}_ring_a [expr {$a * 1e-12}] ${corner}_ring_b [expr {$b * 1e-12}] \
        ${corner}_bench [expr {$bench * 1e-12}]]
    if {$node ne ""} {
        dict set periods ${corner}_ring_a_node_7_probe [expr {$node * 1e-12}]
    }
    if {$tap ne ""} {
        dict set periods ${corner}_ring_a_tap_probe [expr {$tap * 1e-12}]
    }
    return $periods
}

# Figures of typ alone
proc typical {args} {
    dict get [rings::figures [periods {*}$args] {}] typ
}

# Figures of one corner for findings
proc corner {offset ratio {predicted ""}} {
    set values [dict create offset_pct $offset ratio $ratio]
    if {$predicted ne ""} {
        dict set values predicted_pct $predicted
    }
    return $values
}

# One failure that starts with the text given
proc fails_with {verdict start} {
    set failures [dict get $verdict failures]
    if {[llength $failures] != 1 || ![string match "$start*" [lindex $failures 0]]} {
        error "failures: [join $failures { | }], wanted one '$start...'"
    }
}

proc passes {verdict} {
    test::equal [dict get $verdict failures] {}
}

# Folder of a run, its log copied in from tests/cases/rings/runs/NAME.out
# The log keeps its name .out there, as the repository ignores *.log.
proc run {name} {
    set folder [test::scratch runs $name]
    file delete -force $folder
    file mkdir $folder
    set source [test::fixture [file join runs $name.out]]
    if {[file exists $source]} {
        file copy $source [file join $folder ngspice.log]
    }
    return $folder
}

# Capacitance table of the second method, fF of ring A and ring B
# Differences B - A: node_0 +0.04, node_13 -0.02, node_7 0, tap +0.03,
# enable_high +1.0 (a static net, left out).
set table {node_0 {1.50 1.54} node_7 {1.50 1.50} node_13 {1.52 1.50} tap {6.00 6.03} enable_high {12.0 13.0}}

# Second method at typ
# Probes 1005 ps and 1010 ps over ring A at 1000 ps: 5 ps/fF on a chain
# node, 10 ps/fF on the tap; shift 0.04 x 5 - 0.02 x 5 + 0.03 x 10 = 0.4 ps.
proc second {b} {
    dict get [rings::figures [periods 1000 $b 900 1005 1010] $::table] typ
}


# Figures by hand
test::case "figures of ring A faster, by hand" {
    # A 1000 ps = 1.0 GHz, B 1250 ps = 0.8 GHz, bench 800 ps = 1.25 GHz
    # offset 100 x (1.0 - 0.8) / 0.9 = +22.2222%, ratio 0.8 / 1.25 = 0.64
    set values [typical 1000 1250 800]
    test::near [dict get $values ring_a_ghz] 1.0 1e-9
    test::near [dict get $values ring_b_ghz] 0.8 1e-9
    test::near [dict get $values bench_ghz] 1.25 1e-9
    test::near [dict get $values offset_pct] 22.2222222 1e-6
    test::near [dict get $values ratio] 0.64 1e-9
    test::near [dict get $values period_ns] 1.0 1e-9
}

test::case "figures of ring A slower, by hand" {
    # A 1250 ps, B 1000 ps: offset -22.2222%, ratio 0.64, period 1.0 ns
    set values [typical 1250 1000 800]
    test::near [dict get $values offset_pct] -22.2222222 1e-6
    test::near [dict get $values ratio] 0.64 1e-9
    test::near [dict get $values period_ns] 1.0 1e-9
}

test::case "a corner without ring B's period fails" {
    test::fails "no period of the run typ_ring_b" {rings::figures [dict remove [periods 1000 1000 800] typ_ring_b] {}}
}

# Offset limit
# Pa + Pb = 2000 ps, so the offset is Pb - Pa in units of 0.1 ps x 1%.
# Bench 900 ps: ratio 900 / 1000.5 = 0.8995, over the goal.
test::case "an offset of +0.1001% fails" {
    # Pb - Pa = 1.001 ps
    set figures [rings::figures [periods 999.4995 1000.5005 900] {}]
    test::near [dict get $figures typ offset_pct] 0.1001 1e-6
    fails_with [rings::findings $figures {}] "typ: offset +0.1001% exceeds 0.1%"
}

test::case "an offset of -0.1001% fails" {
    set figures [rings::figures [periods 1000.5005 999.4995 900] {}]
    test::near [dict get $figures typ offset_pct] -0.1001 1e-6
    fails_with [rings::findings $figures {}] "typ: offset -0.1001% exceeds 0.1%"
}

test::case "an offset of +0.0999% passes" {
    # Pb - Pa = 0.999 ps
    set figures [rings::figures [periods 999.5005 1000.4995 900] {}]
    test::near [dict get $figures typ offset_pct] 0.0999 1e-6
    passes [rings::findings $figures {}]
}

# Worst of two corners
test::case "typ failing and slow passing, typ first: worst offset typ, worst ratio slow" {
    set verdict [rings::findings [dict create typ [corner 0.15 0.90] slow [corner 0.05 0.87]] {}]
    fails_with $verdict "typ: offset +0.1500%"
    test::equal [dict get $verdict worst_offset] {typ 0.15}
    test::equal [dict get $verdict worst_ratio] {slow 0.87}
}

test::case "typ failing and slow passing, slow first: the same corners" {
    set verdict [rings::findings [dict create slow [corner 0.05 0.87] typ [corner 0.15 0.90]] {}]
    fails_with $verdict "typ: offset +0.1500%"
    test::equal [dict get $verdict worst_offset] {typ 0.15}
    test::equal [dict get $verdict worst_ratio] {slow 0.87}
}

test::case "slow failing and typ passing, typ first: worst offset slow, worst ratio typ" {
    set verdict [rings::findings [dict create typ [corner 0.05 0.87] slow [corner -0.15 0.90]] {}]
    fails_with $verdict "slow: offset -0.1500%"
    test::equal [dict get $verdict worst_offset] {slow -0.15}
    test::equal [dict get $verdict worst_ratio] {typ 0.87}
}

test::case "slow failing and typ passing, slow first: the same corners" {
    set verdict [rings::findings [dict create slow [corner -0.15 0.90] typ [corner 0.05 0.87]] {}]
    fails_with $verdict "slow: offset -0.1500%"
    test::equal [dict get $verdict worst_offset] {slow -0.15}
    test::equal [dict get $verdict worst_ratio] {typ 0.87}
}

# Frequency goal
test::case "an unlisted corner at 0.8499 of the bench fails" {
    fails_with [rings::findings [dict create typ [corner 0.0 0.8499]] {}] "typ: the slower ring runs"
}

test::case "an unlisted corner at 0.8501 of the bench passes" {
    set verdict [rings::findings [dict create typ [corner 0.0 0.8501]] {}]
    passes $verdict
    test::equal [dict get $verdict misses] {}
    test::equal [dict get $verdict mended] {}
}

test::case "a listed corner at 0.8499 is a miss, not a failure" {
    set verdict [rings::findings [dict create typ [corner 0.0 0.8499]] {typ {0.84 {long tap}}}]
    passes $verdict
    test::equal [llength [dict get $verdict misses]] 1
    test::equal [string match "typ: *known: long tap" [lindex [dict get $verdict misses] 0]] 1
}

test::case "a listed corner just under its floor fails" {
    fails_with [rings::findings [dict create typ [corner 0.0 0.8399]] {typ {0.84 {long tap}}}] \
        "typ: the slower ring runs 0.8399 times the bench, under the floor"
}

test::case "a listed corner just over its floor is a miss" {
    set verdict [rings::findings [dict create typ [corner 0.0 0.8401]] {typ {0.84 {long tap}}}]
    passes $verdict
    test::equal [llength [dict get $verdict misses]] 1
}

test::case "a miss listed for slow does not excuse typ" {
    fails_with [rings::findings [dict create typ [corner 0.0 0.8499]] {slow {0.84 {long tap}}}] "typ: the slower ring runs"
}

test::case "a listed corner at 0.8501 is reported as mended" {
    set verdict [rings::findings [dict create typ [corner 0.0 0.8501]] {typ {0.84 {long tap}}}]
    passes $verdict
    test::equal [dict get $verdict misses] {}
    test::equal [llength [dict get $verdict mended]] 1
    test::equal [string match "typ: *take it off the list" [lindex [dict get $verdict mended] 0]] 1
}

# Second method
test::case "sensitivities and the predicted offset, by hand" {
    # B 1000.4 ps: mean 1000.2 ps, predicted 100 x 0.4 / 1000.2 = 0.039992%
    # simulated 200 x 0.4 / 2000.4 = 0.039992%
    set values [second 1000.4]
    test::near [dict get $values node_ps_per_ff] 5.0 1e-6
    test::near [dict get $values tap_ps_per_ff] 10.0 1e-6
    test::near [dict get $values predicted_pct] 0.0399920 1e-5
    test::near [dict get $values offset_pct] 0.0399920 1e-5
}

test::case "the two methods agreeing pass" {
    passes [rings::findings [dict create typ [second 1000.4]] {}]
}

test::case "a simulated offset twice the predicted one fails" {
    # B 1000.8 ps: simulated 0.079968%, predicted 0.4 / 1000.4 = 0.039984%,
    # apart 0.039984 > allowed 0.25 x 0.079968 + 0.01 = 0.029992
    fails_with [rings::findings [dict create typ [second 1000.8]] {}] "typ: simulated offset +0.0800% and predicted +0.0400% differ"
}

test::case "a simulated offset of the opposite sign fails" {
    # B 999.6 ps: simulated -0.040008%, predicted +0.040008%,
    # apart 0.080016 > allowed 0.25 x 0.040008 + 0.01 = 0.020002
    fails_with [rings::findings [dict create typ [second 999.6]] {}] "typ: simulated offset -0.0400% and predicted +0.0400% differ"
}

test::case "a simulated offset within the band passes" {
    # B 1000.48 ps: simulated 0.047988%, predicted 0.4 / 1000.24 = 0.039990%,
    # apart 0.007998 < allowed 0.25 x 0.047988 + 0.01 = 0.021997
    passes [rings::findings [dict create typ [second 1000.48]] {}]
}

test::case "the band's edge: 0.0666% against 0.04% passes, 0.0668% fails" {
    # allowed 0.25 x 0.0666 + 0.01 = 0.02665 >= 0.0266 apart
    # allowed 0.25 x 0.0668 + 0.01 = 0.0267 < 0.0268 apart
    passes [rings::findings [dict create typ [corner 0.0666 0.9 0.04]] {}]
    fails_with [rings::findings [dict create typ [corner 0.0668 0.9 0.04]] {}] "typ: simulated offset"
}

test::case "one probe without the other fails" {
    test::fails "only the probes tap ran" {rings::figures [periods 1000 1000.4 900 "" 1010] $table}
}

# Logs
test::case "a good log gives its period" {
    test::equal [rings::period [run good]] 2.109169e-09
}

test::case "a log whose only warnings are gmin stepping's is accepted" {
    test::equal [rings::period [run gmin]] 2.109169e-09
}

test::case "a log where source stepping failed too fails" {
    test::fails "ngspice reports: Warning: source stepping failed" {rings::period [run source_failed]}
}

test::case "a log with an ngspice error line fails" {
    test::fails "ngspice reports: Error: measure" {rings::period [run error]}
}

test::case "a cut log fails" {
    test::fails "cut short" {rings::period [run cut]}
}

test::case "a log with no period fails" {
    test::fails "no figure period" {rings::period [run no_period]}
}

test::case "a garbled period fails" {
    test::fails "not a number" {rings::period [run garbled]}
}

test::case "a period of zero fails" {
    test::fails "not positive" {rings::period [run zero]}
}

test::case "a missing log fails" {
    test::fails "wrote no log" {rings::period [run absent]}
}

# Capacitance table
test::case "a good capacitance table is read" {
    set capacitance [rings::read_capacitance [test::fixture capacitance_good.txt]]
    test::equal [dict size $capacitance] 17
    test::equal [dict get $capacitance node_0] {1.6125 1.6125}
    test::equal [dict get $capacitance tap] {5.9843 5.9844}
}

test::case "a missing capacitance table fails" {
    test::fails "cannot read the capacitance table" {rings::read_capacitance [test::fixture capacitance_absent.txt]}
}

test::case "a garbled capacitance line fails" {
    test::fails "line 'node_7 1.5396 1,5396' cannot be parsed" {rings::read_capacitance [test::fixture capacitance_garbled.txt]}
}

test::case "a capacitance table without the tap fails" {
    test::fails "has no net tap" {rings::read_capacitance [test::fixture capacitance_no_tap.txt]}
}

test::case "a capacitance of inf fails" {
    test::fails "cannot be parsed" {rings::read_capacitance [test::fixture capacitance_infinite.txt]}
}

# Options
test::case "options by hand" {
    set jobs $rings::jobs
    set got [rings::options {--jobs 3 --stage stage.spice --corner typ work}]
    set got_jobs $rings::jobs
    set rings::jobs $jobs
    test::equal $got_jobs 3
    test::equal $got [list [file normalize work] [file normalize stage.spice] typ]
}

test::case "no folder fails" {
    test::fails "usage" {rings::options {--corner typ}}
}

test::case "an unknown option fails" {
    test::fails "usage" {rings::options {--fast work}}
}

test::case "an option without its value fails" {
    test::fails "usage" {rings::options {work --corner}}
}

test::summary
