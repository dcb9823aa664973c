#=============================================================================
# blocks.test   block bench measurements on signals with known answers
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests bench_lib.tcl]

#--- por: thresholds, hold, leak and reference start-up ------------------------------
# At the bench's 1 ms ramps storage rises to 1.8 V by t1, holds to t2, falls to
# 0.4 V by t3, holds to t4 and rises again by t5. por_n follows storage times
# `gate`, which steps up at 1.0 V on the first rise, down at 0.7 V on the fall
# and up at 1.05 V on the second rise. The reference draws 200 nA on the ramp,
# peaks at 100 nA 5 us after t1 and settles linearly to 50 nA at t1 + 25 us,
# leaving the 10% band at t1 + 23 us; it stops after t2. The POR draws 5 uA,
# then 1 uA over the second half of the first hold.
set por_up   {t1*1.0/vdd}
set por_down {t2+(vdd-0.7)/(vdd-0.4)*(t3-t2)}
set por_back {t4+0.65/(vdd-0.4)*(t5-t4)}
set por_gate "pwl(0 0 {$por_up} 0 {$por_up+10n} 1 {$por_down} 1 {$por_down+10n} 0 {$por_back} 0 {$por_back+10n} 1)"
set por_iref "pwl(0 200n {t1} 200n {t1+5u} 100n {t1+25u} 50n {t2} 50n {t2+10n} 0)"

proc por_circuit {gate iref} {
    return [join [list \
        "vsup vst 0 pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0.4 {t4} 0.4 {t5} {vdd})" \
        "vgate gate 0 $gate" \
        "bpor por_n 0 v = v(vst) * v(gate)" \
        "vamm vst vpor 0" \
        "ipor vpor 0 pwl(0 5u {t2-0.5*(t2-t1)} 5u {t2-0.5*(t2-t1)+10n} 1u)" \
        "vbias ipub 0 1" \
        "vref ipub ipu 0" \
        "iref ipu 0 $iref" \
        ".tran 0.1u {tstop} 0 0.1u"] \n]
}

set por_bench [file join $root benches por.sp]

test por-known {thresholds 1.0 and 0.7 V, reset held, reference in band 23 us after the ramp} -body {
    lassign [run_deck por1 [por_circuit $por_gate $por_iref] $por_bench] values
    list [near [dict get $values vrise_v] 1.0 0.005] [near [dict get $values vfall_v] 0.7 0.005] \
        [dict get $values por_held_v] [dict get $values por_leak] [near [dict get $values ipor_na] 1000 1] \
        [near [dict get $values t_ref_us] 23 0.2] [near [dict get $values iref_na] 50 0.1]
} -result {1 1 0.000000e+00 0.000000e+00 1 1 1}

# por_n at a quarter and a tenth of storage between 0.5 and 0.9 V, and at 0.8
# of it below 0.5 V, where it does not count
test por-leak {the larger of two leaks on the first rise counts, in either order} -body {
    set leaks {}
    foreach {first second} {0.25 0.1 0.1 0.25} {
        set gate [string map [list "pwl(0 0 " "pwl(0 0 {t1*0.1} 0.8 {t1*0.15} 0.8 {t1*0.15+10n} 0\
            {t1*0.3} 0 {t1*0.3+10n} $first {t1*0.35} $first {t1*0.35+10n} 0\
            {t1*0.4} 0 {t1*0.4+10n} $second {t1*0.45} $second {t1*0.45+10n} 0 "] $por_gate]
        lassign [run_deck por2_$first [por_circuit $gate $por_iref] $por_bench] values
        lappend leaks [near [dict get $values por_leak] 0.25 0.002]
    }
    set leaks
} -result {1 1}

test por-released-in-hold {por_n released in the low hold reads 0.4 V there} -body {
    set gate [string map [list "{$por_back} 0" "{t3+10u} 0 {t3+10.01u} 1 {$por_back} 1"] $por_gate]
    lassign [run_deck por3 [por_circuit $gate $por_iref] $por_bench] values
    list [near [dict get $values por_held_v] 0.4 0.001] [near [dict get $values vfall_v] 0.7 0.005]
} -result {1 1}

# settling from below: 100 nA at t1, 20 nA at t1 + 5 us, 50 nA at t1 + 20 us,
# leaving the band at 45 nA at t1 + 17.5 us
test por-reference-undershoot {a reference settling from below leaves the band at 17.5 us} -body {
    set iref "pwl(0 200n {t1} 100n {t1+5u} 20n {t1+20u} 50n {t2} 50n {t2+10n} 0)"
    lassign [run_deck por4 [por_circuit $por_gate $iref] $por_bench] values
    near [dict get $values t_ref_us] 17.5 0.2
} -result 1

test por-stuck {a POR that never releases has no thresholds, a dead reference reads 1 ms} -body {
    lassign [run_deck por5 [por_circuit 0 0] $por_bench] values output
    list [dict exists $values vrise_v] [dict exists $values vfall_v] [dict get $values t_ref_us] \
        [regexp {vrise_v.*failed} $output]
} -result {0 0 1.000000e+03 1}

#--- pgth: power-good thresholds ----------------------------------------------------
# Storage sweeps up at 1 mV/us from t1 to t2 and down from t4 to t5. pgr
# follows storage times `gate`, which steps up at 1.5 V on the way up and down at
# 1.4 V on the way down, after a glitch at 10 us, before the sweep. The bias
# draws 1 uA and the monitor 0.5 uA in the hold, 3 uA and 2 uA before it.
proc pgth_circuit {gate} {
    return [join [list \
        "vsup vst 0 pwl(0 0 5u {vlow} {t1} {vlow} {t2} {vhigh} {t3} {vhold} {t4} {vhold} {t5} {vlow})" \
        "ehalf half 0 vst 0 0.5" \
        "vgate gate 0 $gate" \
        "bpgr pgr 0 v = v(vst) * v(gate)" \
        "vamb vst vstb 0" \
        "ibias vstb 0 pwl(0 3u {t3} 3u {t3+10n} 1u)" \
        "vamm vst vstm 0" \
        "imon vstm 0 pwl(0 2u {t3} 2u {t3+10n} 0.5u)" \
        ".tran 0.2u {t5} 0 0.2u"] \n]
}

set pgth_gate "pwl(0 0 10u 0 10.01u 1 12u 1 12.01u 0 {t1+0.6m} 0 {t1+0.6m+10n} 1 {t4+0.4m} 1 {t4+0.4m+10n} 0)"
set pgth_bench [file join $root benches pgth.sp]

test pgth-known {rise at 1.5 V, fall at 1.4 V, 100 mV hysteresis, hold currents} -body {
    lassign [run_deck pgth1 [pgth_circuit $pgth_gate] $pgth_bench] values
    list [near [dict get $values vrise_v] 1.5 0.002] [near [dict get $values vfall_v] 1.4 0.002] \
        [near [dict get $values vhyst_mv] 100 2] [near [dict get $values ibias_ua] 1 0.001] \
        [near [dict get $values imon_ua] 0.5 0.001]
} -result {1 1 1 1 1}

test pgth-stuck {pgr never high, or never low again, reads the 100 V sentinel} -body {
    lassign [run_deck pgth2 [pgth_circuit 0] $pgth_bench] low
    set high [string map {"{t4+0.4m} 1 {t4+0.4m+10n} 0" "{t5} 1"} $pgth_gate]
    lassign [run_deck pgth3 [pgth_circuit $high] $pgth_bench] stuck
    list [dict get $low vrise_v] [dict get $low vhyst_mv] [near [dict get $stuck vrise_v] 1.5 0.002] \
        [dict get $stuck vfall_v] [dict get $stuck vhyst_mv]
} -result {1.000000e+02 1.000000e+04 1 1.000000e+02 1.000000e+04}

#--- biasstart: start-up and ok times ------------------------------------------------
# Storage ramps to 1.8 V by the bench's tref of 1 us. ok follows storage times
# `gate`, high for a glitch at 3 us and for good from 12 us, so 11 us after tref.
# The total current settles at 5 uA.
proc biasstart_circuit {mirror gate} {
    return [join [list \
        "vsup vst 0 pwl(0 0 {tramp} {vdd})" \
        "vamt vst vstb 0" \
        "itot vstb 0 pwl(0 0 {tref} 0 {tref+1u} 5u)" \
        "vbm ibm 0 1" \
        "vamm ibm dm 0" \
        "imir dm 0 $mirror" \
        "vgate gate 0 $gate" \
        "bok ok 0 v = v(vst) * v(gate)" \
        ".tran 10n {tstop} 0 10n"] \n]
}

set bias_gate "pwl(0 0 3u 0 3.01u 1 4u 1 4.01u 0 12u 0 12.01u 1)"
set bias_bench [file join $root benches biasstart.sp]

# From above: 0 at tref, 120 nA at 6 us, 100 nA at 11 us, out of band until
# 8.5 us. From below: 150 nA at 2 us, 80 nA at 6 us, 100 nA at 10 us, out of
# band until 8 us.
test biasstart-known {the mirror current leaves the band 7.5 us after tref, ok 11 us} -body {
    lassign [run_deck bias1 [biasstart_circuit "pwl(0 0 {tref} 0 6u 120n 11u 100n)" $bias_gate] $bias_bench] values
    list [near [dict get $values t_start_us] 7.5 0.05] [near [dict get $values t_ok_us] 11 0.05] \
        [near [dict get $values ib_na] 100 0.01] [near [dict get $values itot_ua] 5 0.001]
} -result {1 1 1 1}

test biasstart-undershoot {settling from below leaves the band at 8 us, 7 us after tref} -body {
    lassign [run_deck bias2 [biasstart_circuit "pwl(0 0 {tref} 0 2u 150n 6u 80n 10u 100n)" $bias_gate] $bias_bench] values
    near [dict get $values t_start_us] 7.0 0.05
} -result 1

test biasstart-dead {no mirror current, a drifting one, or ok never high read 1 ms} -body {
    lassign [run_deck bias3 [biasstart_circuit 0 0] $bias_bench] dead
    lassign [run_deck bias4 [biasstart_circuit "pwl(0 0 {tref} 0 11u 90n 31u 110n)" $bias_gate] $bias_bench] drifting
    list [dict get $dead t_start_us] [dict get $dead t_ok_us] [dict get $drifting t_start_us]
} -result {1.000000e+03 1.000000e+03 1.000000e+03}

#--- enin: pull-up, release, start-up and Schmitt thresholds ---------------------------
# Storage ramps to vdd by the bench's tvst of 2 us. The driver gate falls at the
# bench's toff, en rises 0.1 V/us from it and falls 0.1 V/us from ton + 20 us. ens
# follows storage times `gate`: a glitch at 3 us while storage ramps, high from
# toff + 11 us (en 1.1 V) and low from ton + 32 us (en 0.6 V). The pull-up gives
# 300 nA until 130 us and 100 nA up to toff, so it settles 128 us after the ramp.
set enin_pull "pwl(0 300n 130u 300n 130.01u 100n {toff} 100n {toff+10n} 0)"

proc enin_circuit {gate {pull ""}} {
    if {$pull eq ""} {
        set pull $::enin_pull
    }
    return [join [list \
        "vsup vst 0 pwl(0 0 {tvst} {vdd})" \
        "vamm vst vena 0" \
        "iall vena 0 250n" \
        "ven en 0 pwl(0 0 {toff} 0 {toff+18u} {vdd} {ton+20u} {vdd} {ton+38u} 0)" \
        "vamen enp en 0" \
        "ipull 0 enp $pull" \
        "vgate gate 0 pwl(0 {vdd} {toff} {vdd} {toff+10n} 0 {ton} 0 {ton+tramp} {vdd})" \
        "vegate egate 0 $gate" \
        "bens ens 0 v = v(vst) * v(egate)" \
        ".tran 20n {tstop} 0 20n"] \n]
}

set enin_gate "pwl(0 0 3u 0 3.01u 1 6u 1 6.01u 0 {toff+11u} 0 {toff+11.01u} 1 {ton+32u} 1 {ton+32.01u} 0)"
set enin_bench [file join $root benches enin.sp]

test enin-known {100 nA pull-up settled 128 us after the ramp, released 11 us after the gate, thresholds 1.1 and 0.6 V} -body {
    lassign [run_deck enin1 [enin_circuit $enin_gate] $enin_bench] values
    list [near [dict get $values ipu_na] 100 0.1] [near [dict get $values ien_na] 250 0.1] \
        [near [dict get $values t_pu_us] 128 0.05] [near [dict get $values t_release_us] 11 0.03] \
        [near [dict get $values vt_rise_v] 1.1 0.003] [near [dict get $values vt_fall_v] 0.6 0.003]
} -result {1 1 1 1 1 1}

test enin-never {an ens that never rises after toff fails} -body {
    lassign [run_deck enin2 [enin_circuit "pwl(0 0 3u 0 3.01u 1 6u 1 6.01u 0)"] $enin_bench] values output
    list [dict exists $values t_release_us] [dict exists $values vt_rise_v] [spice_error $output]
} -result {0 0 1}

# A pull-up rising from 0 at the end of the ramp to 100 nA 50 us later enters
# the 10% band at 45 us; one that steps to 100 nA 1 us after the ramp reads
# 1 us; one that never flows reads 1 ms.
test enin-start {a slow pull-up reads 45 us, a quick one 1 us, a dead one 1 ms} -body {
    set slow "pwl(0 0 {tvst} 0 {tvst+50u} 100n {toff} 100n {toff+10n} 0)"
    set quick "pwl(0 0 {tvst+1u} 0 {tvst+1.01u} 100n {toff} 100n {toff+10n} 0)"
    lassign [run_deck enin3 [enin_circuit $enin_gate $slow] $enin_bench] slow
    lassign [run_deck enin4 [enin_circuit $enin_gate $quick] $enin_bench] quick
    lassign [run_deck enin5 [enin_circuit $enin_gate 0] $enin_bench] dead
    list [near [dict get $slow t_pu_us] 45 0.05] [near [dict get $quick t_pu_us] 1 0.05] \
        [dict get $dead t_pu_us]
} -result {1 1 1.000000e+03}

#--- lsw: on-resistance and leakage -------------------------------------------------
# 25 ohm: the drop grows from 2.5 to 5 mV with the 100 uA step, while storage
# sags 1 mV. 5 nA flows through the switch once it is off.
set lsw_circuit [join {
    "vsup vst 0 pwl(0 1.8 10u 1.8 10.1u 1.799 19.9u 1.799 19.95u 1.8)"
    "vams vst vstb 0"
    "ileak vstb 0 pwl(0 100u 30u 100u 30.01u 5n)"
    "vout vout 0 pwl(0 1.7975 10u 1.7975 10.1u 1.794 19.9u 1.794 19.95u 1.7975)"
    ".tran 10n 40u 0 10n"
} \n]
set lsw_bench [file join $root benches lsw.sp]

test lsw-known {2.5 mV more drop for 100 uA reads 25 ohm, 5 nA off} -body {
    lassign [run_deck lsw1 $lsw_circuit $lsw_bench] values
    list [near [dict get $values ron_ohm] 25 0.1] [near [dict get $values ioff_na] 5 0.01]
} -result {1 1}

test lsw-missing-node {a circuit without vout fails} -body {
    lassign [run_deck lsw2 [regsub -line {^vout .*$} $lsw_circuit ""] $lsw_bench] values output
    list [dict exists $values ron_ohm] [spice_error $output]
} -result {0 1}

#--- iq and ipd: supply current and state through the shared part -------------------
# Both benches read isup from the .control block of parts/quiet.sp, whose window
# runs from 80 to 120 us. The supply gives 10 uA until 79 us, then `current`.
# act, ok and run follow storage times their gates.
proc quiet_circuit {current {act 1} {ok 1} {run 0} {tstop 120u}} {
    return [join [list \
        ".subckt fake_top vst" \
        "vgact gact 0 $act" \
        "bact act 0 v = v(vst) * v(gact)" \
        "vgok gok 0 $ok" \
        "bok ok 0 v = v(vst) * v(gok)" \
        "vgrun grun 0 $run" \
        "brun run 0 v = v(vst) * v(grun)" \
        ".ends" \
        "xdut vst fake_top" \
        "vsup supply 0 1.8" \
        "rsup supply vst 1" \
        "iload vst 0 pwl(0 10u 79u 10u 79.01u $current)" \
        ".tran 100n $tstop 0 100n"] \n]
}

set iq_bench  [file join $root benches iq.sp]
set ipd_bench [file join $root benches ipd.sp]

test iq-known {3 uA from 80 us reads 3 uA, act and ok held} -body {
    lassign [run_deck iq1 [quiet_circuit 3u] $iq_bench] values
    list [near [dict get $values iq_ua] 3 0.001] [dict get $values act_held] [dict get $values ok_held]
} -result {1 1.000000e+00 1.000000e+00}

# A bias that never started leaves ok and act low, and 0.14 uA passes iq_active.
test iq-dead {ok and act never high read 0 at a current that passes} -body {
    lassign [run_deck iq2 [quiet_circuit 0.14u 0 0] $iq_bench] values
    list [near [dict get $values iq_ua] 0.14 0.001] [dict get $values act_held] [dict get $values ok_held]
} -result {1 0.000000e+00 0.000000e+00}

# act at 0.55 of storage holds, at 0.45 it does not; ok drops for 1 us at
# 100 us, inside the window, and act for 1 us at 70 us, before it
test iq-threshold {act at 0.45 of storage and a 1 us drop of ok in the window read 0} -body {
    set drop "pwl(0 1 100u 1 100.01u 0 101u 0 101.01u 1)"
    lassign [run_deck iq3 [quiet_circuit 3u 0.45 $drop] $iq_bench] low
    set early "pwl(0 1 70u 1 70.01u 0 71u 0 71.01u 1)"
    lassign [run_deck iq4 [quiet_circuit 3u 0.55 $early] $iq_bench] high
    list [dict get $low act_held] [dict get $low ok_held] [dict get $high act_held] [dict get $high ok_held]
} -result {0.000000e+00 0.000000e+00 1.000000e+00 1.000000e+00}

test iq-short {a run that ends before the window reads 0} -body {
    lassign [run_deck iq5 [quiet_circuit 3u 1 1 0 60u] $iq_bench] values
    list [dict get $values act_held] [dict get $values ok_held]
} -result {0.000000e+00 0.000000e+00}

test iq-missing-node {a circuit without ok fails} -body {
    lassign [run_deck iq6 [regsub -line {^bok .*$} [quiet_circuit 3u] ""] $iq_bench] values output
    list [dict exists $values ok_held] [spice_error $output]
} -result {0 1}

test ipd-known {40 nA from 80 us reads 40 nA, run held low} -body {
    lassign [run_deck ipd1 [quiet_circuit 40n] $ipd_bench] values
    list [near [dict get $values ipd_na] 40 0.01] [dict get $values run_low]
} -result {1 1.000000e+00}

# run at 0.45 of storage counts as low; high for 1 us at 110 us, or at 0.55 of
# storage, it does not
test ipd-run {run high for 1 us in the window, or at 0.55 of storage, reads 0} -body {
    lassign [run_deck ipd3 [quiet_circuit 40n 1 1 0.45] $ipd_bench] low
    lassign [run_deck ipd4 [quiet_circuit 40n 1 1 "pwl(0 0 110u 0 110.01u 1 111u 1 111.01u 0)"] $ipd_bench] pulse
    lassign [run_deck ipd5 [quiet_circuit 40n 1 1 0.55] $ipd_bench] high
    list [dict get $low run_low] [dict get $pulse run_low] [dict get $high run_low]
} -result {1.000000e+00 0.000000e+00 0.000000e+00}

test ipd-short {a run that ends before the window reads 0} -body {
    lassign [run_deck ipd6 [quiet_circuit 40n 1 1 0 60u] $ipd_bench] values
    dict get $values run_low
} -result 0.000000e+00

test ipd-missing-supply {a circuit without vsup fails} -body {
    lassign [run_deck ipd2 "vother supply 0 1.8\nr1 supply 0 1meg\n.tran 100n 120u" $ipd_bench] values output
    list [dict exists $values ipd_na] [spice_error $output]
} -result {0 1}

#--- clkin: edges per cycle and delay -----------------------------------------------
# inp is the bench's own 1.5 us edges to 1.85 V, through half storage at
# 1.730 us and 6.770 us into each cycle. clk rises 40 ns after the first and
# falls 200 ns after the second, `per_cycle` times a cycle.
proc clkin_circuit {per_cycle} {
    set rise  [expr {1e-6 + 1.5e-6 * 0.9 / 1.85 + 40e-9}]
    set fall  [expr {6e-6 + 1.5e-6 * 0.95 / 1.85 + 200e-9}]
    set delay [expr {$rise - 0.5e-9}]
    set width [expr {($fall - $rise) / $per_cycle - 1e-9}]
    set clk [format "pulse(0 1.8 %.9g 1n 1n %.9g %.9g)" $delay $width [expr {10e-6 / $per_cycle}]]
    return [join [list \
        "vsup vst 0 1.8" \
        "iload vst 0 2u" \
        "vin inp 0 pulse(0 {vdd + 0.05} 1u {tedge} {tedge} {0.5 / freq - tedge} {1 / freq})" \
        "vclk clk 0 $clk" \
        ".tran 10n 60u 0 10n"] \n]
}

set clkin_bench [file join $root benches clkin.sp]

test clkin-known {one clean edge each way a cycle, rise 40 ns after inp} -body {
    lassign [run_deck clkin1 [clkin_circuit 1] $clkin_bench] values
    list [dict get $values rises_per_cycle] [dict get $values falls_per_cycle] \
        [near [dict get $values delay_ns] 40 1] [near [dict get $values iavg_ua] 2 0.001]
} -result {1.000000e+00 1.000000e+00 1 1}

test clkin-repeated {two edges each way a cycle read 2} -body {
    lassign [run_deck clkin2 [clkin_circuit 2] $clkin_bench] values
    list [dict get $values rises_per_cycle] [dict get $values falls_per_cycle]
} -result {2.000000e+00 2.000000e+00}

test clkin-stuck {a clk that never switches fails} -body {
    lassign [run_deck clkin3 [regsub -line {^vclk .*$} [clkin_circuit 1] "vclk clk 0 0"] $clkin_bench] values output
    list [dict exists $values delay_ns] [dict exists $values rises_per_cycle] [spice_error $output]
} -result {0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
