#=============================================================================
# sizing.test   comparator and bias widths against the gm/ID tables
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
source [file join $root gmid gmid.tcl]

# Cells that hold comparator or bias transistors, and the allowed width error.
set sized     {rr_cmp rr_bias rr_pgmon rr_por}
set tolerance 0.05
set tables    [expr {[info exists env(GMID_TABLES)] ? $env(GMID_TABLES) : [file join $root build gmid]}]

#--- label parsing -----------------------------------------------------------
# A label is the comment line directly above a device or a run of unit
# devices. A blank line or a ruled title ends its reach.
proc labelled_devices {path} {
    if {![file readable $path]} {
        error "no cell at $path"
    }
    set in [open $path r]
    set lines [split [read $in] \n]
    close $in
    set label ""
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [regexp {^\*\s*[-=]{3}} $text]} {
            set label ""
        } elseif {[string match {\**} $text]} {
            set label [string trim [string range $text 1 end]]
        } elseif {[regexp -nocase {^x\S+\s+.*\msky130_fd_pr__([np]fet_01v8(?:_lvt)?)\M(.*)$} $text -> device rest]} {
            if {![regexp -nocase {\mw\s*=\s*([0-9.]+)} $rest -> w] || ![regexp -nocase {\ml\s*=\s*([0-9.]+)} $rest -> l]} {
                error "$path:$number: device without w= and l="
            }
            lappend found [list $number [string tolower $device] $w $l $label]
        }
    }
    return $found
}

proc check_label {tables tolerance device w l label} {
    if {$label eq ""} {
        return "no sizing label"
    }
    if {![string match -nocase *gm/id* $label]} {
        return ""
    }
    set pattern {gm/ID\s+([0-9.]+),\s*L\s+([0-9.]+)\s*um,\s*ID\s+([0-9.]+)\s*(pA|nA|uA|mA)}
    if {![regexp -nocase $pattern $label -> gmid length current unit]} {
        return "label not of the form 'gm/ID G, L L um, ID I nA': $label"
    }
    if {abs($length - $l) > 1e-6} {
        return "drawn L $l um, label L $length um"
    }
    set scale [dict get {pa 1e-12 na 1e-9 ua 1e-6 ma 1e-3} [string tolower $unit]]
    set table [gmid::read_table [file join $tables $device.tsv]]
    set expected [gmid::width $table $length $gmid [expr {$current * $scale}]]
    if {abs($w - $expected) > $tolerance * $expected} {
        return [format "W %.3f um, table %.3f um for %s" $w $expected $label]
    }
    return ""
}

#--- one test per cell -------------------------------------------------------
foreach cell $sized {
    test sizing-$cell "every transistor of $cell carries its sizing reason" -body {
        set devices [labelled_devices [file join $root cells $cell.spice]]
        set misses {}
        set counted 0
        foreach entry $devices {
            lassign $entry number device w l label
            set miss [check_label $tables $tolerance $device $w $l $label]
            if {$miss ne ""} {
                lappend misses "line $number: $miss"
            }
            if {[string match -nocase *gm/id* $label]} {
                incr counted
            }
        }
        if {!$counted} {
            lappend misses "no device sized from a gm/ID label"
        }
        join $misses \n
    } -result ""
}

#--- the parser itself -------------------------------------------------------
test sizing-parser {labels reach their unit devices and stop at a blank line} -body {
    set cell [makeFile [join {
        "*--- reference ---"
        "* gm/ID 18, L 2 um, ID 100 nA: headroom"
        "xm1 a a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=2"
        "xm2 b a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=2"
        ""
        "xm3 c a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=2"
    } \n] toy.spice]
    lmap entry [labelled_devices $cell] {expr {[lindex $entry 4] ne ""}}
} -result {1 1 0}

test sizing-wrong-width {a width off the table is caught} -body {
    set table [gmid::read_table [file join $here cases two_drains.tsv]]
    set w [gmid::width $table 1 20 100e-9]
    set dir [file join $here cases]
    list [check_label $dir $tolerance two_drains $w 1 "gm/ID 20, L 1 um, ID 100 nA: x"] \
        [string match "W *" [check_label $dir $tolerance two_drains [expr {$w * 2}] 1 "gm/ID 20, L 1 um, ID 100 nA: x"]]
} -result {{} 1}

test sizing-missing-cell {a missing cell fails} -body {
    labelled_devices [file join $root cells no_such_cell.spice]
} -returnCodes error -match glob -result {no cell at *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
