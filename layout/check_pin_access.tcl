# Pin access check
#
# Usage: PIN_ACCESS_LEFS="CELL.lef ..." PIN_ACCESS_WORK=FOLDER openroad -no_splash -exit -no_init layout/check_pin_access.tcl
#
# Writes FOLDER/rows.def and FOLDER/pin_access.log. Exit status 1 when a signal pin of a library cell
# has no access point, 2 when the check cannot run.

namespace eval pinaccess {
    variable left sg13g2_inv_1
    variable right sg13g2_nand2_1

    # Row orientations, each with its library cell orientations
    # Name MXY R180, as odb does.
    variable rows {R0 {R0 MY} MX {MX R180}}
    variable log ""
}

# Output
proc pinaccess::say {text} {
    puts "pin access: $text"
    flush stdout
}

# Quiet openroad command
# On an error, raise openroad's error lines, with its whole output as the error code.
proc pinaccess::quietly {args} {
    variable log
    set failed [catch {tee -variable output -quiet $args} message]
    append log $output
    if {$failed} {
        set lines [regexp -all -inline -line {^.*ERROR.*$} $output]
        return -code error -errorcode [list OPENROAD $output] [join [linsert $lines 0 $message] "; "]
    }
}

# Arguments
proc pinaccess::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    string trim $::env($name)
}

# Platform files
proc pinaccess::platform {args} {
    file join [setting FLOW_HOME] platforms ihp-sg13g2 {*}$args
}

# Routing layers of the platform
proc pinaccess::routing_layers {} {
    set file [open [platform config.mk]]
    set text [read $file]
    close $file
    foreach end {MIN MAX} {
        if {![regexp -line "^export\\s+${end}_ROUTING_LAYER\\s*\\??=\\s*(\\S+)" $text -> layer]} {
            error "no ${end}_ROUTING_LAYER in the platform's config.mk"
        }
        lappend layers $layer
    }
    join $layers -
}

# Library cells
proc pinaccess::read_library {lefs} {
    set db [ord::get_db]
    set masters {}
    foreach path $lefs {
        if {![file isfile $path] || ![file readable $path]} {
            error "missing LEF $path"
        }
        set before [$db getLibs]
        if {[catch {quietly read_lef $path} message]} {
            error "cannot read LEF $path: $message"
        }
        set found {}
        foreach library [$db getLibs] {
            if {$library ni $before} {
                lappend found {*}[$library getMasters]
            }
        }
        if {![llength $found]} {
            error "LEF $path defines no macro"
        }
        lappend masters {*}$found
    }
    return $masters
}

# Library cell and its neighbours
proc pinaccess::group {master orientation} {
    set name [$master getName]_$orientation
    list $name ${name}_left ${name}_right
}

# Rows
# Give every signal pin a net of its own, as the router skips unconnected pins.
proc pinaccess::build_rows {masters} {
    variable left
    variable right
    variable rows
    set db [ord::get_db]
    set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] pin_access]
    $block setDefUnits [$block getDbUnitsPerMicron]
    set site [[$db findMaster $left] getSite]
    set supplies [dict create]
    foreach {name type} {VDD POWER VSS GROUND} {
        set net [odb::dbNet_create $block $name]
        $net setSigType $type
        $net setSpecial
        dict set supplies $type $net
    }
    set y 0
    set width 0
    foreach master $masters {
        foreach {row_orientation orientations} $rows {
            set x 0
            foreach orientation $orientations {
                lassign [group $master $orientation] name left_name right_name
                foreach {cell instance_name instance_orientation} [list \
                        [$db findMaster $left] $left_name $row_orientation \
                        $master $name $orientation \
                        [$db findMaster $right] $right_name $row_orientation] {
                    set instance [odb::dbInst_create $block $cell $instance_name]
                    $instance setOrient $instance_orientation
                    $instance setLocation $x $y
                    $instance setPlacementStatus FIRM
                    incr x [$cell getWidth]
                    foreach pin [$instance getITerms] {
                        set type [$pin getSigType]
                        if {[dict exists $supplies $type]} {
                            $pin connect [dict get $supplies $type]
                        } else {
                            $pin connect [odb::dbNet_create $block $instance_name/[[$pin getMTerm] getName]]
                        }
                    }
                }
            }
            set sites [expr {($x + [$site getWidth] - 1) / [$site getWidth]}]
            odb::dbRow_create $block row_$y $site 0 $y $row_orientation HORIZONTAL $sites [$site getWidth]
            set width [expr {max($width, $sites * [$site getWidth])}]
            incr y [$site getHeight]
        }
    }
    set area [odb::Rect "" 0 0 $width $y]
    $block setDieArea $area
    $block setCoreArea $area
    return $block
}

# Signal pins
proc pinaccess::signal_pins {instances} {
    set pins {}
    foreach instance $instances {
        foreach pin [$instance getITerms] {
            if {[$pin getSigType] ni {POWER GROUND}} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

# Connect the named instances only
proc pinaccess::connect_only {block names} {
    foreach pin [signal_pins [$block getInsts]] {
        set name [[$pin getInst] getName]
        if {$name in $names} {
            $pin connect [$block findNet $name/[[$pin getMTerm] getName]]
        } else {
            $pin disconnect
        }
    }
}

# Pin access
# Disconnect each pin that DRT-0073 names and run again, as the router stops at an instance's first such pin.
proc pinaccess::access {block pins} {
    set silenced {}
    while {[catch {quietly pin_access} message options]} {
        set output [lindex [dict get $options -errorcode] 1]
        set named [regexp -all -inline {No access point for ([^/\s]+)/(\S+) \(} $output]
        if {![string match "DRT-0073;*" $message] || ![llength $named]} {
            error "pin_access failed: $message"
        }
        foreach {- instance_name pin_name} $named {
            set pin [[$block findInst $instance_name] findITerm $pin_name]
            if {$pin ni $pins || $pin in $silenced} {
                error "pin_access found no access point for $instance_name/$pin_name, which is not judged"
            }
            $pin disconnect
            lappend silenced $pin
        }
    }
}

# Access points per master pin
proc pinaccess::counts {block} {
    set counts [dict create]
    foreach point [$block getAccessPoints] {
        dict incr counts [[$point getMPin] getMTerm]
    }
    return $counts
}

proc pinaccess::main {} {
    variable rows
    set lefs [setting PIN_ACCESS_LEFS]
    set work [setting PIN_ACCESS_WORK]
    file mkdir $work
    quietly set_thread_count 1

    # Technology and kit
    quietly read_lef [platform lef sg13g2_tech.lef]
    quietly read_lef [platform lef sg13g2_stdcell.lef]
    set masters [read_library $lefs]

    # Design
    set block [build_rows $masters]
    quietly source [platform make_tracks.tcl]
    quietly set_routing_layers -signal [routing_layers]
    quietly write_def [file join $work rows.def]

    # Each orientation in turn
    # Connect one orientation and its neighbours at a time, as odb keeps access points per master pin, not per instance.
    set judged 0
    set blocked [dict create]
    foreach orientation [concat {*}[dict values $rows]] {
        set names {}
        set instances {}
        foreach master $masters {
            lappend names {*}[group $master $orientation]
            lappend instances [$block findInst [lindex [group $master $orientation] 0]]
        }
        connect_only $block $names
        set pins [signal_pins $instances]
        access $block $pins
        set counts [counts $block]
        foreach pin $pins {
            set terminal [$pin getMTerm]
            set count [expr {[dict exists $counts $terminal] ? [dict get $counts $terminal] : 0}]
            set instance [$pin getInst]
            set cell [[$instance getMaster] getName]
            say "[$instance getName] $cell [$terminal getName] $orientation: $count access points"
            incr judged
            if {$count == 0} {
                dict lappend blocked $cell/[$terminal getName] $orientation
            }
        }
    }

    # Summary
    if {$judged == 0} {
        error "no signal pin to judge"
    }
    if {[dict size $blocked]} {
        set named [lmap {pin orientations} $blocked {string cat $pin " (" $orientations ")"}]
        say "FAIL, [llength [concat {*}[dict values $blocked]]] of $judged pins without access point: [join $named {, }]"
        return 1
    }
    say "pass, $judged pins, each with an access point"
    return 0
}

# Log and exit status
set pinaccess::status [catch {pinaccess::main} pinaccess::result]
if {[info exists ::env(PIN_ACCESS_WORK)] && [file isdirectory $::env(PIN_ACCESS_WORK)]} {
    set pinaccess::file [open [file join $::env(PIN_ACCESS_WORK) pin_access.log] w]
    puts -nonewline $pinaccess::file $pinaccess::log
    close $pinaccess::file
}
if {$pinaccess::status} {
    pinaccess::say "ERROR: $pinaccess::result"
    exit 2
}
exit $pinaccess::result
