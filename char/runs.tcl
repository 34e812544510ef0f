# ngspice processes side by side

namespace eval char {
    variable waiting {}
    variable running [dict create]
    variable results [dict create]
    variable left 0
}

# Simulator and its environment
proc char::simulator {} {
    if {[info exists ::env(CHAR_NGSPICE)] && $::env(CHAR_NGSPICE) ne ""} {
        return $::env(CHAR_NGSPICE)
    }
    return ngspice
}

# Runs side by side
proc char::run_all {runs jobs seconds kit {report {}}} {
    variable waiting $runs
    variable running [dict create]
    variable results [dict create]
    variable left [llength $runs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the job count $jobs is not a positive whole number"
    }
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "the time-out $seconds is not a positive number of seconds"
    }

    # Set PDK, which the kit's start-up file reads
    set ::env(PDK) $kit

    # Hold each ngspice process to one thread
    set ::env(OMP_NUM_THREADS) 1
    while {[dict size $running] < $jobs && [llength $waiting]} {
        start_next $seconds $report
    }
    while {$left > 0} {
        vwait char::left
        while {[dict size $running] < $jobs && [llength $waiting]} {
            start_next $seconds $report
        }
    }
    return $results
}

proc char::start_next {seconds report} {
    variable waiting
    variable running
    set run [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set name [dict get $run name]
    set folder [dict get $run folder]
    set log [open [file join $folder ngspice.log] w]

    # Start in the run folder, where ngspice finds .spiceinit
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list {*}[simulator] -b deck.sp 2>@1] r]
    } on error message {
        cd $here
        close $log
        finish $name [dict create status failed message "ngspice did not start: $message"] $report
        return
    }
    cd $here
    fconfigure $channel -blocking 0
    set timer [after [expr {round($seconds * 1000)}] [list char::time_out $name $seconds $report]]
    dict set running $name [dict create channel $channel log $log timer $timer started [clock milliseconds]]
    fileevent $channel readable [list char::take_output $name $report]
}

proc char::take_output {name report} {
    variable running
    set channel [dict get $running $name channel]
    puts -nonewline [dict get $running $name log] [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set outcome [dict create status done]
    if {[catch {close $channel} message]} {
        dict set outcome status failed
        dict set outcome message "ngspice exited with an error: $message"
    }
    end_run $name $outcome $report
}

proc char::time_out {name seconds report} {
    variable running
    set channel [dict get $running $name channel]
    fileevent $channel readable {}

    # Stop the process that this run started, by its id
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    catch {close $channel}
    end_run $name [dict create status failed message "ngspice took longer than $seconds s and was stopped"] $report
}

proc char::end_run {name outcome report} {
    variable running
    set entry [dict get $running $name]
    after cancel [dict get $entry timer]
    close [dict get $entry log]
    dict set outcome seconds [expr {([clock milliseconds] - [dict get $entry started]) / 1000.0}]
    dict unset running $name
    finish $name $outcome $report
}

proc char::finish {name outcome report} {
    variable results
    variable left
    dict set results $name $outcome
    if {$report ne ""} {
        {*}$report $name $outcome
    }
    incr left -1
}
