#=============================================================================
# decks.tcl   assemble, run and read the model's ngspice decks
#=============================================================================

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # signoff runs its own decks with these settings, and hsa changes results
    variable spiceinit {
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}

    # Each run names its deck and .param overrides, then one row per figure:
    # printed name, model parameter, scale to SI, and the sane range. The
    # ranges reject the sentinels (-1, 1 V, 100 V, 1 ms) as well as nonsense.
    # The switch and comparator are also measured at this storage, so that
    # the model can follow storage far below its active level.
    variable low_storage 1.4

    variable runs {
        switch model/blocks/switch.sp {} {
            ron_p      ron_p     1     0.1     1e3
            ron_n      ron_n     1     0.1     1e3
            vg_n       vg_ref    1     0.5     3
        }
        cmp model/blocks/cmp.sp {} {
            vos_on     vos_on    1     -0.2    0.2
            vos_off    vos_off   1     -0.2    0.2
            td_on      td_on     1     -1e-7   1e-5
            td_off     td_off    1     -1e-7   1e-5
        }
        switch_low model/blocks/switch.sp {vstore $low_storage} {
            ron_p      ron_p_low 1     0.1     1e3
        }
        cmp_low model/blocks/cmp.sp {vstore $low_storage} {
            vos_on     vos_on_low  1   -0.2    0.2
            vos_off    vos_off_low 1   -0.2    0.2
        }
        diode model/blocks/diode.sp {} {
            vt_d       vt_d      1     0       1.5
            k_d        k_d       1     1e-9    10
        }
        iq benches/iq.sp {} {
            iq_ua      iq_act    1e-6  0       1e-3
        }
        ipd benches/ipd.sp {} {
            ipd_na     iq_pd     1e-9  0       1e-4
        }
        lsw benches/lsw.sp {} {
            ron_ohm    ron_lsw   1     0.1     1e3
        }
        pgth benches/pgth.sp {} {
            vrise_v    pg_rise   1     0       3
            vfall_v    pg_fall   1     0       3
        }
        por benches/por.sp {tramp 1m} {
            vrise_v    por_rise  1     0       3
            vfall_v    por_fall  1     0       3
        }
        enin benches/enin.sp {} {
            vt_rise_v  en_rise   1     0       3
            vt_fall_v  en_fall   1     0       3
            ipu_na     ipu       1e-9  1e-10   1e-5
        }
        biasstart benches/biasstart.sp {tramp 1u ten 20u} {
            t_ok_us    t_ok      1e-6  0       5e-4
        }
    }
}

#--- reading decks -------------------------------------------------------------
# Continuation lines are joined to their card, so a card is dropped or kept
# as a whole.
proc decks::cards {file} {
    set in [open $file r]
    set lines [split [read $in] \n]
    close $in
    set cards {}
    foreach line $lines {
        if {[regexp {^\+} $line] && [llength $cards]} {
            lset cards end "[lindex $cards end]\n$line"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc decks::subckt_names {file} {
    set names {}
    foreach card [cards $file] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $card -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# name and value pairs of a .param card, in order
proc decks::assignments {card} {
    set text [string map {"\n+" " "} $card]
    if {![regexp -nocase {^\s*\.param\s+(.*)$} $text -> body]} {
        error "not a .param card: $card"
    }
    set pattern {([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)}
    set pairs {}
    set rest $body
    while {[regexp -indices "^\\s*$pattern" $rest whole name value]} {
        lappend pairs [string range $rest {*}$name] [string range $rest {*}$value]
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    if {[string trim $rest] ne ""} {
        error "cannot read .param card: $card"
    }
    return $pairs
}

proc decks::param_names {file} {
    set names {}
    foreach card [cards $file] {
        if {[regexp -nocase {^\s*\.param\s} $card]} {
            foreach {name value} [assignments $card] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

#--- assembling a deck ---------------------------------------------------------
# Included files are inlined in place. A subcircuit that the netlist defines
# is dropped from them, so the extracted core and signoff's cells are used,
# and a .param that the header sets is dropped, so the corner's value holds.
proc decks::inline {file context depth} {
    upvar 1 $context state
    if {$depth > 8} {
        error "includes nested deeper than 8 at $file"
    }
    if {![file readable $file]} {
        error "cannot read $file"
    }
    set kept {}
    set skipping ""
    set cards [cards $file]
    if {$depth == 0} {
        set cards [lrange $cards 1 end]
    }
    foreach card $cards {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $card]} {
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $card -> name]
                && [string tolower $name] in [dict get $state subckts]} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))} $card -> quoted single bare]} {
            set path [file normalize [file join [file dirname $file] $quoted$single$bare]]
            lappend kept "* include $path"
            lappend kept {*}[inline $path state [expr {$depth + 1}]]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $card]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s} $card]} {
            set pairs {}
            set changed 0
            foreach {name value} [assignments $card] {
                set key [string tolower $name]
                if {$key in [dict get $state header]} {
                    set changed 1
                } elseif {[dict exists $state overrides $key]} {
                    lappend pairs $name [dict get $state overrides $key]
                    dict set state used $key 1
                    set changed 1
                } else {
                    lappend pairs $name $value
                }
            }
            if {!$changed} {
                lappend kept $card
            } elseif {[llength $pairs]} {
                set line .param
                foreach {name value} $pairs {
                    append line " $name = $value"
                }
                lappend kept $line
            }
            continue
        }
        lappend kept $card
    }
    if {$skipping ne ""} {
        error "no .ends for subcircuit $skipping in $file"
    }
    return $kept
}

proc decks::assemble {deck header netlist {overrides {}}} {
    set state [dict create subckts [subckt_names $netlist] header [param_names $header] \
        overrides {} used {}]
    dict for {name value} $overrides {
        set key [string tolower $name]
        if {$key in [dict get $state header]} {
            error "$name is set by the header and cannot be overridden"
        }
        dict set state overrides $key $value
    }
    set title [lindex [cards $deck] 0]
    set body [inline [file normalize $deck] state 0]
    foreach key [dict keys [dict get $state overrides]] {
        if {![dict exists $state used $key]} {
            error "no .param $key in $deck to override"
        }
    }
    return [join [list $title ".include \"$header\"" ".include \"$netlist\"" {*}$body .end] \n]
}

#--- running ngspice -----------------------------------------------------------
# A run starts in the background and is judged when it is finished, so that
# the long transistor runs can go on beside the short ones. One thread each.
proc decks::launch {folder text {allowed ""}} {
    variable spiceinit
    set folder [file normalize $folder]
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out [string trimleft $spiceinit]
    close $out
    set out [open [file join $folder deck.sp] w]
    puts $out $text
    close $out

    set log [file join $folder deck.log]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {open [list | ngspice -b deck.sp >& $log] w} channel]
    cd $here
    if {$status} {
        error "ngspice did not run in $folder: $channel"
    }
    return [dict create channel $channel folder $folder log $log allowed $allowed]
}

# Waits for the run, then fails it on a non-zero exit or an error line.
proc decks::finish {run} {
    dict with run {}
    set status [catch {close $channel} message options]

    set in [open $log r]
    set output [read $in]
    close $in
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] in $folder"
        }
        error "ngspice did not run in $folder: $message"
    }
    # Errors that ngspice survives in batch mode still void the run.
    set bad [regexp -all -inline -line -nocase \
        {^.*(?:\merror\M|\mfailed\M|aborted|timestep too small|is not available|singular matrix).*$} $output]
    if {$allowed ne ""} {
        set bad [lsearch -all -inline -not -regexp $bad $allowed]
    }
    if {[llength $bad]} {
        error "ngspice reported in $folder: [string trim [lindex $bad 0]]"
    }
    return $output
}

# Ends a run that is no longer wanted (the bench failed elsewhere), by the
# process id of the ngspice that launch started.
proc decks::abandon {run} {
    set channel [dict get $run channel]
    if {$channel ni [chan names]} {
        return
    }
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

proc decks::simulate {folder text {allowed ""}} {
    return [finish [launch $folder $text $allowed]]
}

#--- reading figures -----------------------------------------------------------
proc decks::number {text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

# The last `name = value` line of a name holds, as print and echo give it.
proc decks::read_values {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set found $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the output"
        }
        if {[catch {number [dict get $found $name]} value]} {
            error "figure $name: $value"
        }
        dict set values $name $value
    }
    return $values
}

# A transistor run: the deck between the signoff header and netlist, with
# .param overrides. start_run returns a handle, values_of its figures.
proc decks::start_run {folder deck names {overrides {}} {header ""} {netlist ""}} {
    foreach {name variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {[set $name] ne ""} {
            continue
        }
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
        set $name $::env($variable)
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set text [assemble $deck $header $netlist $overrides]
    return [dict create run [launch $folder $text] names $names]
}

proc decks::values_of {handle} {
    set output [finish [dict get $handle run]]
    if {[catch {read_values $output [dict get $handle names]} values]} {
        error "$values in [dict get $handle run folder]"
    }
    return $values
}

proc decks::run {folder deck names {overrides {}} {header ""} {netlist ""}} {
    return [values_of [start_run $folder $deck $names $overrides $header $netlist]]
}

#--- all parameters ------------------------------------------------------------
proc decks::parameters {dir {header ""} {netlist ""}} {
    variable root
    variable runs
    variable low_storage
    set params [dict create v_low $low_storage]
    foreach {name deck overrides rows} $runs {
        set overrides [subst -nocommands -nobackslashes $overrides]
        set names {}
        foreach {figure param scale lower upper} $rows {
            lappend names $figure
        }
        set values [run [file join $dir block_$name] [file join $root $deck] $names \
            $overrides $header $netlist]
        foreach {figure param scale lower upper} $rows {
            set value [expr {[dict get $values $figure] * $scale}]
            if {$value < $lower || $value > $upper} {
                error "$param = $value from $name.$figure is outside $lower to $upper"
            }
            dict set params $param $value
        }
    }
    return $params
}

proc decks::write_params {params file} {
    set width 0
    dict for {name value} $params {
        set width [expr {max($width, [string length $name])}]
    }
    set out [open $file w]
    puts $out "* rr_model parameters, generated by model/decks.tcl from the block benches"
    dict for {name value} $params {
        puts $out [format ".param %-*s = %.6e" $width $name $value]
    }
    close $out
}
