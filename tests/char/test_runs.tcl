# Processes side by side, with a stand-in for ngspice

set ::env(CHAR_NGSPICE) [list sh [test::fixture fake_ngspice.sh]]

proc runs {count} {
    set runs {}
    for {set at 1} {$at <= $count} {incr at} {
        set folder [test::scratch runs run$at]
        file delete -force $folder
        file mkdir $folder
        lappend runs [dict create name run$at folder $folder]
    }
    return $runs
}

test::case "a run within its time is done, with its output logged" {
    set ::env(FAKE_NGSPICE) log:[test::fixture leakage_good.txt]
    set outcome [dict get [char::run_all [runs 1] 1 10 ihp-sg13g2] run1]
    test::equal [dict get $outcome status] done
    test::equal [test::text [test::scratch runs run1 ngspice.log]] [test::text [test::fixture leakage_good.txt]]
}

test::case "a run past its time-out is stopped and fails" {
    set late [test::scratch runs late.txt]
    file delete $late
    set ::env(FAKE_NGSPICE) late:$late
    set outcome [dict get [char::run_all [runs 1] 1 0.5 ihp-sg13g2] run1]
    test::equal [dict get $outcome status] failed
    if {![string match "*took longer than 0.5 s*" [dict get $outcome message]]} {
        error "the message is [dict get $outcome message]"
    }
    after 1500
    if {[file exists $late]} {
        error "the run went on after its time-out"
    }
}

test::case "a run that exits with an error fails" {
    set ::env(FAKE_NGSPICE) exit:3
    set outcome [dict get [char::run_all [runs 1] 1 10 ihp-sg13g2] run1]
    test::equal [dict get $outcome status] failed
}

test::case "a simulator that is not there fails" {
    set ::env(CHAR_NGSPICE) [test::fixture absent_ngspice]
    set outcome [dict get [char::run_all [runs 1] 1 10 ihp-sg13g2] run1]
    set ::env(CHAR_NGSPICE) [list sh [test::fixture fake_ngspice.sh]]
    test::equal [dict get $outcome status] failed
}

test::case "runs go two at a time on two jobs" {
    set record [test::scratch runs record.txt]
    file delete $record
    set ::env(FAKE_NGSPICE) record:$record
    set outcomes [char::run_all [runs 5] 2 10 ihp-sg13g2]
    test::equal [dict size $outcomes] 5
    set now 0
    set most 0
    foreach line [split [string trim [test::text $record]] \n] {
        incr now [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    test::equal $most 2
}

test::case "a job count or time-out of zero fails" {
    test::fails "job count 0" {char::run_all [runs 1] 0 10 ihp-sg13g2}
    test::fails "time-out 0" {char::run_all [runs 1] 1 0 ihp-sg13g2}
}

unset -nocomplain ::env(CHAR_NGSPICE) ::env(FAKE_NGSPICE)
