# Characteriser of sown-ring cells

set char_folder [file dirname [file normalize [info script]]]
foreach part {files data decks runs measures liberty} {
    source [file join $char_folder $part.tcl]
}

namespace eval char {
    variable usage "usage: tclsh char/characterise.tcl --corner NAME --out FILE \[--jobs N\] \[--timeout SECONDS\]
       \[--netlists FOLDER\] \[--work FOLDER\] \[--slews LIST\] \[--loads LIST\] CELL...
  --jobs      ngspice processes at once (default: CHAR_JOBS, else 2)
  --timeout   seconds that one ngspice process may take (default 600)
  --netlists  folder of the extracted CELL.spice (default build/extracted)
  --work      folder of the run folders (default build/char)
  --slews, --loads  a grid of your own, in ns and pF, for quick checks"
}

proc char::options {arguments} {
    variable usage
    set options [dict create jobs 2 timeout 600 netlists build/extracted work build/char]
    if {[info exists ::env(CHAR_JOBS)] && $::env(CHAR_JOBS) ne ""} {
        dict set options jobs $::env(CHAR_JOBS)
    }
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corner - --out - --jobs - --timeout - --netlists - --work - --slews - --loads {
                if {![llength $arguments]} {
                    error "$word needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word\n$usage"
                }
                lappend cells $word
            }
        }
    }
    foreach key {corner out} {
        if {![dict exists $options $key]} {
            error "--$key is missing\n$usage"
        }
    }
    if {![llength $cells]} {
        error "no cell is named\n$usage"
    }
    dict set options cells $cells
    return $options
}

proc char::progress {corner name outcome} {
    set seconds [format %.1f [dict get $outcome seconds]]
    if {[dict get $outcome status] eq "done"} {
        puts "characterise: $corner $name: ngspice done in $seconds s"
    } else {
        puts "characterise: $corner $name: [dict get $outcome message]"
    }
    flush stdout
}

# Run folders: one for each arc, one for leakage
proc char::prepare_runs {cells netlists setup corner_name work} {
    set corner [dict get $setup corners $corner_name]
    set runs {}
    dict for {cell description} $cells {
        set text [dict get $netlists $cell text]
        set ports [dict get $netlists $cell ports]
        set base [file join $work $corner_name $cell]
        foreach arc [dict get $description arcs] {
            set part [string map {: _ = ""} [arc_name $arc]]
            set deck [arc_deck $cell $description $arc $corner_name $corner $setup $cell.spice $ports]
            prepare_run [file join $base $part] $deck $cell $text [dict get $setup kit]
            lappend runs [dict create name $cell/$part folder [file join $base $part] cell $cell arc $arc]
        }
        set deck [leakage_deck $cell $description $corner_name $corner $cell.spice $ports]
        prepare_run [file join $base leakage] $deck $cell $text [dict get $setup kit]
        lappend runs [dict create name $cell/leakage folder [file join $base leakage] cell $cell]
    }
    return $runs
}

# Results of every run, with every fault at once
proc char::collect {runs outcomes cells setup vdd} {
    set slews [deck_index [dict get $setup slews] e-9]
    set loads [deck_index [dict get $setup loads] e-12]
    set faults {}
    set measured [dict create]
    foreach run $runs {
        set outcome [dict get $outcomes [dict get $run name]]
        if {[dict get $outcome status] ne "done"} {
            lappend faults "[dict get $run name]: [dict get $outcome message]"
            continue
        }
        set cell [dict get $run cell]
        set log [file join [dict get $run folder] ngspice.log]
        try {
            set text [read_log $log]
            if {[dict exists $run arc]} {
                set arc [dict get $run arc]
                set edges [arc_edges $arc]
                set points [arc_points $text $log $slews $loads $edges]
                dict set measured $cell arcs [arc_name $arc] \
                    [arc_tables $points $slews $loads $vdd [dict get $arc sense] $log $edges]
            } else {
                dict set measured $cell leakage [leakage_states $text $log [dict get $cells $cell inputs]]
            }
        } on error message {
            lappend faults $message
        }
    }
    if {[llength $faults]} {
        error "[llength $faults] of [llength $runs] runs failed:\n  [join $faults "\n  "]"
    }
    return $measured
}

proc char::main {arguments} {
    set options [options $arguments]

    # Descriptions
    set setup [load_corners [file join $::char_folder corners.tcl]]
    set described [load_cells [file join $::char_folder cells.tcl]]
    foreach key {slews loads} {
        if {[dict exists $options $key]} {
            check_index $key [dict get $options $key]
            dict set setup $key [dict get $options $key]
        }
    }
    set corner_name [dict get $options corner]
    if {![dict exists $setup corners $corner_name]} {
        error "unknown corner $corner_name; corners.tcl has [join [dict keys [dict get $setup corners]] {, }]"
    }
    set corner [dict get $setup corners $corner_name]
    set cells [dict create]
    foreach cell [dict get $options cells] {
        if {![dict exists $described $cell]} {
            error "cell $cell is not described in cells.tcl"
        }
        dict set cells $cell [dict get $described $cell]
    }

    # Netlists
    set sources {}
    set netlists [dict create]
    dict for {cell description} $cells {
        set path [file join [dict get $options netlists] $cell.spice]
        set netlist [read_netlist $path $cell]
        check_ports $cell $description [dict get $netlist ports]
        dict set netlists $cell $netlist
        lappend sources $path
    }

    # Simulation
    set work [dict get $options work]
    set runs [prepare_runs $cells $netlists $setup $corner_name $work]
    set jobs [dict get $options jobs]
    puts "characterise: $corner_name: [llength $runs] ngspice runs, $jobs at a time, in [file join $work $corner_name]"
    flush stdout
    set outcomes [run_all $runs $jobs [dict get $options timeout] [dict get $setup kit] [list char::progress $corner_name]]
    set measured [collect $runs $outcomes $cells $setup [dict get $corner vdd]]

    # Liberty
    set library [dict get $setup library]_$corner_name
    set out [dict get $options out]
    write_text $out [liberty_text $library $corner $setup $sources $cells $measured]
    puts "characterise: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        char::main $argv
    } on error message {
        puts stderr "characterise: $message"
        exit 1
    }
}
