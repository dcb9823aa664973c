#!/usr/bin/env tclsh
#=============================================================================
# sweep.tcl   sweep kit MOS devices into gm/ID tables
#=============================================================================

source [file join [file dirname [info script]] gmid.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set outdir  [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build gmid]}]]
set width   2
set drains  {0.3 0.9}
set step    0.01

if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    error "no model library at $library"
}
file mkdir $outdir

#--- ngspice start-up file ---------------------------------------------------
set init [open [file join $outdir .spiceinit] w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

#--- one deck per device -----------------------------------------------------
# PMOS are swept with source and body at 0 V and negative gate and drain, so
# the same magnitudes come out for both polarities.
proc deck {device library lengths width drains step} {
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set model "m.x%d.msky130_fd_pr__$device"
    set lines [list "* gm/ID sweep of $device" ".lib $library tt" ".temp 27"]
    lappend lines "vg g 0 0"
    set saves {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * [lindex $drains 0]}]"
        lappend lines "x$index d$index g 0 0 sky130_fd_pr__$device w=$width l=$length"
        set name [format $model $index]
        lappend saves "i(vd$index) @$name\[gds\] @$name\[cgg\]"
    }
    lappend lines ".control" "save [join $saves { }]"
    foreach vds $drains {
        for {set i 1} {$i <= $index} {incr i} {
            lappend lines "alter vd$i dc = [expr {$sign * $vds}]"
        }
        lappend lines "dc vg 0 [expr {$sign * 1.8}] [expr {$sign * $step}]"
        lappend lines "wrdata raw_$device\_$vds.txt [join $saves { }]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

#--- run and tabulate --------------------------------------------------------
foreach device $gmid::devices {
    set path [file join $outdir $device.sp]
    set out [open $path w]
    puts $out [deck $device $library $gmid::lengths $width $drains $step]
    close $out
    set log [file join $outdir $device.log]
    set here [pwd]
    cd $outdir
    set failed [catch {exec env SPICE_USERINIT_DIR=$outdir ngspice -b $device.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $device, see $log: $message"
    }

    set raw {}
    foreach vds $drains {
        set file [file join $outdir raw_$device\_$vds.txt]
        if {![file readable $file]} {
            error "ngspice wrote no sweep for $device at VDS $vds, see $log"
        }
        set in [open $file r]
        set text [read $in]
        close $in
        foreach line [split [string trim $text] \n] {
            # wrdata repeats the sweep value before every vector
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 6 * [llength $gmid::lengths]} {
                error "$file: garbled line: $line"
            }
            set vgs [expr {abs([lindex $fields 0])}]
            set index 0
            foreach length $gmid::lengths {
                set id  [expr {abs([lindex $fields [expr {6 * $index + 1}]])}]
                set gds [lindex $fields [expr {6 * $index + 3}]]
                set cgg [expr {abs([lindex $fields [expr {6 * $index + 5}]])}]
                lappend raw [list $length $vds $vgs $id $gds $cgg]
                incr index
            }
        }
    }
    set table [gmid::derive $raw $width]
    gmid::write_table [file join $outdir $device.tsv] $device $table
    puts "$device: [llength $table] rows in [file join $outdir $device.tsv]"
}
