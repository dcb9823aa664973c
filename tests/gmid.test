#=============================================================================
# gmid.test   tests of the gm/ID tables and sizing
#=============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. gmid gmid.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

#--- square-law table --------------------------------------------------------
# ID = k (VGS - VT)^2 gives gm/ID = 2 / (VGS - VT) exactly.
proc square_law {vt k} {
    set raw {}
    for {set i 0} {$i <= 180} {incr i} {
        set vgs [expr {$i * 0.01}]
        set vov [expr {$vgs - $vt}]
        set id [expr {$vov > 0 ? $k * $vov * $vov : 0.0}]
        lappend raw [list 1 0.9 $vgs $id 1e-9 1e-15]
    }
    return $raw
}

test square-law-gmid {gm/ID is 2/Vov on a square-law device} -body {
    set table [gmid::derive [square_law 0.4 1e-4] 2]
    set misses {}
    foreach row $table {
        lassign $row l vds vgs gmid
        set vov [expr {$vgs - 0.4}]
        if {$vov > 0.05 && ![near $gmid [expr {2 / $vov}] 1e-6]} {
            lappend misses [list $vgs $gmid]
        }
    }
    list [expr {[llength $table] > 100}] $misses
} -result {1 {}}

test square-law-density {ID/W is ID over the swept width} -body {
    set table [gmid::derive [square_law 0.4 1e-4] 2]
    set row [lsearch -inline -real -index 2 $table 0.6]
    near [lindex $row 6] [expr {1e-4 * 0.04 / 2}] 1e-6
} -result 1

test square-law-width {width from gm/ID 10 on the square-law table} -body {
    set table [gmid::derive [square_law 0.4 1e-4] 2]
    # gm/ID 10 at Vov 0.2 V: ID/W = 1e-4 * 0.04 / 2 = 2 uA/um
    near [gmid::width $table 1 10 1e-6] 0.5 1e-3
} -result 1

#--- worst-case pick ---------------------------------------------------------
test worst-ascending {the larger of two unequal widths, small first} -body {
    gmid::worst {3.0 7.0}
} -result 7.0

test worst-descending {the larger of two unequal widths, large first} -body {
    gmid::worst {7.0 3.0}
} -result 7.0

test worst-empty {no width to pick from fails} -body {
    gmid::worst {}
} -returnCodes error -match glob -result {no value*}

test worst-drain-first {the sparser curve sets W, dense curve listed first} -body {
    set w [gmid::width [gmid::read_table [file join $cases two_drains.tsv]] 1 20 100e-9]
    near $w 2.0 1e-9
} -result 1

test worst-drain-second {the sparser curve sets W, sparse curve listed first} -body {
    set w [gmid::width [gmid::read_table [file join $cases two_drains_swapped.tsv]] 1 20 100e-9]
    near $w 2.0 1e-9
} -result 1

#--- bad input ---------------------------------------------------------------
test missing-sweep {a missing sweep fails with a clear error} -body {
    gmid::read_table [file join $cases no_such_device.tsv]
} -returnCodes error -match glob -result {no sweep table at *}

test garbled-sweep {a non-numeric field fails} -body {
    gmid::read_table [file join $cases garbled.tsv]
} -returnCodes error -match glob -result {*garbled row, 'abc' is not a number}

test short-row {a row with a field missing fails} -body {
    gmid::read_table [file join $cases short_row.tsv]
} -returnCodes error -match glob -result {*garbled row, 6 fields}

test bad-header {a table with other columns fails} -body {
    gmid::read_table [file join $cases bad_header.tsv]
} -returnCodes error -match glob -result {*header is not*}

test unswept-length {a length that was not swept fails} -body {
    gmid::width [gmid::read_table [file join $cases two_drains.tsv]] 3 20 100e-9
} -returnCodes error -match glob -result {L 3 um is not swept*}

test out-of-range {a gm/ID above the curve's peak fails} -body {
    gmid::width [gmid::read_table [file join $cases two_drains.tsv]] 1 40 100e-9
} -returnCodes error -match glob -result {gm/ID 40 is above*}

test garbled-raw {a raw sweep row of the wrong shape fails} -body {
    gmid::derive {{1 0.9 0.5 1e-6 1e-9}} 2
} -returnCodes error -match glob -result {raw sweep row has 5 fields*}

test spice-numbers {SPICE suffixes read as numbers} -body {
    list [near [gmid::number 100n] 100e-9 1e-12] [near [gmid::number 1.5u] 1.5e-6 1e-12] \
        [near [gmid::number 2meg] 2e6 1e-12] [near [gmid::number 18] 18 1e-12]
} -result {1 1 1 1}

test spice-garbled-number {a garbled number fails} -body {
    gmid::number 1x5
} -returnCodes error -match glob -result {not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
