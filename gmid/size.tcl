#!/usr/bin/env tclsh
#=============================================================================
# size.tcl   width from a chosen gm/ID, L and ID
#=============================================================================

source [file join [file dirname [info script]] gmid.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {$argc != 4} {
    puts stderr "usage: size.tcl DEVICE L_UM GMID ID   (for example nfet_01v8 2 18 100n)"
    exit 2
}
lassign $argv device length target current

if {$device ni $gmid::devices} {
    puts stderr "unknown device $device; devices are: $gmid::devices"
    exit 2
}
set tables [expr {[info exists env(GMID_TABLES)] ? $env(GMID_TABLES) : [file join $root build gmid]}]

if {[catch {
    set table [gmid::read_table [file join $tables $device.tsv]]
    set w [gmid::width $table [gmid::number $length] [gmid::number $target] [gmid::number $current]]
} message]} {
    puts stderr "size.tcl: $message"
    exit 1
}
puts [format %.3f $w]
