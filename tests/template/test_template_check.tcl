# Template check of puf_tracker, tests
#
# Usage: tclsh tests/template/test_template_check.tcl, from the repository's root
#
# Cases are small dumps in tests/cases/template: two rings of two stages,
# ring B 20 rows above ring A, with rails, a TopMetal1 strap, a supply via
# stack and the guard in each halo, a tap that runs out of the halo to the
# first prescaler stage, and a few foreign wires outside.

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. .. block template_check.tcl]
test::setup template
set check::verbose 0

# Findings of a case
proc findings {path} {
    check::run $path
}

proc check {name} {
    findings [test::fixture $name]
}

# Clean case with lines replaced, inserted or removed, in the scratch folder
# Keep the end line's counts when asked, else recount them.
proc edited {name edits {recount 1}} {
    set lines [split [string trimright [test::text [test::fixture clean.txt]] \n] \n]
    foreach {action at text} $edits {
        set index [lsearch -exact $lines $at]
        if {$index < 0} {
            error "the clean case has no line '$at'"
        }
        switch $action {
            replace {lset lines $index $text}
            after {set lines [linsert $lines [expr {$index + 1}] $text]}
            remove {set lines [lreplace $lines $index $index]}
        }
    }
    if {$recount} {
        set counts {}
        foreach kind {instance net shape} {
            lappend counts ${kind}s [llength [lsearch -all -glob $lines "$kind *"]]
        }
        lset lines end "end [join $counts { }]"
    }
    test::write [test::scratch $name] "[join $lines \n]\n"
}

# One finding, equal to the text given
proc single {found wanted} {
    test::equal [llength $found] 1
    test::equal [lindex $found 0] $wanted
}

# Findings that include each text given
proc including {found args} {
    foreach wanted $args {
        if {[lsearch -exact $found $wanted] < 0} {
            error "no finding '$wanted' in: [join $found { | }]"
        }
    }
}


# Cases that pass
test::case "a clean pair 20 rows apart passes" {
    test::equal [check clean.txt] {}
}

test::case "a pair one strap pitch apart in x passes" {
    test::equal [check horizontal.txt] {}
}

test::case "a foreign wire touching the halo's edge passes" {
    test::equal [check halo_outside.txt] {}
}

test::case "a foreign wire touching the halo's top edge passes" {
    set path [edited top_edge.txt {
        after "shape enable regular Metal2 30000 46000 35600 46200 wire"
            "shape enable regular Metal3 40000 51140 45000 51340 wire"
    }]
    test::equal [findings $path] {}
}

# Move between the rings
test::case "a move by an odd number of rows fails" {
    single [check odd_rows.txt] "ring B is ring A moved by 0.000 71.820 um,\
        neither vertical by an even number of 3.78 um rows nor horizontal by a multiple of 75.6 um"
}

# Instances
test::case "an instance offset by one site fails" {
    single [check offset.txt] "ring_b_stage_1 has its origin at 44.640 120.960 um,\
        its twin ring_a_stage_1 moved has it at 44.160 120.960 um"
}

test::case "an instance of another orientation fails" {
    single [check orientation.txt] "ring_b_stage_1 has orientation MY, its twin ring_a_stage_1 R0"
}

test::case "an instance of another master fails" {
    set path [edited master.txt {
        replace "instance ring_b_tie sg13g2_tiehi R0 46080 120960 46080 120960 48000 124740"
            "instance ring_b_tie sg13g2_tielo R0 46080 120960 46080 120960 48000 124740"
    }]
    single [findings $path] "ring_b_tie has master sg13g2_tielo, its twin ring_a_tie sg13g2_tiehi"
}

test::case "a prescaler offset by one row fails" {
    set path [edited prescaler.txt {
        replace "instance prescale_b_0 sg13g2_dfrbp_1 R0 52800 120960 52800 120960 66720 124740"
            "instance prescale_b_0 sg13g2_dfrbp_1 R0 52800 124740 52800 124740 66720 128520"
    }]
    single [findings $path] "prescale_b_0 has its origin at 52.800 124.740 um,\
        its twin prescale_a_0 moved has it at 52.800 120.960 um"
}

test::case "a ring A instance without its ring B twin fails" {
    single [check missing_twin.txt] "ring_a_tie has no twin ring_b_tie in ring B"
}

test::case "a ring B instance without its ring A twin fails" {
    set path [edited spare.txt {
        after "instance ring_b_tie sg13g2_tiehi R0 46080 120960 46080 120960 48000 124740"
            "instance ring_b_spare sg13g2_fill_1 R0 50400 120960 50400 120960 50880 124740"
    }]
    single [findings $path] "ring_b_spare has no twin ring_a_spare in ring A"
}

# Wire shapes of the ring nets
test::case "a ring B wire moved by one Metal3 track fails" {
    set found [check track.txt]
    test::equal [llength $found] 2
    including $found \
        "ring_a_node_0 special Metal3 42.385 46.800 45.015 47.000 um (wire), moved to 42.385 122.400 45.015 122.600 um,\
            has no twin in ring_b_node_0" \
        "ring_b_node_0 special Metal3 42.385 122.820 45.015 123.020 um (wire) has no twin in ring_a_node_0"
}

test::case "an extra shape in ring A only fails" {
    single [check extra_a.txt] "ring_a_node_0 special Metal3 44.800 46.800 45.200 47.300 um (wire),\
        moved to 44.800 122.400 45.200 122.900 um, has no twin in ring_b_node_0"
}

test::case "an extra shape in ring B only fails" {
    single [check extra_b.txt] \
        "ring_b_node_0 special Metal3 44.800 122.400 45.200 122.900 um (wire) has no twin in ring_a_node_0"
}

test::case "a ring B shape on another layer fails" {
    set path [edited layer.txt {
        replace "shape ring_b_tap special Metal4 44030 123840 59620 124040 wire"
            "shape ring_b_tap special Metal5 44030 123840 59620 124040 wire"
    }]
    set found [findings $path]
    test::equal [llength $found] 2
    including $found "ring_b_tap special Metal5 44.030 123.840 59.620 124.040 um (wire) has no twin in ring_a_tap"
}

test::case "a ring B via missing one cut fails" {
    set path [edited cut.txt {
        remove "shape ring_b_node_0 special Via2 44775 122405 44965 122595 Via2_YY" {}
    }]
    single [findings $path] "ring_a_node_0 special Via2 44.775 46.805 44.965 46.995 um (Via2_YY),\
        moved to 44.775 122.405 44.965 122.595 um, has no twin in ring_b_node_0"
}

test::case "a ring B via of another name fails" {
    set path [edited via_name.txt {
        replace "shape ring_b_node_0 special Via2 44775 122405 44965 122595 Via2_YY"
            "shape ring_b_node_0 special Via2 44775 122405 44965 122595 Via2_XX"
    }]
    test::equal [llength [findings $path]] 2
}

test::case "a ring B net without its ring A twin fails" {
    set path [edited net.txt {
        after "net ring_b_tap SIGNAL" "net ring_b_spare SIGNAL"
    }]
    single [findings $path] "net ring_b_spare has no twin ring_a_spare in ring A"
}

# Halo
test::case "a foreign wire just inside the halo's edge fails" {
    single [check halo_inside.txt] "net enable regular Metal4 35.600 46.000 38.330 46.200 um (wire)\
        lies in the halo of ring A, 38.320 43.360 51.920 51.140 um"
}

test::case "a ring B wire in ring A's halo fails" {
    set path [edited other_ring.txt {
        after "shape ring_b_tap special Metal4 44030 123840 59620 124040 wire"
            "shape ring_b_tap special Metal5 44030 48240 44230 48440 wire"
    }]
    set found [findings $path]
    test::equal [llength $found] 17
    including $found "net ring_b_tap special Metal5 44.030 48.240 44.230 48.440 um (wire)\
        lies in the halo of ring A, 38.320 43.360 51.920 51.140 um" \
        "net ring_b_tap special Metal5 44.030 48.240 44.230 48.440 um (wire) lies in the 2.0 um halo\
            of ring A's piece ring_a_node_0 special Metal3 42.385 46.800 45.015 47.000 um (wire)" \
        "instance ring_a_stage_0 sr_ring_stage_1 42.240 45.360 44.160 49.140 um lies in the 2.0 um halo\
            of ring B's piece ring_b_tap special Metal5 44.030 48.240 44.230 48.440 um (wire)"
}

test::case "a foreign patch in ring B's halo fails" {
    set path [edited patch.txt {
        after "shape grant_a regular Metal2 69900 55000 70100 55400 rect"
            "shape grant_a regular Metal2 51800 126600 52100 127000 rect"
    }]
    single [findings $path] "net grant_a regular Metal2 51.800 126.600 52.100 127.000 um (rect)\
        lies in the halo of ring B, 38.320 118.960 51.920 126.740 um"
}

test::case "a block pin of a foreign net in ring A's halo fails" {
    set path [edited pin.txt {
        after "shape enable regular Metal2 30000 46000 35600 46200 wire"
            "shape enable pin Metal3 51000 47000 51920 47200 wire"
    }]
    set found [findings $path]
    test::equal [llength $found] 2
    including $found "net enable pin Metal3 51.000 47.000 51.920 47.200 um (wire)\
        lies in the halo of ring A, 38.320 43.360 51.920 51.140 um" \
        "net enable pin Metal3 51.000 47.000 51.920 47.200 um (wire) lies in the 2.0 um halo\
            of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)"
}

# Halos of the pieces
test::case "a routed net beside the tap's outside stretch fails" {
    single [check tap_beside.txt] "net prescaled_a regular Metal4 52.500 46.140 58.000 46.340 um (wire)\
        lies in the 2.0 um halo of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)"
}

test::case "a foreign wire 1.99 um from a tap piece fails" {
    set path [edited tap_near.txt {
        after "shape prescaled_a regular Metal2 66000 47000 66200 55000 wire"
            "shape prescaled_a regular Metal4 52500 46050 57000 46250 wire"
    }]
    single [findings $path] "net prescaled_a regular Metal4 52.500 46.050 57.000 46.250 um (wire)\
        lies in the 2.0 um halo of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)"
}

test::case "foreign wires 2.0 um from tap pieces pass" {
    set path [edited tap_edge.txt {
        after "shape prescaled_a regular Metal2 66000 47000 66200 55000 wire"
            "shape prescaled_a regular Metal4 52500 46040 57000 46240 wire"
        after "shape prescaled_a regular Metal2 66000 47000 66200 55000 wire"
            "shape prescaled_a regular Metal3 61620 47000 62000 49000 wire"
    }]
    test::equal [findings $path] {}
}

test::case "a foreign wire 1.99 um right of the tap's end fails" {
    set path [edited tap_end.txt {
        after "shape prescaled_a regular Metal2 66000 47000 66200 55000 wire"
            "shape prescaled_a regular Metal3 61610 47000 62000 49000 wire"
    }]
    single [findings $path] "net prescaled_a regular Metal3 61.610 47.000 62.000 49.000 um (wire)\
        lies in the 2.0 um halo of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)"
}

test::case "a foreign wire near a chain node of ring B fails" {
    set path [edited node_near.txt {
        after "shape grant_a regular Metal2 69900 55000 70100 55400 rect"
            "shape grant_a regular Metal5 43000 120600 44000 120800 wire"
    }]
    set found [findings $path]
    test::equal [llength $found] 2
    including $found "net grant_a regular Metal5 43.000 120.600 44.000 120.800 um (wire)\
        lies in the halo of ring B, 38.320 118.960 51.920 126.740 um" \
        "net grant_a regular Metal5 43.000 120.600 44.000 120.800 um (wire) lies in the 2.0 um halo\
            of ring B's piece ring_b_node_0 special Metal3 42.385 122.400 45.015 122.600 um (wire)"
}

test::case "a foreign cell beside the tap's outside stretch fails" {
    set path [edited cell_near.txt {
        after "instance prescale_b_1 sg13g2_dfrbp_1 MX 81120 128520 81120 124740 95040 128520"
            "instance _16_ sg13g2_inv_1 MX 53280 52920 53280 49140 54720 52920"
    }]
    single [findings $path] "instance _16_ sg13g2_inv_1 53.280 49.140 54.720 52.920 um lies in the 2.0 um halo\
        of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)"
}

test::case "a fill cell beside the tap's outside stretch passes" {
    set path [edited fill_near.txt {
        after "instance prescale_b_1 sg13g2_dfrbp_1 MX 81120 128520 81120 124740 95040 128520"
            "instance FILLER_3_111 sg13g2_fill_2 MX 53280 52920 53280 49140 54240 52920"
    }]
    test::equal [findings $path] {}
}

test::case "a ring's own enable stub beside a chain node passes" {
    set path [edited enable_stage.txt {
        after "net ring_a_enable_high SIGNAL" "net ring_a_enable_stage SIGNAL"
        after "net ring_b_enable_high SIGNAL" "net ring_b_enable_stage SIGNAL"
        after "shape ring_a_enable_high special Metal2 47425 45910 47625 48045 wire"
            "shape ring_a_enable_stage special Metal3 37440 46300 42430 46500 wire"
        after "shape ring_b_enable_high special Metal2 47425 121510 47625 123645 wire"
            "shape ring_b_enable_stage special Metal3 37440 121900 42430 122100 wire"
    }]
    test::equal [findings $path] {}
}

test::case "a ring B wire beside ring A's tap fails for both rings" {
    set path [edited other_tap.txt {
        after "shape ring_b_tap special Metal4 44030 123840 59620 124040 wire"
            "shape ring_b_tap special Metal5 52500 46140 57000 46340 wire"
    }]
    set found [findings $path]
    test::equal [llength $found] 4
    including $found \
        "ring_b_tap special Metal5 52.500 46.140 57.000 46.340 um (wire) has no twin in ring_a_tap" \
        "net ring_b_tap special Metal5 52.500 46.140 57.000 46.340 um (wire) lies in the 2.0 um halo\
            of ring A's piece ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire)" \
        "net ring_a_tap special Metal4 44.030 48.240 59.620 48.440 um (wire) lies in the 2.0 um halo\
            of ring B's piece ring_b_tap special Metal5 52.500 46.140 57.000 46.340 um (wire)" \
        "instance prescale_a_0 sg13g2_dfrbp_1 52.800 45.360 66.720 49.140 um lies in the 2.0 um halo\
            of ring B's piece ring_b_tap special Metal5 52.500 46.140 57.000 46.340 um (wire)"
}

# Supply
test::case "a supply via stack over ring A only fails" {
    set found [check supply_one_ring.txt]
    test::equal [llength $found] 3
    including $found "supply VDD Via1 42.185 49.045 42.375 49.235 um in the halo of ring A has no twin in ring B"
}

test::case "a strap piece over ring B only fails" {
    set path [edited strap.txt {
        after "shape VDD special TopMetal1 45460 22680 47660 136080 wire"
            "shape VDD special TopMetal2 38000 122000 52000 124000 wire"
    }]
    single [findings $path] "supply VDD TopMetal2 38.320 122.000 51.920 124.000 um in the halo of ring B has no twin in ring A"
}

test::case "a guard bar moved in ring B fails" {
    set path [edited guard.txt {
        replace "shape VSS special Metal2 41135 124160 49105 124360 wire"
            "shape VSS special Metal2 41135 123740 49105 123940 wire"
    }]
    test::equal [llength [findings $path]] 2
}

# Dumps that cannot be checked
test::case "a missing ring B stage 0 stops the check" {
    test::fails "the dump has no instance ring_b_stage_0" {check missing_instance.txt}
}

test::case "a garbled line stops the check" {
    test::fails "line 60 cannot be parsed in section shapes: 'shape ring_b_tap special Metal4 44030 123840 59620'" \
        {check garbled.txt}
}

test::case "a missing dump stops the check" {
    test::fails "cannot read" {check absent.txt}
}

test::case "an empty dump stops the check" {
    set path [test::write [test::scratch empty.txt] "\n"]
    test::fails "empty dump" {findings $path}
}

test::case "a dump cut before its end line stops the check" {
    set path [edited cut_end.txt {remove "end instances 21 nets 11 shapes 72" {}} 0]
    test::fails "the dump is cut: no end line" {findings $path}
}

test::case "a dump cut before its shapes stops the check" {
    set text [test::text [test::fixture clean.txt]]
    set path [test::write [test::scratch cut_nets.txt] [string range $text 0 [string first "section shapes" $text]-1]]
    test::fails "the dump is cut: no section shapes" {findings $path}
}

test::case "a dump that lost a shape line stops the check" {
    set path [edited lost.txt {remove "shape grant_a regular Metal2 69900 55000 70100 60200 wire" {}} 0]
    test::fails "the end line gives 72 shapes, the dump has 71" {findings $path}
}

test::case "a dump without its nets section stops the check" {
    set path [edited no_nets.txt {remove "section nets" {}} 0]
    test::fails "line 24 cannot be parsed in section instances: 'net enable SIGNAL'" {findings $path}
}

test::case "a section out of order stops the check" {
    set path [edited order.txt {after "section shapes" "section nets"} 0]
    test::fails "section nets where section none belongs" {findings $path}
}

test::case "a line after the end line stops the check" {
    set text [test::text [test::fixture clean.txt]]
    set path [test::write [test::scratch after_end.txt] "${text}shape enable regular Metal2 0 0 1 1 wire\n"]
    test::fails "follows the end line" {findings $path}
}

test::case "a blank line stops the check" {
    set path [edited blank.txt {after "section instances" ""} 0]
    test::fails "line 3 cannot be parsed" {findings $path}
}

test::case "a file that is not a dump stops the check" {
    test::fails "is not a template dump" {findings [file join $test::root tests cases block good.out]}
}

test::case "an unknown orientation stops the check" {
    set path [edited orient.txt {
        replace "instance ring_b_stage_1 sr_ring_stage_1 R0 44160 120960 44160 120960 46080 124740"
            "instance ring_b_stage_1 sr_ring_stage_1 N 44160 120960 44160 120960 46080 124740"
    }]
    test::fails "orientation N is not one of" {findings $path}
}

test::case "a shape of an unlisted net stops the check" {
    set path [edited unlisted.txt {remove "net prescaled_a SIGNAL" {}}]
    test::fails "a shape of net prescaled_a, which the dump does not list" {findings $path}
}

test::case "a box that runs backwards stops the check" {
    set path [edited backwards.txt {
        replace "shape enable regular Metal2 30000 46000 35600 46200 wire"
            "shape enable regular Metal2 35600 46000 30000 46200 wire"
    }]
    test::fails "the box of enable runs backwards" {findings $path}
}

test::case "a second instance of one name stops the check" {
    set path [edited twice.txt {
        after "instance ring_b_tie sg13g2_tiehi R0 46080 120960 46080 120960 48000 124740"
            "instance ring_b_tie sg13g2_tiehi R0 46080 120960 46080 120960 48000 124740"
    }]
    test::fails "a second instance ring_b_tie" {findings $path}
}

# Whole script, as its exit status and last line
# Drop the line that exec adds on a nonzero exit status.
proc script {args} {
    set status [catch {exec tclsh block/template_check.tcl {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $code [lindex $lines end]
}

test::case "the script passes a clean dump with exit 0" {
    test::equal [script [test::fixture clean.txt]] {0 {template check: pass}}
}

test::case "the script exits 1 on a moved track, counting its findings" {
    test::equal [script [test::fixture track.txt]] {1 {template check: FAIL, 2 findings}}
}

test::case "the script exits 2 on a garbled dump" {
    lassign [script [test::fixture garbled.txt]] code line
    test::equal $code 2
    if {![string match "template check: cannot run: line 60 cannot be parsed*" $line]} {
        error "unexpected output: $line"
    }
}

test::case "the script exits 2 on a missing dump" {
    test::equal [lindex [script [test::fixture absent.txt]] 0] 2
}

test::case "the script exits 2 on a missing ring B instance" {
    test::equal [script [test::fixture missing_instance.txt]] \
        {2 {template check: cannot run: the dump has no instance ring_b_stage_0}}
}

test::case "the script without a dump exits 2" {
    test::equal [lindex [script] 0] 2
}

test::summary
