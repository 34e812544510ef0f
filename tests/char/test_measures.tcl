# ngspice output and its limits

set slews {0.0186e-9 0.0966e-9}
set loads {0.001e-12 0.0234e-12}
set good [test::text [test::fixture arc_good.txt]]

# Whole and broken logs
test::case "a whole arc log gives every point" {
    set points [char::arc_points $good good $slews $loads]
    test::equal [lsort [dict keys $points]] {{0 0} {0 1} {1 0} {1 1}}
    set tables [char::arc_tables $points $slews $loads 1.2 negative_unate good]
    test::near [lindex [dict get $tables cell_fall] 0 0] 0.0244736 1e-6
    test::near [lindex [dict get $tables cell_rise] 1 1] 0.153275 1e-6
    test::near [lindex [dict get $tables fall_transition] 1 0] 0.0323536 1e-6
}

test::case "a cut arc log fails" {
    test::fails "cut short" {char::arc_points [test::text [test::fixture arc_cut.txt]] cut $slews $loads}
}

test::case "a garbled arc log fails" {
    test::fails "slew1 is missing" {char::arc_points [test::text [test::fixture arc_garbled.txt]] garbled $slews $loads}
}

test::case "a failed measure fails" {
    test::fails "failed!" {char::arc_points [test::text [test::fixture arc_failed_measure.txt]] failed $slews $loads}
}

test::case "an ngspice error fails" {
    test::fails "ngspice reports: Error: measure" {char::arc_points "$good\nError: measure  char_high1  when(WHEN) : out of interval\n" error $slews $loads}
}

# Point count
test::case "a point fewer fails" {
    set fewer [regsub {(?n)^point slew=0.0966e-9 load=0.001e-12 .*$} $good ""]
    test::fails "3 of 4 points" {char::arc_points $fewer fewer $slews $loads}
}

test::case "a point given twice fails" {
    regexp {(?n)^point slew=0.0966e-9 load=0.001e-12 .*$} $good line
    test::fails "given twice" {char::arc_points "$line\n$good" twice $slews $loads}
}

test::case "a point off the grid fails" {
    test::fails "off the grid" {char::arc_points $good off $slews {0.001e-12 0.0390e-12}}
}

test::case "a value that is no number fails" {
    set text [regsub {delay2=5.12752E-11} $good {delay2=nan}]
    test::fails "delay2 is not a number (nan)" {char::arc_points $text nan $slews $loads}
}

# Limits of one point
set point [dict get [char::arc_points $good good $slews $loads] {0 0}]
set vdd 1.2
set ramp [dict get $point ramp]
set window [dict get $point window]

test::case "an output 0.1% from its rail has settled, and just past that has not" {
    char::check_point [dict merge $point [list level1 [expr {0.00099 * $vdd}]]] $vdd negative_unate low
    test::fails "not settled" {char::check_point [dict merge $point [list level1 [expr {0.00101 * $vdd}]]] $vdd negative_unate high}
    char::check_point [dict merge $point [list level2 [expr {0.99901 * $vdd}]]] $vdd negative_unate high
    test::fails "not settled" {char::check_point [dict merge $point [list level2 [expr {0.99899 * $vdd}]]] $vdd negative_unate low}
}

test::case "a delay at the end of its window fails" {
    set last [expr {$window - $ramp / 2}]
    char::check_point [dict merge $point [list delay1 [expr {$last * 0.999}]]] $vdd negative_unate inside
    test::fails "fall delay" {char::check_point [dict merge $point [list delay1 $last]] $vdd negative_unate end}
}

test::case "a delay before its input starts fails" {
    set first [expr {-$ramp / 2}]
    char::check_point [dict merge $point [list delay2 [expr {$first * 0.999}]]] $vdd negative_unate inside
    test::fails "rise delay" {char::check_point [dict merge $point [list delay2 $first]] $vdd negative_unate start}
}

test::case "a slew of zero or of the whole window fails" {
    char::check_point [dict merge $point [list slew1 [expr {$window * 0.999}]]] $vdd negative_unate inside
    test::fails "fall slew" {char::check_point [dict merge $point [list slew1 $window]] $vdd negative_unate window}
    test::fails "rise slew" {char::check_point [dict merge $point {slew2 0}] $vdd negative_unate zero}
}

test::case "an input that gives charge back as it rises fails" {
    test::fails "wrong sign" {char::check_point [dict merge $point {input1 -1e-15}] $vdd negative_unate sign}
}

test::case "a positive unate arc ends its rise high" {
    set rising [dict merge $point [list level1 $vdd level2 0]]
    char::check_point $rising $vdd positive_unate rising
    test::fails "not settled" {char::check_point $point $vdd positive_unate falling}
}

# Tables
test::case "the supply charges the load only as the output rises" {
    set points [dict create {0 0} [dict merge $point {supply1 1e-15 supply2 10e-15}]]
    set tables [char::arc_tables $points {0.0186e-9} {0.001e-12} 1.2 negative_unate energy]
    test::near [lindex [dict get $tables fall_power] 0 0] [expr {1e-15 * 1.2 * 1e12}] 1e-9
    test::near [lindex [dict get $tables rise_power] 0 0] [expr {(10e-15 * 1.2 - 1e-15 * 1.44) * 1e12}] 1e-9
    set tables [char::arc_tables [dict create {0 0} [dict merge $point [list level1 $vdd level2 0 supply1 10e-15 supply2 1e-15]]] \
        {0.0186e-9} {0.001e-12} 1.2 positive_unate energy]
    test::near [lindex [dict get $tables rise_power] 0 0] [expr {(10e-15 * 1.2 - 1e-15 * 1.44) * 1e12}] 1e-9
    test::near [lindex [dict get $tables cell_rise] 0 0] [expr {[dict get $point delay1] * 1e9}] 1e-9
}

test::case "input capacitance is charge over swing" {
    set tables [char::arc_tables [dict create {0 0} $point] {0.0186e-9} {0.001e-12} 1.2 negative_unate capacitance]
    test::near [dict get $tables input_rise] [expr {3.15671e-15 / 1.2 * 1e12}] 1e-6
    test::near [dict get $tables input_fall] [expr {3.15628e-15 / 1.2 * 1e12}] 1e-6
}

test::case "mean, least and greatest in either order" {
    test::equal [char::spread {1.0 3.0 2.0}] {2.0 1.0 3.0}
    test::equal [char::spread {3.0 1.0 2.0}] {2.0 1.0 3.0}
}

# Leakage
set leakage [test::text [test::fixture leakage_good.txt]]

test::case "a whole leakage log gives every state" {
    set states [char::leakage_states $leakage good {A EN}]
    test::equal [lsort [dict keys $states]] {{0 0} {0 1} {1 0} {1 1}}
    test::near [dict get $states {1 1}] 1.26073e-10 1e-6
}

test::case "a cut leakage log fails" {
    test::fails "cut short" {char::leakage_states [test::text [test::fixture leakage_cut.txt]] cut {A EN}}
}

test::case "a leakage log that lacks a state fails" {
    set fewer [regsub {(?n)^state A=1 EN=0 .*$} $leakage ""]
    test::fails "3 of 4 states" {char::leakage_states $fewer fewer {A EN}}
}

test::case "a leakage of zero fails, and just above it passes" {
    char::leakage_states [regsub {power=5.43667E-11} $leakage {power=1e-30}] small {A EN}
    test::fails "not above zero" {char::leakage_states [regsub {power=5.43667E-11} $leakage {power=0}] zero {A EN}}
}

test::case "leakage conditions name every input" {
    test::equal [char::when_text {A EN} {0 1}] "!A&EN"
    test::equal [char::when_text {A EN} {1 0}] "A&!EN"
}
