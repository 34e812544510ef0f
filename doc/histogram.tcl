# Mismatch histogram
#
# Usage: tclsh doc/histogram.tcl SPEC_FOLDER OUT_SVG
#
# Draws the datasheet's histogram of the ring pair's frequency mismatch
# from signoff's pair bench. Reads mismatch_pct and a_faster from the
# run.log of each typical sample in SPEC_FOLDER/pair, holds their sigma
# and mean to the figures signoff wrote into SPEC_FOLDER/values.csv, and
# writes a plain SVG with fixed 0.25 % bins. Exits 1 on any doubt.

foreach part {files measures} {
    source [file join [file dirname [file normalize [info script]]] .. char $part.tcl]
}

namespace eval histogram {
    variable bench pair
    variable corner typ
    variable spread_row pair_spread
    variable balance_row pair_balance
    variable bin_width 0.25

    # Agreement with values.csv
    variable tolerance 1e-6
    variable zero_tolerance 1e-9

    variable real {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Picture size, in px
    variable width 720
    variable height 440
    variable left 70
    variable right 30
    variable top 70
    variable bottom 80
    variable edge_labels 16
}

# Sample folders, by sample number
proc histogram::sample_folders {folder} {
    variable bench
    variable corner
    if {![file isdirectory $folder]} {
        error "no spec folder $folder"
    }
    set parent [file join $folder $bench]
    set numbered {}
    foreach path [glob -nocomplain -types d -directory $parent ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $path] -> digits]} {
            error "$path is not a numbered sample folder"
        }
        lappend numbered [list [scan $digits %d] $path]
    }
    if {![llength $numbered]} {
        error "no $corner sample folders in $parent"
    }
    return [lsort -integer -index 0 $numbered]
}

# Figures of every sample
proc histogram::samples {folder} {
    set samples {}
    foreach numbered [sample_folders $folder] {
        lassign $numbered number path
        set log [file join $path run.log]
        set mismatch [expr {double([char::printed_figure $log mismatch_pct])}]
        set faster [expr {double([char::printed_figure $log a_faster])}]
        if {$faster != 0 && $faster != 1} {
            error "$log: a_faster is $faster, neither 0 nor 1"
        }
        lappend samples [dict create number $number mismatch $mismatch faster [expr {int($faster)}]]
    }
    return $samples
}

# Records of quoted CSV
proc histogram::csv_records {text} {
    set records {}
    set record {}
    set field ""
    set quoted 0
    set length [string length $text]
    for {set at 0} {$at < $length} {incr at} {
        set character [string index $text $at]
        if {$quoted} {
            if {$character ne "\""} {
                append field $character
            } elseif {[string index $text $at+1] eq "\""} {
                append field \"
                incr at
            } else {
                set quoted 0
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend record $field
            set field ""
        } elseif {$character eq "\n"} {
            lappend record $field
            lappend records $record
            set record {}
            set field ""
        } elseif {$character ne "\r"} {
            append field $character
        }
    }
    if {$quoted} {
        error "a quoted field is not closed"
    }

    # Keep a last line without its newline
    if {$field ne "" || [llength $record]} {
        lappend record $field
        lappend records $record
    }
    return $records
}

# One statistic of values.csv
proc histogram::statistic {path row} {
    variable corner
    variable real
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [char::read_text $path]
    if {[catch {csv_records $text} records]} {
        error "$path: $records"
    }

    # Columns by the header
    set header [lindex $records 0]
    foreach name {row where value} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "$path has no column $name"
        }
    }

    # Rows of the corner
    set found {}
    foreach record [lrange $records 1 end] {
        if {[lindex $record $column(row)] ne $row} continue
        set where [lindex $record $column(where)]
        if {[string trim [lindex [split $where ,] 0]] ne $corner} continue
        lappend found $record
    }
    if {![llength $found]} {
        error "$path has no row $row at $corner"
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] rows $row at $corner"
    }

    # Value and sample count
    set record [lindex $found 0]
    set value [lindex $record $column(value)]
    if {![regexp $real $value]} {
        error "$path: $row is '$value', not a number"
    }
    set where [lindex $record $column(where)]
    if {![regexp {\mof (\d+) samples\M} $where -> count]} {
        error "$path: $row gives no sample count in '$where'"
    }
    return [dict create value [scan $value %g] count [scan $count %d]]
}

# Mean and sigma
proc histogram::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc histogram::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs 2 samples or more, not [llength $values]"
    }
    set average [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $average) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1))}
}

# Agreement with a reference
proc histogram::agrees {value reference} {
    variable tolerance
    variable zero_tolerance
    if {$reference == 0} {
        return [expr {abs($value) <= $zero_tolerance}]
    }
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Logs against values.csv
proc histogram::check {path count figures} {
    dict for {row figure} $figures {
        set statistic [statistic $path $row]
        if {[dict get $statistic count] != $count} {
            error "$path: $row is over [dict get $statistic count] samples, the logs hold $count"
        }
        set value [dict get $statistic value]
        if {![agrees $figure $value]} {
            error [format "%s: %s is %.10g, the logs give %.10g" $path $row $value $figure]
        }
    }
}

# Least and greatest value
proc histogram::range {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Bins on width multiples
#
# Gives the first bin number and the counts. Bin k holds k x width up
# to, but not including, (k + 1) x width.
proc histogram::bins {values} {
    variable bin_width
    lassign [range $values] least greatest
    set first [expr {int(floor($least / $bin_width))}]
    set last [expr {int(floor($greatest / $bin_width))}]
    set counts [lrepeat [expr {$last - $first + 1}] 0]
    foreach value $values {
        set index [expr {int(floor($value / $bin_width)) - $first}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    dict create first $first counts $counts
}

# Integer count tick step
proc histogram::tick_step {greatest} {
    set decade 1
    while 1 {
        foreach multiplier {1 2 5} {
            set step [expr {$multiplier * $decade}]
            if {$greatest <= 10 * $step} {
                return $step
            }
        }
        set decade [expr {10 * $decade}]
    }
}

# Figure to significant digits
proc histogram::significant {value digits} {
    set rounded [format %.*g $digits $value]
    if {$rounded == 0} {
        return 0
    }
    set decimals [expr {$digits - 1 - int(floor(log10(abs($rounded))))}]
    format %.*f [expr {max($decimals, 0)}] $rounded
}

# Plain SVG of the bins
proc histogram::svg {bins summary} {
    variable bin_width
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable edge_labels
    set first [dict get $bins first]
    set counts [dict get $bins counts]
    set bin_count [llength $counts]
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set base [expr {$height - $bottom}]
    set most [tcl::mathfunc::max {*}$counts]
    set step [tick_step $most]

    # Leave a step above the tallest bar for its count
    set ceiling [expr {$step * ($most / $step + 1)}]
    set bin_pixels [expr {$plot_width / double($bin_count)}]
    set count_pixels [expr {$plot_height / double($ceiling)}]

    # Title and summary
    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines {<!-- Generated by doc/histogram.tcl from signoff's pair bench; do not edit -->}
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif" font-size="12">} \
        $width $height $width $height]
    lappend lines {<rect width="100%" height="100%" fill="white"/>}
    lappend lines [format {<text x="%d" y="28" text-anchor="middle" font-size="16">Ring pair under mismatch, typical corner</text>} \
        [expr {$width / 2}]]
    lappend lines [format {<text x="%d" y="50" text-anchor="middle">%s</text>} [expr {$width / 2}] $summary]

    # Sample ticks and grid
    for {set count 0} {$count <= $ceiling} {incr count $step} {
        set y [expr {$base - $count * $count_pixels}]
        lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#dddddd"/>} \
            $left $y [expr {$width - $right}] $y]
        lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="black"/>} \
            [expr {$left - 5}] $y $left $y]
        lappend lines [format {<text x="%d" y="%.1f" text-anchor="end">%d</text>} \
            [expr {$left - 8}] [expr {$y + 4}] $count]
    }

    # Bars with counts
    set index 0
    foreach count $counts {
        set low [expr {($first + $index) * $bin_width}]
        set x [expr {$left + $index * $bin_pixels}]
        incr index
        if {!$count} continue
        set y [expr {$base - $count * $count_pixels}]
        lappend lines [format {<rect class="bar" x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="#4a78b0" stroke="white"><title>from %.2f to %.2f %%: %d</title></rect>} \
            $x $y $bin_pixels [expr {$count * $count_pixels}] $low [expr {$low + $bin_width}] $count]
        lappend lines [format {<text class="count" x="%.1f" y="%.1f" text-anchor="middle">%d</text>} \
            [expr {$x + $bin_pixels / 2}] [expr {$y - 5}] $count]
    }

    # Edge ticks and labels
    set stride [expr {max(1, int(ceil(($bin_count + 1) / double($edge_labels))))}]
    for {set edge 0} {$edge <= $bin_count} {incr edge} {
        set x [expr {$left + $edge * $bin_pixels}]
        lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="black"/>} \
            $x $base $x [expr {$base + 5}]]
        if {($first + $edge) % $stride} continue
        lappend lines [format {<text x="%.1f" y="%d" text-anchor="middle">%.2f</text>} \
            $x [expr {$base + 20}] [expr {($first + $edge) * $bin_width}]]
    }

    # Axes and their names
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} \
        $left $base [expr {$width - $right}] $base]
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} $left $top $left $base]
    lappend lines [format {<text x="%.1f" y="%d" text-anchor="middle">frequency difference over the mean (%%)</text>} \
        [expr {$left + $plot_width / 2.0}] [expr {$height - 30}]]
    lappend lines [format {<text text-anchor="middle" transform="translate(25 %.1f) rotate(-90)">samples</text>} \
        [expr {$top + $plot_height / 2.0}]]
    lappend lines </svg>
    return [join $lines \n]\n
}

proc histogram::main {folder out} {
    variable spread_row
    variable balance_row

    # Samples from the logs
    set samples [samples $folder]
    set count [llength $samples]
    puts "histogram: $count samples read"
    set mismatches [lmap sample $samples {dict get $sample mismatch}]
    set fasters [lmap sample $samples {dict get $sample faster}]
    set spread [sigma $mismatches]
    set faster [tcl::mathop::+ {*}$fasters]

    # Logs against signoff's own figures
    check [file join $folder values.csv] $count [dict create $spread_row $spread $balance_row [mean $fasters]]
    puts "histogram: sigma and share agree with values.csv"
    set sigma [significant $spread 3]
    puts "histogram: sigma $sigma %, ring A faster in $faster of $count"

    # Summary and picture
    set share [expr {round(100.0 * $faster / $count)}]
    set summary "$count samples, sigma $sigma %, ring A faster in $faster of $count ($share %)"
    char::write_text $out [svg [bins $mismatches] $summary]
    puts "histogram: wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/histogram.tcl SPEC_FOLDER OUT_SVG"
        exit 2
    }
    if {[catch {histogram::main {*}$argv} message]} {
        puts "histogram: FAIL $message"
        exit 1
    }
    exit 0
}
