# Block stages and the block selection of block/sta.tcl, tests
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

# Exit status and output of block/sta.tcl in a root, STA_BLOCK unset when empty
proc run_sta {root block} {
    set script [file join $test::root block sta.tcl]
    set here [pwd]
    set saved [array get ::env STA_BLOCK]
    if {$block eq ""} {
        unset -nocomplain ::env(STA_BLOCK)
    } else {
        set ::env(STA_BLOCK) $block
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
        unset -nocomplain ::env(STA_BLOCK)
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

# Block selection of block/sta.tcl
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

test::case "sta.tcl without STA_BLOCK times the synthesised netlist" {
    set root [stub_root sta_default {build/block/6_final.v build/block/6_final.spef}]
    lassign [run_sta $root ""] status output
    test::equal $status 2
    if {[string first "netlist block: build/block/puf_tracker.v does not exist" $output] < 0} {
        error "unexpected output: $output"
    }
}

test::summary
