#=============================================================================
# run.tcl   stock ORFS flow of rr_ctrl and its routed figures
#=============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set lib  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

#--- work folder ---------------------------------------------------------------
# The flow does not track its configuration, so every run starts from scratch.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
    set work $root/build/flow
}
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file mkdir $work

#--- stock flow ----------------------------------------------------------------
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]
if {[catch {exec {*}$make >& $work/flow.log}]} {
    fail "make failed, see $work/flow.log"
}
set results $work/results/sky130hd/rr_ctrl/base
set reports $work/reports/sky130hd/rr_ctrl/base

#--- routed timing at both corners ---------------------------------------------
set script [open $work/figures.tcl w]
puts $script "read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
set ::clock_tree_built 1
source $root/flow/rr_ctrl.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
report_checks -path_delay min_max -format end -group_path_count 5
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"figure setup \[worst_slack -max\]\"
puts \"figure hold \[worst_slack -min\]\"
puts \"figure slew \[sta::max_slew_violation_count\]\"
puts \"figure capacitance \[sta::max_capacitance_violation_count\]\"
puts \"figure fanout \[sta::max_fanout_violation_count\]\"
check_antennas
puts \"figure antenna \[ant::antenna_violation_count\]\""
close $script
if {[catch {exec openroad -no_init -exit -threads 1 $work/figures.tcl >& $work/figures.log}]} {
    fail "timing session failed, see $work/figures.log"
}
set channel [open $work/figures.log]
set text [read $channel]
close $channel
foreach name {setup hold slew capacitance fanout antenna} {
    if {![regexp -line "^figure $name (-?\[0-9.eE+-\]+)\$" $text -> value($name)]
        || ![string is double -strict $value($name)]} {
        fail "no $name figure in $work/figures.log"
    }
}

#--- routing DRC ---------------------------------------------------------------
if {![file readable $reports/5_route_drc.rpt]} {
    fail "no routing DRC report"
}
set channel [open $reports/5_route_drc.rpt]
set value(drc) [regexp -all {violation type:} [read $channel]]
close $channel

#--- figures -------------------------------------------------------------------
set violations 0
foreach name {drc antenna slew capacitance fanout} {
    incr violations $value($name)
}
puts "note: drc $value(drc), antenna $value(antenna), max slew $value(slew),\
    max capacitance $value(capacitance), max fanout $value(fanout); details in $work/figures.log"
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $value(setup)]
puts [format "hold_slack_ns = %.3f" $value(hold)]
