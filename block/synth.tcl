# Synthesis of puf_tracker

yosys -import

proc say {text} {
    puts "synth: $text"
    flush stdout
}

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set library lib/sown_ring_typ_1p20V_25C.lib
set netlist build/block/puf_tracker.v
set dont_touch_list build/block/puf_tracker_dont_touch.tcl
set probed {ring_a_tap ring_b_tap prescaled_a prescaled_b request_a request_b counter_clock grant_a grant_b}
file mkdir build/block

# Cells as blackboxes
say "reading $kit and $library as cells"
read_liberty -lib $kit
read_liberty -lib $library

say "reading block/rtl/puf_tracker.v"
read_verilog block/rtl/puf_tracker.v
hierarchy -check -top puf_tracker

# Flat, with names that SDF readers take whole
say "flattening"
flatten -separator _ -noscopeinfo

say "synthesising"
synth -top puf_tracker

# Map registers, then logic
# The library's cells are no logic gates for ABC.
say "mapping onto the kit and the library"
dfflibmap -liberty $kit -liberty $library
abc -liberty $kit -liberty $library -dont_use sr_*

# Constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Aliases out, kept names stay
opt_clean -purge

# Every cell mapped
say "checking the mapped netlist"
check -assert
select -assert-none t:\$*
foreach name $probed {
    select -assert-count 1 w:$name
}
tee -o build/block/puf_tracker_stat.txt stat -liberty $kit -liberty $library

say "writing $netlist"
write_verilog -noexpr -noattr $netlist

# Probed names on cell pins, no aliases
set handle [open $netlist]
set text [read $handle]
close $handle
if {[regexp -line {^\s*assign\s.*$} $text line]} {
    error "netlist has an alias: $line"
}
foreach name $probed {
    if {![regexp "\\.\[A-Z_\]+\\($name\\)" $text]} {
        error "net $name is on no cell pin"
    }
    say "net $name kept"
}

# Dont_touch list for the flow
say "writing $dont_touch_list"
select -write build/block/dont_touch_cells.txt t:* a:dont_touch %i
select -write build/block/dont_touch_nets.txt w:* a:dont_touch %i
set handle [open $dont_touch_list w]
puts $handle "# dont_touch of puf_tracker, from block/synth.tcl"
foreach {kind file} {cells dont_touch_cells.txt nets dont_touch_nets.txt} {
    set source [open build/block/$file]
    set names [lmap line [split [string trim [read $source]] \n] {
        lindex [split $line /] end
    }]
    close $source
    file delete build/block/$file
    say "[llength $names] $kind dont_touch"
    foreach name [lsort -dictionary $names] {
        puts $handle "set_dont_touch \[get_$kind {$name}\]"
    }
}
close $handle
