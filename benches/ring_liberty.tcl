# Ring frequency from Liberty
#
# Usage: tclsh benches/ring_liberty.tcl [RUN_LOG LIBERTY]
#
# Runs after each run of the ring bench. Predicts the frequency of the
# 15-stage ring of sr_ring_stage_1 from the Liberty tables of A to Y at
# the ring's own load, 1 / (2 x 15 x stage delay), and exits 1 when the
# bench's freq_ghz differs from it by more than 15%. Without arguments
# it reads SIGNOFF_DIR/run.log and the one Liberty in lib/ whose nominal
# voltage and temperature are SIGNOFF_VDD and SIGNOFF_TEMP.

set ring_folder [file dirname [file normalize [info script]]]
foreach part {files measures liberty_reader liberty_to_verilog} {
    source [file join $ring_folder .. char $part.tcl]
}

namespace eval ring {
    variable cell sr_ring_stage_1
    variable input A
    variable output Y
    variable stages 15
    variable tolerance 0.15

    # Slew fixed point, in ns
    variable iterations 100
    variable settled 1e-7

    variable real {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Liberty of the corner, by nominal voltage and temperature
proc ring::corner_liberty {paths vdd temperature} {
    variable real
    foreach value [list $vdd $temperature] {
        if {![regexp $real $value]} {
            error "corner voltage or temperature '$value' is not a number"
        }
    }
    set found {}
    foreach path $paths {
        set library [char::liberty_read $path]
        set voltage [char::liberty_attribute $library nom_voltage]
        set temp [char::liberty_attribute $library nom_temperature]
        if {![regexp $real $voltage] || ![regexp $real $temp]} {
            error "$path has no nominal voltage and temperature"
        }
        if {abs($voltage - $vdd) < 1e-6 && abs($temp - $temperature) < 1e-6} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] Liberty files of [llength $paths] are at $vdd V and $temperature C"
    }
    return [lindex $found 0]
}

# Table of the arc as axes and rows
proc ring::arc_table {library kind} {
    variable cell
    variable input
    variable output
    variable real
    set what "$cell $kind from $input"
    set found {}
    set pin [char::liberty_group [char::liberty_group $library cell $cell] pin $output]
    foreach timing [char::liberty_groups $pin timing] {
        if {[char::liberty_attribute $timing related_pin] ne $input} continue
        lappend found {*}[char::liberty_groups $timing $kind]
    }
    if {[llength $found] != 1} {
        error "$what: [llength $found] tables"
    }
    set table [lindex $found 0]
    lassign [char::table_index $library $table input_net_transition $what] slew_axis slews
    lassign [char::table_index $library $table total_output_net_capacitance $what] load_axis loads
    set rows {}
    foreach row [char::liberty_attribute $table values] {
        lappend rows [regexp -all -inline {[^\s,]+} $row]
    }
    foreach value [concat $slews $loads {*}$rows] {
        if {![regexp $real $value]} {
            error "$what: '$value' is not a number"
        }
    }
    if {$slew_axis != 0} {
        set rows [transpose $rows]
    }
    if {[llength $rows] != [llength $slews]} {
        error "$what: [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$what: a row of [llength $row] for [llength $loads] loads"
        }
    }
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "$what: a table needs two points on each axis"
    }
    return [list $slews $loads $rows]
}

proc ring::transpose {rows} {
    set columns {}
    for {set at 0} {$at < [llength [lindex $rows 0]]} {incr at} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $at]
        }
        lappend columns $column
    }
    return $columns
}

# Lower neighbour in an axis, extrapolating from the end pairs
proc ring::segment {axis value} {
    set last [expr {[llength $axis] - 2}]
    for {set at 0} {$at < $last} {incr at} {
        if {$value < [lindex $axis [expr {$at + 1}]]} break
    }
    return $at
}

# Bilinear look-up, as STA reads a table
proc ring::look_up {table slew load} {
    lassign $table slews loads rows
    set i [segment $slews $slew]
    set j [segment $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set c0 [lindex $loads $j]
    set c1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $c0) / ($c1 - $c0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Period of the ring from its own slews and load, in ns
#
# Y rises as A falls, so the rise tables take the falling slew that the
# stage before writes, and the fall tables the rising one.
proc ring::prediction {library} {
    variable cell
    variable input
    variable stages
    variable iterations
    variable settled
    variable real
    set pin [char::liberty_group [char::liberty_group $library cell $cell] pin $input]
    set load [char::liberty_attribute $pin capacitance]
    if {![regexp $real $load] || $load <= 0} {
        error "$cell pin $input has no capacitance"
    }
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set table($kind) [arc_table $library $kind]
    }

    # Slews at the fixed point
    set rising [lindex $table(rise_transition) 0 0]
    set falling [lindex $table(fall_transition) 0 0]
    for {set step 0} {$step < $iterations} {incr step} {
        set next_rising [look_up $table(rise_transition) $falling $load]
        set next_falling [look_up $table(fall_transition) $next_rising $load]
        set moved [expr {max(abs($next_rising - $rising), abs($next_falling - $falling))}]
        set rising $next_rising
        set falling $next_falling
        if {$moved < $settled} break
    }
    if {$moved >= $settled} {
        error "$cell: the ring's slews did not settle in $iterations steps"
    }

    # One rise and one fall per stage in each period
    set rise [look_up $table(cell_rise) $falling $load]
    set fall [look_up $table(cell_fall) $rising $load]
    if {$rise <= 0 || $fall <= 0} {
        error "$cell: delays $rise and $fall ns are not positive"
    }
    return [dict create load $load rising $rising falling $falling rise $rise fall $fall \
        period [expr {$stages * ($rise + $fall)}]]
}

# Bench against prediction, both in GHz
proc ring::agrees {measured predicted} {
    variable tolerance
    return [expr {abs($predicted - $measured) <= $tolerance * $measured}]
}

proc ring::main {log liberty} {
    variable tolerance
    set measured [char::printed_figure $log freq_ghz]
    if {$measured <= 0} {
        error "bench frequency $measured GHz is not positive"
    }
    set library [char::liberty_read $liberty]
    set ring [prediction $library]
    set predicted [expr {1.0 / [dict get $ring period]}]
    puts [format "ring liberty: %s, load %.2f fF, slews %.1f and %.1f ps, delays %.1f and %.1f ps" \
        [file tail $liberty] [expr {[dict get $ring load] * 1e3}] \
        [expr {[dict get $ring rising] * 1e3}] [expr {[dict get $ring falling] * 1e3}] \
        [expr {[dict get $ring rise] * 1e3}] [expr {[dict get $ring fall] * 1e3}]]

    # Report as figures, then judge
    # Keep "=" out of every other line, since signoff reads each
    # "name = value" line of a post script as a figure.
    puts [format "liberty_freq_ghz = %.6g" $predicted]
    puts [format "liberty_error_pct = %.4g" [expr {100.0 * ($predicted - $measured) / $measured}]]
    if {![agrees $measured $predicted]} {
        puts [format "ring liberty: FAIL prediction %.4f GHz and bench %.4f GHz differ by more than %g%%" \
            $predicted $measured [expr {100 * $tolerance}]]
        return 1
    }
    puts "ring liberty: pass"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 2} {
        lassign $argv log liberty
    } elseif {[llength $argv] == 0} {
        if {[catch {
            set log [file join $env(SIGNOFF_DIR) run.log]
            set liberty [ring::corner_liberty [lsort [glob -nocomplain lib/sown_ring_*.lib]] \
                $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
        } message]} {
            puts "ring liberty: FAIL $message"
            exit 1
        }
    } else {
        puts stderr "usage: tclsh benches/ring_liberty.tcl \[RUN_LOG LIBERTY\]"
        exit 2
    }
    if {[catch {ring::main $log $liberty} status]} {
        puts "ring liberty: FAIL $status"
        exit 1
    }
    exit $status
}
