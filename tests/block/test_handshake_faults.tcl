# Gate-level cases against deliberate handshake faults, test

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. rings commands.tcl]
test::setup block

# Fault runs
# Each fault is a patch of tests/faults that the test applies to a copy
# of the synthesised netlist, build/block/puf_tracker.v, in a scratch
# tree that also holds the bench's scripts and the netlist's SDF and ring
# figures. The cases named run there at both corners, and each must fail
# in block/bench/check_steps.tcl with the words given. Needs the
# synthesised block of make block-netlist and PDK_ROOT.
set faults {
    handshake_no_ready {
        cases {*/skew_0.5 */near_b_later}
        words {lost step}
    }
    handshake_request_not_held {
        cases {*/equal */skew_0.5}
        words {short acknowledge}
    }
}
set jobs 2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# Scratch tree with a patched netlist
proc fault_tree {name} {
    set tree [test::scratch faults $name]
    file delete -force $tree
    foreach path {block/bench block/stages.tcl char/files.tcl cells/sr_ring_stage_1.v cells/sr_arbiter_1.v
            build/block/puf_tracker.v build/block/puf_tracker_typ.sdf build/block/puf_tracker_slow.sdf
            build/block/rings/figures.txt} {
        set from [file join $test::root $path]
        if {![file exists $from]} {
            error "no $from: make block-netlist first"
        }
        file mkdir [file dirname [file join $tree $path]]
        file copy $from [file join $tree $path]
    }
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

test::summary
