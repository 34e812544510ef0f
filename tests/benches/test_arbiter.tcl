# Arbiter bench tests
#
# Usage: tclsh tests/benches/test_arbiter.tcl, from the repository's root
#
# Runs benches/arbiter.sp on fake arbiters, behavioural subcircuits whose
# balance skew is a parameter, beside a kit arbiter of fake kit cells, in
# run folders laid out as signoff lays them out, and tests the bench's
# post script benches/arbiter_check.tcl on logs made here and on those
# runs.

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. benches arbiter_check.tcl]
test::setup arbiter

set bench benches/arbiter.sp
set filtered [test::fixture fake_arbiter.spice]
set inverters [test::fixture fake_arbiter_inverters.spice]
set kit_cells [test::fixture fake_kit_cells.spice]

# Width of the bisection's final interval, in ps
set interval [expr {200.0 / 2 ** 16}]

# Header of a run at 1.2 V and 25 C with the fake's balance, in ps
proc header_text {balance} {
    format ".param vdd=1.2\n.temp 25\n.param fake_balance=%sp\n" $balance
}

# Run folder of the bench on a fake, once for each name
#
# As signoff's: run.sp holds a title, the header, the cells as
# cells.spice, then the bench without its title line; ngspice writes
# run.log, which must report no error. cells.spice holds the fake and
# the fake kit cells. header.spice holds the header alone, for the post
# script.
proc bench_run {name fake balance} {
    global bench runs kit_cells
    if {[info exists runs($name)]} {
        return $runs($name)
    }
    set folder [test::scratch $name]
    file delete -force $folder
    set header [header_text $balance]
    set body [join [lrange [split [test::text $bench] \n] 1 end] \n]
    test::write [file join $folder header.spice] $header
    test::write [file join $folder cells.spice] "[test::text $fake]\n[test::text $kit_cells]"
    test::write [file join $folder run.sp] "* run at tt, 1.2 V, 25 C, fake balance $balance ps\n$header.include cells.spice\n$body"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on the bench in $folder: $message"
    }
    foreach line [split [test::text [file join $folder run.log]] \n] {
        if {[regexp $char::faults $line]} {
            error "ngspice reports on the bench in $folder: [string trim $line]"
        }
    }
    set runs($name) $folder
    return $folder
}

# Figure of a bench run
proc figure {folder name} {
    char::printed_figure [file join $folder run.log] $name
}

# No figures from a bench run, and the line that says why
proc out_of_window {folder} {
    foreach name {offset_ps resolve_ps overlap_mv} {
        test::fails "no figure $name" [list figure $folder $name]
    }
    if {![regexp -line {^arbiter: the crossing is not in the skew window} [test::text [file join $folder run.log]]]} {
        error "no line saying that the crossing is not in the window"
    }
}

# Bench log with the given text, in the scratch folder
proc bench_log {name text} {
    test::write [test::scratch logs $name] "Circuit: * run at tt, 1.2 v, 25 c\n$text"
}

# Exit code and output of the whole post script
proc script {args} {
    if {[catch {exec tclsh benches/arbiter_check.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the script did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Path from the repository's root
proc relative {path} {
    string range $path [string length $test::root/] end
}

# Every line of the script's output a figure or a progress line without "="
proc check_lines {output} {
    foreach line [split $output \n] {
        if {![regexp {^\w+ = \S+$} $line] && ![regexp {^arbiter check: [^=]*$} $line]} {
            error "stray line: $line"
        }
    }
}


# Balance found, both signs, so that a swapped sense of skew shows
test::case "a fake balanced at +20 ps is found within the final interval" {
    test::near [figure [bench_run plus_20 $filtered 20] offset_ps] 20.0 [expr {$interval / 20.0}]
}

test::case "a fake balanced at -20 ps is found within the final interval" {
    test::near [figure [bench_run minus_20 $filtered -20] offset_ps] -20.0 [expr {$interval / 20.0}]
}

test::case "each figure is printed once" {
    set text [test::text [file join [bench_run plus_20 $filtered 20] run.log]]
    foreach name {offset_ps resolve_ps overlap_mv kit_offset_ps kit_resolve_ps kit_overlap_mv} {
        test::equal [llength [regexp -all -line -inline "^$name\\s*=" $text]] 1
    }
}

# Kit arbiter, symmetric in the fake kit cells
test::case "the kit arbiter has its own bisection, balanced at zero" {
    set folder [bench_run plus_20 $filtered 20]
    set kit [figure $folder kit_offset_ps]
    if {abs($kit) > $interval} {
        error "kit balance $kit ps, wanted within $interval ps of zero"
    }
    test::near [figure $folder offset_ps] 20.0 [expr {$interval / 20.0}]
}

test::case "the kit arbiter resolves, and its grants overlap well above 100 mV" {
    set folder [bench_run plus_20 $filtered 20]
    if {[figure $folder kit_resolve_ps] <= 0} {
        error "kit resolution [figure $folder kit_resolve_ps] ps, not positive"
    }
    if {[figure $folder kit_overlap_mv] < 300} {
        error "kit overlap [figure $folder kit_overlap_mv] mV, wanted above 300 mV"
    }
}

test::case "the kit arbiter gives its figures when the fake's crossing is out of the window" {
    set folder [bench_run plus_100_5 $filtered 100.5]
    foreach name {kit_offset_ps kit_resolve_ps kit_overlap_mv} {
        figure $folder $name
    }
}

# Ends of the skew window
test::case "a crossing just inside the high end, at +99.5 ps, is found" {
    test::near [figure [bench_run plus_99_5 $filtered 99.5] offset_ps] 99.5 [expr {$interval / 99.5}]
}

test::case "a crossing just inside the low end, at -99.5 ps, is found" {
    test::near [figure [bench_run minus_99_5 $filtered -99.5] offset_ps] -99.5 [expr {$interval / 99.5}]
}

test::case "a crossing just past the high end, at +100.5 ps, gives no figures" {
    out_of_window [bench_run plus_100_5 $filtered 100.5]
}

test::case "a crossing just past the low end, at -100.5 ps, gives no figures" {
    out_of_window [bench_run minus_100_5 $filtered -100.5]
}

# Overlap of the grants at the balance
test::case "the filtered fake's grants do not overlap" {
    set overlap [figure [bench_run plus_20 $filtered 20] overlap_mv]
    if {$overlap > 5} {
        error "overlap $overlap mV, wanted under 5 mV"
    }
}

test::case "grants that are plain inverters of the latch overlap well above 100 mV" {
    set overlap [figure [bench_run inverters $inverters 20] overlap_mv]
    if {$overlap < 300} {
        error "overlap $overlap mV, wanted above 300 mV"
    }
}

# Post script: its inputs
test::case "a missing run log fails" {
    test::fails "cannot read" {arbiter::main [test::scratch logs absent.log] header netlist [test::scratch work]}
}

test::case "a run log without offset_ps fails" {
    set log [bench_log no_offset.log "resolve_ps = 2.5e+02\n"]
    test::fails "no figure offset_ps" {arbiter::main $log header netlist [test::scratch work]}
}

test::case "a garbled resolve_ps fails" {
    set log [bench_log garbled.log "offset_ps = 1.5e-03\nresolve_ps = 2.5x+02\n"]
    test::fails "not a number" {arbiter::main $log header netlist [test::scratch work]}
}

test::case "two different values of resolve_ps fail" {
    set log [bench_log differing.log "offset_ps = 1.5e-03\nresolve_ps = 2.5e+02\nresolve_ps = 2.6e+02\n"]
    test::fails "differing values" {arbiter::main $log header netlist [test::scratch work]}
}

test::case "a bench resolution of zero fails" {
    set log [bench_log zero.log "offset_ps = 1.5e-03\nresolve_ps = 0.0\n"]
    test::fails "not positive" {arbiter::main $log header netlist [test::scratch work]}
}

test::case "the whole script exits 1 on a missing run log" {
    lassign [script [test::scratch logs absent.log] header netlist [test::scratch work]] code output
    test::equal $code 1
    check_lines $output
}

# Post script: its deck and the header
test::case "the second deck triggers on REQ_B when A is first" {
    set deck [arbiter::deck header.spice cells.spice 1.5]
    foreach wanted {"trig v(req_b)" "pulse(0 {vdd} 200.000000p " "pulse(0 {vdd} 201.500000p " "method=gear"} {
        if {[string first $wanted $deck] < 0} {
            error "no '$wanted' in the deck"
        }
    }
}

test::case "the second deck triggers on REQ_A when B is first" {
    set deck [arbiter::deck header.spice cells.spice -19]
    foreach wanted {"trig v(req_a)" "vreqa req_a 0 pulse(0 {vdd} 219.000000p " "vreqb req_b 0 pulse(0 {vdd} 200.000000p "} {
        if {[string first $wanted $deck] < 0} {
            error "no '$wanted' in the deck"
        }
    }
}

test::case "the header is cut from a run deck before its cells" {
    set run_deck [test::write [test::scratch header run.sp] "* run at tt\n.temp 25\n.param vdd=1.2\n.include cells.spice\nvdd vdd 0 {vdd}\n"]
    set path [arbiter::run_header $run_deck [test::scratch header header.spice]]
    test::equal [test::text $path] "* run at tt\n.temp 25\n.param vdd=1.2\n"
}

test::case "a run deck without its cells fails" {
    set run_deck [test::write [test::scratch header bare.sp] "* run at tt\n.temp 25\n"]
    test::fails "does not include cells.spice" {arbiter::run_header $run_deck [test::scratch header bare.spice]}
}

# Post script: the bound of 10%, above and below the bench
test::case "the comparison holds at 9.9% and not at 10.1%, both ways" {
    test::equal [arbiter::agrees 200.0 219.8] 1
    test::equal [arbiter::agrees 200.0 220.2] 0
    test::equal [arbiter::agrees 200.0 180.2] 1
    test::equal [arbiter::agrees 200.0 179.8] 0
}

# Verdict on a bench resolution of the second deck's over share, on
# the fake balanced at +20 ps
proc bound {share} {
    global filtered
    set folder [bench_run plus_20 $filtered 20]
    set header [file join $folder header.spice]
    set check [arbiter::simulate [arbiter::deck $header $filtered 21.0] [test::scratch second]]
    set log [bench_log bound_$share.log [format "offset_ps = 20.0\nresolve_ps = %.10e\n" [expr {$check / $share}]]]
    arbiter::main $log $header $filtered [test::scratch bound_$share]
}

test::case "a second deck 9.9% above the bench passes" {
    test::equal [bound 1.099] 0
}

test::case "a second deck 10.1% above the bench fails" {
    test::equal [bound 1.101] 1
}

test::case "a second deck 9.9% below the bench passes" {
    test::equal [bound 0.901] 0
}

test::case "a second deck 10.1% below the bench fails" {
    test::equal [bound 0.899] 1
}

# Post script: the library's lines, not the kit's, on either side
test::case "the script reads the library's balance and resolution, not the kit's" {
    global filtered
    set folder [bench_run plus_20 $filtered 20]
    set header [file join $folder header.spice]
    set check [arbiter::simulate [arbiter::deck $header $filtered 21.0] [test::scratch second]]
    set kit [format "kit_offset_ps = 0.0\nkit_resolve_ps = %.10e\n" [expr {3 * $check}]]
    set ours [format "offset_ps = 20.0\nresolve_ps = %.10e\n" $check]
    foreach {name text} [list kit_first $kit$ours kit_last $ours$kit] {
        set log [bench_log with_kit_$name.log $text]
        test::equal [arbiter::main $log $header $filtered [test::scratch with_kit_$name]] 0
    }
}

# Post script on the bench's runs of the fake
test::case "the whole script passes the bench on the fake at +20 ps, given relative paths" {
    set folder [relative [bench_run plus_20 $filtered 20]]
    lassign [script [file join $folder run.log] [file join $folder header.spice] [relative $filtered] [file join $folder check]] code output
    test::equal $code 0
    check_lines $output
    foreach name {check_resolve_ps check_error_pct} {
        if {![regexp -line "^$name = \\S+$" $output]} {
            error "no figure $name in: $output"
        }
    }
}

test::case "the second deck agrees with the bench on the fake at -20 ps" {
    set folder [bench_run minus_20 $filtered -20]
    test::equal [arbiter::main [file join $folder run.log] [file join $folder header.spice] $filtered [file join $folder check]] 0
}

test::case "the script takes signoff's folder and the header of its run deck" {
    set folder [bench_run plus_20 $filtered 20]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder absent_header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    file delete -force [file join $folder check]
    lassign [script] code output
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    test::equal $code 0
    test::equal [test::text [file join $folder check header.spice]] "* run at tt, 1.2 V, 25 C, fake balance 20 ps\n[header_text 20]"
}

# Post script: its own ngspice run failing
test::case "the whole script exits 1 when ngspice fails" {
    set folder [bench_run plus_20 $filtered 20]
    lassign [script [file join $folder run.log] [file join $folder header.spice] [test::scratch absent.spice] [test::scratch failing]] code output
    test::equal $code 1
    check_lines $output
    if {![string match "*ngspice failed*" $output]} {
        error "no word of ngspice failing in: $output"
    }
}

test::case "the whole script exits 1 when the second deck measures nothing" {
    set folder [bench_run plus_20 $filtered 20]
    set idle [test::write [test::scratch idle.spice] ".subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS\nRA GNT_A VSS 1k\nRB GNT_B VSS 1k\n.ends sr_arbiter_1\n"]
    lassign [script [file join $folder run.log] [file join $folder header.spice] $idle [test::scratch idle]] code output
    test::equal $code 1
    check_lines $output
    if {![string match "*check_resolve*" $output]} {
        error "no word of the missing measure in: $output"
    }
}

test::summary
