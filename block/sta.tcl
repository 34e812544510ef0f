# Static timing of puf_tracker

source [file join [file dirname [info script]] stages.tcl]
source [file join [file dirname [info script]] loop_cuts.tcl]
source [file join [file dirname [info script]] chain.tcl]

# Corner from STA_CORNER, typ or slow
set corner typ
if {[info exists ::env(STA_CORNER)]} {
    set corner $::env(STA_CORNER)
}
set corners {
    typ {kit sg13g2_stdcell_typ_1p20V_25C library sown_ring_typ_1p20V_25C}
    slow {kit sg13g2_stdcell_slow_1p08V_125C library sown_ring_slow_1p08V_125C}
}
if {![dict exists $corners $corner]} {
    puts "sta: unknown corner $corner, typ or slow"
    exit 2
}

# Block from STA_BLOCK, netlist or routed
# The routed block has its parasitics; each writes to its own folder.
set block netlist
if {[info exists ::env(STA_BLOCK)]} {
    set block $::env(STA_BLOCK)
}
if {[catch {stage::files $block} files]} {
    puts "sta: $files"
    exit 2
}
set netlist [dict get $files netlist]
set spef [dict get $files spef]
if {[catch {stage::present [list $netlist $spef]} message]} {
    puts "sta: $block block: $message"
    exit 2
}

# Ring period of the extracted block, from the ring figures
set figures [stage::ring_figures]
if {[catch {stage::ring_period $figures $corner} extracted_period]} {
    puts "sta: $extracted_period"
    exit 2
}

# Counter clock limit of the corner, from the specification limits
set limits signoff/sown_ring.limits.toml
if {[catch {stage::rate_limit $limits $corner} limit]} {
    puts "sta: $limit"
    exit 2
}
lassign $limit limit_name limit_mhz

# Margin of one over the loop above the limit
# STA holds the routed loop to 1.05 times the limit, and the extracted
# handshake bench judges the limit itself (design review L4).
set rate_margin 1.05
set folder [dict get $files folder]
set sdf [stage::sdf $files $corner]
set report [file join $folder sta_$corner.txt]

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $corners $corner kit].lib
set library lib/[dict get $corners $corner library].lib
set failures {}

# Figure a script can read
proc figure {name value} {
    global corner
    puts [format "sta %s %s %.3f" $corner $name $value]
    flush stdout
}

# Line into the report file
proc note {text} {
    global report
    set handle [open $report a]
    puts $handle $text
    close $handle
}

# Full report into the report file
proc keep_report {title command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set output [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    note "\n== $title\n$output"
}

say "block $block ($netlist), corner $corner: $kit, $library"
say [format "ring period %.3f ns, the extracted block's, from %s" $extracted_period $figures]
read_liberty $kit
read_liberty $library
file mkdir $folder
file delete $report

# Reset arcs of the request registers are on the handshake loop
set sta_preset_clear_arcs_enabled 1

# Netlist, with the parasitics of the routed block
proc load_block {} {
    global netlist spef
    read_verilog $netlist
    link_design puf_tracker
    if {$spef ne ""} {
        read_spef $spef
    }
}

# Nets without parasitics
# OpenRCX writes none for special nets, which in this block are the ring
# nets drawn by block/template_wire.tcl; any other net without them, save
# one with no load, means that the SPEF is not the netlist's. A net with
# parasitics has wire capacitance.
proc bare_nets {} {
    set bare {}
    foreach net [get_nets *] {
        if {[$net wire_capacitance [sta::cmd_scene] max] > 0.0} {
            continue
        }
        if {[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
            continue
        }
        lappend bare [get_full_name $net]
    }
    set others [lsearch -all -inline -not -regexp $bare {^ring_[ab]_}]
    if {[llength $others] > 0} {
        error "[llength $others] nets have no parasitics in the SPEF: [join $others {, }]"
    }
    return [lsort -dictionary $bare]
}

# Delay of a chain of arcs
# Each hop is an instance, its input and output pins and the output
# transition; the net from the previous hop counts too, and a cut net
# counts as no delay, as any net without parasitics.
proc hops_delay {label bound hops} {
    set total 0.0
    set previous ""
    foreach hop $hops {
        lassign $hop instance from to transition
        set from_pin [get_pins $instance/$from]
        set to_pin [get_pins $instance/$to]
        set wire 0.0
        if {$previous ne ""} {
            foreach edge [get_timing_edges -from $previous -to $from_pin] {
                foreach edge_transition {rise fall} {
                    set wire [expr {max($wire, [get_property $edge delay_${bound}_$edge_transition])}]
                }
            }
        }
        set edges [get_timing_edges -from $from_pin -to $to_pin]
        if {$edges eq ""} {
            error "no arc $instance $from -> $to"
        }
        # An edge without this transition reads as zero
        set delays [lmap edge $edges {
            set delay [get_property $edge delay_${bound}_$transition]
            if {$delay == 0.0} continue
            set delay
        }]
        if {$delays eq ""} {
            error "no $transition arc $instance $from -> $to"
        }
        set arc [tcl::mathfunc::$bound {*}$delays]
        set total [expr {$total + $wire + $arc}]
        set previous $to_pin
        note [format "%s %s %s %s -> %s %s %.3f, total %.3f" $label $bound $instance $from $to $transition [expr {$wire + $arc}] $total]
    }
    return $total
}

# Handshake of one ring's event
# From the request register's clock to the return of ready, in five
# parts: request and grant to the clock rise, acknowledge and register
# cleared, grant released to the clock fall, and the minimum low time.
proc loop_parts {ring} {
    set side [string toupper $ring]
    set parts [list]
    lappend parts request [list \
        [list request_register_$ring CLK Q rise]]
    lappend parts clock_rise [concat [list \
        [list request_gate_$ring A X rise] \
        [list arbiter REQ_$side GNT_$side rise] \
        [list grant_gate $side X rise]] [chain_hops rise]]
    lappend parts clear [list \
        [list acknowledge_$ring A2 Y fall] \
        [list request_register_$ring RESET_B Q fall]]
    lappend parts clock_fall [concat [list \
        [list request_gate_$ring A X fall] \
        [list arbiter REQ_$side GNT_$side fall] \
        [list grant_gate $side X fall]] [chain_hops fall]]
    lappend parts ready [list \
        [list late_buffer A X fall] \
        [list ready_gate B Y rise]]
    return $parts
}

# Waiting request of the other ring, from ready to the clock rise
proc waiting_hops {ring} {
    set side [string toupper $ring]
    return [concat [list \
        [list admit_gate_$ring B X rise] \
        [list request_gate_$ring B X rise] \
        [list arbiter REQ_$side GNT_$side rise] \
        [list grant_gate $side X rise]] [chain_hops rise]]
}

# Worst path of a search, or none
proc worst_slack {args} {
    set ends [find_timing_paths {*}$args -group_path_count 1 -endpoint_path_count 1 -sort_by_slack]
    if {$ends eq ""} {
        error "no path for $args"
    }
    return [sta::time_sta_ui [[lindex $ends 0] slack]]
}

# Counter registers: every register on the counter clock
proc counter_registers {} {
    set registers {}
    foreach pin [get_pins -of_objects [get_nets counter_clock] -filter "direction==input"] {
        if {[get_property $pin lib_pin_name] eq "CLK"} {
            lappend registers [get_cells -of_objects $pin]
        }
    }
    return $registers
}

# Counter register data pins
proc counter_data_pins {} {
    return [lmap register [counter_registers] {get_pins [get_full_name $register]/D}]
}

# Timing, SDF and handshake loop
# Cut where the loops enter the arbiter and where each ring closes.
say "analysis 1: loops cut at the arbiter's requests and the rings"
load_block

# Notes on the parasitics
if {$spef ne ""} {
    set bare [bare_nets]
    say "note: $spef has no parasitics for the [llength $bare] ring nets, special nets that OpenRCX\
        leaves out, so they carry pin loads only"
    say "note: $spef holds one RC corner, which typ and slow both read; the slow corner differs by its Liberty only"
    note "== parasitics\n$spef, one RC corner, read alike at typ and slow\nring nets with pin loads only:\
        [join $bare {, }]\n"
}
cut_loops {arbiter/REQ_A arbiter/REQ_B ring_a_stage_0/A ring_b_stage_0/A}

say "writing $sdf"
write_sdf -divider / -include_typ -digits 4 -no_timestamp $sdf

# Typical values in the header too, which Icarus reads
set handle [open $sdf]
set text [read $handle]
close $handle
regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} $text {(\1 \2:\2:\3)} text
set handle [open $sdf w]
puts -nonewline $handle $text
close $handle

# Chain cleared before the next grant
# A stage that is still high when the next grant reaches the OR cuts that
# grant's rising delay short. The earliest next grant waits at its
# request gate for ready, so it reaches the OR after the last stage's
# fall, the ready gate and the request path. Both sums start at grant_a
# falling and leave out the wires between their parts.
note "\n== delay chain cleared before the next grant, arc by arc"
set cleared 0.0
foreach stage [lrange [chain_stages] 0 end-1] {
    set cleared [expr {max($cleared, [hops_delay cleared max [concat {{grant_gate A X fall}} [clear_hops $stage]]])}]
}
set next_grants {}
foreach ring {a b} {
    set side [string toupper $ring]
    lappend next_grants [expr {[hops_delay next_$ring min [concat {{grant_gate A X fall}} [chain_hops fall]]] \
        + [hops_delay next_$ring min {{late_buffer A X fall} {ready_gate B Y rise}}] \
        + [hops_delay next_$ring min [list [list admit_gate_$ring B X rise] [list request_gate_$ring B X rise] \
            [list arbiter REQ_$side GNT_$side rise] [list grant_gate $side X rise]]]}]
}
set next_grant [tcl::mathfunc::min {*}$next_grants]
set clear_margin [expr {$next_grant - $cleared}]

# Reset arcs of every stage but the last off
disable_reset_arcs [lrange [chain_stages] 0 end-1]

set chain_cells [llength [get_cells chain_*]]
say "delay chain of $chain_cells cells"
note "== handshake loop, arc by arc"
set loops {}
foreach ring {a b} {
    set loop 0.0
    foreach {part hops} [loop_parts $ring] {
        set delay [hops_delay loop_$ring max $hops]
        figure loop_${ring}_${part}_ns $delay
        set loop [expr {$loop + $delay}]
    }
    figure loop_${ring}_ns $loop
    lappend loops $loop
}
set loop [tcl::mathfunc::max {*}$loops]

# Budget: a quarter of the prescaled period, the ratio from the netlist
# The ring frequency is the extracted block's, 1 / period_ns.
set ratio [expr {1 << [llength [get_cells prescale_a_*]]}]
set ring_ghz [expr {1.0 / $extracted_period}]
set prescaled_period [expr {$ratio / $ring_ghz}]
set budget [expr {$prescaled_period / 4.0}]

# Ring period from the stages' Liberty arcs, for comparison
set ring_period 0.0
foreach stage [get_cells ring_a_stage_*] {
    foreach edge [get_timing_edges -from [get_pins [get_full_name $stage]/A] -to [get_pins [get_full_name $stage]/Y]] {
        set ring_period [expr {$ring_period + [get_property $edge delay_max_rise] + [get_property $edge delay_max_fall]}]
    }
}
say [format "ring period %.3f ns extracted, %.3f GHz for the loop budget; %.3f ns from the stages' Liberty arcs, for comparison" \
    $extracted_period $ring_ghz $ring_period]
note [format "\n== ring period\n%.3f ns extracted, from %s, %.3f GHz for the loop budget\n%.3f ns from the stages' Liberty arcs, for comparison" \
    $extracted_period $figures $ring_ghz $ring_period]

# Shortest counter clock period: one event cleared and the other ring's waiting
note "\n== shortest counter clock period, arc by arc"
set periods {}
foreach {ring other} {a b b a} {
    set parts [loop_parts $ring]
    set high [expr {[hops_delay high_$ring min [dict get $parts clear]] + [hops_delay high_$ring min [dict get $parts clock_fall]]}]
    set low [expr {[hops_delay low_$ring min [dict get $parts ready]] + [hops_delay low_$ring min [waiting_hops $other]]}]
    figure clock_high_${ring}_ns $high
    figure clock_low_${ring}_ns $low
    lappend periods [expr {$high + $low}]
}
set period [tcl::mathfunc::min {*}$periods]

# Last stage's reset arc off
# Disable it once the loop and period sums have read it. The registers
# capture on the clock's rise, when the OR has long been high, but the
# capture clock's early arrival would otherwise run through it, one stage
# instead of the ripple.
disable_reset_arcs [lrange [chain_stages] end end]

# Direction at the counter
# grant_a is a clock at the arbiter, through the OR and the chain to the
# counter, and data through the counter's logic; each step is captured by
# the clock edge of its own grant, so setup is checked on the same edge.
create_clock -name grant_a -period $period [get_pins arbiter/GNT_A]
set_propagated_clock [all_clocks]
set_multicycle_path 0 -setup -rise_from [get_clocks grant_a] -through [get_pins direction_buffer/X]
set setup [worst_slack -path_delay max -rise_from [get_pins arbiter/GNT_A] -to [counter_data_pins]]
keep_report "setup of the direction" {
    report_checks -path_delay max -rise_from [get_pins arbiter/GNT_A] -to [counter_data_pins] -format full_clock_expanded -fields {slew cap fanout}
}

# Setup of the direction with derated delays
# Slow the data path and speed the clock path by the derate, as local
# variation between the direction's cells and the chain's may.
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
set setup_derated [worst_slack -path_delay max -rise_from [get_pins arbiter/GNT_A] -to [counter_data_pins]]
unset_timing_derate

# Counter state at the shortest counter clock period
set state [worst_slack -path_delay max -from [get_pins -of_objects [counter_registers] -filter "direction==output"] -to [counter_data_pins]]
keep_report "counter state at the shortest counter clock period" {
    report_checks -path_delay max -from [get_pins -of_objects [counter_registers] -filter "direction==output"] -to [counter_data_pins] -format full_clock_expanded -fields {slew cap fanout}
}

# Hold of the direction
# Cut at the grant OR and at the other inputs that close a loop, so that
# the clock starts at the OR and runs through the acknowledge, the
# register's reset and the arbiter to the grant's fall at the counter.
say "analysis 2: loops cut at the grant OR, the request gates' admit inputs and the acknowledges' grant inputs"
load_block
cut_loops {grant_gate/A grant_gate/B request_gate_a/B request_gate_b/B acknowledge_a/A1 acknowledge_b/A1 ring_a_stage_0/A ring_b_stage_0/A}
disable_reset_arcs [chain_stages]
create_clock -name counter_clock -period $period [get_pins grant_gate/X]
set_propagated_clock [all_clocks]
set hold [worst_slack -path_delay min -through [get_pins request_register_a/Q] -fall_through [get_pins arbiter/GNT_A] -to [counter_data_pins]]
keep_report "hold of the direction" {
    report_checks -path_delay min -through [get_pins request_register_a/Q] -fall_through [get_pins arbiter/GNT_A] -to [counter_data_pins] -format full_clock_expanded -fields {slew cap fanout}
}
set counter_hold [worst_slack -path_delay min -from [get_pins -of_objects [counter_registers] -filter "direction==output"] -to [counter_data_pins]]

# One over the loop against the counter clock limit
lassign [stage::rate_verdict $loop $limit_mhz $rate_margin] rate rate_bound rate_met
say [format "one over the loop %.1f MHz at %s; limit %s %s MHz, bound %.1f MHz at %.2f times" \
    $rate $corner $limit_name $limit_mhz $rate_bound $rate_margin]
note [format "\n== counter clock\none over the loop %.1f MHz\nlimit %s %s MHz from %s\nbound %.1f MHz, %.2f times the limit" \
    $rate $limit_name $limit_mhz $limits $rate_bound $rate_margin]

# Figures
figure chain_cells $chain_cells
figure extracted_period_ns $extracted_period
figure ring_ghz $ring_ghz
figure ring_period_ns $ring_period
figure prescaler_ratio $ratio
figure setup_margin_ns $setup
figure setup_margin_derated_ns $setup_derated
figure chain_cleared_ns $cleared
figure next_grant_ns $next_grant
figure chain_clear_margin_ns $clear_margin
figure hold_margin_ns $hold
figure counter_hold_margin_ns $counter_hold
figure loop_ns $loop
figure prescaled_period_ns $prescaled_period
figure loop_budget_ns $budget
figure loop_slack_ns [expr {$budget - $loop}]
figure clock_period_min_ns $period
figure state_margin_ns $state
figure rate_mhz $rate
figure rate_bound_mhz $rate_bound
say "arcs and paths in $report"

# Verdict
if {!$rate_met} {
    say [format "loop too slow at %s: %.1f MHz against a bound of %.1f MHz" $corner $rate $rate_bound]
    lappend failures counter_clock_rate
}

# Hold the loop to a quarter of the prescaled period, so that each ring's
# next event finds its register free with two events served at once.
if {$loop > $budget} {
    say [format "loop over budget at %s: %.3f ns against %.3f ns, a quarter of the prescaled period" $corner $loop $budget]
}
foreach {name value} [list setup_margin $setup setup_margin_derated $setup_derated chain_clear_margin $clear_margin hold_margin $hold counter_hold_margin $counter_hold state_margin $state \
        loop_slack [expr {$budget - $loop}]] {
    if {$value < 0} {
        lappend failures $name
    }
}
if {[llength $failures]} {
    say "FAIL at $corner: [join $failures {, }]"
    exit 1
}
say "pass at $corner"
