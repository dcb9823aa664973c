#=============================================================================
# logic.test   rr_ctrl sequence and reset test in Icarus
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# One Icarus run of both views serves both tests.
catch {exec tclsh [file join $root rtl logic_bench.tcl] 2>@1} output

test logic-views {RTL and kit-cell netlist pass the sequence and reset test} -body {
    regexp -all -line {^(rtl|gates)_failures = 0$} $output
} -result 2

test logic-unknown {no output is unknown after reset in either view} -body {
    regexp -all -line {^unknown_outputs = 0$} $output
} -result 2

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
