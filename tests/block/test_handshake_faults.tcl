# Gate-level cases against deliberate handshake faults, test

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. rings commands.tcl]
test::setup block

# Fault runs
# Each fault is a patch of tests/faults that the test applies to a copy
# of the synthesised netlist, build/block/puf_tracker.v, in a scratch
# tree that also holds the block's scripts, the netlist's SDF and the
# ring figures. A fault with an STA entry runs block/sta.tcl on the copy
# at both corners, which must fail on that figure and writes the copy's
# own SDF. The cases named then run at both corners, and each must fail
# in block/bench/check_steps.tcl with the words given. Needs the
# synthesised block of make block-netlist and PDK_ROOT.
set faults {
    handshake_no_ready {
        sta {}
        cases {*/skew_0.5 */near_b_later}
        words {lost step}
    }
    handshake_request_not_held {
        sta {}
        cases {*/equal */skew_0.5}
        words {short acknowledge}
    }
    chain_late_clear {
        sta chain_clear_margin
        cases {*/follow_a}
        words {wrong test}
    }
}
set jobs 2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# Scratch tree with copies of the block's scripts and synthesised files
proc copy_tree {name} {
    set tree [test::scratch faults $name]
    file delete -force $tree
    foreach path {block lib char/files.tcl cells/sr_ring_stage_1.v cells/sr_arbiter_1.v signoff/sown_ring.limits.toml
            build/block/puf_tracker.v build/block/puf_tracker_typ.sdf build/block/puf_tracker_slow.sdf
            build/block/rings/figures.txt} {
        set from [file join $test::root $path]
        if {![file exists $from]} {
            error "no $from: make block-netlist first"
        }
        file mkdir [file dirname [file join $tree $path]]
        file copy $from [file join $tree $path]
    }
    return $tree
}

# Scratch tree with a patched netlist
proc fault_tree {name} {
    set tree [copy_tree $name]
    set patch [file join $test::root tests faults $name.patch]
    lassign [commands::status patch -p1 -d $tree -i $patch] status output
    if {$status != 0} {
        error "$name.patch does not apply: $output"
    }
    return $tree
}

# Cases of a patterns list that failed, with their problems
proc failed_cases {output} {
    set failed [dict create]
    foreach line [commands::matching $output {^block sim: FAIL [a-z]+/\S+: }] {
        regexp {^block sim: FAIL ([a-z]+/\S+): (.*)$} $line -> key problem
        dict set failed $key $problem
    }
    return $failed
}

foreach {name fault} $faults {
    test::case "$name.patch applies to a copy of the synthesised netlist" {
        set tree [fault_tree $name]
        set changed [commands::status diff [file join $test::root build block puf_tracker.v] [file join $tree build block puf_tracker.v]]
        test::equal [lindex $changed 0] 1
    }

    if {[dict get $fault sta] ne ""} {
        test::case "$name fails block/sta.tcl on [dict get $fault sta] at both corners" {
            set tree [test::scratch faults $name]
            set here [pwd]
            cd $tree
            try {
                foreach corner {typ slow} {
                    puts "block: block/sta.tcl at $corner on the $name copy"
                    flush stdout
                    set env(STA_CORNER) $corner
                    lassign [commands::status sta -no_init -no_splash -exit block/sta.tcl] status output
                    set verdict [commands::matching $output {^sta: (FAIL|pass) at }]
                    puts "block: $name $corner: exit $status, [join $verdict]"
                    test::equal $status 1
                    if {[lsearch -regexp $verdict "FAIL at $corner: .*\\m[dict get $fault sta]\\M"] < 0} {
                        error "$corner did not fail on [dict get $fault sta]: [join [lrange [split $output \n] end-4 end] { | }]"
                    }
                }
            } finally {
                unset -nocomplain env(STA_CORNER)
                cd $here
            }
        }
    }

    foreach pattern [dict get $fault cases] {
        test::case "$name fails $pattern at both corners with [dict get $fault words]" {
            set tree [test::scratch faults $name]
            puts "block: running $pattern on the $name copy, $jobs jobs"
            flush stdout
            lassign [commands::status tclsh [file join $tree block bench run_cases.tcl] --jobs $jobs --only $pattern] status output
            set failed [failed_cases $output]
            foreach corner {typ slow} {
                set key $corner/[file tail $pattern]
                if {![dict exists $failed $key]} {
                    error "exit $status, $key did not fail: [join [lrange [split $output \n] end-6 end] { | }]"
                }
                puts "block: $name $key: [dict get $failed $key]"
                if {[string first [dict get $fault words] [dict get $failed $key]] < 0} {
                    error "$key failed, but not with '[dict get $fault words]': [dict get $failed $key]"
                }
            }
            test::equal $status 1
        }
    }
}

# SDF written after the chain's reset arcs were disabled
test::case "an SDF with a chain stage's reset arc at zero fails before any case runs" {
    set tree [copy_tree zero_arc]
    set sdf [file join $tree build block puf_tracker_typ.sdf]
    set text [test::text $sdf]
    set pattern {(\(INSTANCE chain_1\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A X [^\n]*\n\s*\(IOPATH B X )[^\n]*}
    if {![regsub $pattern $text {\1(0.000::0.000) (0.000::0.000))} text]} {
        error "no IOPATH B X of chain_1 in $sdf"
    }
    test::write $sdf $text
    lassign [commands::status tclsh [file join $tree block bench run_cases.tcl] --jobs 1 --only typ/equal] status output
    test::equal $status 1
    if {[string first "arcs have zero delay" $output] < 0 || [string first "chain_1/B->X" $output] < 0} {
        error "unexpected output: [join [lrange [split $output \n] end-4 end] { | }]"
    }
    test::equal [file exists [file join $tree build block sim typ equal]] 0
}

test::summary
