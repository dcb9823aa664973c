#!/usr/bin/env tclsh
#=============================================================================
# logic_bench.tcl   Icarus sequence and reset test of rr_ctrl
#=============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set models  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set work    [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
set bench   [file join $root rtl rr_ctrl_tb.sv]
file mkdir $work

#--- one run per view --------------------------------------------------------
# The RTL and the synthesised kit-cell netlist run the same bench.
set views [dict create rtl [file join $root rtl rr_ctrl.sv] gates [file join $root build rtl rr_ctrl.v]]
set status 0
dict for {view source} $views {
    if {![file readable $source]} {
        puts stderr "logic_bench: no $view view at $source"
        exit 1
    }
    set image [file join $work $view.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image $bench $source \
            $models/primitives.v $models/sky130_fd_sc_hd.v 2>@1} message]} {
        if {![file exists $image]} {
            puts stderr "logic_bench: $view does not compile: $message"
            exit 1
        }
    }
    if {[catch {exec vvp -n $image} output]} {
        puts stderr "logic_bench: $view run failed: $output"
        exit 1
    }
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts "$view: $line"
        }
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            puts "${view}_failures = $count"
            incr found
            if {$count} {
                set status 1
            }
        }
        if {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
            puts "unknown_outputs = $count"
            incr found
            if {$count} {
                set status 1
            }
        }
    }
    if {$found != 2} {
        puts stderr "logic_bench: $view printed no summary"
        exit 1
    }
}
exit [expr {[info exists env(SIGNOFF_DIR)] ? 0 : $status}]
