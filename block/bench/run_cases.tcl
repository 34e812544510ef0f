# Gate-level cases of the tracker block
#
# Usage: tclsh block/bench/run_cases.tcl [--jobs N] [--only PATTERN] [--block netlist|routed]
#
# Runs block/bench/puf_tracker_bench.v on the block's netlist with the
# delays of its SDF, every case at the typical and the slow corner, and
# judges each log with check_steps.tcl. The block is the synthesised
# netlist unless given, and block/stages.tcl names its files: the
# netlist build/block/puf_tracker.v with build/block/puf_tracker_CORNER.sdf,
# or the routed build/block/6_final.v with
# build/block/routed/puf_tracker_CORNER.sdf. Each run has its folder
# sim/CORNER/CASE beside the SDF. On the routed block, each net that the
# bench reads or forces must be on the same cell pins as in the
# synthesised netlist.
# The taps run at the corner's ring period of the extracted block, from
# the figures of block/ring_sim.tcl: build/block/rings/figures.txt, or
# the file that RING_FIGURES names. A run with unequal rates goes on
# until it has passed 64 net steps, so that test wraps; a run with equal
# rates goes on for a fixed count of events. Runs are limited by
# simulated time and by a count of steps. The prescalers' ratio is read
# from the netlist, and Icarus reads the netlist and SDF as
# icarus_sdf.tcl writes them. PATTERN is a glob over CORNER/CASE. Exits
# 1 when a case fails that is not a known miss.

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder .. .. char files.tcl]
source [file join $bench_folder .. stages.tcl]
source [file join $bench_folder check_steps.tcl]
source [file join $bench_folder icarus_sdf.tcl]

namespace eval cases {
    variable root [file normalize [file join $::bench_folder .. ..]]
    variable bench [file join $::bench_folder puf_tracker_bench.v]
    variable block netlist
    variable work ""
    variable corners {typ slow}
    variable cells {cells/sr_ring_stage_1.v cells/sr_arbiter_1.v}
    variable kit_verilog {sg13g2_stdcell.v sg13g2_udp.v}

    # Case figures, times in ps
    variable faster 1.01
    variable net_steps 65
    variable events 24
    variable skews {0 100 200 300 400 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600 1700 1800 1900 2000}
    variable near 2
    variable lead 20

    # Place of a follow case's event in the other ring's pulse, as a share of it
    variable follow 0.9

    # Outputs are read once quiet this long, in ps
    # Keep it above the skew between the output bits, and with the outputs'
    # lag behind the clock below the shortest counter clock period of
    # block/sta.tcl. The tightest is typ before layout, a lag of up to
    # 0.86 ns against 1.8 ns. On the routed block of the divide by 8,
    # test[2] ran through one more flow buffer and settled 0.41 ns after
    # test[1] at slow, which 200 ps logged as two steps. Too long a wait
    # merges two steps into one of 2, which fails.
    variable settle 600

    # Limits over the expected run
    variable time_share 2.0
    variable time_extra 50000
    variable step_share 2.0
    variable step_extra 100

    # Known misses of each block: CORNER/CASE and the reason the design fails it
    # The routed block has none: its two rings' prescalers and request
    # registers drive unlike wires, so at skew 0 the two events arrive
    # apart and the arbiter meets no tie.
    variable tie "both requests reach sr_arbiter_1 in the same time step, and its model grants X,\
        the metastable state, which gate level cannot resolve; the arbiter bench covers it at 1 ps"
    variable known_misses [dict create netlist [list typ/skew_0.0 $tie slow/skew_0.0 $tie] routed {}]

    # Known misses of the block in this run
    variable misses {}

    # Prescalers' ratio, from the netlist
    variable divide 0

    # Runs
    variable jobs 2
    variable only *
    variable queue {}
    variable running [dict create]
    variable verdicts [dict create]
    variable calibration [dict create]
}

proc cases::say {text} {
    puts "block sim: $text"
    flush stdout
}

# Cells of a netlist, each as its type, its name and a dict of pin to net
proc cases::cells {text} {
    set cells {}
    foreach {match type name body} [regexp -all -inline {(\w+)\s+(\w+)\s*\(([^;]*)\);} $text] {
        set pins [dict create]
        foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set pins $pin $net
        }
        lappend cells [list $type $name $pins]
    }
    return $cells
}

# Ratio of a ring's prescaler, from the netlist
#
# Follows the ripple chain of registers from the ring's tap, each
# clocked by an output of the one before, to the prescaled net.
proc cases::divide_ratio {text ring} {
    set clocked [dict create]
    set outputs [dict create]
    foreach cell [cells $text] {
        lassign $cell type name pins
        if {[dict exists $pins CLK]} {
            dict lappend clocked [dict get $pins CLK] $name
            dict set outputs $name [lmap pin {Q Q_N} {expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}}]
        }
    }
    set nets [list ring_${ring}_tap]
    set stages 0
    while {"prescaled_$ring" ni $nets} {
        set next {}
        foreach net $nets {
            if {[dict exists $clocked $net]} {
                lappend next {*}[dict get $clocked $net]
            }
        }
        if {[llength $next] != 1 || $stages > 8} {
            error "no single ripple chain of registers from ring_${ring}_tap to prescaled_$ring"
        }
        incr stages
        set nets [dict get $outputs [lindex $next 0]]
    }
    return [expr {1 << $stages}]
}

# Nets that the bench reads or forces inside the block
proc cases::probes {bench_text} {
    set nets [lmap {match net} [regexp -all -inline {\mdut\.(\w+)} $bench_text] {set net}]
    return [lsort -unique $nets]
}

# Cell pins of each net, as sorted INSTANCE/PIN names
proc cases::net_pins {text nets} {
    set pins [dict create]
    foreach net $nets {
        dict set pins $net {}
    }
    foreach cell [cells $text] {
        lassign $cell type name connections
        dict for {pin net} $connections {
            if {[dict exists $pins $net]} {
                dict lappend pins $net $name/$pin
            }
        }
    }
    return [dict map {net list} $pins {lsort $list}]
}

# Fail on a net that is not on the same cell pins in both netlists
#
# A net that the flow buffered or renamed would leave the bench reading
# or forcing another point of the circuit than the one its checks mean.
proc cases::same_pins {reference text nets} {
    set wanted [net_pins $reference $nets]
    set found [net_pins $text $nets]
    foreach net $nets {
        if {[dict get $found $net] ne [dict get $wanted $net]} {
            set pins [expr {[llength [dict get $found $net]] > 0 ? [join [dict get $found $net] {, }] : "no cell pin"}]
            error "net $net, which the bench probes, is on $pins, not on [join [dict get $wanted $net] {, }]\
                as in the synthesised netlist"
        }
    }
}

# Case list of one corner
#
# A case is a dict of bench settings; calibrate names the case whose
# log places the event of one ring inside the counter clock pulse of
# the ring that pulse names.
proc cases::corner_cases {period} {
    variable faster
    variable net_steps
    variable events
    variable skews
    variable near
    variable follow
    variable divide
    set fast [expr {$period / $faster}]
    set half [expr {$divide * $period / 2.0}]
    set list {}

    # Unequal rates, past 64 net steps
    lappend list [dict create name a_faster period_a $fast period_b $period skew 0 mode normal net_steps $net_steps]
    lappend list [dict create name b_faster period_a $period period_b $fast skew 0 mode normal net_steps $net_steps]

    # Equal rates: events apart, then skews from 0 to 2 ns
    lappend list [dict create name equal period_a $period period_b $period skew $half mode normal events $events]
    foreach skew $skews {
        set name [format skew_%.1f [expr {$skew / 1000.0}]]
        lappend list [dict create name $name period_a $period period_b $period skew $skew mode normal events $events]
    }

    # Lost and extra steps that the handshake prevents
    lappend list [dict create name near_b_later period_a $period period_b $period skew $near mode normal events $events]
    lappend list [dict create name near_b_earlier period_a $period period_b $period skew -$near mode normal events $events]
    lappend list [dict create name clock_high_a period_a $period period_b $period mode normal events $events \
        calibrate equal pulse B]
    lappend list [dict create name clock_high_b period_a $period period_b $period mode normal events $events \
        calibrate equal pulse A]

    # A grant that follows the one before as soon as ready lets it
    # The event arrives late in the other ring's pulse, so that its request
    # meets ready's rise and finds the chain cleared by the fast reset.
    lappend list [dict create name follow_a period_a $period period_b $period mode normal events $events \
        calibrate equal pulse B share $follow]
    lappend list [dict create name follow_b period_a $period period_b $period mode normal events $events \
        calibrate equal pulse A share $follow]

    # Starts with a tap edge in flight
    foreach mode {reset_in_flight enable_in_flight} {
        lappend list [dict create name $mode period_a $fast period_b $period skew 0 mode $mode net_steps $net_steps]
    }
    return $list
}

# Time and step limits of a case, in ps and steps
proc cases::limits {case} {
    variable divide
    variable time_share
    variable time_extra
    variable step_share
    variable step_extra
    set rate_a [expr {1.0 / ($divide * [dict get $case period_a])}]
    set rate_b [expr {1.0 / ($divide * [dict get $case period_b])}]
    if {[dict exists $case net_steps]} {
        set span [expr {[dict get $case net_steps] / abs($rate_a - $rate_b)}]
    } else {
        set span [expr {[dict get $case events] / min($rate_a, $rate_b)}]
    }
    set steps [expr {($rate_a + $rate_b) * $span}]
    return [list [expr {round($time_share * $span + $time_extra)}] [expr {round($step_share * $steps + $step_extra)}]]
}

# Bench, netlist and SDF as Icarus reads them
proc cases::prepare {} {
    variable block
    variable work
    variable corners
    variable bench
    variable cells
    variable kit_verilog
    variable divide
    set files [stage::files $block]
    set netlist [dict get $files netlist]
    set work [file join [dict get $files folder] sim]
    set sdf [dict create]
    foreach corner $corners {
        dict set sdf $corner [stage::sdf $files $corner]
    }
    stage::present [list $netlist {*}[dict values $sdf]]
    say "block $block: netlist $netlist with plain names for Icarus"
    set text [icarus::netlist [icarus::text_of $netlist]]

    # Probes on the cell pins of the synthesised netlist
    if {$block ne "netlist"} {
        set reference [dict get [stage::files netlist] netlist]
        stage::present [list $reference]
        set probed [probes [icarus::text_of $bench]]
        same_pins [icarus::netlist [icarus::text_of $reference]] $text $probed
        say "probed nets on the same cell pins as in $reference: [join $probed {, }]"
    }
    file mkdir $work
    char::write_text [file join $work puf_tracker.v] $text
    set divide [divide_ratio $text a]
    if {[divide_ratio $text b] != $divide} {
        error "the prescalers of ring A and ring B divide by $divide and [divide_ratio $text b]"
    }
    say "prescalers divide by $divide"

    # Sources in compile order, which sets the netlist's time unit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set sources [list $bench [file join $work puf_tracker.v] {*}$cells {*}[lmap name $kit_verilog {file join $kit $name}]]
    set units [icarus::time_units $sources]
    foreach corner $corners {
        set text [icarus::text_of [dict get $sdf $corner]]
        char::write_text [file join $work $corner.sdf] [icarus::sdf $text $units]
        set zero [icarus::zero_arcs $text]
        say "$corner: SDF [dict get $sdf $corner] in each cell's time unit, conditional paths merged"

        # Fail on an arc that STA disabled before it wrote the SDF
        # block/sta.tcl disables the delay chain's reset arcs, whose fall
        # the gate-level runs need, only after it writes the SDF.
        if {[llength $zero] > 0} {
            error "$corner: [llength $zero] arcs have zero delay in [dict get $sdf $corner], as STA writes an arc\
                it disabled: [join $zero {, }]"
        }
    }
    set program [file join $work puf_tracker_bench.vvp]
    say "compiling $program"
    set command [list iverilog -g2012 -gspecify -ginterconnect -T max -o $program -s puf_tracker_bench {*}$sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "iverilog failed: [join [lrange [split $output \n] end-10 end] \n]"
    }
    return $program
}

# Skew that puts one ring's event inside the other's counter clock pulse
#
# From the calibrating log: the first event of the granted ring, the
# next counter clock pulse, and the point at share of that pulse, the
# middle unless given.
proc cases::pulse_skew {log ring {share 0.5}} {
    lassign [steps::read_log $log] start records
    set event ""
    set rise ""
    foreach record $records {
        set kind [dict get $record kind]
        if {$event eq "" && $kind eq "event" && [dict get $record ring] eq $ring} {
            set event [dict get $record time]
        } elseif {$event ne "" && $rise eq "" && $kind eq "rise"} {
            if {[dict get $record grant] ne $ring} {
                error "the first counter clock after ring $ring's event at $event has grant [dict get $record grant]"
            }
            set rise [dict get $record time]
        } elseif {$rise ne "" && $kind eq "fall"} {
            set inside [expr {$rise + $share * ([dict get $record time] - $rise) - $event}]
            return [expr {$ring eq "A" ? $inside : -$inside}]
        }
    }
    error "$log has no counter clock pulse after an event of ring $ring"
}

# Events of a ring that arrived while the counter clock was high
proc cases::events_in_pulses {log ring} {
    lassign [steps::read_log $log] start records
    set high 0
    set count 0
    foreach record $records {
        switch [dict get $record kind] {
            rise {set high 1}
            fall {set high 0}
            event {
                if {$high && [dict get $record ring] eq $ring} {
                    incr count
                }
            }
        }
    }
    return $count
}

# Start one run in its folder
proc cases::launch {program corner case} {
    variable work
    variable running
    variable lead
    variable settle
    set name [dict get $case name]
    set folder [file join $work $corner $name]
    file delete -force $folder
    file mkdir $folder
    lassign [limits $case] time_limit step_limit
    set arguments [list +label=$corner/$name +sdf=[file join $work $corner.sdf] +log=[file join $folder steps.out] \
        +period_a=[format %.3f [dict get $case period_a]] +period_b=[format %.3f [dict get $case period_b]] \
        +skew=[format %.3f [dict get $case skew]] +start=[dict get $case mode] +lead=$lead +settle=$settle \
        +time_limit=$time_limit +step_limit=$step_limit]
    if {[dict exists $case net_steps]} {
        lappend arguments +net_steps=[dict get $case net_steps]
    } else {
        lappend arguments +events=[dict get $case events]
    }
    set pipe [open [list | vvp -n $program -sdf-warn {*}$arguments 2>@1] r]
    fconfigure $pipe -blocking 0
    set output [open [file join $folder vvp.out] w]
    dict set running $pipe [dict create corner $corner case $case folder $folder output $output]
    fileevent $pipe readable [list cases::drain $pipe]
    say "started $corner/$name"
}

# Copy a run's output, and judge the run at its end
proc cases::drain {pipe} {
    variable running
    set run [dict get $running $pipe]
    puts -nonewline [dict get $run output] [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    close [dict get $run output]
    dict unset running $pipe
    judge [dict get $run corner] [dict get $run case] [dict get $run folder] $status
}

# Verdict of one finished run
proc cases::judge {corner case folder status} {
    variable verdicts
    variable calibration
    variable misses
    set name [dict get $case name]
    set log [file join $folder steps.out]
    set output [icarus::text_of [file join $folder vvp.out]]
    set summary ""
    if {$status != 0} {
        set problem "vvp exited with $status"
    } elseif {[regexp -line {^.*SDF.*$} $output line]} {
        set problem "SDF annotation: $line"
    } elseif {[catch {steps::check $log} summary]} {
        set problem $summary
        set summary ""
    } elseif {[dict exists $case calibrate] \
            && [events_in_pulses $log [expr {[dict get $case pulse] eq "A" ? "B" : "A"}]] == 0} {
        set problem "no event arrived while the counter clock was high"
    } else {
        set problem ""
    }
    if {$name eq "equal" && [file exists $log]} {
        dict set calibration $corner $log
    }
    dict set verdicts $corner/$name [dict create case $case problem $problem summary $summary]
    if {$problem eq ""} {
        say "pass $corner/$name"
    } elseif {[dict exists $misses $corner/$name]} {
        say "MISS $corner/$name: $problem"
    } else {
        say "FAIL $corner/$name: $problem"
    }
}

# Whether a run is still to come or going
proc cases::pending {corner name} {
    variable queue
    variable running
    foreach item $queue {
        if {[lindex $item 0] eq $corner && [dict get [lindex $item 1] name] eq $name} {
            return 1
        }
    }
    foreach run [dict values $running] {
        if {[dict get $run corner] eq $corner && [dict get $run case name] eq $name} {
            return 1
        }
    }
    return 0
}

# Run the queue, keeping up to the job count busy
#
# A calibrated case waits for its calibrating run of the same corner.
proc cases::schedule {program} {
    variable queue
    variable running
    variable jobs
    variable calibration
    variable verdicts
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        set waiting {}
        foreach item $queue {
            lassign $item corner case
            set name [dict get $case name]
            if {[dict size $running] >= $jobs} {
                lappend waiting $item
                continue
            }
            if {[dict exists $case calibrate]} {
                set source [dict get $case calibrate]
                if {[pending $corner $source]} {
                    lappend waiting $item
                    continue
                }
                if {![dict exists $calibration $corner]} {
                    set problem "no $corner/$source log to place the event"
                    dict set verdicts $corner/$name [dict create case $case problem $problem summary ""]
                    say "FAIL $corner/$name: $problem"
                    continue
                }
                set share [expr {[dict exists $case share] ? [dict get $case share] : 0.5}]
                if {[catch {pulse_skew [dict get $calibration $corner] [dict get $case pulse] $share} skew]} {
                    dict set verdicts $corner/$name [dict create case $case problem $skew summary ""]
                    say "FAIL $corner/$name: $skew"
                    continue
                }
                dict set case skew $skew
            }
            launch $program $corner $case
        }
        set queue $waiting
        if {[dict size $running] > 0} {
            vwait cases::running
        }
    }
}

# Table of verdicts, and the final line
proc cases::report {} {
    variable verdicts
    variable misses
    set failed {}
    set missed {}
    set mended {}
    puts ""
    puts [format "%-6s %-18s %10s %10s %9s %7s %7s  %s" corner case period_a period_b skew steps events verdict]
    foreach key [lsort -dictionary [dict keys $verdicts]] {
        set verdict [dict get $verdicts $key]
        set case [dict get $verdict case]
        set problem [dict get $verdict problem]
        set summary [dict get $verdict summary]
        lassign [split $key /] corner name
        if {$summary eq ""} {
            lassign {- -} steps events
        } else {
            set steps [dict get $summary steps]
            set events [expr {[dict get $summary events_a] + [dict get $summary events_b]}]
        }
        set skew [expr {[dict exists $case skew] ? [format %.1f [dict get $case skew]] : "-"}]
        if {$problem eq ""} {
            set text pass
            if {[dict exists $misses $key]} {
                set text "pass (listed as a miss: take it off the list)"
                lappend mended $key
            }
        } elseif {[dict exists $misses $key]} {
            set text "MISS $problem; known: [dict get $misses $key]"
            lappend missed $key
        } else {
            set text "FAIL $problem"
            lappend failed $key
        }
        puts [format "%-6s %-18s %10.3f %10.3f %9s %7s %7s  %s" $corner $name             [dict get $case period_a] [dict get $case period_b] $skew $steps $events $text]
    }
    puts ""
    if {[llength $missed] > 0} {
        say "[llength $missed] known misses: these cases FAIL, and only the miss list in run_cases.tcl keeps them\
            from failing the run: [join $missed {, }]"
    }
    if {[llength $mended] > 0} {
        say "[llength $mended] cases on the miss list now pass: [join $mended {, }]"
    }
    if {[llength $failed] > 0} {
        say "FAIL [llength $failed] of [dict size $verdicts] cases: [join $failed {, }]"
        return 1
    }
    say "pass, [dict size $verdicts] cases[expr {[llength $missed] > 0 ? ", with [llength $missed] known misses" : ""}]"
    return 0
}

proc cases::main {arguments} {
    variable root
    variable block
    variable jobs
    variable only
    variable corners
    variable queue
    variable known_misses
    variable misses
    foreach {option value} $arguments {
        switch -- $option {
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "--jobs takes a positive count, not '$value'"
                }
                set jobs $value
            }
            --only {set only $value}
            --block {
                stage::files $value
                set block $value
            }
            default {error "unknown option '$option'"}
        }
    }
    set misses [dict get $known_misses $block]
    cd $root

    # Ring period of each corner, in ps
    set figures [stage::ring_figures]
    set periods [dict create]
    foreach corner $corners {
        dict set periods $corner [expr {1000.0 * [stage::ring_period $figures $corner]}]
        say [format "%s: ring period %.3f ps from %s" $corner [dict get $periods $corner] $figures]
    }
    set program [prepare]

    # Cases of each corner at its ring period
    foreach corner $corners {
        # A selected case brings its calibrating case
        set all [corner_cases [dict get $periods $corner]]
        set chosen {}
        foreach case $all {
            if {[string match $only $corner/[dict get $case name]]} {
                if {[dict exists $case calibrate]} {
                    lappend chosen [dict get $case calibrate]
                }
                lappend chosen [dict get $case name]
            }
        }
        foreach case $all {
            if {[dict get $case name] in $chosen} {
                lappend queue [list $corner $case]
            }
        }
    }
    if {[llength $queue] == 0} {
        error "no case matches '$only'"
    }
    say "[llength $queue] runs, $jobs at a time"
    schedule $program
    return [report]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh block/bench/run_cases.tcl \[--jobs N\] \[--only PATTERN\] \[--block netlist|routed\]"
        exit 2
    }
    if {[catch {cases::main $argv} status]} {
        puts "block sim: FAIL $status"
        exit 1
    }
    exit $status
}
