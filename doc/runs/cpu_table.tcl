#=============================================================================
# cpu_table.tcl   CPU minutes per bench of a sign-off run
#=============================================================================

# Every simulation of a bench is one single-thread ngspice process, so its
# wall time, from its deck's write to its log's last write, stands for its CPU
# time. A deck and its log share a name (run.sp and run.log, deck.sp and
# deck.log). The flow and the logic bench run as commands; their wall time
# from command.log.cmd to command.log is counted once, beside their decks.

proc walk {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file type $path] eq "link"} {
            continue
        }
        if {[file isdirectory $path]} {
            lappend found {*}[walk $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# The bench a file belongs to: a planted fault by its name, otherwise the
# folder under spec/.
proc owner {config relative} {
    set parts [file split $relative]
    set fault [lsearch -exact $parts faults]
    if {$fault >= 0 && $fault + 1 < [llength $parts]} {
        return "$config fault [lindex $parts [expr {$fault + 1}]]"
    }
    set spec [lsearch -exact $parts spec]
    if {$spec >= 0 && $spec + 2 < [llength $parts]} {
        return "$config [lindex $parts [expr {$spec + 1}]]"
    }
    return ""
}

proc seconds_of {config root} {
    set total [dict create]
    set prefix [string length $root]
    foreach path [walk $root] {
        set name [file tail $path]
        set start ""
        if {[regexp {^(.+)\.sp$} $name -> stem]} {
            set log [file join [file dirname $path] $stem.log]
            set start $path
        } elseif {$name eq "command.log.cmd"} {
            set log [file join [file dirname $path] command.log]
            set start $path
        }
        if {$start eq "" || ![file exists $log]} {
            continue
        }
        set key [owner $config [string range $path $prefix+1 end]]
        if {$key eq ""} {
            continue
        }
        set span [expr {[file mtime $log] - [file mtime $start]}]
        dict incr total $key [expr {max($span, 0)}]
    }
    return $total
}

#--- table ---------------------------------------------------------------------
if {$argc < 1} {
    puts stderr "usage: tclsh doc/runs/cpu_table.tcl build/signoff/CONFIG ..."
    exit 2
}
set rows [dict create]
foreach root $argv {
    if {![file isdirectory [file join $root spec]]} {
        puts stderr "cpu_table: no spec folder in $root"
        exit 1
    }
    set rows [dict merge $rows [seconds_of [file tail $root] $root]]
}
if {[dict size $rows] == 0} {
    puts stderr "cpu_table: no runs found"
    exit 1
}

set sum 0
puts [format "%-40s %8s" "bench" "minutes"]
foreach key [lsort [dict keys $rows]] {
    set minutes [expr {[dict get $rows $key] / 60.0}]
    set sum [expr {$sum + $minutes}]
    puts [format "%-40s %8.1f" $key $minutes]
}
puts [format "%-40s %8.1f" "sum" $sum]
