# Ring extraction of puf_tracker

namespace eval rings {
    # Magic names of the dump's routing layers
    variable layers {Metal1 metal1 Metal2 metal2 Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metaltp1 TopMetal2 metaltp2}

    # Nets of the two templates
    variable pattern {^ring_[ab]_\S+$}
}

# Progress
proc rings::say {text} {
    puts "ring extract: $text"
    flush stdout
}

# Arguments
proc rings::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    string trim $::env($name)
}

# One label point for each ring net
# Take the centre of the net's first special wire segment on a routing
# layer. The segment is the net's own metal, so the label cannot land on
# another net.
proc rings::label_points {path} {
    variable layers
    variable pattern
    if {[catch {open $path r} file]} {
        error "cannot read the template dump $path"
    }
    set lines [split [read $file] \n]
    close $file
    if {![regexp {^template dump \S+ units (\d+)$} [lindex $lines 0] -> units] || $units == 0} {
        error "$path is not a template dump"
    }
    set points [dict create]
    set nets {}
    foreach line $lines {
        if {[regexp {^net (\S+) \S+$} $line -> name] && [regexp $pattern $name]} {
            lappend nets $name
            continue
        }
        if {![regexp {^shape (\S+) special (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) wire$} $line -> name layer x1 y1 x2 y2]} {
            continue
        }
        if {![regexp $pattern $name] || [dict exists $points $name] || ![dict exists $layers $layer]} {
            continue
        }
        dict set points $name [list [dict get $layers $layer] \
            [expr {($x1 + $x2) / 2.0 / $units}] [expr {($y1 + $y2) / 2.0 / $units}]]
    }
    if {![llength $nets]} {
        error "$path lists no ring net"
    }
    foreach name $nets {
        if {![dict exists $points $name]} {
            error "ring net $name has no special wire in $path"
        }
    }
    return $points
}

# Extraction of the routed block
# Run as RING_GDS=BLOCK.gds RING_DUMP=DUMP.txt RING_WORK=FOLDER magic
# -dnull -noconsole -rcfile KIT.magicrc block/ring_extract.tcl. Flatten the
# block with every cell, label each ring net of both templates at one of
# its own special wires, and extract by the kit's Magic rules: capacitance
# of every net into FOLDER/puf_tracker_c.spice, resistance of the ring
# nets into puf_tracker_rc.spice and puf_tracker_flat.res.ext, and each
# label into labels.txt.
proc rings::main {} {
    set gds [file normalize [setting RING_GDS]]
    set dump [setting RING_DUMP]
    set work [file normalize [setting RING_WORK]]
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    set points [label_points $dump]
    say "[dict size $points] ring nets in $dump"
    file mkdir $work
    cd $work

    # Block flattened with its cells
    crashbackups stop
    drc off
    gds read $gds
    if {[cellname list exists puf_tracker] eq 0} {
        error "$gds holds no cell puf_tracker"
    }
    load puf_tracker
    select top cell
    expand
    flatten puf_tracker_flat
    load puf_tracker_flat
    cellname delete puf_tracker
    say "flattened puf_tracker"

    # Ring nets as ports
    # Magic names a net after a port label before any label that the
    # flattened cells brought in.
    set lines {}
    dict for {name point} $points {
        lassign $point layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
        port make
        lappend lines [format "label %s %s %.3f %.3f" $name $layer $x $y]
    }
    set file [open labels.txt w]
    puts $file [join $lines \n]
    close $file

    # Capacitance of every net
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -o puf_tracker_c.spice
    say "wrote [file join $work puf_tracker_c.spice]"

    # Resistance of the ring nets
    # extresist moves each coupling capacitor of a net onto the substrate
    # and ext2spice keeps the coupling capacitor as well, so the RC netlist
    # counts it twice (Magic issue 550). Take only its devices and resistors;
    # block/ring_cut.tcl spreads the capacitors of the C netlist over the
    # resistor nodes.
    extresist threshold 0
    extresist tolerance 1e-6
    foreach name [dict keys $points] {
        extresist include $name
    }
    extresist all
    ext2spice extresist on
    ext2spice -o puf_tracker_rc.spice
    say "wrote [file join $work puf_tracker_rc.spice] and puf_tracker_flat.res.ext"
}

if {[catch rings::main message]} {
    puts "ring extract: cannot run: $message"
    exit 2
}
quit -noprompt
