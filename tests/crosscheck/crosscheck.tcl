# Liberty cross-check
#
# Usage: tclsh crosscheck.tcl LIBERTY NGSPICE_LOG
#
# Holds the typical Liberty of sr_ring_stage_1 to two figures made apart
# from the characteriser: one delay from an independent ngspice deck at a
# grid point, and the input capacitance from the devices' gate area.

foreach part {liberty_reader measures} {
    source [file join [file dirname [info script]] .. .. char $part.tcl]
}

namespace eval crosscheck {
    # Grid point of the independent deck: A falling, Y rising
    variable cell sr_ring_stage_1
    variable related A
    variable table cell_rise
    variable slew_index 3
    variable load_index 3
    variable delay_tolerance 0.02

    # Gate oxide of the kit's typical PSP parameters (toxo), in m
    variable oxide_thickness {nmos 2.2404e-9 pmos 1.9704e-9}
    variable permittivity [expr {3.9 * 8.854e-12}]

    # Image device, in um
    variable width 0.74
    variable length 0.13
    variable capacitance_tolerance 0.30
}

# Table entry of one arc
proc crosscheck::table_value {library cell related table row column} {
    set output [char::liberty_group [char::liberty_group $library cell $cell] pin Y]
    foreach timing [char::liberty_groups $output timing] {
        if {[char::liberty_attribute $timing related_pin] ne $related} continue
        foreach values [char::liberty_groups $timing $table] {
            set rows [char::liberty_attribute $values values]
            set line [lindex $rows $row]
            if {$line eq ""} {
                error "$cell $table from $related has no row $row"
            }
            set entries [split [string map {" " ""} $line] ,]
            if {$column >= [llength $entries]} {
                error "$cell $table from $related has no column $column"
            }
            set value [lindex $entries $column]
            if {![string is double -strict $value]} {
                error "$cell $table from $related: '$value' is no number"
            }
            return $value
        }
    }
    error "$cell has no $table from $related"
}

# Input pin capacitance
proc crosscheck::pin_capacitance {library cell pin} {
    set group [char::liberty_group [char::liberty_group $library cell $cell] pin $pin]
    set value [char::liberty_attribute $group capacitance]
    if {![string is double -strict $value]} {
        error "$cell pin $pin has no capacitance"
    }
    return $value
}

# Relative agreement with a reference
proc crosscheck::within {value reference tolerance} {
    if {$reference <= 0} {
        error "reference $reference is not positive"
    }
    return [expr {abs($value - $reference) <= $tolerance * $reference}]
}

# Oxide capacitance of one NMOS and one PMOS gate, in pF
#
# Expect the Liberty figure somewhat below this. Below threshold the
# channel holds only depletion charge, and the pin's wiring and the
# drain overlap, doubled as the output swings the other way, give back
# only part of it.
proc crosscheck::gate_capacitance {} {
    variable oxide_thickness
    variable permittivity
    variable width
    variable length
    set area [expr {$width * $length * 1e-12}]
    set total 0.0
    foreach kind {nmos pmos} {
        set total [expr {$total + $permittivity / [dict get $oxide_thickness $kind] * $area}]
    }
    return [expr {$total * 1e12}]
}

# Word for one comparison, counting failures in the caller
proc crosscheck::verdict {agrees counter} {
    upvar 1 $counter failed
    if {$agrees} {
        return pass
    }
    incr failed
    return FAIL
}

proc crosscheck::main {liberty log} {
    variable cell
    variable related
    variable table
    variable slew_index
    variable load_index
    variable delay_tolerance
    variable capacitance_tolerance
    set library [char::liberty_read $liberty]
    set failed 0

    # Delay at the deck's grid point
    set listed [table_value $library $cell $related $table $slew_index $load_index]
    set simulated [expr {[char::printed_figure $log crosscheck_delay] * 1e9}]
    set error [expr {100.0 * ($listed - $simulated) / $simulated}]
    set status [verdict [within $listed $simulated $delay_tolerance] failed]
    puts [format "crosscheck: %s %s %s from %s \[%d\]\[%d\]: Liberty %.4f ns, independent deck %.4f ns, %+.2f%%" \
        $status $cell $table $related $slew_index $load_index $listed $simulated $error]

    # Input capacitance against the gate oxide
    set hand [gate_capacitance]
    foreach pin {A EN} {
        set listed [pin_capacitance $library $cell $pin]
        set status [verdict [within $listed $hand $capacitance_tolerance] failed]
        puts [format "crosscheck: %s %s pin %s capacitance: Liberty %.2f fF, gate oxide %.2f fF, ratio %.2f" \
            $status $cell $pin [expr {$listed * 1e3}] [expr {$hand * 1e3}] [expr {$listed / $hand}]]
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh crosscheck.tcl LIBERTY NGSPICE_LOG"
        exit 2
    }
    if {[catch {crosscheck::main {*}$argv} failed]} {
        puts "crosscheck: FAIL $failed"
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}
