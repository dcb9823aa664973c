#=============================================================================
# logic.test   rr_ctrl in Icarus and inside the analog model
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# One run of the bench serves every test: both Icarus views and the
# co-simulation in ngspice.
catch {exec tclsh [file join $root rtl logic_bench.tcl] 2>@1} output

test logic-views {RTL and kit-cell netlist pass the sequence and reset test} -body {
    regexp -all -line {^(rtl|gates)_failures = 0$} $output
} -result 2

test logic-unknown {no output is unknown after reset in either view} -body {
    regexp -all -line {^unknown_outputs = 0$} $output
} -result 2

test logic-cosim {every check of the co-simulated sequence passes} -body {
    list [regexp -line {^cosim_failures = 0$} $output] [regexp -line {^failures = 0$} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
