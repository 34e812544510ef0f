# Arbiter resolution from a second deck
#
# Usage: tclsh benches/arbiter_check.tcl [RUN_LOG HEADER NETLIST WORK]
#
# Runs after each run of the arbiter bench. Reads the bench's balance
# skew and resolution time of sr_arbiter_1, offset_ps and resolve_ps,
# not the kit arbiter's kit_offset_ps and kit_resolve_ps, simulates
# sr_arbiter_1 once more, 1 ps past the balance, in a deck built
# otherwise than the bench's (PULSE requests with the skew in their
# delays, Gear integration, a trig and targ measure), and exits 1 when
# the two resolution times differ by more than 10% of the bench's.
# Without arguments it reads SIGNOFF_DIR/run.log, includes
# SIGNOFF_HEADER and SIGNOFF_NETLIST, and works in SIGNOFF_DIR/check.
# signoff writes SIGNOFF_HEADER for a bench's command but not for its
# post, so where that file is missing the header is the opening lines of
# the bench's run deck, SIGNOFF_DIR/run.sp, which are the same: models,
# seed, temperature and vdd.

set arbiter_folder [file dirname [file normalize [info script]]]
foreach part {files measures} {
    source [file join $arbiter_folder .. char $part.tcl]
}

namespace eval arbiter {
    variable tolerance 0.10

    # Skew past the balance, A first, as in the bench, in ps
    variable past_balance 1.0

    # Requests: start of the earlier one, ramp, width and period, in ps
    variable start 200.0
    variable ramp 30.0
    variable width 1000.0
    variable period 2000.0

    # Step limit and end of the run, in ps
    variable step 0.5
    variable stop 1300.0

    variable kit_init [file join ihp-sg13g2 libs.tech ngspice .spiceinit]
}

# Header of a run deck, its lines before the cells, to a file
proc arbiter::run_header {run_deck path} {
    set lines {}
    foreach line [split [char::read_text $run_deck] \n] {
        if {[string trim $line] eq ".include cells.spice"} {
            char::write_text $path [join $lines \n]\n
            return $path
        }
        lappend lines $line
    }
    error "$run_deck does not include cells.spice"
}

# Second deck at one skew, in ps, positive with A first
#
# The later request starts the resolution time, so the measure triggers
# on it. ngspice -b runs the .tran after the control section.
proc arbiter::deck {header netlist skew} {
    variable start
    variable ramp
    variable width
    variable period
    variable step
    variable stop
    if {$skew >= 0} {
        set delay_a $start
        set delay_b [expr {$start + $skew}]
        set later req_b
    } else {
        set delay_a [expr {$start - $skew}]
        set delay_b $start
        set later req_a
    }
    set pulse "0 {vdd} %.6fp ${ramp}p ${ramp}p ${width}p ${period}p"
    return [join [list \
        "* Arbiter resolution, second deck" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "vdd vdd 0 {vdd}" \
        [format "vreqa req_a 0 pulse($pulse)" $delay_a] \
        [format "vreqb req_b 0 pulse($pulse)" $delay_b] \
        "xarb req_a req_b gnt_a gnt_b vdd 0 sr_arbiter_1" \
        "cgnta gnt_a 0 5f" \
        "cgntb gnt_b 0 5f" \
        ".options method=gear" \
        ".tran ${step}p ${stop}p 0 ${step}p" \
        ".meas tran check_resolve trig v($later) val={vdd/2} rise=1 targ v(gnt_a) val={vdd/2} rise=1" \
        ".control" \
        "set num_threads=1" \
        ".endc" \
        ".end"] \n]\n
}

# Resolution time of the second deck, in ps
#
# ngspice reads the kit's start-up file from its working folder.
proc arbiter::simulate {deck work} {
    global env
    variable kit_init
    file mkdir $work
    file copy -force [file join $env(PDK_ROOT) $kit_init] [file join $work .spiceinit]
    set path [file join $work check.sp]
    set log [file join $work check.log]
    char::write_text $path $deck
    set here [pwd]
    cd $work
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b [file tail $path] >& [file tail $log]} message]
    cd $here
    foreach line [split [char::read_log $log] \n] {
        if {[regexp $char::faults $line]} {
            error "ngspice failed on $path: [string trim $line], see $log"
        }
    }
    if {$failed} {
        error "ngspice failed on $path ([lindex [split $message \n] 0]), see $log"
    }
    return [expr {[char::printed_figure $log check_resolve] * 1e12}]
}

# Progress line, without "=", which signoff would read as a figure
proc arbiter::say {text} {
    puts "arbiter check: [string map {= " "} $text]"
}

# Second deck against the bench, both in ps
proc arbiter::agrees {bench check} {
    variable tolerance
    return [expr {abs($check - $bench) <= $tolerance * $bench}]
}

proc arbiter::main {log header netlist work} {
    variable tolerance
    variable past_balance

    # Library lines only, not kit_*
    set offset [char::printed_figure $log offset_ps]
    set bench [char::printed_figure $log resolve_ps]
    if {$bench <= 0} {
        error "bench resolution $bench ps is not positive"
    }
    set skew [expr {$offset + $past_balance}]
    say [format "bench balance %.4f ps, resolution %.2f ps; second deck at skew %.4f ps" $offset $bench $skew]
    set check [simulate [deck [file normalize $header] [file normalize $netlist] $skew] $work]

    # Report as figures, then judge
    # Keep "=" out of every other line, since signoff reads each
    # "name = value" line of a post script as a figure.
    puts [format "check_resolve_ps = %.6g" $check]
    puts [format "check_error_pct = %.4g" [expr {100.0 * ($check - $bench) / $bench}]]
    if {![agrees $bench $check]} {
        say [format "FAIL second deck %.2f ps and bench %.2f ps differ by more than %g%%" \
            $check $bench [expr {100 * $tolerance}]]
        return 1
    }
    say pass
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 4} {
        lassign $argv log header netlist work
    } elseif {[llength $argv] == 0} {
        if {[catch {
            set log [file join $env(SIGNOFF_DIR) run.log]
            set header $env(SIGNOFF_HEADER)
            set netlist $env(SIGNOFF_NETLIST)
            set work [file join $env(SIGNOFF_DIR) check]
            if {![file exists $header]} {
                set header [arbiter::run_header [file join $env(SIGNOFF_DIR) run.sp] [file join $work header.spice]]
            }
        } message]} {
            arbiter::say "FAIL $message"
            exit 1
        }
    } else {
        puts stderr "usage: tclsh benches/arbiter_check.tcl \[RUN_LOG HEADER NETLIST WORK\]"
        exit 2
    }
    if {[catch {arbiter::main $log $header $netlist $work} status]} {
        arbiter::say "FAIL $status"
        exit 1
    }
    exit $status
}
