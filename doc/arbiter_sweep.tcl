# Arbiter decision against request skew
#
# Usage: tclsh doc/arbiter_sweep.tcl NETLIST OUT_FOLDER [--corner typ|slow]
#
# Draws the datasheet's plot of sr_arbiter_1's decision against request
# skew, REQ_B later than REQ_A by skew. One ngspice run bisects the
# balance skew, where the winner changes; a second sweeps skews on both
# sides of it, balance +/- d, and measures which grant wins and its
# resolution time, from the later request's vdd/2 crossing to the
# winning grant's vdd/2 rise. Works in OUT_FOLDER/run_CORNER and writes
# OUT_FOLDER/arbiter_sweep_CORNER.csv and .svg, with the time constant
# tau fitted to resolve = t0 + tau x ln(1/d) near the balance. Exits 1
# on any doubt.

foreach part {files measures} {
    source [file join [file dirname [file normalize [info script]]] .. char $part.tcl]
}

namespace eval sweep {
    variable generator doc/arbiter_sweep.tcl
    variable cell sr_arbiter_1

    # Corners: model section, temperature, vdd
    variable corners {
        typ {name typical section mos_tt temperature 25 vdd 1.2}
        slow {name slow section mos_ss temperature 125 vdd 1.08}
    }

    # Requests and window, in ps, and the grant load, in fF
    variable start 100
    variable ramp 30
    variable stop 3000
    variable step 1
    variable load 5

    # Bisection window, in ps
    variable low -50.0
    variable high 50.0
    variable steps 20

    # Offsets from the balance, in ps
    variable offsets {0.001 0.003 0.01 0.03 0.1 0.3 1 3 10 30}

    # Least offset with a sure winner
    variable sure 0.1

    # Greatest offset in the fit
    variable fit_limit 1.0

    # Winners as ngspice gives them
    variable winners {A B undecided both}

    # ngspice time-out, in s
    variable seconds 1800

    # Picture size, in px
    variable width 760
    variable height 500
    variable left 80
    variable right 30
    variable top 96
    variable bottom 70

    # Clear of the axes, in px
    variable pad 12
}

# Options of the command line
proc sweep::arguments {words} {
    variable corners
    set positional {}
    set corner typ
    for {set at 0} {$at < [llength $words]} {incr at} {
        set word [lindex $words $at]
        if {$word eq "--corner"} {
            incr at
            if {$at >= [llength $words]} {
                error "--corner needs a corner"
            }
            set corner [lindex $words $at]
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 2} {
        error "wanted NETLIST and OUT_FOLDER, got [llength $positional] arguments"
    }
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner, not one of [join [dict keys $corners] {, }]"
    }
    lassign $positional netlist out
    dict create netlist $netlist out $out corner $corner
}

# Bisection grain, in ps
#
# Bisection skews are whole grains, no more than 2^19 of them, which
# ngspice prints whole in its 6 digits.
proc sweep::grain {} {
    variable low
    variable high
    variable steps
    expr {($high - $low) / (2 ** $steps)}
}

# Deck around a control section
proc sweep::deck {netlist corner control} {
    variable cell
    variable corners
    variable start
    variable ramp
    variable load
    variable generator
    set settings [dict get $corners $corner]
    set vdd [dict get $settings vdd]
    return [string map [list \
        @CELL@ $cell \
        @CORNER@ $corner \
        @GENERATOR@ $generator \
        @SECTION@ [dict get $settings section] \
        @NETLIST@ [file normalize $netlist] \
        @TEMPERATURE@ [dict get $settings temperature] \
        @VDD@ $vdd \
        @START@ $start \
        @RAMP@ $ramp \
        @GRAIN@ [format %.17g [grain]] \
        @LOAD@ $load \
        @HALF@ [expr {$vdd / 2.0}] \
        @CONTROL@ $control] {* @CELL@ against request skew, @CORNER@ corner, from @GENERATOR@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMPERATURE@

* Skew in whole bisection grains, or set outright by the sweep
.param vdd=@VDD@ start=@START@p ramp=@RAMP@p grain=@GRAIN@p count=0 skew={count*grain}
vdd vdd 0 {vdd}

* Requests, ramps from 0 to vdd, REQ_B later than REQ_A by skew
vreqa req_a 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vreqb req_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd})

* Cell, each grant loaded
x@CELL@ req_a req_b gnt_a gnt_b vdd 0 @CELL@
cgnta gnt_a 0 @LOAD@f
cgntb gnt_b 0 @LOAD@f

.control
set num_threads=1

* Made before the first run, so that it lasts across the runs' plots
let half = @HALF@
@CONTROL@
.endc
.end
}]
}

# One run and its winner, indented
#
# The winner is the grant above vdd/2 at the end of the window, alone;
# neither is undecided, both breaks the exclusion.
proc sweep::run_lines {indent} {
    variable stop
    variable step
    set lines [string map [list @STEP@ $step @STOP@ $stop] {reset
tran @STEP@p @STOP@p 0 @STEP@p
let last = length(time) - 1
let a_high = v(gnt_a)[last] gt half
let b_high = v(gnt_b)[last] gt half
setcs winner = undecided
if a_high and b_high
  setcs winner = both
end
if a_high and not b_high
  setcs winner = A
end
if b_high and not a_high
  setcs winner = B
end}]
    regsub -all -line {^} $lines $indent
}

# Bisection deck
#
# The window's ends first, where B must win at the low end and A at the
# high end; then each step halves the interval, whose ends count whole
# grains. Only a win of A moves the high end.
proc sweep::bisection_deck {netlist corner} {
    variable low
    variable high
    variable steps
    set low_count [expr {int(round($low / [grain]))}]
    set high_count [expr {int(round($high / [grain]))}]
    set control [string map [list \
        @LOW@ $low_count \
        @HIGH@ $high_count \
        @STEPS@ $steps \
        @RUN@ [run_lines "  "] \
        @STEP_RUN@ [run_lines "    "]] {let low = @LOW@
let high = @HIGH@
let count = 0
let ends_right = 1
let step = 0

* Ends of the window
foreach end_count @LOW@ @HIGH@
  alterparam count = $end_count
@RUN@
  echo bound count=$end_count winner=$winner
  let won = (a_high and not b_high and $end_count gt 0) or (b_high and not a_high and $end_count lt 0)
  let ends_right = ends_right and won
end

* Bisection
if ends_right
  repeat @STEPS@
    let step = step + 1
    let count = (low + high) / 2
    alterparam count = $&count
@STEP_RUN@
    echo bisect step=$&step count=$&count winner=$winner
    if a_high and not b_high
      let high = count
    else
      let low = count
    end
  end
end
echo finished bisection}]
    deck $netlist $corner $control
}

# Skews of the sweep, from the least
proc sweep::skews {balance} {
    variable offsets
    set signed {}
    foreach offset [lsort -real -decreasing $offsets] {
        lappend signed -$offset
    }
    foreach offset [lsort -real $offsets] {
        lappend signed $offset
    }
    set skews {}
    foreach offset $signed {
        set skew [expr {$balance + $offset}]
        lappend skews [dict create offset $offset skew $skew text [format %.12e [expr {$skew * 1e-12}]]]
    }
    return $skews
}

# Sweep deck
proc sweep::sweep_deck {netlist corner skews} {
    set texts [lmap skew $skews {dict get $skew text}]
    set control [string map [list @SKEWS@ $texts @RUN@ [run_lines "  "]] {foreach skew @SKEWS@
  alterparam skew = $skew
@RUN@

  * Later request's crossing to the winning grant's rise
  setcs resolve = none
  meas tran a_cross when v(req_a)=$&half rise=1
  meas tran b_cross when v(req_b)=$&half rise=1
  let later = (a_cross + b_cross + abs(a_cross - b_cross)) / 2
  if a_high and not b_high
    meas tran grant when v(gnt_a)=$&half rise=last
    let resolution = grant - later
    setcs resolve = $&resolution
  end
  if b_high and not a_high
    meas tran grant when v(gnt_b)=$&half rise=last
    let resolution = grant - later
    setcs resolve = $&resolution
  end
  echo sweep skew=$skew winner=$winner resolve=$resolve
end
echo finished sweep}]
    deck $netlist $corner $control
}

# ngspice on a deck in the run folder
proc sweep::simulate {folder name deck} {
    variable seconds
    set path [file join $folder $name.sp]
    char::write_text $path $deck

    # Start in the run folder, where ngspice finds .spiceinit
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec timeout $seconds ngspice -b $name.sp >& $name.out} message]
    } finally {
        cd $here
    }
    set out [file join $folder $name.out]
    if {$failed} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            error "ngspice took longer than $seconds s on $path"
        }

        # First fault, where ngspice wrote one
        if {[file readable $out] && [catch {check_faults [char::read_text $out] $out} fault]} {
            set message $fault
        }
        error "ngspice failed on $path: $message"
    }
    set text [char::read_log $out]
    check_text $text $name $out
    return $text
}

# Faults and the closing line
proc sweep::check_text {text name what} {
    check_faults $text $what
    if {![regexp -line "^finished $name\\s*\$" $text]} {
        error "$what: the ngspice output is cut short"
    }
}

proc sweep::check_faults {text what} {
    foreach line [split $text \n] {
        if {[regexp $char::faults $line]} {
            error "$what: ngspice reports: [string trim $line]"
        }
    }
}

# Lines of one kind, as key=value fields
proc sweep::lines {text kind what} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] ne $kind} continue
        lappend found [char::fields $line $what]
    }
    return $found
}

proc sweep::winner {fields what} {
    variable winners
    if {![dict exists $fields winner]} {
        error "$what: winner is missing"
    }
    set winner [dict get $fields winner]
    if {$winner ni $winners} {
        error "$what: winner '$winner' is not one of [join $winners {, }]"
    }
    if {$winner eq "both"} {
        error "$what: both grants are high, the exclusion fails"
    }
    return $winner
}

proc sweep::whole {fields key what} {
    set value [char::number $fields $key $what]
    if {![string is entier -strict $value]} {
        error "$what: $key is not a whole number ($value)"
    }
    return $value
}

# Balance skew from the bisection's lines, in ps
#
# Retraces the bisection from the winners and holds ngspice to each
# step's count. An undecided step moves the low end, like a win of B:
# such a skew lies within a sliver of the balance.
proc sweep::bisection {text} {
    variable low
    variable high
    variable steps
    set grain [grain]
    set low_count [expr {int(round($low / $grain))}]
    set high_count [expr {int(round($high / $grain))}]

    # Ends of the window
    set bounds [lines $text bound "bisection"]
    if {[llength $bounds] != 2} {
        error "bisection: [llength $bounds] window ends, wanted 2"
    }
    foreach fields $bounds count [list $low_count $high_count] wanted {B A} {
        set skew [expr {$count * $grain}]
        set what "bisection at skew $skew ps"
        if {[whole $fields count $what] != $count} {
            error "$what: the line is for count [dict get $fields count], wanted $count"
        }
        set winner [winner $fields $what]
        if {$winner ne $wanted} {
            error "$what: $winner wins where $wanted should, so the balance is not within $low to $high ps"
        }
    }

    # Steps, each halving the interval
    set found [lines $text bisect "bisection"]
    if {[llength $found] != $steps} {
        error "bisection: [llength $found] steps, wanted $steps"
    }
    set step 0
    foreach fields $found {
        incr step
        set count [expr {($low_count + $high_count) / 2}]
        set what "bisection step $step"
        if {[whole $fields step $what] != $step} {
            error "$what: the line is for step [dict get $fields step]"
        }
        if {[whole $fields count $what] != $count} {
            error "$what: the line is for count [dict get $fields count], wanted $count"
        }
        if {[winner $fields $what] eq "A"} {
            set high_count $count
        } else {
            set low_count $count
        }
    }
    expr {($low_count + $high_count) / 2.0 * $grain}
}

# Sweep points from the sweep's lines, in the order of the skews
proc sweep::points {text skews} {
    set found [dict create]
    foreach fields [lines $text sweep "sweep"] {
        if {![dict exists $fields skew]} {
            error "sweep: a line without its skew"
        }
        set key [dict get $fields skew]
        set what "sweep at skew $key s"
        if {[dict exists $found $key]} {
            error "$what: two lines for one skew"
        }
        set winner [winner $fields $what]
        if {![dict exists $fields resolve]} {
            error "$what: resolve is missing"
        }
        set resolve [dict get $fields resolve]
        if {$winner eq "undecided"} {
            if {$resolve ne "none"} {
                error "$what: an undecided latch with resolve $resolve"
            }
        } else {
            set resolve [expr {[char::number $fields resolve $what] * 1e12}]
        }
        dict set found $key [dict create winner $winner resolve $resolve]
    }

    # Every skew once
    set points {}
    foreach skew $skews {
        set key [dict get $skew text]
        if {![dict exists $found $key]} {
            error "sweep: no line for skew $key s"
        }
        lappend points [dict merge $skew [dict get $found $key]]
        dict unset found $key
    }
    if {[dict size $found]} {
        error "sweep: lines for skews outside the sweep: [join [dict keys $found] {, }]"
    }
    return $points
}

# A above the balance and B below, where the offset is sure
proc sweep::check_winners {points} {
    variable sure
    foreach point $points {
        set offset [dict get $point offset]
        if {abs($offset) < $sure} continue
        set wanted [expr {$offset > 0 ? "A" : "B"}]
        set winner [dict get $point winner]
        if {$winner ne $wanted} {
            error [format "at skew %.6f ps, balance %s %g ps, %s where %s should" \
                [dict get $point skew] [expr {$offset > 0 ? "+" : "-"}] [expr {abs($offset)}] \
                [expr {$winner eq "undecided" ? "neither wins" : "$winner wins"}] $wanted]
        }
    }
}

# Least squares of resolve = t0 + tau x ln(1/d), in ps
proc sweep::fit {points} {
    variable fit_limit
    set xs {}
    set ys {}
    foreach point $points {
        set distance [expr {abs([dict get $point offset])}]
        if {$distance > $fit_limit || [dict get $point winner] eq "undecided"} continue
        lappend xs [expr {log(1.0 / $distance)}]
        lappend ys [dict get $point resolve]
    }
    set spread [llength [lsort -unique -real $xs]]
    if {$spread < 2} {
        error "the fit needs decided points at 2 offsets or more within $fit_limit ps, not $spread"
    }
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set products 0.0
    set squares 0.0
    foreach x $xs y $ys {
        set products [expr {$products + ($x - $x_mean) * ($y - $y_mean)}]
        set squares [expr {$squares + ($x - $x_mean) ** 2}]
    }
    set tau [expr {$products / $squares}]
    dict create tau $tau t0 [expr {$y_mean - $tau * $x_mean}] count $count
}

# Decades of a log axis
proc sweep::log_ticks {least greatest} {
    if {$least <= 0 || $greatest < $least} {
        error "a log axis needs 0 < least <= greatest, not $least and $greatest"
    }

    # Allow for rounding in log10 of a whole decade
    set first [expr {int(floor(log10($least) + 1e-9))}]
    set last [expr {int(ceil(log10($greatest) - 1e-9))}]
    if {$last == $first} {
        incr last
    }
    set exponents {}
    for {set exponent $first} {$exponent <= $last} {incr exponent} {
        lappend exponents $exponent
    }
    return $exponents
}

proc sweep::decade_label {exponent} {
    if {$exponent >= 0} {
        return [format %d [expr {10 ** $exponent}]]
    }
    format %.*f [expr {-$exponent}] [expr {10.0 ** $exponent}]
}

# Linear ticks of 1, 2 or 5 per decade, at most ten steps
proc sweep::linear_ticks {least greatest} {
    if {$greatest <= $least} {
        set greatest [expr {$least + 1.0}]
    }
    set span [expr {$greatest - $least}]
    set decade [expr {10.0 ** floor(log10($span / 10.0))}]
    foreach multiplier {1 2 5 10} {
        set step [expr {$multiplier * $decade}]
        if {$span <= 10 * $step} break
    }
    set first [expr {int(floor($least / $step + 1e-9))}]
    set last [expr {int(ceil($greatest / $step - 1e-9))}]
    set ticks {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend ticks [expr {$index * $step}]
    }
    return $ticks
}

# CSV of the sweep
proc sweep::csv {points} {
    set lines [list skew_ps,winner,resolve_ps]
    foreach point $points {
        set resolve ""
        if {[dict get $point winner] ne "undecided"} {
            set resolve [format %.3f [dict get $point resolve]]
        }
        lappend lines [format %.6f,%s,%s [dict get $point skew] [dict get $point winner] $resolve]
    }
    return [join $lines \n]\n
}

# Plain SVG of the sweep
proc sweep::svg {points balance fitted corner netlist} {
    variable generator
    variable cell
    variable corners
    variable fit_limit
    variable stop
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable pad
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set base [expr {$height - $bottom}]
    set decided [lmap point $points {
        if {[dict get $point winner] eq "undecided"} continue
        set point
    }]
    set distances [lmap point $points {expr {abs([dict get $point offset])}}]
    set times [lmap point $decided {dict get $point resolve}]

    # Scales, from the fit's line as well as the points
    set tau [dict get $fitted tau]
    set t0 [dict get $fitted t0]
    set least [tcl::mathfunc::min {*}$distances]
    foreach distance [list $least $fit_limit] {
        lappend times [expr {$t0 + $tau * log(1.0 / $distance)}]
    }
    set exponents [log_ticks $least [tcl::mathfunc::max {*}$distances]]
    set ticks [linear_ticks [tcl::mathfunc::min 0 {*}$times] [tcl::mathfunc::max {*}$times]]
    set x_low [lindex $exponents 0]
    set x_high [lindex $exponents end]
    set y_low [lindex $ticks 0]
    set y_high [lindex $ticks end]
    set to_x [list apply {{left pixels low high distance} {
        expr {$left + (log10($distance) - $low) / double($high - $low) * $pixels}
    }} [expr {$left + $pad}] [expr {$plot_width - 2 * $pad}] $x_low $x_high]
    set to_y [list apply {{base pixels low high time} {
        expr {$base - ($time - $low) / double($high - $low) * $pixels}
    }} $base $plot_height $y_low $y_high]

    # Title and note
    set settings [dict get $corners $corner]
    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- Generated by $generator from [file tail $netlist], $corner corner; do not edit -->"
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif" font-size="12">} \
        $width $height $width $height]
    lappend lines {<rect width="100%" height="100%" fill="white"/>}
    lappend lines [format {<text x="%d" y="26" text-anchor="middle" font-size="16">%s decision against request skew, %s corner (%s, %s C, %s V)</text>} \
        [expr {$width / 2}] $cell [dict get $settings name] [dict get $settings section] \
        [dict get $settings temperature] [dict get $settings vdd]]
    lappend lines [format {<text class="note" x="%d" y="48" text-anchor="middle">balance skew %.4f ps, REQ_B later than REQ_A; tau %.2f ps, fitted to resolve = t0 + tau ln(1/d) for d &lt;= %g ps</text>} \
        [expr {$width / 2}] $balance $tau $fit_limit]
    set undecided [expr {[llength $points] - [llength $decided]}]
    if {$undecided} {
        lappend lines [format {<text class="note" x="%d" y="66" text-anchor="middle">%d of %d skews undecided at the end of the %g ps window, not drawn</text>} \
            [expr {$width / 2}] $undecided [llength $points] $stop]
    }

    # Time ticks and grid
    foreach tick $ticks {
        set y [{*}$to_y $tick]
        lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#dddddd"/>} \
            $left $y [expr {$width - $right}] $y]
        lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="black"/>} \
            [expr {$left - 5}] $y $left $y]
        lappend lines [format {<text class="y_tick" x="%d" y="%.1f" text-anchor="end">%g</text>} \
            [expr {$left - 8}] [expr {$y + 4}] $tick]
    }

    # Decade ticks, grid and labels, minor ticks between
    foreach exponent $exponents {
        set x [{*}$to_x [expr {10.0 ** $exponent}]]
        lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#dddddd"/>} $x $top $x $base]
        lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="black"/>} $x $base $x [expr {$base + 6}]]
        lappend lines [format {<text class="x_tick" x="%.1f" y="%d" text-anchor="middle">%s</text>} \
            $x [expr {$base + 20}] [decade_label $exponent]]
        if {$exponent == $x_high} continue
        foreach multiplier {2 3 4 5 6 7 8 9} {
            set x [{*}$to_x [expr {$multiplier * 10.0 ** $exponent}]]
            lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="black"/>} $x $base $x [expr {$base + 3}]]
        }
    }

    # Fit over its span
    set fit_points {}
    foreach distance [list $least $fit_limit] {
        lappend fit_points [format %.1f,%.1f [{*}$to_x $distance] [{*}$to_y [expr {$t0 + $tau * log(1.0 / $distance)}]]]
    }
    lappend lines [format {<polyline class="fit" points="%s" fill="none" stroke="#888888" stroke-dasharray="6 4"/>} $fit_points]

    # Series, as marks alone
    foreach winner {A B} colour {#2a62a8 #d0621c} {
        set series [lsort -real -index 0 [lmap point $decided {
            if {[dict get $point winner] ne $winner} continue
            list [expr {abs([dict get $point offset])}] [dict get $point resolve] [dict get $point skew]
        }]]
        foreach entry $series {
            lassign $entry distance resolve skew
            set x [{*}$to_x $distance]
            set y [{*}$to_y $resolve]
            set title [format {<title>%s wins at skew %.6f ps: %.2f ps</title>} $winner $skew $resolve]
            if {$winner eq "A"} {
                lappend lines [format {<circle class="A" cx="%.1f" cy="%.1f" r="3.5" fill="%s">%s</circle>} $x $y $colour $title]
            } else {
                lappend lines [format {<rect class="B" x="%.1f" y="%.1f" width="11" height="11" fill="none" stroke="%s" stroke-width="1.5">%s</rect>} \
                    [expr {$x - 5.5}] [expr {$y - 5.5}] $colour $title]
            }
        }
    }

    # Legend
    set x [expr {$width - $right - 230}]
    set y [expr {$top + 16}]
    lappend lines [format {<circle cx="%d" cy="%d" r="3.5" fill="#2a62a8"/>} $x $y]
    lappend lines [format {<text x="%d" y="%d">A wins, skew above balance</text>} [expr {$x + 12}] [expr {$y + 4}]]
    incr y 18
    lappend lines [format {<rect x="%.1f" y="%.1f" width="11" height="11" fill="none" stroke="#d0621c" stroke-width="1.5"/>} \
        [expr {$x - 5.5}] [expr {$y - 5.5}]]
    lappend lines [format {<text x="%d" y="%d">B wins, skew below balance</text>} [expr {$x + 12}] [expr {$y + 4}]]
    incr y 18
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="#888888" stroke-dasharray="6 4"/>} \
        [expr {$x - 8}] $y [expr {$x + 6}] $y]
    lappend lines [format {<text x="%d" y="%d">fit, t0 %.1f ps</text>} [expr {$x + 12}] [expr {$y + 4}] $t0]

    # Axes and their names
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} \
        $left $base [expr {$width - $right}] $base]
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} $left $top $left $base]
    lappend lines [format {<text x="%.1f" y="%d" text-anchor="middle">|skew - balance| (ps), log scale</text>} \
        [expr {$left + $plot_width / 2.0}] [expr {$height - 28}]]
    lappend lines [format {<text text-anchor="middle" transform="translate(24 %.1f) rotate(-90)">resolution time from the later request (ps)</text>} \
        [expr {$top + $plot_height / 2.0}]]
    lappend lines </svg>
    return [join $lines \n]\n
}

# Run folder with the kit's start-up file
proc sweep::run_folder {out corner} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    } else {
        set root /opt/pdk
    }
    set init [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "cannot read the kit's start-up file $init"
    }
    set folder [file join $out run_$corner]
    file delete -force $folder
    file mkdir $folder
    file copy $init $folder

    # The start-up file reads PDK_ROOT and PDK
    set ::env(PDK_ROOT) $root
    set ::env(PDK) ihp-sg13g2
    return $folder
}

proc sweep::main {netlist out corner} {
    variable generator
    variable low
    variable high
    variable steps
    puts "arbiter sweep: $generator on $netlist, $corner corner"
    if {![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    set folder [run_folder $out $corner]
    set began [clock milliseconds]

    # Balance by bisection
    puts "arbiter sweep: bisecting the balance in $steps steps over $low to $high ps"
    set balance [bisection [simulate $folder bisection [bisection_deck $netlist $corner]]]
    puts [format "arbiter sweep: balance skew %.6f ps" $balance]

    # Sweep about the balance
    set skews [skews $balance]
    puts "arbiter sweep: sweeping [llength $skews] skews"
    set points [points [simulate $folder sweep [sweep_deck $netlist $corner $skews]] $skews]
    foreach point $points {
        set resolve [dict get $point resolve]
        if {$resolve ne "none"} {
            set resolve [format "%.2f ps" $resolve]
        }
        puts [format "arbiter sweep: skew %.6f ps, d %+g ps, winner %s, resolve %s" \
            [dict get $point skew] [dict get $point offset] [dict get $point winner] $resolve]
    }
    check_winners $points

    # Time constant
    set fitted [fit $points]
    if {[dict get $fitted tau] <= 0} {
        error [format "the fitted tau %.3g ps is not positive" [dict get $fitted tau]]
    }
    puts [format "arbiter sweep: tau %.2f ps, t0 %.2f ps, over %d points" \
        [dict get $fitted tau] [dict get $fitted t0] [dict get $fitted count]]
    puts [format "arbiter sweep: simulation took %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

    # Table and picture
    set csv [file join $out arbiter_sweep_$corner.csv]
    char::write_text $csv [csv $points]
    puts "arbiter sweep: wrote $csv"
    set picture [file join $out arbiter_sweep_$corner.svg]
    char::write_text $picture [svg $points $balance $fitted $corner $netlist]
    puts "arbiter sweep: wrote $picture"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {sweep::arguments $argv} options]} {
        puts stderr "arbiter sweep: $options"
        puts stderr "usage: tclsh doc/arbiter_sweep.tcl NETLIST OUT_FOLDER \[--corner typ|slow\]"
        exit 2
    }
    if {[catch {sweep::main [dict get $options netlist] [dict get $options out] [dict get $options corner]} message]} {
        puts "arbiter sweep: FAIL $message"
        exit 1
    }
    exit 0
}
