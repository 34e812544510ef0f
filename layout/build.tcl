# Cell build in Magic
#
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl CELL OUTDIR
# A cell named sr_image_N is the bare image of N tiles.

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
    lef write $cell.lef
    puts "build: wrote $outdir/$cell.lef"
}
quit -noprompt
