#=============================================================================
# model.test   model parameter decks, assembler and reader
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests bench_lib.tcl]
source [file join $root model decks.tcl]

set cases [file join $root tests cases]

#--- switch: on-resistances -------------------------------------------------------
# 15 ohm from inp to storage and 10 ohm from ground to inn carry the deck's
# 2 mA, with act high and the gate low.
proc switch_circuit {gate act} {
    return [join [list \
        ".subckt fake_core inp inn vst" \
        "rp inp vst 15" \
        "rn 0 inn 10" \
        "vgp gp 0 $gate" \
        ".ends" \
        "vsup sup 0 {vdd}" \
        "rsup sup vst 1" \
        "vact act 0 $act" \
        "xdut inp inn vst fake_core" \
        "iload inn isrc pwl(0 0 {ton} 0 {ton + 1u} {iload})" \
        "vamp isrc inp 0" \
        ".tran 10n {tstop} 0 10n"] \n]
}

set switch_deck [file join $root model blocks switch.sp]

test switch-known {15 and 10 ohm at 2 mA read 15 and 10 ohm, the gate of N 32 mV above storage} -body {
    lassign [run_deck switch1 [switch_circuit 0 1.8] $switch_deck] values
    list [near [dict get $values ron_p] 15 0.01] [near [dict get $values ron_n] 10 0.01] \
        [near [dict get $values vg_n] 1.832 0.0005]
} -result {1 1 1}

test switch-not-driven {a gate left high, or act low, voids both figures} -body {
    lassign [run_deck switch2 [switch_circuit 1.8 1.8] $switch_deck] high
    lassign [run_deck switch3 [switch_circuit 0 0] $switch_deck] idle
    list [dict get $high ron_p] [dict get $high ron_n] [dict get $idle ron_p]
} -result {-1.00000e+00 -1.00000e+00 -1.00000e+00}

#--- cmp: thresholds and delays ------------------------------------------------------
# The deck's own source drives inp directly, so in - vst is exactly its
# programmed course. The gate falls as in - vst rises through -12 mV and rises
# as it falls through -15 mV on the slow sweeps; on the steps it falls 40 ns
# and rises 150 ns after in - vst crosses zero, and on the ramp it rises
# 200 ns after in - vst crosses -15 mV.
proc cmp_source {deck} {
    set cards [decks::cards $deck]
    set card [lsearch -inline -regexp $cards {^vsrc\s}]
    return [regsub {^vsrc\s+src\s+0} [string map {"\n+" " "} $card] "vsrc inp 0"]
}

proc cmp_gate {von voff ton toff tramp} {
    set times [list \
        "t1 + (vsweep + ($von)) / (2 * vsweep) * tsweep" \
        "t3 + (vsweep - ($voff)) / (2 * vsweep) * tsweep" \
        "t5 + 10n + $ton" \
        "t6 + 10n + $toff" \
        "t7 + 50n" \
        "t8 + (vsweep - ($voff)) / rate + $tramp"]
    set points {0 {vdd}}
    set level vdd
    foreach time $times {
        set next [expr {$level eq "vdd" ? 0 : "vdd"}]
        lappend points "{$time - 0.5n}" "{$level}" "{$time + 0.5n}" "{$next}"
        set level $next
    }
    return "pwl([join $points { }])"
}

proc cmp_circuit {deck gate act} {
    return [join [list \
        ".subckt fake_core" \
        "vgp gp 0 $gate" \
        ".ends" \
        "xdut fake_core" \
        "vst vst 0 {vdd}" \
        "vact act 0 $act" \
        [cmp_source $deck] \
        ".tran 1n {tstop} 0 10n"] \n]
}

set cmp_deck [file join $root model blocks cmp.sp]

test cmp-known {thresholds -12 and -15 mV, delays 40 and 150 ns, 200 ns on the ramp} -body {
    set gate [cmp_gate -12m -15m 40n 150n 200n]
    lassign [run_deck cmp1 [cmp_circuit $cmp_deck $gate {{vdd}}] $cmp_deck] values
    list [near [dict get $values vos_on] -0.012 5e-5] [near [dict get $values vos_off] -0.015 5e-5] \
        [near [dict get $values td_on] 40e-9 0.5e-9] [near [dict get $values td_off] 150e-9 0.5e-9] \
        [near [dict get $values td_off_ramp] 200e-9 1e-9]
} -result {1 1 1 1 1}

test cmp-positive {a threshold above zero reads above zero, a turn-on before the crossing reads negative} -body {
    set gate [cmp_gate 5m -3m -2n 150n 200n]
    lassign [run_deck cmp2 [cmp_circuit $cmp_deck $gate {{vdd}}] $cmp_deck] values
    list [near [dict get $values vos_on] 0.005 5e-5] [near [dict get $values vos_off] -0.003 5e-5] \
        [near [dict get $values td_on] -2e-9 0.5e-9]
} -result {1 1 1}

test cmp-not-ready {act low at the start of the sweep voids every figure} -body {
    set gate [cmp_gate -12m -15m 40n 150n 200n]
    lassign [run_deck cmp3 [cmp_circuit $cmp_deck $gate 0] $cmp_deck] values
    list [dict get $values vos_on] [dict get $values td_off]
} -result {1.000000e+00 -1.00000e+00}

test cmp-never-off {a gate that never rises on the slow fall gives no vos_off} -body {
    set gate "pwl(0 {vdd} {t1 + tsweep / 2} {vdd} {t1 + tsweep / 2 + 1n} 0)"
    lassign [run_deck cmp4 [cmp_circuit $cmp_deck $gate {{vdd}}] $cmp_deck] values output
    list [near [dict get $values vos_on] 0 5e-5] [dict exists $values vos_off] [spice_error $output]
} -result {1 0 1}

#--- diode: square-law fit -----------------------------------------------------------
# 20 mA/V^2 above 0.5 V from inp to storage, the gate at storage.
proc diode_circuit {gain threshold gate} {
    return [join [list \
        ".subckt fake_core inp vst" \
        "bd inp vst i = $gain * pow(max(v(inp) - v(vst) - $threshold, 0), 2)" \
        "egp gp 0 $gate 0 1" \
        ".ends" \
        "vst vst 0 {vdd}" \
        "vfwd fwd vst 0.4" \
        "rfwd fwd fwdr 1" \
        "vamp fwdr inp 0" \
        "xdut inp vst fake_core" \
        ".dc vfwd 0.4 0.8 0.2"] \n]
}

set diode_deck [file join $root model blocks diode.sp]

test diode-known {20 mA/V^2 above 0.5 V reads k_d 20 mA/V^2 and vt_d 0.5 V} -body {
    lassign [run_deck diode1 [diode_circuit 0.02 0.5 vst] $diode_deck] values
    list [near [dict get $values k_d] 0.02 2e-5] [near [dict get $values vt_d] 0.5 2e-4] \
        [dict get $values i_04]
} -result {1 1 0.000000e+00}

test diode-double {twice the gain and a lower threshold read as such} -body {
    lassign [run_deck diode2 [diode_circuit 0.04 0.3 vst] $diode_deck] values
    list [near [dict get $values k_d] 0.04 4e-5] [near [dict get $values vt_d] 0.3 2e-4] \
        [near [dict get $values i_04] 3.97e-4 1e-6]
} -result {1 1 1}

test diode-driven {a gate pulled low, a switch and not a diode, voids the fit} -body {
    lassign [run_deck diode3 [diode_circuit 0.02 0.5 0] $diode_deck] values
    list [dict get $values vt_d] [dict get $values k_d]
} -result {-1.00000e+00 -1.00000e+00}

#--- assembler -----------------------------------------------------------------------
set case_deck    [file join $cases model_deck.sp]
set case_header  [file join $cases model_header.spice]
set case_netlist [file join $cases model_netlist.spice]

test assemble-cells {the netlist's cell replaces the included copy, other parts stay} -body {
    set text [decks::assemble $case_deck $case_header $case_netlist]
    list [llength [regexp -all -inline -line {^\.subckt model_cell} $text]] \
        [llength [regexp -all -inline -line {^\.subckt model_load} $text]] \
        [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {0 1 {* model_deck   divider through an included part, for the extraction tests} .end}

test assemble-params {the header's vdd wins, an override replaces the deck's value} -body {
    set text [decks::assemble $case_deck $case_header $case_netlist {gain 3}]
    regexp -all -inline -line {^\.param.*$} $text
} -result {{.param gain = 3} {.param tstop = 1u}}

test assemble-bad-override {an unknown parameter, or one the header sets, cannot be overridden} -body {
    list [catch {decks::assemble $case_deck $case_header $case_netlist {gian 3}} first] $first \
        [catch {decks::assemble $case_deck $case_header $case_netlist {vdd 1.2}} second] $second
} -match glob -result {1 {no .param gian in *} 1 {vdd is set by the header*}}

test assemble-param-cards {a .param card splits into its assignments, braces kept whole} -body {
    decks::assignments ".param a=1 b = {c * (d + 2)}\n+ e='f'"
} -result {a 1 b {{c * (d + 2)}} e 'f'}

test assemble-garbled-param {a .param card that does not parse fails} -body {
    decks::assignments ".param a=1 b"
} -returnCodes error -match glob -result {cannot read .param card*}

#--- running and reading ---------------------------------------------------------------
# The netlist's 1 kohm over the 1 kohm load halves the header's 1.5 V. The
# included 3 kohm copy would give 0.375 V and the deck's own vdd 0.9 V.
test run-divider {the assembled deck runs from its own folder and reads 0.75 V} -body {
    set values [decks::run [makeDirectory model_run1] $case_deck {vmid scaled} {gain 3} \
        $case_header $case_netlist]
    list [near [dict get $values vmid] 0.75 1e-6] [near [dict get $values scaled] 2.25 1e-6] \
        [file exists [file join [temporaryDirectory] model_run1 .spiceinit]]
} -result {1 1 1}

test run-missing {an expected figure that the deck does not print fails} -body {
    decks::run [makeDirectory model_run2] $case_deck {vmid vtop} {} $case_header $case_netlist
} -returnCodes error -match glob -result {no figure vtop in the output in *}

test run-failed-measure {a measure that fails voids the run} -body {
    decks::run [makeDirectory model_run3] $case_deck {vmid} {tstop 0.2u} $case_header $case_netlist
} -returnCodes error -match glob -result {ngspice reported in *: Error: measure  vmid *}

test run-exit {a deck that ngspice rejects fails on its exit status} -body {
    set deck [makeFile "* unknown cell\nx1 a 0 model_none\n.tran 1n 10n\n.end" model_bad.sp]
    decks::run [makeDirectory model_run4] $deck {vmid} {} $case_header $case_netlist
} -returnCodes error -match glob -result {ngspice exited with status 1 in *}

test run-side-by-side {two runs started together each read their own deck} -body {
    set first [decks::start_run [makeDirectory model_run5] $case_deck {scaled} {gain 3} \
        $case_header $case_netlist]
    set second [decks::start_run [makeDirectory model_run6] $case_deck {scaled} {gain 5} \
        $case_header $case_netlist]
    set b [dict get [decks::values_of $second] scaled]
    set a [dict get [decks::values_of $first] scaled]
    list [near $a 2.25 1e-6] [near $b 3.75 1e-6]
} -result {1 1}

test run-abandon {an abandoned run's ngspice is ended and its channel closed} -body {
    set handle [decks::start_run [makeDirectory model_run7] $case_deck {vmid} {tstop 1} \
        $case_header $case_netlist]
    set run [dict get $handle run]
    set ids [pid [dict get $run channel]]
    decks::abandon $run
    after 200
    list [expr {[dict get $run channel] in [chan names]}] \
        [catch {exec kill -0 {*}$ids}]
} -result {0 1}

test read-formats {print, meas and echo lines read alike, the last one holds} -body {
    decks::read_values "vmid                =  7.500000e-01 from=  5.0e-07 to=  1.0e-06\nscaled = 2.25\nvmid = 7.6e-01\nipu = 125" \
        {vmid scaled ipu}
} -result {vmid 0.76 scaled 2.25 ipu 125.0}

test read-garbled {nan, a broken number or an empty value fails} -body {
    set results {}
    foreach text {"a = nan" "a = -nan" "a = 1.2.3" "a = " "a = inf" "a = 1.0e+00,2.0e+00"} {
        lappend results [catch {decks::read_values $text a}]
    }
    set results
} -result {1 1 1 1 1 1}

#--- parameters and their file ---------------------------------------------------------
test parameters-scale {figures are scaled to SI and held to their range} -body {
    set saved $decks::runs
    set decks::runs [list case tests/cases/model_deck.sp {gain 3} {vmid v_mid 1e3 0 1e3 scaled s 1 0 3}]
    set good [catch {decks::parameters [makeDirectory model_run5] $case_header $case_netlist} params]
    set decks::runs [list case tests/cases/model_deck.sp {} {vmid v_mid 1 0 0.5}]
    set bad [catch {decks::parameters [makeDirectory model_run6] $case_header $case_netlist} message]
    set decks::runs $saved
    list $good [near [dict get $params v_mid] 750 1e-3] [near [dict get $params s] 2.25 1e-6] $bad $message
} -match glob -result {0 1 1 1 {v_mid = 0.75* from case.vmid is outside 0 to 0.5}}

test write-params {the file says it was generated and holds one .param a parameter} -body {
    set file [file join [temporaryDirectory] model_params.spice]
    decks::write_params {ron_p 21.294 td_off 1.428e-07} $file
    set in [open $file r]
    set lines [split [string trim [read $in]] \n]
    close $in
    file delete $file
    list [string match {* generated by model/decks.tcl*} [lindex $lines 0]] [lrange $lines 1 end]
} -result {1 {{.param ron_p  = 2.129400e+01} {.param td_off = 1.428000e-07}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
