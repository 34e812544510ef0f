# Template check on the routed block, tests
#
# Usage: openroad -no_init -no_splash -exit tests/template/test_template_block.tcl, from the repository's root
#
# Needs build/block/6_final.odb of `make block`. Writes damaged copies to
# build/tests/template and runs the dump and the check on each, as
# `make block` runs them on the block itself.

source [file join [file dirname [info script]] .. harness.tcl]
test::setup template

namespace eval block {
    variable routed [file join $test::root build block 6_final.odb]

    # One track of a horizontal layer, the pitch of block/make_tracks.tcl
    variable track 420
}

# Dump and check of one database, as exit status and output lines
# Drop the line that exec adds on a nonzero exit status.
proc block::check {odb name} {
    set dump [test::scratch $name.dump.txt]
    set ::env(TEMPLATE_ODB) $odb
    set ::env(TEMPLATE_DUMP) $dump
    set output [exec openroad -no_init -no_splash -exit [file join $test::root block template_dump.tcl]]
    foreach line [split $output \n] {
        puts "    $line"
    }
    set status [catch {exec tclsh [file join $test::root block template_check.tcl] $dump} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    foreach line $lines {
        puts "    $line"
    }
    list $code $lines
}

# Copy of the routed block, changed by a script on its block
proc block::damaged {name script} {
    variable routed
    set copy [test::scratch $name.odb]
    file mkdir [file dirname $copy]
    file copy -force $routed $copy
    set database [odb::dbDatabase_create]
    odb::read_db $database $copy
    set block [[$database getChip] getBlock]
    apply [list {block} $script] $block
    odb::write_db $database $copy
    odb::dbDatabase_destroy $database
    return $copy
}

# Lines matching each pattern given
proc block::including {lines args} {
    foreach wanted $args {
        if {[lsearch -glob $lines "template check: $wanted"] < 0} {
            error "no line 'template check: $wanted'"
        }
    }
}


test::case "the routed block exists" {
    if {![file isfile $block::routed]} {
        error "no $block::routed: run make block first"
    }
}

test::case "the routed block passes and its dump leaves it unchanged" {
    set copy [test::scratch unchanged.odb]
    file mkdir [file dirname $copy]
    file copy -force $block::routed $copy
    lassign [block::check $copy unchanged] code lines
    test::equal $code 0
    test::equal [lindex $lines end] "template check: pass"
    exec cmp $block::routed $copy
}

# Moved by one track
# Move the Metal2 hop of ring_b_node_5 up by one track, destroying and
# drawing its box again, as dbSBox has no setter for its rectangle.
test::case "a ring B hop moved up by one track fails" {
    set copy [block::damaged moved_track {
        set net [$block findNet ring_b_node_5]
        set moved 0
        foreach special [$net getSWires] {
            foreach box [$special getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal2"} {
                    continue
                }
                set layer [$box getTechLayer]
                set corners [list [$box xMin] [expr {[$box yMin] + $block::track}] \
                    [$box xMax] [expr {[$box yMax] + $block::track}]]
                odb::dbSBox_destroy $box
                odb::dbSBox_create $special $layer {*}$corners NONE
                incr moved
            }
        }
        if {$moved != 1} {
            error "ring_b_node_5 has $moved Metal2 wire boxes, not 1"
        }
    }]
    lassign [block::check $copy moved_track] code lines
    test::equal $code 1
    test::equal [lindex $lines end] "template check: FAIL, 2 findings"
    block::including $lines "ring_a_node_5 special Metal2 * has no twin in ring_b_node_5" \
        "ring_b_node_5 special Metal2 * has no twin in ring_a_node_5"
}

# Foreign wire in the halo
# Append a Metal4 path to the routed wire of enable, from outside ring A's
# halo to 0.8 um inside its left edge, clear of the template box.
test::case "a foreign wire in ring A's halo fails" {
    set copy [block::damaged foreign_wire {
        set net [$block findNet enable]
        set layer [[[$block getDataBase] getTech] findLayer Metal4]
        set left [[$block findInst ring_a_guard_fill_0_0] getBBox]
        set x [expr {[$left xMin] - 1300}]
        set y [expr {[$left yMin] + 1470}]
        set encoder [odb::dbWireEncoder]
        $encoder append [$net getWire]
        $encoder newPath $layer ROUTED
        $encoder addPoint [expr {$x - 2000}] $y
        $encoder addPoint $x $y
        $encoder end
    }]
    lassign [block::check $copy foreign_wire] code lines
    test::equal $code 1
    test::equal [lindex $lines end] "template check: FAIL, 1 finding"
    block::including $lines "net enable regular Metal4 * lies in the halo of ring A, *"
}

test::summary
