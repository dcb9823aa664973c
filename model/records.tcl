#!/usr/bin/env tclsh
#=============================================================================
# records.tcl   long model records, kept in doc/runs and plotted
#=============================================================================
# Usage: tclsh model/records.tcl RUN_FOLDER
# RUN_FOLDER is a model bench run at one corner: its header.spice,
# cells.spice and params.spice are used.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
source [file join $root model model_lib.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh model/records.tcl RUN_FOLDER"
    exit 2
}
set run     [file normalize [lindex $argv 0]]
set header  [file join $run header.spice]
set netlist [file join $run cells.spice]
set params  [file join $run params.spice]
set work    [file join $root build records]
set runs    [file join $root doc runs]
set plots   [file join $root doc plots]
file mkdir $work $runs $plots

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

proc record_header {file title} {
    global root run
    set out [open $file w]
    puts $out "# $title"
    puts $out "# Written by make records (model/records.tcl): Verilog-A model with the logic in Icarus,"
    set relative [string range [file join $run params.spice] [string length $root/] end]
    puts $out "# parameters from the block benches of [file tail $run] ($relative)."
    # The records themselves are under doc/, so only changes elsewhere count.
    set tree [exec git -C $root describe --always]
    if {[catch {exec git -C $root diff --quiet HEAD -- . :(exclude)doc}]} {
        append tree " with uncommitted changes"
    }
    puts $out "# Tree: $tree"
    return $out
}

#--- PCE and storage against source frequency --------------------------------
set names {pce_pct vst_v ripple_mv pg_min}
set out [record_header [file join $runs model_freq.txt] "Model PCE and storage against source frequency, 20 kohm load, 10 nF"]
puts $out [format "%-6s %-9s %-8s %-8s %-10s %-6s %s" vpk freq_khz pce_pct vst_v ripple_mv pg_min result]
set failures 0
foreach vpk {1.9 2.0 2.1} {
    set data [open [file join $work freq_$vpk.dat] w]
    foreach freq {1k 3k 10k 30k 100k} {
        set folder [file join $work freq_${vpk}_$freq]
        if {[catch {model::run $folder freq $names [list vpk $vpk freq $freq] $params $header $netlist} values]} {
            puts $out [format "%-6s %-9s %s" $vpk $freq "failed: [lindex [split $values \n] 0]"]
            incr failures
            continue
        }
        set khz [expr {[string map {k ""} $freq] * 1.0}]
        puts $out [format "%-6s %-9g %-8.2f %-8.3f %-10.1f %-6.2f %s" $vpk $khz \
            [dict get $values pce_pct] [dict get $values vst_v] [dict get $values ripple_mv] \
            [dict get $values pg_min] [expr {[dict get $values pg_min] > 0.9 ? "pg held" : "pg dropped"}]]
        puts $data "$khz [dict get $values pce_pct] [dict get $values vst_v]"
    }
    close $data
}
close $out

set plot {}
foreach vpk {1.9 2.0 2.1} {
    lappend plot "'[file join $work freq_$vpk.dat]' using 1:2 axes x1y1 with linespoints title 'PCE, $vpk V'"
    lappend plot "'[file join $work freq_$vpk.dat]' using 1:3 axes x1y2 with linespoints dashtype 2 title 'storage, $vpk V'"
}
gnuplot [join [list \
    "set terminal pngcairo size 560,380 font ',10' noenhanced" \
    "set output '[file join $plots model_freq.png]'" \
    "set title 'Verilog-A model, tt parameters: PCE and mean storage against frequency'" \
    "set logscale x" \
    "set xlabel 'source frequency (kHz)'" \
    "set ylabel 'PCE (%)'" \
    "set y2label 'mean storage (V)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "set grid" \
    "set key bottom right" \
    "plot [join $plot {, }]"] \n]

#--- periodically waking MCU ---------------------------------------------------
set names {ein_j eload_j estore_j eloss_j eff_pct vst_min vst_max pg_min vout_min}
set out [record_header [file join $runs model_mcu.txt] \
    "Model with an MCU waking every 2 ms for a 10 us burst of 4 kohm, 200 kohm asleep, en low between, 2.0 V peak, 100 kHz"]
set folder [file join $work mcu]
if {[catch {model::run $folder mcu $names {vpk 2.0} $params $header $netlist} values]} {
    puts $out "failed: $values"
    incr failures
} else {
    foreach name $names {
        puts $out [format "%-9s = %.5g" $name [dict get $values $name]]
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,400 font ',10' noenhanced" \
        "set output '[file join $plots model_mcu.png]'" \
        "set title 'Verilog-A model, tt parameters: MCU waking every 2 ms'" \
        "set xlabel 'time (ms)'" \
        "set ylabel 'voltage (V)'" \
        "set yrange \[-0.1:2.3\]" \
        "set grid" \
        "set key bottom right" \
        [join [list "plot '[file join $folder mcu.dat]' every 20 using (\$1*1e3):2 with lines title 'storage'" \
            "'' every 20 using (\$1*1e3):4 with lines title 'pg'" \
            "'' every 20 using (\$1*1e3):6 with lines title 'en'"] ", "]] \n]
}
close $out

#--- control sequence for the timing diagram ------------------------------------
set folder [file join $work sequence]
if {[catch {model::run $folder sequence t_pg_us {} $params $header $netlist} values]} {
    puts stderr "records: sequence failed: $values"
    incr failures
} else {
    # Logic traces are stacked above storage, each scaled to 0.8 of a step.
    set traces {}
    set offset 2.5
    foreach {column title scale} {4 en 1.8 6 por_n 1.0 8 ok 1.0 10 act 1.8 12 rdy 1.8 14 pg 1.8} {
        lappend traces "'[file join $folder sequence.dat]' every 5 using (\$1*1e6):(\$$column/$scale*0.8+$offset) with lines title '$title'"
        set offset [expr {$offset + 1.0}]
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,460 font ',10' noenhanced" \
        "set output '[file join $plots sequence.png]'" \
        "set title 'Verilog-A model, tt parameters: cold start, power-down at 200 us, wake-up at 300 us'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'storage and vout (V); logic stacked'" \
        "set ytics ('0' 0, '1' 1, '2' 2)" \
        "set yrange \[-0.1:8.6\]" \
        "set grid" \
        "set key outside right" \
        "plot '[file join $folder sequence.dat]' every 5 using (\$1*1e6):2 with lines title 'storage', '' every 5 using (\$1*1e6):16 with lines title 'vout', [join $traces {, }]"] \n]
}

if {$failures} {
    puts stderr "records: $failures runs failed, listed in doc/runs"
    exit 1
}
