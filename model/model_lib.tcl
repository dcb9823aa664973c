#=============================================================================
# model_lib.tcl   assemble and run the model's decks
#=============================================================================

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # parameter, unit printed, scale from SI
    variable printed {
        ron_p        ohm    1
        ron_p_low    ohm    1
        ron_n        ohm    1
        vg_ref       v      1
        vos_on       mv     1e3
        vos_off      mv     1e3
        vos_on_low   mv     1e3
        vos_off_low  mv     1e3
        td_on        ns     1e9
        td_off       ns     1e9
        vt_d         v      1
        k_d          ma_v2  1e3
        iq_act       ua     1e6
        iq_pd        na     1e9
        ron_lsw      ohm    1
        pg_rise      v      1
        pg_fall      v      1
        por_rise     v      1
        por_fall     v      1
        en_rise      v      1
        en_fall      v      1
        ipu          na     1e9
        t_ok         us     1e6
        v_ref        v      1
        v_low        v      1
    }
}

#--- one model deck ----------------------------------------------------------
# The deck is assembled as a transistor bench is, with the parameter file
# after the header. d_cosim finds the logic image by its absolute path.
proc model::deck {name overrides params {header ""} {netlist ""}} {
    variable root
    if {$header eq ""} {
        set header $::env(SIGNOFF_HEADER)
    }
    if {$netlist eq ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    foreach file [list $params [file join $root build model rr_model.osdi] \
            [file join $root build model rr_ctrl_cosim.vvp]] {
        if {![file readable $file]} {
            error "no $file (make model)"
        }
    }
    set text [decks::assemble [file join $root model model_$name.sp] $header $netlist $overrides]
    set lines [split $text \n]
    set text [join [linsert $lines 2 ".include \"$params\""] \n]
    return [string map [list {$ROOT} $root] $text]
}

# Icarus cannot step back when ngspice rejects a time step after a logic
# event, and says so; the event then lands at the later step. Those two
# messages are dropped before the output is judged, nothing else.
proc model::run {folder name names overrides params {header ""} {netlist ""}} {
    set text [deck $name $overrides $params $header $netlist]
    set output [decks::simulate $folder $text {time reversal .* in Icarus Shim VPI}]
    if {[catch {decks::read_values $output $names} values]} {
        error "$values in $folder"
    }
    return $values
}
