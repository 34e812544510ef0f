# Mismatch histogram tests
#
# Usage: tclsh tests/doc/test_histogram.tcl, from the repository's root
#
# The good spec folder in tests/cases/doc holds three samples:
#
#   sample  mismatch_pct  a_faster
#   1        0.10         1
#   2        0.20         1
#   3       -0.30         0

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. doc histogram.tcl]
test::setup doc

set script [file join $test::root doc histogram.tcl]

# Good spec folder in scratch
#
# The committed logs are run.out, since the repository ignores *.log.
proc spec {name} {
    set folder [test::scratch $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [test::fixture good] $folder
    foreach path [glob [file join $folder pair typ_sample_* run.out]] {
        file rename $path [file join [file dirname $path] run.log]
    }
    return $folder
}

# One edit to a file
proc edit {folder name from to} {
    set path [file join $folder $name]
    set text [test::text $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "$path has no '$from'"
    }
    test::write $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Log of one sample
proc log {number} {
    file join pair typ_sample_$number run.log
}

# Whole script on a folder
proc run {folder} {
    exec tclsh $::script $folder [file join $folder histogram.svg]
}

proc run_fails {words folder} {
    set message [test::fails $words {run $folder}]
    if {![regexp -line {^histogram: FAIL } $message]} {
        error "no FAIL line in: $message"
    }
}

# Figures of the sample logs
proc figures {folder key} {
    lmap sample [histogram::samples $folder] {dict get $sample $key}
}

# Bars of a drawn histogram
proc bars {path} {
    set found [regexp -all -inline {<title>from (\S+) to (\S+) %: (\d+)</title>} [test::text $path]]
    lmap {whole low high count} $found {list $low $high $count}
}


# Sample logs
test::case "every sample is read in sample order" {
    set folder [spec read]
    test::equal [figures $folder number] {1 2 3}
    test::equal [figures $folder faster] {1 1 0}
    foreach got [figures $folder mismatch] wanted {0.10 0.20 -0.30} {
        test::near $got $wanted 1e-12
    }
}

test::case "samples are sorted by number, not by name" {
    set folder [spec numbered]
    file rename [file join $folder pair typ_sample_3] [file join $folder pair typ_sample_10]
    test::equal [figures $folder number] {1 2 10}
    test::equal [figures $folder faster] {1 1 0}
}

test::case "a missing spec folder fails" {
    test::fails "no spec folder" {histogram::samples [test::scratch absent]}
}

test::case "a spec folder without samples fails" {
    set folder [test::scratch empty]
    file delete -force $folder
    file mkdir [file join $folder pair]
    test::fails "no typ sample folders" {histogram::samples $folder}
}

test::case "a sample folder without a number fails" {
    set folder [spec unnumbered]
    file rename [file join $folder pair typ_sample_3] [file join $folder pair typ_sample_x]
    test::fails "not a numbered sample folder" {histogram::samples $folder}
}

test::case "a sample without its log fails" {
    set folder [spec no_log]
    file delete [file join $folder [log 2]]
    test::fails "cannot read" {histogram::samples $folder}
}

test::case "a log without mismatch_pct fails" {
    set folder [spec no_mismatch]
    edit $folder [log 2] "mismatch_pct = 2.0000000000e-01\n" ""
    test::fails "no figure mismatch_pct" {histogram::samples $folder}
}

test::case "a log without a_faster fails" {
    set folder [spec no_faster]
    edit $folder [log 1] "a_faster = 1.0000000000e+00\n" ""
    test::fails "no figure a_faster" {histogram::samples $folder}
}

test::case "a garbled figure fails: nan, 1.2x and empty" {
    foreach garbled {nan 1.2x ""} {
        set folder [spec garbled]
        edit $folder [log 2] "mismatch_pct = 2.0000000000e-01" "mismatch_pct = $garbled"
        test::fails "is '$garbled', not a number" {histogram::samples $folder}
    }
}

test::case "a figure given twice with different values fails" {
    set folder [spec differing]
    edit $folder [log 3] "a_faster = 0.0000000000e+00\n" "a_faster = 0.0000000000e+00\na_faster = 1.0000000000e+00\n"
    test::fails "differing values" {histogram::samples $folder}
}

test::case "a figure given twice alike passes" {
    set folder [spec twice]
    edit $folder [log 3] "mismatch_pct = -3.000000000e-01\n" "mismatch_pct = -3.000000000e-01\nmismatch_pct = -3.0e-01\n"
    test::near [lindex [figures $folder mismatch] 2] -0.30 1e-12
}

test::case "an a_faster of 0.5 fails" {
    set folder [spec half]
    edit $folder [log 1] "a_faster = 1.0000000000e+00" "a_faster = 5.0000000000e-01"
    test::fails "neither 0 nor 1" {histogram::samples $folder}
}

# CSV quoting
test::case "quoted fields keep their commas and doubled quotes" {
    set records [histogram::csv_records "row,where,value\r\npair_spread,\"typ, sigma of 3 samples\",0.26\nnote,\"a \"\"b\"\"\",\nlast,,1"]
    test::equal [llength $records] 4
    test::equal [lindex $records 0] {row where value}
    test::equal [lindex $records 1] {pair_spread {typ, sigma of 3 samples} 0.26}
    test::equal [lindex $records 2] {note {a "b"} {}}
    test::equal [lindex $records 3] {last {} 1}
}

test::case "an unclosed quote fails" {
    test::fails "not closed" {histogram::csv_records "row,where\npair_spread,\"typ, sigma of 3\n"}
}

# Statistics of values.csv
test::case "the good values.csv gives value and count" {
    set folder [spec values]
    set spread [histogram::statistic [file join $folder values.csv] pair_spread]
    test::near [dict get $spread value] 0.2645751311064591 1e-15
    test::equal [dict get $spread count] 3
    set balance [histogram::statistic [file join $folder values.csv] pair_balance]
    test::near [dict get $balance value] 0.6666666666666666 1e-15
    test::equal [dict get $balance count] 3
}

test::case "a row of another corner is passed over" {
    set folder [spec slow_row]
    edit $folder values.csv "pair_spread," "pair_spread,\"slow, sigma of 5 samples\",9.9,%,layout\npair_spread,"
    test::near [dict get [histogram::statistic [file join $folder values.csv] pair_spread] value] 0.2645751311064591 1e-15
}

test::case "a missing values.csv fails" {
    set folder [spec no_values]
    file delete [file join $folder values.csv]
    test::fails "cannot read" {histogram::statistic [file join $folder values.csv] pair_spread}
    run_fails "cannot read" $folder
}

test::case "a values.csv without pair_spread fails" {
    set folder [spec no_spread]
    edit $folder values.csv "pair_spread,\"typ, sigma of 3 samples\",0.2645751311064591,%,layout\n" ""
    test::fails "no row pair_spread at typ" {histogram::statistic [file join $folder values.csv] pair_spread}
    run_fails "no row pair_spread" $folder
}

test::case "a values.csv without pair_balance fails" {
    set folder [spec no_balance]
    edit $folder values.csv "pair_balance," "ring_balance,"
    run_fails "no row pair_balance" $folder
}

test::case "a values.csv value that is not a number fails" {
    set folder [spec garbled_value]
    edit $folder values.csv ",0.2645751311064591," ",0.26x,"
    test::fails "is '0.26x', not a number" {histogram::statistic [file join $folder values.csv] pair_spread}
}

test::case "a row without a sample count fails" {
    set folder [spec no_count]
    edit $folder values.csv "mean of 3 samples" "mean"
    test::fails "no sample count" {histogram::statistic [file join $folder values.csv] pair_balance}
}

test::case "a count of 4 for 3 logs fails" {
    set folder [spec count]
    edit $folder values.csv "sigma of 3 samples" "sigma of 4 samples"
    run_fails "pair_spread is over 4 samples, the logs hold 3" $folder
}

test::case "a sigma 1% off fails" {
    set folder [spec sigma_off]
    edit $folder values.csv 0.2645751311064591 0.2672208824175237
    run_fails "pair_spread is 0.2672208824, the logs give 0.2645751311" $folder
}

test::case "a balance off fails" {
    set folder [spec balance_off]
    edit $folder values.csv 0.6666666666666666 0.3333333333333333
    run_fails "pair_balance is 0.3333333333" $folder
}

test::case "agreement is 1e-6 relative, or 1e-9 off a reference of 0" {
    test::equal [histogram::agrees 1.0000009 1.0] 1
    test::equal [histogram::agrees 0.9999991 1.0] 1
    test::equal [histogram::agrees 1.0000011 1.0] 0
    test::equal [histogram::agrees 0.9999989 1.0] 0
    test::equal [histogram::agrees -1.0000009 -1.0] 1
    test::equal [histogram::agrees 0.9e-9 0] 1
    test::equal [histogram::agrees -1.1e-9 0] 0
}

# Sigma and mean by hand
test::case "the sigma of the good samples is sqrt(0.07)" {
    # Mean (0.10 + 0.20 - 0.30) / 3 = 0, squares 0.01 + 0.04 + 0.09 = 0.14, over 3 - 1
    test::near [histogram::sigma {0.10 0.20 -0.30}] [expr {sqrt(0.14 / 2)}] 1e-12
    test::near [histogram::sigma {0.10 0.20 -0.30}] 0.2645751311 1e-10
}

test::case "the sigma of 1, 2 and 4 is sqrt(7/3)" {
    # Mean 7/3, deviations -4/3, -1/3 and 5/3, squares 42/9, over 3 - 1
    test::near [histogram::sigma {1 2 4}] 1.5275252317 1e-10
}

test::case "a sigma of one sample fails" {
    test::fails "2 samples or more" {histogram::sigma {0.1}}
}

test::case "the mean of a_faster 1, 1 and 0 is 2/3" {
    test::near [histogram::mean {1 1 0}] 0.6666666667 1e-10
}

# Bins and labels
test::case "the range is least and greatest in any order" {
    test::equal [histogram::range {-0.30 0.10 0.20}] {-0.30 0.20}
    test::equal [histogram::range {0.20 0.10 -0.30}] {-0.30 0.20}
    test::equal [histogram::range {0.20 -0.30 0.10}] {-0.30 0.20}
    test::equal [histogram::range {0.10 0.20 -0.30}] {-0.30 0.20}
}

test::case "the good samples fill bins -0.50 and 0.00, least first or last" {
    test::equal [histogram::bins {-0.30 0.10 0.20}] {first -2 counts {1 0 2}}
    test::equal [histogram::bins {0.10 0.20 -0.30}] {first -2 counts {1 0 2}}
}

test::case "a value on an edge falls in the bin above it" {
    test::equal [histogram::bins {0.25 0.50}] {first 1 counts {1 1}}
    test::equal [histogram::bins {-0.25 0.0}] {first -1 counts {1 1}}
}

test::case "one sample is one bin" {
    test::equal [histogram::bins {0.10}] {first 0 counts 1}
}

test::case "count ticks take at most ten steps of 1, 2 or 5" {
    test::equal [histogram::tick_step 2] 1
    test::equal [histogram::tick_step 10] 1
    test::equal [histogram::tick_step 11] 2
    test::equal [histogram::tick_step 30] 5
    test::equal [histogram::tick_step 60] 10
}

test::case "sigma is given to 3 significant digits" {
    test::equal [histogram::significant 0.7322229661331281 3] 0.732
    test::equal [histogram::significant 0.2645751311064591 3] 0.265
    test::equal [histogram::significant 1.2 3] 1.20
    test::equal [histogram::significant 12.34 3] 12.3
    test::equal [histogram::significant 0.9996 3] 1.00
    test::equal [histogram::significant 0 3] 0
}

# Whole script
test::case "the good folder draws one bar per occupied bin with its count" {
    set folder [spec drawn]
    set output [run $folder]
    foreach line {
        "histogram: 3 samples read"
        "histogram: sigma 0.265 %, ring A faster in 2 of 3"
    } {
        if {[lsearch -exact [split $output \n] $line] < 0} {
            error "no line '$line' in: $output"
        }
    }
    set path [file join $folder histogram.svg]
    test::equal [lindex [split $output \n] end] "histogram: wrote $path"
    test::equal [bars $path] {{-0.50 -0.25 1} {0.00 0.25 2}}
    set found [regexp -all -inline {<text class="count"[^>]*>(\d+)</text>} [test::text $path]]
    test::equal [lmap {whole count} $found {set count}] {1 2}
}

test::case "the picture has its heading, labels and edges" {
    set folder [spec labelled]
    run $folder
    set text [test::text [file join $folder histogram.svg]]
    set lines [split $text \n]
    test::equal [lindex $lines 0] {<?xml version="1.0" encoding="UTF-8"?>}
    if {![string match "<!-- Generated by doc/histogram.tcl*-->" [lindex $lines 1]]} {
        error "second line is not the generator comment: [lindex $lines 1]"
    }
    test::equal [lindex $lines end-1] </svg>
    foreach words {
        ">Ring pair under mismatch, typical corner<"
        ">3 samples, sigma 0.265 %, ring A faster in 2 of 3 (67 %)<"
        ">frequency difference over the mean (%)<"
        ">samples<"
    } {
        if {[string first $words $text] < 0} {
            error "no text $words"
        }
    }
    set edges [lmap {whole edge} [regexp -all -inline {text-anchor="middle">(-?\d+\.\d\d)</text>} $text] {set edge}]
    test::equal $edges {-0.50 -0.25 0.00 0.25}
    set counts [lmap {whole count} [regexp -all -inline {text-anchor="end">(\d+)</text>} $text] {set count}]
    test::equal $counts {0 1 2 3}
}

test::case "the least sample first or last draws the same bars" {
    set last [spec least_last]
    run $last
    set first [spec least_first]
    file rename [file join $first pair typ_sample_1] [file join $first pair swap]
    file rename [file join $first pair typ_sample_3] [file join $first pair typ_sample_1]
    file rename [file join $first pair swap] [file join $first pair typ_sample_3]
    test::equal [lindex [figures $first mismatch] 0] -0.3
    run $first
    test::equal [bars [file join $first histogram.svg]] [bars [file join $last histogram.svg]]
    test::equal [llength [bars [file join $first histogram.svg]]] 2
}

test::case "the script exits 1 on a missing folder" {
    set folder [test::scratch absent]
    test::fails "histogram: FAIL no spec folder" {run $folder}
    test::equal [lindex $::errorCode 0] CHILDSTATUS
    test::equal [lindex $::errorCode 2] 1
}

test::summary
