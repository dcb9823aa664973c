#=============================================================================
# rr_ctrl.sdc   timing constraints of the control logic
#=============================================================================

set period           5000.0
set clock_transition 0.1
set async_bound      10.0
set analog_load      0.015
set mcu_load         1.0
set switch_load      0.02

#--- clock ---------------------------------------------------------------------
# The source runs at 1 to 100 kHz. The clock is declared at 5 us, twice the
# fastest source frequency, to cover a source above its range and a clk phase
# shortened by the Schmitt trigger's hysteresis.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# rr_clkin's edge into three flip-flops with no wire load is 82 ps at worst
# (20% to 80%, ss_cold, row clk_edge). In the macro clk also carries 10 fF of
# wire, so this transition is sharper than the macro's clock. The kit's
# Liberty measures slew at 20% and 80%.
set_input_transition $clock_transition [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

#--- derates -------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

#--- loads ---------------------------------------------------------------------
# run, act and mon reach gates of analog blocks, taken as the 10 fF wire
# estimate of rr_top plus a few fF. pg and rdy leave the macro for an MCU pin,
# whose net is allowed 1 pF as for en, and pg also drives the load switch.
set_load $analog_load                      [get_ports {run act mon}]
set_load $mcu_load                         [get_ports rdy]
set_load [expr {$mcu_load + $switch_load}] [get_ports pg]

#--- asynchronous inputs -------------------------------------------------------
set async_inputs [get_ports {por_n en ok pgr}]
set outputs      [get_ports {run act mon pg rdy}]

# por_n, en, ok and pgr come from analog blocks with no relation to clk, so
# their paths are bounded in delay instead of budgeted against the clock.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs

# act resets the counter, so the bound above is also the recovery check of
# its release. Removal is dropped because act is released at any clk phase.
# Only count[0] has D high at the first edge, so a release at the edge moves
# rdy by one clk cycle and never corrupts the count.
set_false_path -hold -from $async_inputs

# The analog blocks and the MCU use the outputs without reference to clk.
set_max_delay $async_bound -ignore_clock_latency -to $outputs
set_false_path -hold -to $outputs

# pg_latch is left unclocked. Its gate is rdy, a level that rises once per
# wake-up, and its data pgr is asynchronous, so no edge relation exists.
