# Files of the tracker block at each stage, and its ring figures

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

# Ring figures of the routed block
# block/ring_sim.tcl writes them; RING_FIGURES stands in for its file.
proc stage::ring_figures {} {
    if {[info exists ::env(RING_FIGURES)]} {
        return $::env(RING_FIGURES)
    }
    return build/block/rings/figures.txt
}

# Ring period of a corner from the ring figures, in ns
# Lines are CORNER KEY VALUE, in any order, with # comments; period_ns is
# the shorter period of the two rings. Any line out of that form, or a
# key given twice, fails the whole file, whichever corner is asked.
proc stage::ring_period {path corner} {
    if {[catch {open $path r} handle]} {
        error "cannot read the ring figures $path"
    }
    set text [read $handle]
    close $handle
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set figures [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words line_corner key value
        if {[llength $words] != 3 || ![regexp $number $value]} {
            error "$path line $row is not CORNER KEY VALUE: $line"
        }
        if {[dict exists $figures $line_corner $key]} {
            error "$path line $row gives $line_corner $key again"
        }
        dict set figures $line_corner $key $value
    }
    if {![dict exists $figures $corner period_ns]} {
        error "$path has no period_ns for corner $corner"
    }
    set period [dict get $figures $corner period_ns]
    if {$period <= 0} {
        error "$path gives corner $corner a period_ns of $period, not above zero"
    }
    return $period
}

# Counter clock limit of a corner from the specification limits
# Reads the one [[spec]] row of figure handshake.rate_mhz whose corners
# hold the corner, with Python's TOML reader, and returns its name and its
# min in MHz. No row, two rows, a min that is no number or another unit
# fail, as does a file that is no TOML.
proc stage::rate_limit {path corner} {
    set script {
import sys, tomllib
path, corner = sys.argv[1:3]
try:
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
except (OSError, tomllib.TOMLDecodeError) as problem:
    sys.exit(f"cannot read the limits {path}: {problem}")
rows = [row for row in limits.get("spec", [])
        if row.get("figure") == "handshake.rate_mhz" and corner in row.get("corners", [])]
if len(rows) != 1:
    sys.exit(f"{path} has {len(rows)} rows of handshake.rate_mhz for corner {corner}, not one")
row = rows[0]
value = row.get("min")
if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 or row.get("unit") != "MHz":
    sys.exit(f"{path} row {row.get('name')} has no min above zero in MHz")
print(row.get("name"), value)
}
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    if {[catch {exec $python -c $script $path $corner 2>@1} output]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        error [lindex $lines end]
    }
    lassign $output name limit
    return [list $name $limit]
}

# One over the handshake loop against a counter clock limit
# Returns the rate and the bound in MHz and whether the rate reaches the
# bound, margin times the limit.
proc stage::rate_verdict {loop_ns limit_mhz margin} {
    if {![string is double -strict $loop_ns] || !($loop_ns > 0)} {
        error "loop time $loop_ns is not a time above zero"
    }
    set rate [expr {1000.0 / $loop_ns}]
    set bound [expr {$margin * $limit_mhz}]
    return [list $rate $bound [expr {$rate >= $bound}]]
}
