# Files of the tracker block at each stage

namespace eval stage {
    # Netlist, parasitics and output folder of each stage
    # Paths are relative to the repository's root. The synthesised
    # netlist has no parasitics.
    variable stages {
        netlist {netlist build/block/puf_tracker.v spef {} folder build/block}
        routed {netlist build/block/6_final.v spef build/block/6_final.spef folder build/block/routed}
    }
}

# Files of a stage, as a dict of netlist, spef and folder
proc stage::files {name} {
    variable stages
    if {![dict exists $stages $name]} {
        error "unknown block '$name', one of: [join [dict keys $stages] {, }]"
    }
    return [dict get $stages $name]
}

# SDF of a stage's files at a corner
proc stage::sdf {files corner} {
    return [file join [dict get $files folder] puf_tracker_$corner.sdf]
}

# Fail on the first missing file, skipping empty paths
proc stage::present {paths} {
    foreach path $paths {
        if {$path ne "" && ![file isfile $path]} {
            error "$path does not exist"
        }
    }
}
