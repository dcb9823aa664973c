#!/usr/bin/env tclsh
#=============================================================================
# plots.tcl   datasheet curves from sign-off results and runs
#=============================================================================

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build  [file join $root build plots]
set plots  [file join $root doc plots]
set values [expr {$argc ? [lindex $argv 0] : [file join $root build signoff rattle spec values.csv]}]
file mkdir $build $plots

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

#--- PCE against amplitude ---------------------------------------------------
# From the last signoff run of rattle.toml, so the plot shows exactly its figures.
if {![file readable $values]} {
    error "no $values: run signoff run signoff/rattle.toml first"
}
set in [open $values r]
gets $in header
set pce [dict create]
while {[gets $in line] >= 0} {
    lassign [split $line ,] row where value
    if {$row eq "pce" && [regexp {^(\S+) vpk=([0-9.]+)$} $where -> corner vpk]} {
        dict lappend pce $corner [list $vpk $value]
    }
}
close $in
if {![dict size $pce]} {
    error "$values holds no pce row"
}
set plot {}
dict for {corner points} $pce {
    set data [file join $build pce_$corner.dat]
    set out [open $data w]
    foreach point [lsort -real -index 0 $points] {
        puts $out [join $point " "]
    }
    close $out
    lappend plot "'$data' using 1:2 with linespoints title '$corner'"
}
gnuplot [join [list \
    "set terminal pngcairo size 520,360 font ',10' noenhanced" \
    "set output '[file join $plots pce.png]'" \
    "set title 'Transistors, extracted blocks: PCE at 100 kHz, signoff run'" \
    "set xlabel 'source peak, differential (V)'" \
    "set ylabel 'PCE (%)'" \
    "set yrange \[70:100\]" \
    "set grid" \
    "set key bottom right" \
    "plot [join $plot {, }]"] \n]

#--- power-good thresholds over mismatch -------------------------------------
# Rising threshold and hysteresis of every sample, from the same signoff run.
set rows [dict create]
set in [open $values r]
gets $in header
while {[gets $in line] >= 0} {
    lassign [split $line ,] row where value
    if {$row in {pg_rise pg_hyst} && [regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
        dict set rows $corner $sample $row $value
    }
}
close $in
if {![dict size $rows]} {
    error "$values holds no pg_rise or pg_hyst sample"
}
set plot {}
set color 0
dict for {corner samples} $rows {
    incr color
    set data [file join $build pgth_$corner.dat]
    set out [open $data w]
    dict for {sample figures} $samples {
        if {![dict exists $figures pg_rise] || ![dict exists $figures pg_hyst]} {
            error "sample $sample at $corner lacks a threshold"
        }
        set rise [dict get $figures pg_rise]
        puts $out "$sample $rise [expr {$rise - [dict get $figures pg_hyst] / 1000.0}]"
    }
    close $out
    lappend plot "'$data' using 1:2 with points pointtype 7 linecolor $color title '$corner rising'"
    lappend plot "'$data' using 1:3 with points pointtype 6 linecolor $color title '$corner falling'"
}
gnuplot [join [list \
    "set terminal pngcairo size 640,380 font ',10' noenhanced" \
    "set output '[file join $plots pgth.png]'" \
    "set title 'Extracted bias and monitor: power-good thresholds over mismatch, signoff run'" \
    "set xlabel 'mismatch sample'" \
    "set ylabel 'storage (V)'" \
    "set yrange \[0.9:1.7\]" \
    "set grid" \
    "set key outside right" \
    "plot [join $plot {, }]"] \n]

#--- waveforms of one bench run ----------------------------------------------
# signoff writes the run's deck; a copy of it also writes the nodes to plot.
proc waveform {root build bench nodes {run_on 0}} {
    set out [file join $build $bench]
    # signoff exits 1 when a row misses; the run's deck is what is wanted here
    catch {exec signoff sim [file join $root signoff rattle.toml] $bench --corner tt --at vpk=2.0 --out $out}
    set runs [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $runs] != 1} {
        error "expected one run of $bench under $out, found [llength $runs]"
    }
    set run [lindex $runs 0]
    set in [open [file join $run run.sp] r]
    set deck [read $in]
    close $in
    # The cold-start bench stops once pg rises; the plot goes on to show the
    # switch closing and the rail settling.
    if {$run_on && ![regsub -line {^\s*stop when .*$} $deck "" deck]} {
        error "no stop line in the deck of $bench"
    }
    set vectors [join [lmap node $nodes {string cat "v(" $node ")"}] " "]
    set data [file join $run plot.dat]
    if {![regsub -line {^(\s*)run$} $deck "\\1save $vectors\n\\1run\n\\1wrdata $data $vectors" deck]} {
        error "no run line in the deck of $bench"
    }
    set out [open [file join $run plot.sp] w]
    puts $out $deck
    close $out
    exec env SPICE_USERINIT_DIR=[file join [file dirname [file dirname [file dirname $run]]] spice] \
        ngspice -b [file join $run plot.sp] > [file join $run plot.log] 2>@1
    if {![file readable $data]} {
        error "ngspice wrote no waveform for $bench"
    }
    return $data
}

set data [waveform $root $build wake {vst pg en}]
gnuplot [join [list \
    "set terminal pngcairo size 520,360 font ',10' noenhanced" \
    "set output '[file join $plots wake.png]'" \
    "set title 'Transistors, extracted blocks: wake-up, wake bench at tt, 2.0 V peak'" \
    "set xlabel 'time (us)'" \
    "set ylabel 'V'" \
    "set grid" \
    "set key bottom right" \
    "plot '$data' using (\$1*1e6):2 with lines title 'storage', '' using (\$3*1e6):4 with lines title 'pg', '' using (\$5*1e6):6 with lines title 'en'"] \n]

set data [waveform $root $build coldstart {vst pg vout} 1]
gnuplot [join [list \
    "set terminal pngcairo size 520,360 font ',10' noenhanced" \
    "set output '[file join $plots coldstart.png]'" \
    "set title 'Transistors, extracted blocks: cold start, coldstart bench at tt, 2.0 V peak'" \
    "set xlabel 'time (us)'" \
    "set ylabel 'V'" \
    "set grid" \
    "set key bottom right" \
    "plot '$data' using (\$1*1e6):2 with lines title 'storage', '' using (\$3*1e6):4 with lines linewidth 3 title 'pg', '' using (\$5*1e6):6 with lines dashtype 2 title 'vout (load switch)'"] \n]
