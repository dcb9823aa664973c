#=============================================================================
# measure.test   bench measurements on signals with known answers
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests bench_lib.tcl]

#--- loop: turn-ons, delays and threshold ----------------------------------------
# Side P turns on 25 ns after inp crosses storage and off 300 ns after it falls
# back through it at 40 mV/us, so the threshold seen is -12 mV. Side N turns on
# as often in each cycle as `counts` says. The source gives 1 mA for 2 us, takes
# back 0.5 mA for 0.2 us while side P is still on and 1 mA for 1 us once it is
# off, so the reverse charge reads 5%. The bench counts cycles 1 to 6 of the 8.
proc loop_circuit {counts} {
    set period 10e-6
    set source {}
    set gp {0 1.8}
    set gn {0 1.8}
    set inp {0 1.7}
    for {set k 0} {$k < 8} {incr k} {
        set t0 [expr {$k * $period}]
        lappend inp [expr {$t0 + 1e-6}] 1.7 [expr {$t0 + 1.1e-6}] 1.81 \
            [expr {$t0 + 3e-6}] 1.81 [expr {$t0 + 3.25e-6}] 1.80 [expr {$t0 + 4e-6}] 1.77 [expr {$t0 + 4.1e-6}] 1.7
        # inp crosses 1.8 V at t0 + 1.1e-6 * (0.1 / 0.11) and at t0 + 3.25e-6
        set up [expr {$t0 + 1e-6 + 0.1e-6 * 0.1 / 0.11}]
        lappend gp [expr {$up + 25e-9}] 1.8 [expr {$up + 26e-9}] 0 \
            [expr {$t0 + 3.25e-6 + 300e-9}] 0 [expr {$t0 + 3.25e-6 + 301e-9}] 1.8
        for {set p 0} {$p < [lindex $counts $k]} {incr p} {
            set tn [expr {$t0 + 5.5e-6 + $p * 1.5e-6}]
            lappend gn $tn 1.8 [expr {$tn + 1e-9}] 0 [expr {$tn + 1e-6}] 0 [expr {$tn + 1.001e-6}] 1.8
        }
        lappend source [list [expr {$t0 + 1.2e-6}] [expr {$t0 + 3.2e-6}] 1e-3] \
            [list [expr {$t0 + 3.3e-6}] [expr {$t0 + 3.5e-6}] -0.5e-3] \
            [list [expr {$t0 + 4e-6}] [expr {$t0 + 5e-6}] -1e-3]
    }
    return [join [list \
        ".subckt fake_core" \
        "vgp gp 0 pwl([join $gp { }])" \
        "vgn gn 0 pwl([join $gn { }])" \
        ".ends" \
        ".subckt fake_top" \
        "xcore fake_core" \
        "vact act 0 1.8" \
        ".ends" \
        "xdut fake_top" \
        "vst vst 0 1.8" \
        "vinp inp 0 pwl([join $inp { }])" \
        "vinn inn 0 0" \
        "vs srca 0 0" \
        "isrc srca 0 [pwl_of 0 $source]" \
        ".tran 1n {tstop} 0 1n"] \n]
}

set loop_bench [file join $root benches loop.sp]

test loop-turnons {one turn-on a cycle reads 1 in each of six cycles, side P then side N} -body {
    lassign [run_deck loop1 [loop_circuit {1 1 1 1 1 1 1 1}] $loop_bench] values output
    every $output turnons_per_cycle
} -result [lrepeat 12 1.000000e+00]

test loop-per-cycle {side N firing 1, 1, 2, 0, 1, 1 times reads exactly that, cycle by cycle} -body {
    lassign [run_deck loop2 [loop_circuit {2 1 1 2 0 1 1 0}] $loop_bench] values output
    lrange [every $output turnons_per_cycle] 6 end
} -result {1.000000e+00 1.000000e+00 2.000000e+00 0.000000e+00 1.000000e+00 1.000000e+00}

test loop-window {turn-ons before the first and after the last counted cycle are not counted} -body {
    lassign [run_deck loop6 [loop_circuit {3 1 1 1 1 1 1 3}] $loop_bench] values output
    lsort -unique [every $output turnons_per_cycle]
} -result 1.000000e+00

test loop-delays {turn-on 25 ns, turn-off 300 ns, threshold -12 mV} -body {
    lassign [run_deck loop3 [loop_circuit {1 1 1 1 1 1 1 1}] $loop_bench] values
    list [near [dict get $values ton_ns] 25 2] [near [dict get $values toff_ns] 300 3] \
        [near [dict get $values vth_mv] -12 0.5]
} -result {1 1 1}

test loop-reverse {0.1 nC back while side P is on, against 2 nC forward, reads 5%} -body {
    lassign [run_deck loop5 [loop_circuit {1 1 1 1 1 1 1 1}] $loop_bench] values
    near [dict get $values qrev_pct] 5 0.05
} -result 1

test loop-missing-node {a circuit without the gate nodes fails} -body {
    lassign [run_deck loop4 "vst vst 0 1.8\nvinp inp 0 1\nvinn inn 0 0\n.tran 1n 70u" $loop_bench] values output
    list [dict exists $values turnons_per_cycle] [regexp -nocase {no such vector|error} $output]
} -result {0 1}

#--- pce: power into the load over power into the rectifier ---------------------------
# 1 V across the rectifier at 1 mA, and 2 V on the 20 kohm: PCE 20%.
set pce_circuit [join {
    ".subckt fake_top"
    "vact act 0 1.8"
    ".ends"
    "xdut fake_top"
    "vs srca srcb 2"
    "rsa srca inp 1000"
    "rsb srcb inn 0.001"
    "rin inp inn 1000"
    "rref inn 0 1g"
    "vst vst 0 1.8"
    "vout vout 0 2"
    ".tran 100n 140u"
} \n]
set pce_bench [file join $root benches pce.sp]

test pce-known {1 mW in, 0.2 mW out reads 20%} -body {
    lassign [run_deck pce1 $pce_circuit $pce_bench] values
    list [near [dict get $values pce_pct] 20 0.05] [near [dict get $values settle_mv] 0 0.01]
} -result {1 1}

test pce-missing-node {a circuit without the load node fails} -body {
    lassign [run_deck pce2 [string map {"vout vout 0 2" ""} $pce_circuit] $pce_bench] values output
    list [dict exists $values pce_pct] [regexp -nocase {no such vector|error} $output]
} -result {0 1}

#--- core: efficiency and reverse charge ---------------------------------------------
# inp and inn sit half the source voltage above and below storage, less 50 mV
# so that inp crosses storage just after each rising edge, and the source
# drives 10 kohm. A cycle holds 2 V for 4 us, -1 V for 1 us while side P
# is still on and -2 V for 2 us once it is off: 0.25 mW in, 0.2 mW out of 2 V
# storage, so PCE 80%, and 0.1 nC back against 0.8 nC forward, 12.5%. The
# 10 ns edges take 0.1% off the input power.
proc core_circuit {} {
    set period 10e-6
    set source {}
    set gp {}
    set gn {}
    for {set k 0} {$k < 12} {incr k} {
        set t0 [expr {$k * $period}]
        lappend source [list [expr {$t0 + 1e-6}] [expr {$t0 + 5e-6}] 2] \
            [list [expr {$t0 + 5.5e-6}] [expr {$t0 + 6.5e-6}] -1] \
            [list [expr {$t0 + 7e-6}] [expr {$t0 + 9e-6}] -2]
        lappend gp [list [expr {$t0 + 1.025e-6}] [expr {$t0 + 6.6e-6}] 0]
        lappend gn [list [expr {$t0 + 7.1e-6}] [expr {$t0 + 8.9e-6}] 0]
    }
    return [join [list \
        ".subckt fake_core" \
        "vgp gp 0 [pwl_of 1.8 $gp]" \
        "vgn gn 0 [pwl_of 1.8 $gn]" \
        ".ends" \
        "xdut fake_core" \
        "vs srca srcb [pwl_of 0 $source]" \
        "vb srcb 0 0" \
        "rs srca srcb 10k" \
        "binp inp 0 v = v(vst) + 0.5 * (v(srca) - v(srcb)) - 0.05" \
        "binn inn 0 v = v(vst) - 0.5 * (v(srca) - v(srcb)) - 0.05" \
        "vst vst 0 2" \
        "vq vq 0 1.8" \
        "vqm vq vqc 0" \
        "iq vqc 0 2u" \
        ".tran 5n 120u 0 5n"] \n]
}

set core_bench [file join $root benches core.sp]

test core-known {0.25 mW in and 0.2 mW out reads 80%, 0.1 nC back of 0.8 nC 12.5%} -body {
    lassign [run_deck core1 [core_circuit] $core_bench] values
    list [near [dict get $values pce_pct] 80 0.2] [near [dict get $values qrev_pct] 12.5 0.05] \
        [near [dict get $values iq_ua] 2 0.001]
} -result {1 1 1}

test core-missing-node {a circuit without the source current fails} -body {
    set open [string map {"vs srca srcb" "vsource srca srcb"} [core_circuit]]
    lassign [run_deck core2 $open $core_bench] values output
    list [dict exists $values pce_pct] [dict exists $values qrev_pct] [spice_error $output]
} -result {0 0 1}

#--- wake: period means at 60 us ---------------------------------------------------
# Storage is 1.80 V active, 1.20 V in power-down and 1.782 V from 30 us after the
# wake-up, so the row reads 1.0%. ens rises 7 us after the wake-up. The times
# follow the bench's own twake, so a sweep of release phases moves them too.
# Side P is on with inp low 20 us after power-down, drawing 5 mA before the
# release, and on with inp high 20 us after the release, drawing 2 mA.
set wake_circuit [join {
    ".subckt fake_core"
    "vgp gp 0 pwl(0 1.8 {tpd+20u} 1.8 {tpd+20.01u} 0 {tpd+22u} 0 {tpd+22.01u} 1.8 {twake+20u} 1.8 {twake+20.01u} 0 {twake+21u} 0 {twake+21.01u} 1.8)"
    "vgn gn 0 1.8"
    ".ends"
    ".subckt fake_top"
    "vens ens 0 pwl(0 1.8 {tpd} 1.8 {tpd+10n} 0 {twake+7u} 0 {twake+7.01u} 1.8)"
    "xcore fake_core"
    ".ends"
    "xdut fake_top"
    "vst vcap 0 pwl(0 1.8 {tpd} 1.8 {tpd+0.1u} 1.2 {twake} 1.2 {twake+30u} 1.782)"
    "vist vcap vst 0"
    "iload vst 0 pwl(0 0.1m {tpd+19u} 0.1m {tpd+19.01u} 5m {tpd+23u} 5m {tpd+23.01u} 0.1m {twake+19u} 0.1m {twake+19.01u} 2m {twake+22u} 2m {twake+22.01u} 0.1m)"
    "vpg pg 0 pwl(0 1.8 {tpd} 1.8 {tpd+0.1u} 1.19 {twake} 1.19 {twake+30u} 1.782)"
    "vinp inp 0 pwl(0 1.8 {tpd+19u} 1.8 {tpd+19.01u} 0 {tpd+23u} 0 {tpd+23.01u} 1.8)"
    "vinn inn 0 1.8"
    "vcmd cmd 0 1.8"
    ".tran 100n {tstop} 0 100n"
} \n]
set wake_bench [file join $root benches wake.sp]

test wake-known {a 1% shortfall at 60 us reads 1.0%, power-down 1.20 V} -body {
    lassign [run_deck wake1 $wake_circuit $wake_bench] values
    list [near [dict get $values err_pct] 1.0 0.01] [near [dict get $values vpd_v] 1.2 0.001] \
        [near [dict get $values pg_min_v] 1.19 0.001] [near [dict get $values t_ens_us] 7.0 0.05]
} -result {1 1 1 1}

test wake-sign {storage above its active mean reads a positive error too} -body {
    lassign [run_deck wake2 [string map {"{twake+30u} 1.782" "{twake+30u} 1.818"} $wake_circuit] $wake_bench] values
    near [dict get $values err_pct] 1.0 0.01
} -result 1

test wake-drift {power-down storage rising 1 mV/us reads a 10 mV drift over a period} -body {
    set rising [string map {"1.2 {twake} 1.2" "1.2 {twake-30u} 1.17 {twake} 1.2"} $wake_circuit]
    lassign [run_deck wake3 $rising $wake_bench] values
    list [near [dict get $values vpd_drift_mv] 10 0.1] [dict get $values crowbar_ma]
} -result {1 0.000000e+00}

test wake-crowbar {side P on with inp low after the release reads its 2 mA} -body {
    set crowbar [string map {"{tpd+23u} 0 {tpd+23.01u} 1.8)" "{tpd+23u} 0 {tpd+23.01u} 1.8 {twake+19u} 1.8 {twake+19.01u} 0 {twake+22u} 0 {twake+22.01u} 1.8)"} $wake_circuit]
    lassign [run_deck wake4 $crowbar $wake_bench] values
    list [near [dict get $values crowbar_ma] 2 0.001] [near [dict get $values vpd_drift_mv] 0 0.001]
} -result {1 1}

# A list in phases, set ahead of the bench's own block, runs each phase in turn.
proc wake_variant {name head params} {
    global wake_bench
    set in [open $wake_bench]
    set text [read $in]
    close $in
    foreach {param value} $params {
        set text [regsub -line "^\\.param $param .*\$" $text ".param $param = $value"]
    }
    return [makeFile "$head\n[regsub -line {^\.include .*$} $text {}]" $name]
}

test wake-given {a run given phase 0.5 releases en half a period later than at 0} -body {
    lassign [run_deck wake7 $wake_circuit [wake_variant wake_half.sp "" {phase 0.5}]] values output
    list [every $output phase] [near [dict get $values t_ens_us] 7.0 0.05]
} -result {5.000000e-01 1}

test wake-phases {a list of eight phases prints a row for each, each read at its own release} -body {
    set head ".control\nset phases = ( 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 )\n.endc"
    lassign [run_deck wake5 $wake_circuit [wake_variant wake_list.sp $head {}]] values output
    list [every $output phase] [lsort -unique [lmap value [every $output t_ens_us] {near $value 7.0 0.05}]] \
        [lsort -unique [lmap value [every $output err_pct] {near $value 1.0 0.01}]]
} -result {{0.000000e+00 1.250000e-01 2.500000e-01 3.750000e-01 5.000000e-01 6.250000e-01 7.500000e-01 8.750000e-01} 1 1}

test wake-missing-ammeter {a circuit without the storage ammeter fails} -body {
    set bare [string map {"vist vcap vst 0" "rist vcap vst 0.001"} $wake_circuit]
    lassign [run_deck wake6 $bare $wake_bench] values output
    list [dict exists $values crowbar_ma] [spice_error $output]
} -result {0 1}

#--- enpulse: pg, rdy and crowbar through two enable pulses -------------------------
# Pulses at the bench's 90 and 180 us. act clears 0.3 us after the first and
# 0.8 us after the second. Storage is 1.8 V before the second pulse and 1.6 V at
# the end. pg dips to 0.5 V and side P draws 5 mA with inp low 5 and 10 us
# before the first pulse, where neither counts.
proc enpulse_circuit {dips crowbars rdy} {
    set first  90e-6
    set second 180e-6
    set pg [list [list [expr {$first - 5e-6}] [expr {$first - 4e-6}] 0.5]]
    foreach {at level} $dips {
        lappend pg [list $at [expr {$at + 1e-6}] $level]
    }
    set low  [list [list [expr {$first - 10e-6}] [expr {$first - 9e-6}] 0]]
    set load [list [list [expr {$first - 10e-6}] [expr {$first - 9e-6}] 5e-3]]
    foreach {at current} $crowbars {
        lappend low  [list $at [expr {$at + 1e-6}] 0]
        lappend load [list $at [expr {$at + 1e-6}] $current]
    }
    lassign $rdy before after
    set act [list [list [expr {$first + 0.3e-6}] [expr {$first + 5e-6}] 0] \
        [list [expr {$second + 0.8e-6}] [expr {$second + 10e-6}] 0]]
    return [join [list \
        ".subckt fake_core" \
        "vgp gp 0 [pwl_of 1.8 $low]" \
        "vgn gn 0 1.8" \
        ".ends" \
        ".subckt fake_top" \
        "vact act 0 [pwl_of 1.8 $act]" \
        "xcore fake_core" \
        ".ends" \
        "xdut fake_top" \
        "vst vcap 0 pwl(0 1.8 200u 1.8 220u 1.6)" \
        "vist vcap vst 0" \
        "iload vst 0 [pwl_of 0.1m $load]" \
        "vpg pg 0 [pwl_of 1.8 $pg]" \
        "vrdy rdy 0 pwl(0 1.8 90u 1.8 90.01u 0 100u 0 100.01u $before 180u $before 180.01u 0 190u 0 190.01u $after)" \
        "vinp inp 0 [pwl_of 1.8 $low]" \
        "vinn inn 0 1.8" \
        ".tran 20n 270u 0 20n"] \n]
}

set enpulse_bench [file join $root benches enpulse.sp]

test enpulse-known {pg down to 1.0 V, act cleared, rdy back once of twice, no crowbar} -body {
    lassign [run_deck enpulse1 [enpulse_circuit {90.5e-6 1.2 182e-6 1.0} {} {1.8 0.8}] $enpulse_bench] values output
    list [near [dict get $values pg_min_v] 1.0 0.001] [near [dict get $values act_clear_us] 0.3 0.02] \
        [near [dict get $values act_clear2_us] 0.8 0.02] [every $output rdy_back] [dict get $values crowbar_ma]
} -result {1 1 1 {1.000000e+00 5.000000e-01} 0.000000e+00}

test enpulse-worst {the lower pg dip and the larger crowbar count, in either order} -body {
    lassign [run_deck enpulse2 [enpulse_circuit {90.5e-6 1.2 182e-6 1.0} {110e-6 2e-3 200e-6 3e-3} {1.8 0.8}] $enpulse_bench] ahead
    lassign [run_deck enpulse3 [enpulse_circuit {90.5e-6 1.0 182e-6 1.2} {110e-6 3e-3 200e-6 2e-3} {0.9 1.6}] $enpulse_bench] behind output
    list [near [dict get $ahead pg_min_v] 1.0 0.001] [near [dict get $ahead crowbar_ma] 3 0.001] \
        [near [dict get $behind pg_min_v] 1.0 0.001] [near [dict get $behind crowbar_ma] 3 0.001] \
        [every $output rdy_back]
} -result {1 1 1 1 {5.000000e-01 1.000000e+00}}

test enpulse-missing-node {a circuit without rdy fails} -body {
    set bare [regsub -line {^vrdy .*$} [enpulse_circuit {} {} {1.8 1.8}] ""]
    lassign [run_deck enpulse4 $bare $enpulse_bench] values output
    list [dict exists $values rdy_back] [spice_error $output]
} -result {0 1}

#--- dropout: level reached, recovery, dead rail and crowbar ---------------------------
# A 1 S clamp holds storage at 1.74 V while the source runs, and at `after` V
# from 120 us on. The replica's POR falls at 36.25 us, where its storage is at
# 0.75 V, so the restore is asked at 0.78 V. pg rises at 40 us, but the source
# stops only once the replica's ramp has ended, at 92.3 us, and the bench's
# 400 uA sink drains the 10 nF at 40 mV/us, so the restore comes 24 us later.
# pg falls at 100 us and is back from 170 us. Side P is on at 52.5 us, before
# the drop, drawing 5 mA with inp low, and at 152.5 us, after the restore,
# drawing 2 mA, with inp low only for a crowbar. `rail` V stands on vout from
# 105 to 110 us while pg is low.
proc dropout_circuit {args} {
    set options [dict merge {after 1.74 crowbar 0 rail 0 hold 0} $args]
    set before {52.5e-6 53.5e-6}
    set later  {152.5e-6 153.5e-6}
    set gp   [list [list {*}$before 0] [list {*}$later 0]]
    set load [list [list {*}$before 5e-3] [list {*}$later 2e-3]]
    set low  [list [list {*}$before 0]]
    if {[dict get $options crowbar]} {
        lappend low [list {*}$later 0]
    }
    # hold 1 keeps the clamp on whatever the source does: storage never drops
    set on [expr {[dict get $options hold] ? 1 : "min(1, 10 * abs(v(srca)))"}]
    set after [dict get $options after]
    set rail [dict get $options rail]
    return [join [list \
        ".subckt fake_core" \
        "vgp gp 0 [pwl_of 1.8 $gp]" \
        "vgn gn 0 1.8" \
        ".ends" \
        ".subckt fake_top" \
        "vact act 0 1.74" \
        "xcore fake_core" \
        ".ends" \
        "xdut fake_top" \
        "vs srca 0 sin(0 {vpk} {freq})" \
        "bclamp 0 vcap i = ((time < 120u ? 1.74 : $after) - v(vcap)) * $on" \
        "cst vcap 0 10n ic=1.74" \
        "vist vcap vst 0" \
        "iload vst 0 [pwl_of 0 $load]" \
        "vsink sink 0 dc 0" \
        "bsink vst 0 i = 400u * v(sink)" \
        "bpg pg 0 v = (time > 40u && (time < 100u || time > 170u)) ? v(vst) : 0" \
        "bvout vout 0 v = (time > 105u && time < 110u) ? $rail : v(pg)" \
        "vrdy rdy 0 0" \
        "vinp inp 0 [pwl_of 1.8 $low]" \
        "vinn inn 0 1.8" \
        "vrep vrp 0 pwl(0 0 2.5u 1.4 20u 1.4 45u 0.4)" \
        "bporr porr 0 v = time < 36.25u ? v(vrp) : 0" \
        ".tran 10n 600u 0 10n uic"] \n]
}

set dropout_bench [file join $root benches dropout.sp]

test dropout-known {restore at the replica's fall plus 30 mV, 24 us after the drop, everything back} -body {
    lassign [run_deck dropout1 [dropout_circuit] $dropout_bench] values
    list [near [dict get $values vfall_v] 0.75 0.002] [near [dict get $values vback_v] 0.78 0.002] \
        [expr {[dict get $values reach_err_mv] < 1}] [near [dict get $values restore_us] 24 0.3] \
        [near [dict get $values storage_err_pct] 0 0.01] [near [dict get $values pg_back] 1 0.001] \
        [near [dict get $values act_back] 1 0.001] [dict get $values vout_dead_v] \
        [dict get $values crowbar_ma]
} -result {1 1 1 1 1 1 1 0.000000e+00 0.000000e+00}

test dropout-short {storage back 40 mV low reads 2.3%, and 0.3 V on the dead rail reads 0.3} -body {
    lassign [run_deck dropout2 [dropout_circuit after 1.70 rail 0.3] $dropout_bench] values
    list [near [dict get $values storage_err_pct] 2.299 0.01] [near [dict get $values vout_dead_v] 0.3 0.001]
} -result {1 1}

test dropout-crowbar {a switch on with its side low after the restore reads its current} -body {
    lassign [run_deck dropout3 [dropout_circuit crowbar 1] $dropout_bench] values
    near [dict get $values crowbar_ma] 2 0.001
} -result 1

test dropout-never {storage that never drops reads the distance from the level asked} -body {
    lassign [run_deck dropout4 [dropout_circuit hold 1] $dropout_bench] values
    expr {[dict get $values reach_err_mv] > 900}
} -result 1

test dropout-level {a level asked for is used in place of the replica's} -body {
    set in [open $dropout_bench]
    set text [regsub -line {^\.param vlevel .*$} [read $in] ".param vlevel = 0.95"]
    set text [regsub -line {^\.include .*$} $text ""]
    close $in
    set bench [makeFile $text dropout_level.sp]
    lassign [run_deck dropout5 [dropout_circuit] $bench] values
    list [near [dict get $values vback_v] 0.95 0.001] [near [dict get $values restore_us] 19.75 0.3]
} -result {1 1}

test dropout-missing-replica {a circuit without the POR replica fails} -body {
    set bare [regsub -line {^bporr .*$} [dropout_circuit] ""]
    lassign [run_deck dropout6 $bare $dropout_bench] values output
    list [dict exists $values vback_v] [spice_error $output]
} -result {0 1}

#--- coldstart: POR and power-good times ---------------------------------------------
# Storage ramps to 1.8 V in 100 us; the POR releases at 50 us (0.9 V), act at
# 60 us, pg at 120 us with rdy just before it.
set cold_circuit [join {
    ".subckt fake_ctrl"
    "vready ready 0 pwl(0 0 119u 0 119.01u 1.8)"
    ".ends"
    ".subckt fake_top"
    "vpor por_n 0 pwl(0 0 50u 0 50.01u 1.8)"
    "vact act 0 pwl(0 0 60u 0 60.01u 1.8)"
    "vok ok 0 pwl(0 0 55u 0 55.01u 1.8)"
    "xctrl fake_ctrl"
    ".ends"
    "xdut fake_top"
    "vst vst 0 pwl(0 0 100u 1.8)"
    "vpg pg 0 pwl(0 0 120u 0 120.01u 1.8)"
    ".tran 100n 140u 0 100n"
} \n]
set cold_bench [file join $root benches coldstart.sp]

test coldstart-known {POR at 50 us and 0.9 V, pg at 120 us, no early flags} -body {
    lassign [run_deck cold1 $cold_circuit $cold_bench] values
    list [near [dict get $values t_por_us] 50 0.1] [near [dict get $values vpor_v] 0.9 0.01] \
        [near [dict get $values t_pg_us] 120 0.1] [dict get $values pg_early] [dict get $values act_early] \
        [dict get $values act_early_ns]
} -result {1 1 1 0.000000e+00 0.000000e+00 0.000000e+00}

test coldstart-early {pg high before ready and act 5 us before ok are flagged, the overlap read in ns} -body {
    set early [string map {"119u 0 119.01u 1.8" "130u 0 130.01u 1.8" "55u 0 55.01u 1.8" "65u 0 65.01u 1.8"} $cold_circuit]
    lassign [run_deck cold2 $early $cold_bench] values
    list [dict get $values pg_early] [dict get $values act_early] [near [dict get $values act_early_ns] 5000 20]
} -result {1.000000e+00 1.000000e+00 1}

test measurement-garbled {a bench with no .control block fails} -body {
    set bad [makeFile "* no measurement\nr1 a 0 1k\n.end" garbled.sp]
    measurement_of $bad
} -returnCodes error -match glob -result {no .control block*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
