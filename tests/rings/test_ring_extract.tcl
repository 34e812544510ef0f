# Ring extraction of puf_tracker, failing inputs, tests

source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] commands.tcl]
test::setup rings

# Runs block/ring_extract.tcl in Magic with the kit's start-up file
# (PDK_ROOT, /opt/pdk by default) on inputs that it must refuse. It reads
# the template dump before the GDS, so each run stops before the GDS is
# read, in about a second. Dumps in tests/cases/rings.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $test::root block ring_extract.tcl]

# Stand-in GDS, which the runs must not reach
set placeholder [test::write [test::scratch extract placeholder.gds] "not a GDS stream\n"]

# Magic run: exit status and output
proc extract {gds dump} {
    set work [test::scratch extract work]
    file delete -force $work
    set command [list env RING_GDS=$gds RING_DUMP=$dump RING_WORK=$work \
        magic -dnull -noconsole -rcfile $::magicrc $::script]
    commands::status {*}$command < /dev/null
}

# Exit 2 with the reason given
proc cannot_run {gds dump words} {
    lassign [extract $gds $dump] status output
    set line [lsearch -inline -glob [split $output \n] "ring extract: cannot run: *"]
    if {$line eq ""} {
        error "exit $status, no line 'ring extract: cannot run: ...' in: [join [lrange [split $output \n] end-5 end] { | }]"
    }
    if {[string first $words $line] < 0} {
        error "'$line' does not say '$words'"
    }
    test::equal $status 2
}


# Inputs refused
test::case "a missing GDS fails" {
    cannot_run [test::scratch extract absent.gds] [test::fixture dump_rings.txt] "cannot read [test::scratch extract absent.gds]"
}

test::case "a dump with no ring net fails" {
    cannot_run $placeholder [test::fixture dump_no_ring.txt] "lists no ring net"
}

test::case "a dump with a wrong first line fails" {
    cannot_run $placeholder [test::fixture dump_garbled.txt] "is not a template dump"
}

test::case "a ring net without a special wire fails" {
    cannot_run $placeholder [test::fixture dump_no_wire.txt] "ring net ring_a_tap has no special wire"
}

test::summary
