# Block stages, ring figures and the inputs of block/sta.tcl, tests
#
# Usage: tclsh tests/block/test_stages.tcl, from the repository's root,
# with OpenSTA's sta on the path

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block stages.tcl]
test::setup block

# Repository root in the scratch folder with the given files, each a stub
proc stub_root {name paths} {
    file delete -force [test::scratch $name]
    file mkdir [test::scratch $name]
    foreach path $paths {
        test::write [test::scratch $name $path] "stub of $path\n"
    }
    return [test::scratch $name]
}

# Exit status and output of block/sta.tcl in a root, at the typical corner
# STA_BLOCK and RING_FIGURES are unset when empty.
proc run_sta {root block {figures ""}} {
    set script [file join $test::root block sta.tcl]
    set here [pwd]
    set names {STA_CORNER STA_BLOCK RING_FIGURES}
    set saved [concat {*}[lmap name $names {array get ::env $name}]]
    foreach {name value} [list STA_CORNER "" STA_BLOCK $block RING_FIGURES $figures] {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    cd $root
    try {
        set status 0
        if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "sta did not run: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    return [list $status $output]
}

# Stages
test::case "the synthesised netlist has no parasitics and writes into build/block" {
    set files [stage::files netlist]
    test::equal [dict get $files netlist] build/block/puf_tracker.v
    test::equal [dict get $files spef] ""
    test::equal [stage::sdf $files typ] build/block/puf_tracker_typ.sdf
}

test::case "the routed block reads its own netlist and SPEF and writes into build/block/routed" {
    set files [stage::files routed]
    test::equal [dict get $files netlist] build/block/6_final.v
    test::equal [dict get $files spef] build/block/6_final.spef
    test::equal [stage::sdf $files slow] build/block/routed/puf_tracker_slow.sdf
}

test::case "an unknown stage fails" {
    test::fails "unknown block 'placed', one of: netlist, routed" {stage::files placed}
}

test::case "a missing file fails by its path" {
    set root [stub_root present {build/block/6_final.v}]
    test::fails "$root/build/block/6_final.spef does not exist" {
        stage::present [list $root/build/block/6_final.v $root/build/block/6_final.spef]
    }
}

test::case "a folder in place of a file fails" {
    set root [stub_root folder {}]
    file mkdir $root/build/block/6_final.spef
    test::fails "does not exist" {stage::present [list $root/build/block/6_final.spef]}
}

test::case "an empty path stands for no file" {
    set root [stub_root empty {build/block/puf_tracker.v}]
    stage::present [list $root/build/block/puf_tracker.v ""]
}

# Ring figures
test::case "the ring figures are the ring simulation's unless RING_FIGURES names a file" {
    set saved [array get ::env RING_FIGURES]
    try {
        unset -nocomplain ::env(RING_FIGURES)
        test::equal [stage::ring_figures] build/block/rings/figures.txt
        set ::env(RING_FIGURES) elsewhere/figures.txt
        test::equal [stage::ring_figures] elsewhere/figures.txt
    } finally {
        unset -nocomplain ::env(RING_FIGURES)
        array set ::env $saved
    }
}

test::case "the ring simulation's figures give each corner its period" {
    test::equal [stage::ring_period [test::fixture figures_good.txt] typ] 1.34103
    test::equal [stage::ring_period [test::fixture figures_good.txt] slow] 2.16118
}

test::case "the corners' lines may come in any order" {
    test::equal [stage::ring_period [test::fixture figures_mixed.txt] typ] 1.34103
    test::equal [stage::ring_period [test::fixture figures_mixed.txt] slow] 2.16118
}

test::case "missing ring figures fail by their path" {
    set path [test::scratch figures_missing.txt]
    file delete $path
    test::fails "cannot read the ring figures $path" {stage::ring_period $path typ}
}

test::case "a line cut short fails at any corner" {
    foreach corner {typ slow} {
        test::fails "line 4 is not CORNER KEY VALUE: typ ring_a_ghz" {
            stage::ring_period [test::fixture figures_garbled.txt] $corner
        }
    }
}

test::case "a value that is no number fails" {
    test::fails "line 3 is not CORNER KEY VALUE: typ period_ns nan" {
        stage::ring_period [test::fixture figures_not_number.txt] slow
    }
}

test::case "a corner without its period fails, the other still reads" {
    test::fails "has no period_ns for corner typ" {stage::ring_period [test::fixture figures_no_typ_period.txt] typ}
    test::equal [stage::ring_period [test::fixture figures_no_typ_period.txt] slow] 2.16118
    test::fails "has no period_ns for corner fast" {stage::ring_period [test::fixture figures_good.txt] fast}
}

test::case "a key given twice fails at any corner" {
    foreach corner {typ slow} {
        test::fails "line 5 gives typ period_ns again" {
            stage::ring_period [test::fixture figures_twice.txt] $corner
        }
    }
}

test::case "a zero or negative period fails" {
    test::fails "gives corner slow a period_ns of 0, not above zero" {
        stage::ring_period [test::fixture figures_zero.txt] slow
    }
    test::fails "gives corner typ a period_ns of -1.34103, not above zero" {
        stage::ring_period [test::fixture figures_negative.txt] typ
    }
}

# Counter clock limits
test::case "each corner reads its own counter clock limit, typical row first" {
    test::equal [stage::rate_limit [test::fixture limits_typ_first.toml] typ] {counter_clock_typ 400}
    test::equal [stage::rate_limit [test::fixture limits_typ_first.toml] slow] {counter_clock_slow 250}
}

test::case "each corner reads its own counter clock limit, slow row first" {
    test::equal [stage::rate_limit [test::fixture limits_slow_first.toml] typ] {counter_clock_typ 401}
    test::equal [stage::rate_limit [test::fixture limits_slow_first.toml] slow] {counter_clock_slow 250.5}
}

test::case "the project's limits give 400 MHz at typ and 250 MHz at slow" {
    set limits [file join $test::root signoff sown_ring.limits.toml]
    test::equal [stage::rate_limit $limits typ] {counter_clock_typ 400}
    test::equal [stage::rate_limit $limits slow] {counter_clock_slow 250}
}

test::case "a corner without a counter clock row fails" {
    test::fails "has 0 rows of handshake.rate_mhz for corner fast, not one" {
        stage::rate_limit [test::fixture limits_typ_first.toml] fast
    }
}

test::case "two counter clock rows for one corner fail" {
    test::fails "has 2 rows of handshake.rate_mhz for corner typ, not one" {
        stage::rate_limit [test::fixture limits_two_rows.toml] typ
    }
    test::equal [stage::rate_limit [test::fixture limits_two_rows.toml] slow] {counter_clock_both 250}
}

test::case "missing limits fail by their path" {
    set path [test::scratch limits_missing.toml]
    file delete $path
    test::fails "cannot read the limits $path" {stage::rate_limit $path typ}
}

test::case "limits that are no TOML fail" {
    test::fails "cannot read the limits [test::fixture limits_garbled.toml]" {
        stage::rate_limit [test::fixture limits_garbled.toml] typ
    }
}

test::case "a min that is text or in another unit fails" {
    test::fails "row counter_clock_typ has no min above zero in MHz" {
        stage::rate_limit [test::fixture limits_text_min.toml] typ
    }
    test::fails "row counter_clock_typ has no min above zero in MHz" {
        stage::rate_limit [test::fixture limits_other_unit.toml] typ
    }
}

# Rate against the bound
test::case "a loop just short of the bound's time passes, one just over it fails" {
    # 1.05 times 400 MHz is 420 MHz, a loop of 2.38095 ns
    lassign [stage::rate_verdict 2.3805 400 1.05] rate bound met
    test::near $rate 420.08 0.0001
    test::near $bound 420.0 1e-9
    test::equal $met 1
    lassign [stage::rate_verdict 2.3815 400 1.05] rate bound met
    test::near $rate 419.90 0.0001
    test::equal $met 0
}

test::case "the slow corner's bound holds the same way" {
    # 1.05 times 250 MHz is 262.5 MHz, a loop of 3.80952 ns
    test::equal [lindex [stage::rate_verdict 3.8090 250 1.05] 2] 1
    test::equal [lindex [stage::rate_verdict 3.8100 250 1.05] 2] 0
}

test::case "a loop of no time or no number fails" {
    test::fails "loop time 0 is not a time above zero" {stage::rate_verdict 0 400 1.05}
    test::fails "loop time nan is not a time above zero" {stage::rate_verdict nan 400 1.05}
    test::fails "loop time  is not a time above zero" {stage::rate_verdict "" 400 1.05}
}

# Inputs of block/sta.tcl
test::case "sta.tcl on the routed block without its SPEF fails, though the synthesised files are there" {
    set root [stub_root sta_spef {build/block/puf_tracker.v build/block/puf_tracker_typ.sdf build/block/6_final.v}]
    lassign [run_sta $root routed] status output
    test::equal $status 2
    if {[string first "routed block: build/block/6_final.spef does not exist" $output] < 0} {
        error "unexpected output: $output"
    }
    test::equal [file exists $root/build/block/routed] 0
    test::equal [test::text $root/build/block/puf_tracker_typ.sdf] "stub of build/block/puf_tracker_typ.sdf\n"
}

test::case "sta.tcl on the routed block without its netlist fails" {
    set root [stub_root sta_netlist {build/block/puf_tracker.v build/block/6_final.spef}]
    lassign [run_sta $root routed] status output
    test::equal $status 2
    if {[string first "routed block: build/block/6_final.v does not exist" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::case "sta.tcl with an unknown block fails" {
    set root [stub_root sta_unknown {}]
    lassign [run_sta $root placed] status output
    test::equal $status 2
    if {[string first "unknown block 'placed'" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::case "sta.tcl without the ring figures fails before it writes" {
    set root [stub_root sta_figures {build/block/6_final.v build/block/6_final.spef}]
    lassign [run_sta $root routed] status output
    test::equal $status 2
    if {[string first "sta: cannot read the ring figures build/block/rings/figures.txt" $output] < 0} {
        error "unexpected output: $output"
    }
    test::equal [file exists $root/build/block/routed] 0
}

test::case "sta.tcl with ring figures that lack the corner's period fails" {
    set root [stub_root sta_period {build/block/puf_tracker.v}]
    lassign [run_sta $root "" [test::fixture figures_no_typ_period.txt]] status output
    test::equal $status 2
    if {[string first "sta: [test::fixture figures_no_typ_period.txt] has no period_ns for corner typ" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::case "sta.tcl without the specification limits fails before it writes" {
    set root [stub_root sta_limits {build/block/puf_tracker.v}]
    lassign [run_sta $root "" [test::fixture figures_good.txt]] status output
    test::equal $status 2
    if {[string first "sta: cannot read the limits signoff/sown_ring.limits.toml" $output] < 0} {
        error "unexpected output: $output"
    }
    test::equal [file exists $root/build/block/puf_tracker_typ.sdf] 0
}

test::case "sta.tcl without STA_BLOCK times the synthesised netlist" {
    set root [stub_root sta_default {build/block/6_final.v build/block/6_final.spef}]
    lassign [run_sta $root ""] status output
    test::equal $status 2
    if {[string first "netlist block: build/block/puf_tracker.v does not exist" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::summary
