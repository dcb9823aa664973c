#!/usr/bin/env tclsh
#=============================================================================
# model_bench.tcl   model parameters, then model against transistors
#=============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
source [file join $root model model_lib.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build model run]}]
file mkdir $dir
set started {}

# With the argument params the bench stops once the parameters are printed,
# so that a row on a parameter does not wait for the transistor runs.
set params_only [expr {[lindex $argv 0] eq "params"}]

if {[catch {

    #--- the transistor runs go on in the background ---------------------------
    # PCE at 100 kHz, 2.0 V peak, and one wake-up record, on the extracted core.
    set conditions {vpk 2.0}
    if {$params_only} {
        set params [decks::parameters $dir]
        dict set params v_ref $env(SIGNOFF_VDD)
        foreach {name unit scale} $model::printed {
            puts [format "%-14s = %.6g" ${name}_$unit [expr {[dict get $params $name] * $scale}]]
        }
        exit 0
    }
    set wake_names {vpd_v vwake_v}
    set pce_run [decks::start_run [file join $dir pce_transistor] \
        [file join $root benches pce.sp] pce_pct $conditions]
    lappend started $pce_run
    set wake_run [decks::start_run [file join $dir wake_transistor] \
        [file join $root benches wake.sp] $wake_names $conditions]
    lappend started $wake_run

    #--- parameters from the block benches -----------------------------------
    set params [decks::parameters $dir]
    dict set params v_ref $env(SIGNOFF_VDD)
    decks::write_params $params [file join $dir params.spice]
    foreach {name unit scale} $model::printed {
        puts [format "%-14s = %.6g" ${name}_$unit [expr {[dict get $params $name] * $scale}]]
    }

    #--- PCE at 100 kHz, 2.0 V peak ------------------------------------------
    set model [model::run [file join $dir pce_model] pce {pce_pct} $conditions \
        [file join $dir params.spice]]
    set transistor [decks::values_of $pce_run]
    set pce_transistor [dict get $transistor pce_pct]
    set pce_model      [dict get $model pce_pct]
    puts [format "pce_transistor_pct = %.4f" $pce_transistor]
    puts [format "pce_model_pct      = %.4f" $pce_model]
    puts [format "pce_err_pts        = %.4f" [expr {abs($pce_model - $pce_transistor)}]]

    #--- one wake-up record ----------------------------------------------------
    set model [model::run [file join $dir wake_model] wake $wake_names $conditions \
        [file join $dir params.spice]]
    set transistor [decks::values_of $wake_run]
    foreach name $wake_names {
        puts [format "%-20s = %.5f" ${name}_transistor [dict get $transistor $name]]
        puts [format "%-20s = %.5f" ${name}_model [dict get $model $name]]
    }
    puts [format "wake_vst_err_mv = %.2f" \
        [expr {1000 * abs([dict get $model vwake_v] - [dict get $transistor vwake_v])}]]
    puts [format "wake_vpd_err_mv = %.2f" \
        [expr {1000 * abs([dict get $model vpd_v] - [dict get $transistor vpd_v])}]]

} message]} {
    foreach handle $started {
        decks::abandon [dict get $handle run]
    }
    puts stderr "model_bench: $message"
    exit 1
}
