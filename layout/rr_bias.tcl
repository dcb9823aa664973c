#=============================================================================
# rr_bias.tcl   rr_bias layout, beta multiplier and ok delay
#=============================================================================

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
snap internal

#--- floorplan ---------------------------------------------------------------
# The PMOS mirror row sits at the top under its vst tap bar, the NMOS row at
# the bottom on the guard ring, and one channel of metal3 tracks runs between
# them. The resistor units stand at the right, under both MIM capacitors,
# whose bottom plates are ground.
#
# Mirror row: D dummy, B an MP2 unit, | a well break. The MP2 units sit in
# two wells of their own at vr, so that MP1 and the middle of MP2 share a
# centre; every other unit is in the vst well.
set mirror_order {D xmpop xmpon | B B B B | xmpda xmp1 xmpdb | B B B B | xmpom xmpq D}
set mirror_drain {
    xmp1  vgp   B     vgn   xmpda okd   xmpdb okd
    xmpop opp   xmpon opn   xmpom opm   xmpq  okc
}

# NMOS matched row, all gates on vgn
set nmos_order {Dd xmnda xmn1 xmn2 xmndb Dd}
set nmos_drain {xmnda okd xmn1 vgp xmn2 vgn xmndb okd}

#--- small devices -----------------------------------------------------------
# Left terminal is the source, right the drain.
#   device  type  w     l     left  right  gate
set pmos_small {
    xmop    pfet  0.42  0.15  vst   vgp    run
    xmrp    pfet  0.42  0.15  vst   runb   run
    xmss    pfet  0.42  0.15  vst   vsi    runb
    xmsia   pfet  0.42  1     vsi   vgn    okb
    xmsib   pfet  0.42  1     vsi   vgn    okb
    xmip    pfet  0.42  0.15  vst   okb    okn
    xmbp    pfet  1.5   0.18  vst   okn    okd
    xmsp    pfet  0.42  0.15  opp   ibp    okn
    xmsn    pfet  0.42  0.15  opn   ibn    okn
    xmsm    pfet  0.42  0.15  opm   ibm    okn
    xmqp    pfet  0.42  0.5   vst   okq    okc
    xmkp    pfet  0.42  0.15  vst   ok     okq
}
set nmos_small {
    xmon    nfet  0.42  0.15  gnd   vgn    runb
    xmrn    nfet  0.42  0.15  gnd   runb   run
    xmsc    nfet  0.42  0.15  gnd   okd    runb
    xmbn    nfet  0.42  0.15  gnd   okn    okd
    xmin    nfet  0.42  0.15  gnd   okb    okn
    xmqd    nfet  0.42  0.15  gnd   okc    okn
    xmqn    nfet  0.42  2     gnd   okq    okc
    xmkn    nfet  0.42  0.15  gnd   ok     okq
    xmkl    nfet  0.42  8     gnd   vka    run
    xmka    nfet  0.42  0.18  vka   vgp    okn
}

#--- channel -----------------------------------------------------------------
# Tracks from the top. The mirror row's nets come first, so that its
# stubs stay short over the NMOS row; okd, the NMOS row's busiest shared net,
# is the lowest of them.
set tracks {opp opn opm vgn vgp okc okd vsi ibp ibn ibm run runb okn okb okq ok vka}
set ports  {vst 1 gnd 2 run 3 ibp 4 ibn 5 ibm 6 ok 7}
set probes {vgp vgn okd okc okn vr}

#--- sizes (um) --------------------------------------------------------------
set unit_pitch  1.5
set well_break  2.8
set track_pitch 0.65
set bar         0.5
set res_units   28
set res_length  37.5
set res_pitch   0.83

#--- drawing helpers ---------------------------------------------------------
proc bias_i {v} {
    return [expr {round($v * 200.0)}]
}

proc bias_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [bias_i $x1] [bias_i $y1] [bias_i $x2] [bias_i $y2]
    paint $layer
}

# Centres go to the 5 nm grid first, so that a via keeps its full width.
proc bias_centre {layer x y hx hy} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    bias_rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc bias_via1 {x y} {
    bias_centre metal1 $x $y 0.13 0.16
    bias_centre metal2 $x $y 0.13 0.16
    bias_centre via1   $x $y 0.13 0.13
}

proc bias_via2 {x y} {
    bias_centre metal2 $x $y 0.14  0.185
    bias_centre metal3 $x $y 0.165 0.165
    bias_centre via2   $x $y 0.14  0.14
}

proc bias_via3 {x y} {
    bias_centre metal3 $x $y 0.25 0.165
    bias_centre via3   $x $y 0.16 0.16
    bias_centre metal4 $x $y 0.2  0.2
}

proc bias_polycontact {x y} {
    bias_centre poly   $x $y 0.165 0.165
    bias_centre locali $x $y 0.085 0.175
    bias_centre metal1 $x $y 0.145 0.115
    bias_centre pc     $x $y 0.085 0.085
    bias_centre mcon   $x $y 0.085 0.085
}

# One bar of a tap: diffusion, a contact strip, local interconnect and metal1
proc bias_tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    bias_rect $diff $x1 $y1 $x2 $y2
    bias_rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    bias_rect metal1 [expr {$x1 + 0.05}]  [expr {$y1 + 0.05}]  [expr {$x2 - 0.05}]  [expr {$y2 - 0.05}]
    bias_rect $cont  [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    bias_rect mcon   [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

proc bias_label {name layer x1 y1 x2 y2 index} {
    box values [bias_i $x1] [bias_i $y1] [bias_i $x2] [bias_i $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc bias_place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [bias_i $x] [bias_i $y]
}

#--- cells -------------------------------------------------------------------
# A cell left on disk or in memory by an earlier run is emptied first: drawn
# over again, it would hold every device twice.
proc bias_fresh {cell} {
    if {[cellname list exists $cell] eq "0"} {file delete -force $cell.mag}
    load $cell -silent
    box values -400000 -400000 400000 400000
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc bias_layer_bbox {layer} {
    box values -400000 -400000 400000 400000
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# The generators draw at the edit cell's origin, so every device gets a cell.
# Returns the diffusion box, the two contact strip centres and the gate
# contact height, in um from the cell's origin.
proc bias_mos {cell type w l top bottom} {
    bias_fresh $cell
    set device sky130_fd_pr__${type}_01v8
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc $bottom]]
    sky130::${device}_draw $params
    set d [string index $type 0]
    set diff [bias_layer_bbox ${d}diff]
    set strips [bias_layer_bbox ${d}diffc]
    set gate 0
    if {$top || $bottom} {
        lassign [bias_layer_bbox pc] -> y1 -> y2
        set gate [expr {($y1 + $y2) / 2.0}]
    }
    save $cell
    return [dict create diff $diff strips $strips \
        left [expr {[lindex $strips 0] + 0.085}] \
        right [expr {[lindex $strips 2] - 0.085}] gate $gate]
}

proc bias_cap {cell w l} {
    bias_fresh $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set geometry [dict create bottom [bias_layer_bbox metal3] top [bias_layer_bbox mimcc]]
    save $cell
    return $geometry
}

set pmir [bias_mos rr_bias_pmir pfet 13.33 0.5 0 0]
set pdum [bias_mos rr_bias_pdum pfet 13.33 0.5 1 0]
set nmir [bias_mos rr_bias_nmir nfet 1.062 8 1 0]
set ndet [bias_mos rr_bias_ndet nfet 0.743 8 1 0]
foreach {name type w l left right gate} [concat $pmos_small $nmos_small] {
    set top [expr {$type eq "nfet"}]
    dict set small $name [bias_mos rr_bias_$name $type $w $l $top [expr {!$top}]]
}

bias_fresh rr_bias_res
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $res_length nx [expr {$res_units + 2}] guard 0]]
set res_contact [bias_layer_bbox xpc]
save rr_bias_res

set capq  [bias_cap rr_bias_capq 21 21]
set capok [bias_cap rr_bias_capok 4 4]

bias_fresh rr_bias

#=============================================================================
# PMOS mirror row
#=============================================================================
# Unit diffusions at y -6.665 to 6.665. Sources rise on metal1 to the tap
# bars, drains leave at the bottom on metal2.
lassign [dict get $pmir diff] -> pd_y1 -> pd_y2
set p_src   [dict get $pmir left]
set p_drn   [dict get $pmir right]
set p_half  [lindex [dict get $pmir diff] 2]
set dum_dy  [expr {$pd_y1 - [lindex [dict get $pdum diff] 1]}]

set poly_bar   [expr {$pd_y1 - 0.375}]
set vr_bar     [expr {$pd_y2 + 0.735}]
set vr_well    [expr {$vr_bar + $bar + 0.2}]
set vst_bar    [expr {$vr_well + 1.5}]
set vst_well   [expr {$vst_bar + $bar + 0.2}]
set well_floor [expr {$pd_y1 - 0.55}]
set ring_top   [expr {$vst_well + 0.5}]
set vr_line    [expr {$ring_top + 0.25}]

set x_well  1.0
set x_ntap  1.2
set x [expr {$x_ntap + $bar + 0.4 + $p_half}]
set group 0
set units {}
set stubs {}
foreach kind $mirror_order {
    if {$kind eq "|"} {
        incr group
        set x [expr {$x + $well_break - $unit_pitch}]
        continue
    }
    lappend units [list $kind $x $group]
    dict lappend group_x $group $x
    set x [expr {$x + $unit_pitch}]
}

set gate_first ""
foreach unit $units {
    lassign $unit kind x group
    if {$kind eq "D"} {
        bias_place rr_bias_pdum $x $dum_dy
        # a dummy's terminals are shorted by one metal1 plate to vst
        bias_rect metal1 [expr {$x - 0.51}] $pd_y1 [expr {$x + 0.51}] [expr {$vst_bar + 0.1}]
        continue
    }
    bias_place rr_bias_pmir $x 0
    if {$gate_first eq ""} {set gate_first $x}
    set gate_last $x
    bias_rect poly [expr {$x - 0.25}] [expr {$poly_bar + 0.1}] [expr {$x + 0.25}] $pd_y1

    set top [expr {$kind eq "B" ? $vr_bar : $vst_bar}]
    set sx [expr {$x + $p_src}]
    bias_rect metal1 [expr {$sx - 0.115}] [expr {$pd_y2 - 0.1}] [expr {$sx + 0.115}] [expr {$top + 0.1}]

    set dx [expr {$x + $p_drn}]
    set dy [expr {$pd_y1 + 0.16}]
    bias_via1 $dx $dy
    lappend stubs [list [dict get $mirror_drain $kind] $dx $dy P]
    if {$kind eq "xmp1"} {
        bias_polycontact $dx $poly_bar
        bias_rect metal1 [expr {$dx - 0.115}] $poly_bar [expr {$dx + 0.115}] [expr {$pd_y1 + 0.1}]
    }
}
bias_rect poly [expr {$gate_first - 0.25}] [expr {$poly_bar - 0.175}] \
    [expr {$gate_last + 0.25}] [expr {$poly_bar + 0.175}]

#--- small PMOS, right of the mirror row, in the same well --------------------
set x [expr {[lindex $units end 1] + $p_half + 0.6}]
foreach {name type w l left right gate} $pmos_small {
    set g [dict get $small $name]
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set gl [dict get $g left]
    set gr [dict get $g right]
    set pick [expr {$gl - 0.45}]
    set ox [expr {$x + 0.13 - $pick}]
    set oy [expr {$pd_y1 - $dy1}]
    bias_place rr_bias_$name $ox $oy
    set end [expr {$oy + $dy1 + 0.16}]
    foreach {net rel} [list $left $gl $right $gr] {
        set sx [expr {$ox + $rel}]
        if {$net eq "vst"} {
            bias_rect metal1 [expr {$sx - 0.115}] [expr {$oy + $dy2 - 0.1}] \
                [expr {$sx + 0.115}] [expr {$vst_bar + 0.1}]
        } else {
            bias_via1 $sx $end
            lappend stubs [list $net $sx $end P]
        }
    }
    set gy [expr {$oy + [dict get $g gate]}]
    bias_rect metal1 [expr {$ox + $pick - 0.13}] [expr {$gy - 0.115}] $ox [expr {$gy + 0.115}]
    bias_via1 [expr {$ox + $pick}] $gy
    lappend stubs [list $gate [expr {$ox + $pick}] $gy P]
    set x [expr {$ox + max($dx2, $gr + 0.13) + 0.5}]
}
set p_right [expr {$x - 0.5}]

#--- wells and taps ------------------------------------------------------------
# MP2 wells are tapped at vr under the vst bar, which taps every other well
# and runs the full row as the n-well ring facing the top edge.
set x_end [expr {$p_right + 0.6}]
foreach group {1 3} {
    set xs [dict get $group_x $group]
    set x1 [expr {[lindex $xs 0] - $p_half}]
    set x2 [expr {[lindex $xs end] + $p_half}]
    bias_rect nwell [expr {$x1 - 0.18}] $well_floor [expr {$x2 + 0.18}] $vr_well
    bias_tapbar n $x1 $vr_bar $x2 [expr {$vr_bar + $bar}]
    set vx [expr {([lindex $xs 1] + [lindex $xs 2]) / 2.0}]
    bias_via1 $vx [expr {$vr_bar + $bar / 2.0}]
    bias_rect metal2 [expr {$vx - 0.15}] [expr {$vr_bar + 0.1}] [expr {$vx + 0.15}] [expr {$vr_line + 0.15}]
    lappend vr_x $vx
    set break($group) [list [expr {$x1 - 0.18 - 1.3}] [expr {$x2 + 0.18 + 1.3}]]
}
bias_rect nwell $x_well $well_floor [lindex $break(1) 0] $vst_well
bias_rect nwell [lindex $break(1) 1] $well_floor [lindex $break(3) 0] $vst_well
bias_rect nwell [lindex $break(3) 1] $well_floor $x_end $vst_well
bias_rect nwell $x_well [expr {$vst_bar - 0.2}] $x_end $vst_well
bias_tapbar n $x_ntap $vst_bar [expr {$x_end - 0.2}] [expr {$vst_bar + $bar}]

# The vst wells get bars level with the vr bars too: the vst bar alone is
# more than 15 um from the bottom of the row (latch-up).
foreach {x1 x2} [list $x_ntap [expr {[lindex $break(1) 0] - 0.2}] \
        [expr {[lindex $break(1) 1] + 0.2}] [expr {[lindex $break(3) 0] - 0.2}] \
        [expr {[lindex $break(3) 1] + 0.2}] [expr {$x_end - 0.2}]] {
    bias_tapbar n $x1 $vr_bar $x2 [expr {$vr_bar + $bar}]
}
bias_tapbar n $x_ntap [expr {$well_floor + 0.2}] [expr {$x_ntap + $bar}] [expr {$vst_bar + $bar}]

#=============================================================================
# NMOS row
#=============================================================================
# Matched devices turned a quarter counter-clockwise: source strip at the
# bottom, drain at the top, gate contact on the left.
proc bias_turned {geometry} {
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    lassign [dict get $geometry strips] -> sy1 -> sy2
    return [dict create x1 [expr {-$dy2}] x2 [expr {-$dy1}] y1 $dx1 y2 $dx2 \
        sx1 [expr {-$sy2}] sx2 [expr {-$sy1}] \
        source [dict get $geometry left] drain [dict get $geometry right] \
        gate [expr {-[dict get $geometry gate]}]]
}
set turned(rr_bias_nmir) [bias_turned $nmir]
set turned(rr_bias_ndet) [bias_turned $ndet]
set n_half [dict get $turned(rr_bias_nmir) y2]

proc bias_matched {x0 yn} {
    global nmos_order nmos_drain turned
    set stubs {}
    set gates {}
    set placed {}
    set x $x0
    set index 0
    foreach kind $nmos_order {
        set cell [expr {$kind in {Dd xmnda xmndb} ? "rr_bias_ndet" : "rr_bias_nmir"}]
        set t $turned($cell)
        set sc [expr {$x + ([dict get $t sx1] + [dict get $t sx2]) / 2.0}]
        set gx [expr {$x + [dict get $t gate]}]
        if {$kind ne "Dd"} {
            set net [dict get $nmos_drain $kind]
            lappend stubs [list $net $sc [expr {$yn + [dict get $t drain]}] N]
            lappend gates $gx
            if {$kind eq "xmn2"} {set diode $sc}
        }
        dict set placed $kind.$index [list $cell $x $sc $gx]
        incr index
        set x [expr {$x + 2.0}]
    }
    return [list $stubs $placed [lindex $gates 0] [lindex $gates end] $diode [expr {$x - 2.0}]]
}

#=============================================================================
# Channel
#=============================================================================
set chan_top [expr {$poly_bar - 0.175 - 0.45}]
set y $chan_top
foreach net $tracks {
    set y [expr {$y - 0.165}]
    dict set track_y $net [expr {round($y * 200.0) / 200.0}]
    set y [expr {$y - $track_pitch + 0.165}]
}
set chan_bottom [expr {$y + $track_pitch - 0.33 - 0.45}]
set yn [expr {$chan_bottom - 0.3 - $n_half}]

# Stubs of two nets may not run side by side where their spans overlap.
proc bias_clash {stubs track_y} {
    set spans {}
    foreach s $stubs {
        lassign $s net x y side
        set ty [dict get $track_y $net]
        lappend spans [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
    set n [llength $spans]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $spans $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $spans $j] onet ox oy1 oy2
            if {$net eq $onet || abs($x - $ox) >= 0.42} continue
            if {$y1 - 0.35 < $oy2 && $oy1 - 0.35 < $y2} {return [list $net $x $onet $ox]}
        }
    }
    return {}
}

# The matched row moves right, then each small NMOS in turn, until their
# stubs clear those already placed.
for {set step 0} {$step < 40} {incr step} {
    lassign [bias_matched [expr {2.0 + $step * 0.25}] $yn] n_stubs placed g_first g_last diode x
    set clash [bias_clash [concat $stubs $n_stubs] $track_y]
    if {$clash eq ""} break
}
if {$clash ne ""} {error "rr_bias: matched NMOS stubs clash: $clash"}
set stubs [concat $stubs $n_stubs]

# Small NMOS tops sit 0.5 um under the matched row's, so that their gate
# contacts stay clear of the channel.
set x [expr {$x + 1.3}]
foreach {name type w l left right gate} $nmos_small {
    set g [dict get $small $name]
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set gl [dict get $g left]
    set gr [dict get $g right]
    set pick [expr {$gl - 0.45}]
    set oy [expr {$yn + $n_half - 0.5 - $dy2}]
    set end [expr {$oy + $dy2 - 0.16}]
    set gy [expr {$oy + [dict get $g gate]}]
    for {set step 0} {$step < 80} {incr step} {
        set ox [expr {$x + 0.13 - $pick + $step * 0.25}]
        set part [list [list $right [expr {$ox + $gr}] $end N] [list $gate [expr {$ox + $pick}] $gy N]]
        if {$left ne "gnd"} {lappend part [list $left [expr {$ox + $gl}] $end N]}
        set clash [bias_clash [concat $stubs $part] $track_y]
        if {$clash eq ""} break
    }
    if {$clash ne ""} {error "rr_bias: $name stubs clash: $clash"}
    lappend stubs {*}$part
    dict set placed $name [list rr_bias_$name $ox $oy $pick $end]
    set x [expr {$ox + max($dx2, $gr + 0.13) + 0.5}]
}
set n_right [expr {$x - 0.5}]

#--- NMOS row drawing --------------------------------------------------------
# The ring's bottom bar is the NMOS source rail, low enough for the resistor.
lassign $res_contact -> -> -> res_half
set res_y [expr {$ring_top - 0.5 - $res_half}]
set ring_floor [expr {min($yn - $n_half - 0.7, $res_y - $res_half - 0.5 - $bar)}]
set index 0
foreach kind $nmos_order {
    lassign [dict get $placed $kind.$index] cell x sc gx
    incr index
    bias_place $cell $x $yn 270
    set t $turned($cell)
    set sx1 [expr {$x + [dict get $t sx1]}]
    set sx2 [expr {$x + [dict get $t sx2]}]
    set sy [expr {$yn + [dict get $t source]}]
    bias_rect metal1 $sx1 [expr {$ring_floor + 0.1}] $sx2 [expr {$sy + 0.05}]
    if {$kind eq "Dd"} {
        bias_rect metal1 [expr {$gx - 0.13}] [expr {$yn + [dict get $t y1] + 0.1}] $sx2 \
            [expr {$yn + [dict get $t y2] - 0.1}]
        continue
    }
    bias_via1 $sc [expr {$yn + [dict get $t drain]}]
    bias_via1 $gx $yn
}
bias_rect metal2 [expr {$g_first - 0.13}] [expr {$yn - 0.15}] [expr {$g_last + 0.13}] [expr {$yn + 0.15}]
bias_rect metal2 [expr {$diode - 0.1}] $yn [expr {$diode + 0.1}] [expr {$yn + $n_half}]

foreach {name type w l left right gate} $nmos_small {
    lassign [dict get $placed $name] cell ox oy pick end
    set g [dict get $small $name]
    bias_place $cell $ox $oy
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set sx [expr {$ox + [dict get $g left]}]
    if {$left eq "gnd"} {
        bias_rect metal1 [expr {$sx - 0.115}] [expr {$ring_floor + 0.1}] [expr {$sx + 0.115}] [expr {$oy + $dy1 + 0.1}]
    } else {
        bias_via1 $sx $end
    }
    bias_via1 [expr {$ox + [dict get $g right]}] $end
    set gy [expr {$oy + [dict get $g gate]}]
    bias_rect metal1 [expr {$ox + $pick - 0.13}] [expr {$gy - 0.115}] $ox [expr {$gy + 0.115}]
    bias_via1 [expr {$ox + $pick}] $gy
}

#--- stubs and tracks ----------------------------------------------------------
foreach s $stubs {
    lassign $s net x y
    set ty [dict get $track_y $net]
    bias_rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    dict lappend track_x $net $x
}

#=============================================================================
# Resistor and capacitors
#=============================================================================
# Units are joined in series at alternate ends, vst at the top of the first
# and vr at the top of the last; a dummy at each end is tied to gnd.
set res_left [expr {max($p_right, $n_right) + 2.5}]
set res_x0   [expr {$res_left + 0.175}]
set res_mid  [expr {$res_x0 + ($res_units + 1) * $res_pitch / 2.0}]
bias_place rr_bias_res $res_mid $res_y
set pad_top  [expr {$res_y + $res_half - 1.08}]
set pad_bot  [expr {$res_y - $res_half + 1.08}]
for {set k 1} {$k < $res_units} {incr k} {
    set x1 [expr {$res_x0 + $k * $res_pitch}]
    set y [expr {$k % 2 ? $pad_bot : $pad_top}]
    bias_rect metal1 [expr {$x1 - 0.125}] [expr {$y - 0.5}] [expr {$x1 + $res_pitch + 0.125}] [expr {$y + 0.5}]
}
set res_right [expr {$res_x0 + ($res_units + 1) * $res_pitch + 0.175}]
set x_ring [expr {$res_right + 0.5}]

# dummies
set xd [expr {$res_x0 - 0.6}]
bias_rect metal1 [expr {$xd - 0.15}] [expr {$ring_floor + 0.1}] [expr {$res_x0 + 0.125}] [expr {$pad_bot - 0.5}]
bias_rect metal1 [expr {$xd - 0.15}] [expr {$ring_floor + 0.1}] [expr {$xd + 0.15}] [expr {$pad_top + 0.5}]
bias_rect metal1 [expr {$xd - 0.15}] [expr {$pad_top - 0.5}] [expr {$res_x0 + 0.125}] [expr {$pad_top + 0.5}]
set xd [expr {$res_x0 + ($res_units + 1) * $res_pitch}]
foreach y [list $pad_top $pad_bot] {
    bias_rect metal1 [expr {$xd - 0.125}] [expr {$y - 0.5}] [expr {$x_ring + 0.1}] [expr {$y + 0.5}]
}

# vst from the tap bar, vr from the MP2 taps
set x1 [expr {$res_x0 + $res_pitch}]
bias_via1 [expr {$x_end - 0.5}] [expr {$vst_bar + $bar / 2.0}]
bias_via1 $x1 $pad_top
bias_rect metal2 [expr {$x_end - 0.63}] [expr {$vst_bar + $bar / 2.0 - 0.16}] [expr {$x1 + 0.13}] \
    [expr {$vst_bar + $bar / 2.0 + 0.16}]
bias_rect metal2 [expr {$x1 - 0.13}] $pad_top [expr {$x1 + 0.13}] [expr {$vst_bar + $bar / 2.0}]
set xr [expr {$res_x0 + $res_units * $res_pitch}]
bias_via1 $xr $pad_top
bias_rect metal2 [expr {[lindex $vr_x 0] - 0.15}] [expr {$vr_line - 0.15}] [expr {$xr + 0.15}] [expr {$vr_line + 0.15}]
bias_rect metal2 [expr {$xr - 0.15}] $pad_top [expr {$xr + 0.15}] $vr_line

#--- capacitors ------------------------------------------------------------------
# Bottom plates reach over the right ring bar, where via stacks tie them to
# gnd. The top plates take okc and okd on metal4 from the left.
proc bias_cap_place {cell geometry x_ring y_low} {
    lassign [dict get $geometry bottom] bx1 by1 bx2 by2
    set cx [expr {$x_ring + 0.45 - $bx2}]
    set cy [expr {$y_low - $by1}]
    bias_place $cell $cx $cy
    for {set y [expr {$cy + $by1 + 0.5}]} {$y <= $cy + $by2 - 0.5} {set y [expr {$y + 1.0}]} {
        bias_via2 [expr {$x_ring + 0.25}] $y
        bias_via1 [expr {$x_ring + 0.25}] $y
    }
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    return [list [expr {$cx + $bx1}] [expr {$cy + $by1}] [expr {$cx + $bx2}] [expr {$cy + $by2}] \
        [expr {$cx + $tx1}] [expr {$cy + ($ty1 + $ty2) / 2.0}]]
}
lassign [dict get $capq bottom] -> by1 -> by2
set q_low [expr {max($ring_floor + $bar + 0.4, [dict get $track_y okc] + 1.5 - ($by2 - $by1))}]
lassign [bias_cap_place rr_bias_capq $capq $x_ring $q_low] \
    q_x1 q_y1 -> q_y2 q_top q_mid
lassign [bias_cap_place rr_bias_capok $capok $x_ring [expr {$q_y2 + 1.5}]] \
    k_x1 k_y1 -> k_y2 k_top k_mid

# capm.11: 1.34 um from the capacitor to unrelated metal3
set x_okc [expr {$q_x1 - 1.6}]
set x_okd [expr {$x_okc - 0.9}]
set y_okc [dict get $track_y okc]
set y_okd [dict get $track_y okd]
if {$y_okc > $q_y2 - 1.0} {error "rr_bias: okc track above the capacitor"}
bias_via3 $x_okc $y_okc
bias_rect metal4 [expr {$x_okc - 0.2}] [expr {$y_okc - 0.2}] [expr {$q_top + 0.5}] [expr {$y_okc + 0.2}]
bias_via3 $x_okd $y_okd
bias_rect metal4 [expr {$x_okd - 0.2}] [expr {$y_okd - 0.2}] [expr {$x_okd + 0.2}] [expr {$k_mid + 0.2}]
bias_rect metal4 [expr {$x_okd - 0.2}] [expr {$k_mid - 0.2}] [expr {$k_top + 0.5}] [expr {$k_mid + 0.2}]
dict lappend track_x okc $x_okc
dict lappend track_x okd $x_okd

#--- tracks ----------------------------------------------------------------------
foreach net $tracks {
    set y [dict get $track_y $net]
    set xs [dict get $track_x $net]
    if {[dict exists $ports $net]} {lappend xs 0.165}
    set xs [lsort -real $xs]
    set last ""
    set via -100.0
    foreach x $xs {
        if {$last ne "" && $x - $last < 0.8} {
            bias_rect metal2 [expr {$last - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        }
        if {$x > 0.165 && ($last eq "" || $x - $via >= 0.42)} {
            bias_via2 $x $y
            set via $x
        }
        set last $x
    }
    set x1 [lindex $xs 0]
    set x2 [expr {max([lindex $xs end], $x1 + 1.0)}]
    bias_rect metal3 [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
}

#=============================================================================
# Guard ring and ports
#=============================================================================
bias_tapbar p 0 $ring_floor [expr {$x_ring + $bar}] [expr {$ring_floor + $bar}]
bias_tapbar p 0 $ring_top [expr {$x_ring + $bar}] [expr {$ring_top + $bar}]
bias_tapbar p 0 $ring_floor $bar [expr {$ring_top + $bar}]
bias_tapbar p $x_ring $ring_floor [expr {$x_ring + $bar}] [expr {$ring_top + $bar}]

bias_label vst metal1 [expr {$x_ntap + 1.0}] [expr {$vst_bar + 0.05}] [expr {$x_ntap + 3.0}] \
    [expr {$vst_bar + $bar - 0.05}] 1
bias_label gnd metal1 1.0 [expr {$ring_floor + 0.05}] 3.0 [expr {$ring_floor + $bar - 0.05}] 2
dict for {net index} $ports {
    if {$net in {vst gnd}} continue
    set y [dict get $track_y $net]
    bias_label $net metal3 0.0 [expr {$y - 0.165}] 0.5 [expr {$y + 0.165}] $index
}
foreach net $probes {
    if {$net eq "vr"} {
        set x [lindex $vr_x 0]
        bias_label vr metal2 [expr {$x - 0.15}] [expr {$vr_line - 0.15}] [expr {$x + 0.15}] [expr {$vr_line + 0.15}] 0
        continue
    }
    set y [dict get $track_y $net]
    set x [lindex [lsort -real [dict get $track_x $net]] 0]
    bias_label $net metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}] 0
}

#--- write -----------------------------------------------------------------------
select top cell
set bbox [lmap v [box values] {format %.2f [expr {$v / 200.0}]}]
puts "rr_bias: bbox $bbox"
save rr_bias
gds write rr_bias
quit -noprompt
