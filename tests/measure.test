#=============================================================================
# measure.test   bench measurements on signals with known answers
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

#--- the bench's own measurement -----------------------------------------------
# The parameters and the .control block are taken from the bench unchanged, and
# run on a circuit of ideal sources whose answer is known.
proc measurement_of {bench} {
    set in [open $bench r]
    set lines [split [read $in] \n]
    close $in
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\.control} $line]} {
            set inside 1
        }
        if {$inside || [regexp {^\.(c?s?param)\s} $line]} {
            lappend kept $line
        }
        if {[regexp {^\.endc} $line]} {
            set inside 0
        }
    }
    if {![llength [lsearch -all -regexp $kept {^\.control}]]} {
        error "no .control block in $bench"
    }
    return [join $kept \n]
}

proc run_deck {name circuit bench} {
    set folder [makeDirectory measure_$name]
    set deck [file join $folder deck.sp]
    set out [open $deck w]
    puts $out "* $name\n$circuit\n[measurement_of $bench]\n.end"
    close $out
    catch {exec ngspice -b $deck 2>@1} output
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return [list $values $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#--- loop: turn-ons, delays and threshold ----------------------------------------
# Side P turns on 25 ns after inp crosses storage and off 300 ns after it falls
# back through it at 40 mV/us, so the threshold seen is -12 mV. Side N turns on
# `pulses` times a cycle.
proc loop_circuit {pulses} {
    set period 10e-6
    set gp {0 1.8}
    set gn {0 1.8}
    set inp {0 1.7}
    for {set k 0} {$k < 6} {incr k} {
        set t0 [expr {$k * $period}]
        lappend inp [expr {$t0 + 1e-6}] 1.7 [expr {$t0 + 1.1e-6}] 1.81 \
            [expr {$t0 + 3e-6}] 1.81 [expr {$t0 + 3.25e-6}] 1.80 [expr {$t0 + 4e-6}] 1.77 [expr {$t0 + 4.1e-6}] 1.7
        # inp crosses 1.8 V at t0 + 1.1e-6 * (0.1 / 0.11) and at t0 + 3.25e-6
        set up [expr {$t0 + 1e-6 + 0.1e-6 * 0.1 / 0.11}]
        lappend gp [expr {$up + 25e-9}] 1.8 [expr {$up + 26e-9}] 0 \
            [expr {$t0 + 3.25e-6 + 300e-9}] 0 [expr {$t0 + 3.25e-6 + 301e-9}] 1.8
        for {set p 0} {$p < $pulses} {incr p} {
            set tn [expr {$t0 + 5.5e-6 + $p * 1.5e-6}]
            lappend gn $tn 1.8 [expr {$tn + 1e-9}] 0 [expr {$tn + 1e-6}] 0 [expr {$tn + 1.001e-6}] 1.8
        }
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
        ".tran 1n 50u 0 1n"] \n]
}

set loop_bench [file join $root benches loop.sp]

test loop-turnons {one turn-on a cycle on each side reads 1} -body {
    lassign [run_deck loop1 [loop_circuit 1] $loop_bench] values
    list [dict get $values turnons_p] [dict get $values turnons_n]
} -result {1.000000e+00 1.000000e+00}

test loop-repeated {two turn-ons a cycle on side N read 2} -body {
    lassign [run_deck loop2 [loop_circuit 2] $loop_bench] values
    list [dict get $values turnons_p] [dict get $values turnons_n]
} -result {1.000000e+00 2.000000e+00}

test loop-delays {turn-on 25 ns, turn-off 300 ns, threshold -12 mV} -body {
    lassign [run_deck loop3 [loop_circuit 1] $loop_bench] values
    list [near [dict get $values ton_ns] 25 2] [near [dict get $values toff_ns] 300 3] \
        [near [dict get $values vth_mv] -12 0.5]
} -result {1 1 1}

test loop-missing-node {a circuit without the gate nodes fails} -body {
    lassign [run_deck loop4 "vst vst 0 1.8\nvinp inp 0 1\nvinn inn 0 0\n.tran 1n 50u" $loop_bench] values output
    list [dict exists $values turnons_p] [regexp -nocase {no such vector|error} $output]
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

#--- wake: period means at 60 us ---------------------------------------------------
# Storage is 1.80 V active, 1.20 V in power-down and 1.782 V from 30 us after the
# wake-up, so the row reads 1.0%. ens rises 7 us after the wake-up.
set wake_circuit [join {
    ".subckt fake_top"
    "vens ens 0 pwl(0 1.8 100u 1.8 100.01u 0 207u 0 207.01u 1.8)"
    ".ends"
    "xdut fake_top"
    "vst vst 0 pwl(0 1.8 100u 1.8 100.1u 1.2 200u 1.2 230u 1.782)"
    "vpg pg 0 pwl(0 1.8 100u 1.8 100.1u 1.19 200u 1.19 230u 1.782)"
    "vcmd cmd 0 1.8"
    ".tran 100n 260u 0 100n"
} \n]
set wake_bench [file join $root benches wake.sp]

test wake-known {a 1% shortfall at 60 us reads 1.0%, power-down 1.20 V} -body {
    lassign [run_deck wake1 $wake_circuit $wake_bench] values
    list [near [dict get $values err_pct] 1.0 0.01] [near [dict get $values vpd_v] 1.2 0.001] \
        [near [dict get $values pg_min_v] 1.19 0.001] [near [dict get $values t_ens_us] 7.0 0.05]
} -result {1 1 1 1}

test wake-sign {storage above its active mean reads a positive error too} -body {
    lassign [run_deck wake2 [string map {"230u 1.782" "230u 1.818"} $wake_circuit] $wake_bench] values
    near [dict get $values err_pct] 1.0 0.01
} -result 1

#--- coldstart: POR and power-good times ---------------------------------------------
# Storage ramps to 1.8 V in 100 us; the POR releases at 50 us (0.9 V), act at
# 60 us, pg at 120 us with rdy just before it.
set cold_circuit [join {
    ".subckt fake_top"
    "vpor por_n 0 pwl(0 0 50u 0 50.01u 1.8)"
    "vact act 0 pwl(0 0 60u 0 60.01u 1.8)"
    "vok ok 0 pwl(0 0 55u 0 55.01u 1.8)"
    ".ends"
    "xdut fake_top"
    "vst vst 0 pwl(0 0 100u 1.8)"
    "vrdy rdy 0 pwl(0 0 119u 0 119.01u 1.8)"
    "vpg pg 0 pwl(0 0 120u 0 120.01u 1.8)"
    ".tran 100n 140u 0 100n"
} \n]
set cold_bench [file join $root benches coldstart.sp]

test coldstart-known {POR at 50 us and 0.9 V, pg at 120 us, no early flags} -body {
    lassign [run_deck cold1 $cold_circuit $cold_bench] values
    list [near [dict get $values t_por_us] 50 0.1] [near [dict get $values vpor_v] 0.9 0.01] \
        [near [dict get $values t_pg_us] 120 0.1] [dict get $values pg_early] [dict get $values act_early]
} -result {1 1 1 0.000000e+00 0.000000e+00}

test coldstart-early {pg high before rdy and act before ok are flagged} -body {
    set early [string map {"119u 0 119.01u 1.8" "130u 0 130.01u 1.8" "55u 0 55.01u 1.8" "65u 0 65.01u 1.8"} $cold_circuit]
    lassign [run_deck cold2 $early $cold_bench] values
    list [dict get $values pg_early] [dict get $values act_early]
} -result {1.000000e+00 1.000000e+00}

test measurement-garbled {a bench with no .control block fails} -body {
    set bad [makeFile "* no measurement\nr1 a 0 1k\n.end" garbled.sp]
    measurement_of $bad
} -returnCodes error -match glob -result {no .control block*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
