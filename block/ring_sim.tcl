# Ring simulation of puf_tracker

set rings_folder [file dirname [file normalize [info script]]]
foreach part {files data decks measures runs} {
    source [file join $rings_folder .. char $part.tcl]
}

namespace eval rings {
    # Limits
    # The offset limit is the plan's, for nominal devices. The frequency
    # goal is against the ring bench, as the plan states it.
    variable offset_limit 0.1
    variable ratio_goal 0.85

    # Known misses of the frequency goal: corner, floor and the reason
    # Measured on the routed block at 0.822 (typ) and 0.818 (slow), design
    # review E2. A ratio under its floor fails, so that a worse layout
    # cannot hide behind the listed miss.
    variable miss_reason "each chain node carries 0.48 fF more than in the bench, mostly beside\
        the next stage's EN and Y, and the tap carries its return wire and the prescaler's clock"
    variable known_misses [list typ [list 0.81 $miss_reason] slow [list 0.81 $miss_reason]]

    # Second method: agreement within a quarter of the larger offset,
    # and 0.01 points of percent for the simulator's own noise
    variable agreement_share 0.25
    variable agreement_floor 0.01

    # Sensitivity probes, capacitance added at a net's label node
    variable probe_farad 1e-15
    variable probe_nets {node_7 tap}

    # Simulation: step, and stop time by corner process
    # The stop leaves 7 rises of the tap for a ring down to about 0.45 GHz
    # at typ and 0.28 GHz at slow. A slower ring fails its measure.
    variable step 5p
    variable stops {tt 20n ss 32n}

    # Operating point warnings that source stepping then recovers
    # Accept them because a cut ring with its tie and prescaler reaches its
    # operating point only by source stepping. A run where that fails too
    # ends without its closing line and fails.
    variable recovered {^Warning: (Dynamic|True) gmin stepping failed$}

    # Runs side by side and the time-out of each
    variable jobs 2
    variable seconds 1800

    variable kit ihp-sg13g2
    variable rings {ring_a ring_b}
}

# Progress
proc rings::say {text} {
    puts "ring sim: $text"
    flush stdout
}

# Command line
proc rings::options {arguments} {
    variable jobs
    set usage "usage: tclsh block/ring_sim.tcl \[--jobs N\] \[--stage NETLIST\] \[--corner NAME\] FOLDER"
    set stage build/extracted/sr_ring_stage_1.spice
    set corner ""
    set folder ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {--jobs --stage --corner}} {
            if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
                error "$word needs a value; $usage"
            }
        }
        switch -- $word {
            --jobs {
                set arguments [lassign $arguments jobs]
            }
            --stage {
                set arguments [lassign $arguments stage]
            }
            --corner {
                set arguments [lassign $arguments corner]
            }
            default {
                if {$folder ne "" || [string match -* $word]} {
                    error $usage
                }
                set folder $word
            }
        }
    }
    if {$folder eq ""} {
        error $usage
    }
    list [file normalize $folder] [file normalize $stage] $corner
}

# Capacitance table of block/ring_cut.tcl, net to ring A and ring B in fF
proc rings::read_capacitance {path} {
    if {![file readable $path]} {
        error "cannot read the capacitance table $path"
    }
    set lines [split [string trim [char::read_text $path]] \n]
    if {[lindex $lines 1] ne "net ring_a ring_b"} {
        error "$path is not a capacitance table of both rings"
    }
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> net first second]
                || ![regexp $char::real $first] || ![regexp $char::real $second]} {
            error "$path: line '$line' cannot be parsed"
        }
        dict set table $net [list $first $second]
    }
    foreach net {node_0 node_13 tap} {
        if {![dict exists $table $net]} {
            error "$path has no net $net"
        }
    }
    return $table
}

# Deck of one run
proc rings::deck {title corner netlist extra probe} {
    variable step
    variable stops
    set template [char::read_text [file join $::rings_folder ring_deck.sp]]
    set process [dict get $corner process]
    string map [list @TITLE@ $title @SECTION@ mos_$process @TEMP@ [dict get $corner temp] \
        @VDD@ [dict get $corner vdd] @NETLIST@ $netlist @EXTRA@ $extra @PROBE@ $probe \
        @STEP@ $step @STOP@ [dict get $stops $process]] $template
}

# Runs of every corner
proc rings::plan {folder stage setup only} {
    variable kit
    variable rings
    variable probe_farad
    variable probe_nets
    set runs {}
    dict for {corner_name corner} [dict get $setup corners] {
        set short [lindex [split $corner_name _] 0]
        if {$only ne "" && $short ne $only} {
            continue
        }
        set decks [dict create]
        foreach ring $rings {
            dict set decks ${short}_$ring [list [file join $folder $ring.spice] "" ${ring}_tap]
        }

        # Bench ring, stage 0 enabled, the others tied high
        set lines {}
        for {set index 0} {$index < 15} {incr index} {
            set chain [expr {$index == 0 ? "n14" : "n[expr {$index - 1}]"}]
            set enable [expr {$index == 0 ? "enable" : "VDD"}]
            lappend lines "xstage$index $chain $enable n$index VDD VSS sr_ring_stage_1"
        }
        dict set decks ${short}_bench [list $stage [join $lines \n] n14]

        # Sensitivity probes at the typical corner
        if {[dict get $corner process] eq "tt"} {
            foreach net $probe_nets {
                dict set decks ${short}_ring_a_${net}_probe [list [file join $folder ring_a.spice] \
                    "cprobe ring_a_$net VSS $probe_farad" ring_a_tap]
            }
        }

        dict for {name parts} $decks {
            lassign $parts netlist extra probe
            if {![file readable $netlist]} {
                error "cannot read $netlist"
            }
            set run_folder [file join $folder runs $name]
            set deck [deck "$name, written by block/ring_sim.tcl" $corner $netlist $extra $probe]
            char::prepare_run $run_folder $deck $name "* $name: netlist included from $netlist\n" $kit
            lappend runs [dict create name $name folder $run_folder corner $short]
        }
    }
    if {![llength $runs]} {
        error "no corner $only in char/corners.tcl"
    }
    return $runs
}

# Period of a finished run, in seconds
proc rings::period {folder} {
    variable recovered
    set log [file join $folder ngspice.log]
    set text [char::read_log $log]
    foreach line [split $text \n] {
        if {[regexp $char::faults $line] && ![regexp $recovered [string trim $line]]} {
            error "$log: ngspice reports: [string trim $line]"
        }
    }
    if {![regexp -line {^ring simulated\s*$} $text]} {
        error "$log: the ngspice output is cut short"
    }
    set value [char::printed_figure $log period]
    if {$value <= 0} {
        error "$log: period $value is not positive"
    }
    return $value
}

# Figures from the periods of every run
#
# periods: run name to period in seconds, for CORNER_ring_a, CORNER_ring_b,
# CORNER_bench, and at one corner CORNER_ring_a_NET_probe.
# capacitance: the table of read_capacitance.
proc rings::figures {periods capacitance} {
    variable probe_farad
    variable probe_nets
    set corners {}
    foreach name [dict keys $periods] {
        if {[regexp {^(\w+?)_bench$} $name -> corner]} {
            lappend corners $corner
        }
    }
    if {![llength $corners]} {
        error "no bench period among the runs"
    }
    set figures [dict create]
    foreach corner [lsort $corners] {
        foreach name [list ${corner}_ring_a ${corner}_ring_b ${corner}_bench] {
            if {![dict exists $periods $name]} {
                error "no period of the run $name"
            }
        }
        set period_a [dict get $periods ${corner}_ring_a]
        set period_b [dict get $periods ${corner}_ring_b]
        set period_bench [dict get $periods ${corner}_bench]
        set frequency_a [expr {1e-9 / $period_a}]
        set frequency_b [expr {1e-9 / $period_b}]
        set bench [expr {1e-9 / $period_bench}]
        set offset [expr {100.0 * ($frequency_a - $frequency_b) / (($frequency_a + $frequency_b) / 2.0)}]
        dict set figures $corner [dict create ring_a_ghz $frequency_a ring_b_ghz $frequency_b \
            bench_ghz $bench offset_pct $offset \
            ratio [expr {min($frequency_a, $frequency_b) / $bench}] \
            period_ns [expr {1e9 * min($period_a, $period_b)}]]

        # Offset from the capacitance differences, where the probes ran
        set probes [dict create]
        foreach net $probe_nets {
            if {[dict exists $periods ${corner}_ring_a_${net}_probe]} {
                dict set probes $net [expr {1e12 * ([dict get $periods ${corner}_ring_a_${net}_probe] - $period_a) \
                    / ($probe_farad * 1e15)}]
            }
        }
        if {![dict size $probes]} {
            continue
        }
        if {[dict size $probes] != [llength $probe_nets]} {
            error "$corner: only the probes [join [dict keys $probes] {, }] ran"
        }
        set shift 0.0
        dict for {net amounts} $capacitance {
            lassign $amounts first second
            if {[string match node_* $net]} {
                set sensitivity [dict get $probes node_7]
            } elseif {$net eq "tap"} {
                set sensitivity [dict get $probes tap]
            } else {
                # Static nets, enable_high and enable_stage
                continue
            }
            set shift [expr {$shift + ($second - $first) * $sensitivity}]
        }
        set mean [expr {1e12 * ($period_a + $period_b) / 2.0}]
        dict set figures $corner node_ps_per_ff [dict get $probes node_7]
        dict set figures $corner tap_ps_per_ff [dict get $probes tap]
        dict set figures $corner predicted_pct [expr {100.0 * $shift / $mean}]
    }
    return $figures
}

# Findings against the limits and the goal
#
# Returns a dict: failures, misses and mended (lines), and worst_offset
# and worst_ratio (corner and value).
proc rings::findings {figures misses} {
    variable offset_limit
    variable ratio_goal
    variable agreement_share
    variable agreement_floor
    set failures {}
    set missed {}
    set mended {}
    set worst_offset ""
    set worst_ratio ""
    dict for {corner values} $figures {
        set offset [dict get $values offset_pct]
        set ratio [dict get $values ratio]
        if {abs($offset) > $offset_limit} {
            lappend failures [format "%s: offset %+.4f%% exceeds %.1f%%" $corner $offset $offset_limit]
        }
        if {[dict exists $values predicted_pct]} {
            set predicted [dict get $values predicted_pct]
            set allowed [expr {$agreement_share * max(abs($offset), abs($predicted)) + $agreement_floor}]
            if {abs($offset - $predicted) > $allowed} {
                lappend failures [format "%s: simulated offset %+.4f%% and predicted %+.4f%% differ by more than %.4f points" \
                    $corner $offset $predicted $allowed]
            }
        }

        # Frequency goal, against the miss list and its floor
        set short [format "%s: the slower ring runs %.4f times the bench" $corner $ratio]
        if {[dict exists $misses $corner]} {
            lassign [dict get $misses $corner] floor reason
        }
        if {$ratio < $ratio_goal && [dict exists $misses $corner] && $ratio < $floor} {
            lappend failures "$short, under the floor [format %.2f $floor] of its listed miss"
        } elseif {$ratio < $ratio_goal && [dict exists $misses $corner]} {
            lappend missed "$short, under [format %.2f $ratio_goal]; known: $reason"
        } elseif {$ratio < $ratio_goal} {
            lappend failures "$short, under [format %.2f $ratio_goal]"
        } elseif {[dict exists $misses $corner]} {
            lappend mended "$short, listed as a miss: take it off the list"
        }

        # Worst of the corners
        if {$worst_offset eq "" || abs($offset) > abs([lindex $worst_offset 1])} {
            set worst_offset [list $corner $offset]
        }
        if {$worst_ratio eq "" || $ratio < [lindex $worst_ratio 1]} {
            set worst_ratio [list $corner $ratio]
        }
    }
    dict create failures $failures misses $missed mended $mended worst_offset $worst_offset worst_ratio $worst_ratio
}

# Figures as text, for the log and FOLDER/figures.txt
proc rings::report {figures} {
    set lines [list "# Ring figures of the routed block, written by block/ring_sim.tcl"]
    dict for {corner values} $figures {
        foreach key {ring_a_ghz ring_b_ghz bench_ghz offset_pct ratio period_ns node_ps_per_ff tap_ps_per_ff predicted_pct} {
            if {[dict exists $values $key]} {
                lappend lines [format "%s %s %.6g" $corner $key [dict get $values $key]]
            }
        }
    }
    join $lines \n
}

# Simulation of both rings
# Run as tclsh block/ring_sim.tcl [--jobs N] [--stage NETLIST] [--corner
# NAME] FOLDER. Simulate ring_a.spice and ring_b.spice of FOLDER at every
# corner of char/corners.tcl, or at NAME alone (typ, slow), beside the
# bench's ring of 15 extracted sr_ring_stage_1 without wiring (NETLIST,
# build/extracted/sr_ring_stage_1.spice by default), and at typ ring A
# with 1 fF more on its tap and on node_7 for their sensitivities. Print
# each ring's frequency, the offset of ring A against ring B in percent
# of their mean, the same offset predicted from capacitance.txt, and each
# ring against the bench, and write figures.txt. Exit 1 when the offset
# exceeds 0.1% at a corner, when the two methods disagree, or when a ring
# runs under 0.85 times the bench at a corner that the miss list does not
# name or under its floor; exit 2 when it cannot run.
proc rings::main {arguments} {
    variable jobs
    variable seconds
    variable kit
    variable known_misses
    lassign [options $arguments] folder stage only
    set capacitance [read_capacitance [file join $folder capacitance.txt]]
    set setup [char::load_corners [file join $::rings_folder .. char corners.tcl]]
    set runs [plan $folder $stage $setup $only]
    say "[llength $runs] ngspice runs, $jobs at a time, in [file join $folder runs]"

    # Runs
    set outcomes [char::run_all $runs $jobs $seconds $kit [list apply {{name outcome} {
        puts [format "ring sim: %s %s in %.1f s" $name [dict get $outcome status] [dict get $outcome seconds]]
        flush stdout
    }}]]
    set periods [dict create]
    foreach run $runs {
        set name [dict get $run name]
        set outcome [dict get $outcomes $name]
        if {[dict get $outcome status] ne "done"} {
            error "$name: [dict get $outcome message]"
        }
        dict set periods $name [period [dict get $run folder]]
    }

    # Figures and limits
    set figures [figures $periods $capacitance]
    dict for {corner values} $figures {
        say [format "%s: ring A %.4f GHz, ring B %.4f GHz, offset %+.4f%%, bench %.4f GHz, slower ring %.3f times the bench" \
            $corner [dict get $values ring_a_ghz] [dict get $values ring_b_ghz] [dict get $values offset_pct] \
            [dict get $values bench_ghz] [dict get $values ratio]]
        if {[dict exists $values predicted_pct]} {
            say [format "%s: %.2f ps/fF on a chain node, %.2f ps/fF on the tap, offset predicted from the capacitance %+.4f%%" \
                $corner [dict get $values node_ps_per_ff] [dict get $values tap_ps_per_ff] [dict get $values predicted_pct]]
        }
    }
    char::write_text [file join $folder figures.txt] "[report $figures]\n"
    set verdict [findings $figures $known_misses]
    foreach line [dict get $verdict misses] {
        say "MISS $line"
    }
    foreach line [dict get $verdict mended] {
        say "pass, $line"
    }
    foreach line [dict get $verdict failures] {
        say "FAIL $line"
    }
    lassign [dict get $verdict worst_offset] corner offset
    say [format "largest offset %+.4f%% at %s, limit %.1f%%" $offset $corner $::rings::offset_limit]
    lassign [dict get $verdict worst_ratio] corner ratio
    say [format "slowest against the bench %.3f at %s, goal %.2f" $ratio $corner $::rings::ratio_goal]
    if {[llength [dict get $verdict failures]]} {
        return 1
    }
    if {[llength [dict get $verdict misses]]} {
        say "pass, with [llength [dict get $verdict misses]] known misses of the frequency goal"
    } else {
        say "pass"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {rings::main $argv} result]} {
        puts "ring sim: cannot run: $result"
        exit 2
    }
    exit $result
}
