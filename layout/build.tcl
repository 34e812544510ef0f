# Cell build in Magic
#
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl CELL OUTDIR
# A cell named sr_image_N is the bare image of N tiles.

# Metal1 ports only
#
# Move every pin shape on another layer into OBS, as the kit's LEF has
# its pins. Magic writes all of a pin's net on the routing layers.
proc metal1_ports {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Sort port and obstruction shapes by layer
    set kept {}
    set moved [dict create]
    set section ""
    set layer ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PORT - OBS {
                set section [lindex $words 0]
                set layer ""
                if {$section eq "OBS"} {
                    continue
                }
            }
            LAYER {
                set layer [lindex $words 1]
                if {$section eq "OBS" || ($section eq "PORT" && $layer ne "Metal1")} {
                    continue
                }
            }
            RECT - POLYGON {
                if {$section eq "OBS" || ($section eq "PORT" && $layer ne "Metal1")} {
                    dict lappend moved $layer $line
                    continue
                }
            }
            END {
                if {$section eq "OBS"} {
                    set section ""
                    continue
                }
                if {[lindex $words 1] eq $cell && [dict size $moved] > 0} {
                    lappend kept "  OBS"
                    foreach name [lsort [dict keys $moved]] {
                        set shapes [dict get $moved $name]
                        lappend kept "      LAYER $name ;" {*}[lsort -unique $shapes]
                    }
                    lappend kept "  END"
                }
                set section ""
            }
        }
        lappend kept $line
    }

    # Rewrite the abstract
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
}

set cell [lindex $argv end-1]
set outdir [lindex $argv end]
source [file join [file dirname [info script]] image.tcl]

# Bare image or personalised cell
if {[regexp {^sr_image_([0-9]+)$} $cell -> tiles]} {
    set source ""
} else {
    set source [file join [file dirname [info script]] cells $cell.tcl]
    if {![file exists $source]} {
        puts stderr "build: no personalisation $source"
        exit 1
    }
    # Read the tile count from the personalisation
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {![regexp {set tiles ([0-9]+)} $text -> tiles]} {
        puts stderr "build: $source sets no tile count"
        exit 1
    }
}
puts "build: $cell, $tiles tiles"

# Image and personalisation in a scratch cell
load ${cell}_draft -silent
image::cell $tiles
if {$source ne ""} {
    source $source
}

# Flatten into the cell itself
select top cell
flatten $cell
load $cell
cellname delete ${cell}_draft
box values 0 0 [expr {$tiles * $image::tile_width}]um ${image::row_height}um
property FIXED_BBOX [box values]
property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"

# Write the raw GDS and the cell
file mkdir $outdir
cd $outdir
save $cell
gds write $cell.raw.gds
puts "build: wrote $outdir/$cell.raw.gds"

# Abstract for place and route
if {$source ne ""} {
    lef write $cell.lef -nomaster
    metal1_ports $cell.lef $cell
    puts "build: wrote $outdir/$cell.lef"
}
quit -noprompt
