#!/usr/bin/env tclsh
#=============================================================================
# logic_bench.tcl   Icarus and co-simulated sequence tests of rr_ctrl
#=============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set models  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set work    [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
set bench   [file join $root rtl rr_ctrl_tb.sv]
set work    [file normalize $work]
file mkdir $work

proc give_up {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

#--- one run per view --------------------------------------------------------
# The RTL and the synthesised kit-cell netlist run the same bench.
set views [dict create rtl [file join $root rtl rr_ctrl.sv] gates [file join $root build rtl rr_ctrl.v]]
set icarus_failures 0
set unknown 0
dict for {view source} $views {
    if {![file readable $source]} {
        give_up "no $view view at $source"
    }
    set image [file join $work $view.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image $bench $source \
            $models/primitives.v $models/sky130_fd_sc_hd.v 2>@1} message]} {
        if {![file exists $image]} {
            give_up "$view does not compile: $message"
        }
    }
    if {[catch {exec vvp -n $image} output]} {
        give_up "$view run failed: $output"
    }
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts "$view: $line"
        }
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            puts "${view}_failures = $count"
            incr icarus_failures $count
            incr found
        }
        if {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
            puts "unknown_outputs = $count"
            incr unknown $count
            incr found
        }
    }
    if {$found != 2} {
        give_up "$view printed no summary"
    }
}

#--- co-simulation image -------------------------------------------------------
# Compiled here from the tree's rtl/, so that a patched RTL is what runs.
set image [file join $work rr_ctrl_cosim.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image \
        [file join $root rtl rr_ctrl_cosim.sv] [file join $root rtl rr_ctrl.sv] \
        $models/primitives.v $models/sky130_fd_sc_hd.v 2>@1} message]} {
    if {![file exists $image]} {
        give_up "the co-simulation image does not compile: $message"
    }
}

#--- model and deck ------------------------------------------------------------
# d_cosim leaves its outputs at 0 with no error when sim_args does not
# resolve, so the image path is written in full and checked here.
set osdi [file join $root build model rr_model.osdi]
if {![file readable $osdi]} {
    give_up "no compiled model at $osdi (make model)"
}
set file [open [file join $root model rr_model.spice]]
set model [read $file]
close $file
set count [regsub -all {\$ROOT/build/model/rr_ctrl_cosim\.vvp} $model $image model]
if {$count != 1} {
    give_up "model/rr_model.spice names the co-simulation image $count times, not once"
}
set model [string map [list {$ROOT} $root] $model]

set file [open [file join $root rtl logic_bench.sp]]
set deck [string map [list {$ROOT} $root] [read $file]]
close $file

foreach {name text} [list rr_model.spice $model logic_bench.sp $deck \
        .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"] {
    set file [open [file join $work $name] w]
    puts -nonewline $file $text
    close $file
}

#--- co-simulation run ---------------------------------------------------------
set env(OMP_NUM_THREADS) 1
set log [file join $work logic_bench.log]
cd $work
if {[catch {exec ngspice -b logic_bench.sp >& $log}]} {
    give_up "ngspice failed, see $log"
}
set file [open $log]
set output [read $file]
close $file

set checks 0
set misses 0
set cosim_failures -1
foreach line [split $output \n] {
    if {[regexp {^check (\w+) = ([01])$} $line -> name miss]} {
        incr checks
        if {$miss} {
            puts "cosim: $name missed"
            incr misses
        }
    }
    if {[regexp {^failures = (\d+)$} $line -> count]} {
        set cosim_failures $count
    }
}
if {$cosim_failures < 0 || $checks == 0} {
    give_up "the co-simulation printed no summary, see $log"
}
if {$cosim_failures != $misses} {
    give_up "the co-simulation counts $cosim_failures failures but prints $misses misses, see $log"
}

puts "cosim_checks = $checks"
puts "cosim_failures = $cosim_failures"
puts "failures = [expr {$cosim_failures + $icarus_failures}]"

set status [expr {$cosim_failures + $icarus_failures + $unknown > 0}]
exit [expr {[info exists env(SIGNOFF_DIR)] ? 0 : $status}]
