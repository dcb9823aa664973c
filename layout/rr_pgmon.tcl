#=============================================================================
# rr_pgmon.tcl   rr_pgmon layout, divider, threshold and comparator
#=============================================================================

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

#--- divider -----------------------------------------------------------------
# Identical 100 um units in one serpentine, a shorted dummy at each end. Each
# tap is the junction after that many units counted from gnd; the schematic's
# segments are 200 um and 100 um, so these are its taps exactly.
set pgmon_unit_l  100
set pgmon_units   78
set pgmon_taps {
    tap   34
    vhy   69
    vtop  78
}

#--- devices -------------------------------------------------------------------
# Cells of the kit's generators: {type w l rotation}. The L 8 um units are
# turned a quarter clockwise, so that their row stays narrow.
set pgmon_cells {
    n042   {nfet 0.42   0.15  0}
    n200   {nfet 2      0.15  0}
    p042   {pfet 0.42   0.15  0}
    bias   {nfet 0.53   8     90}
    thresh {nfet 1.12   8     90}
    mirror {pfet 3.335  0.5   0}
}

#--- band --------------------------------------------------------------------
# Sections from the left. Unturned devices list {left right gate}, turned
# ones {top bottom gate}. In the bias row xmth (H, two units of 1.12 um) sits
# on the centroid of xmr (R), with xmb (B) and xmt (T) as unit pairs around
# it. The mirror row holds xmpa (A) and xmpb (B) as two units each.
#   cell   name   nets
set pgmon_logic_n {
    n042   xmin   {gnd  monb  mon}
    n042   xmdc   {gnd  d     monb}
    n200   xmdl   {gnd  d     gnd}
    n042   xmon   {gnd  dn    d}
    n042   xmqn   {gnd  pgr   dn}
}
set pgmon_bias_row {
    bias    D  {gnd  gnd  gnd}
    bias    B  {ib   gnd  ib}
    bias    T  {vt   gnd  ib}
    thresh  H  {dp   vt   tap}
    bias    R  {d    gnd  ib}
    thresh  H  {dp   vt   tap}
    bias    T  {vt   gnd  ib}
    bias    B  {ib   gnd  ib}
    bias    D  {gnd  gnd  gnd}
}
set pgmon_p_row {
    mirror  D     {vst  vst   vst}
    mirror  A     {vst  dp    dp}
    mirror  B     {vst  d     dp}
    mirror  B     {vst  d     dp}
    mirror  A     {vst  dp    dp}
    mirror  D     {vst  vst   vst}
    p042    xmip  {vst  monb  mon}
    p042    xmdp  {vst  vtop  monb}
    p042    xmhp  {vtop vhy   dn}
    p042    xmop  {vst  dn    d}
    p042    xmqp  {vst  pgr   dn}
}

# Tracks from the band outwards, and risers from the band's right edge.
# d and tap carry tens of nanoamps: each runs between supplies or quiet nets,
# never beside dn, monb or pgr, which swing the whole supply. Ports are
# labelled on their risers.
set pgmon_tracks_down {dn pgr monb vtop vhy vst d gnd dp vt}
set pgmon_tracks_up   {dn mon monb vst d gnd dp vt ib tap}
set pgmon_tracks_div  {gnd tap vhy vtop}
set pgmon_risers      {pgr dn monb mon vst d gnd ib dp vt tap vtop vhy}
set pgmon_ports  {vst gnd mon ib pgr}
set pgmon_probes {tap d dp vtop vhy}

#--- pitches (um) --------------------------------------------------------------
set pgmon_gap      0.6
set pgmon_track    0.7
set pgmon_riser    0.6
set pgmon_bar      0.5

#--- painting ------------------------------------------------------------------
proc pgmon_internal {v} {
    return [expr {round($v * 200.0)}]
}

proc pgmon_paint {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [pgmon_internal $x1] [pgmon_internal $y1] \
        [pgmon_internal $x2] [pgmon_internal $y2]
    paint $layer
}

# Centres go to the 5 nm grid first, so that a via keeps its full width.
proc pgmon_centre {layer x y hx hy} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    pgmon_paint $layer [expr {$x - $hx}] [expr {$y - $hy}] \
        [expr {$x + $hx}] [expr {$y + $hy}]
}

proc pgmon_via1 {x y} {
    pgmon_centre metal1 $x $y 0.13 0.16
    pgmon_centre metal2 $x $y 0.13 0.16
    pgmon_centre via1   $x $y 0.13 0.13
}

proc pgmon_via2 {x y} {
    pgmon_centre metal2 $x $y 0.14  0.185
    pgmon_centre metal3 $x $y 0.165 0.165
    pgmon_centre via2   $x $y 0.14  0.14
}

proc pgmon_via3 {x y} {
    pgmon_centre metal3 $x $y 0.25 0.25
    pgmon_centre metal4 $x $y 0.2  0.2
    pgmon_centre via3   $x $y 0.16 0.16
}

# One bar of a tap ring: diffusion, a contact strip, local interconnect and metal1.
proc pgmon_tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    pgmon_paint $diff $x1 $y1 $x2 $y2
    pgmon_paint locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] \
        [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    pgmon_paint metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
        [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    pgmon_paint $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] \
        [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    pgmon_paint mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] \
        [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

proc pgmon_ring {kind x1 y1 x2 y2 bar} {
    pgmon_tapbar $kind $x1 $y1 $x2 [expr {$y1 + $bar}]
    pgmon_tapbar $kind $x1 [expr {$y2 - $bar}] $x2 $y2
    pgmon_tapbar $kind $x1 $y1 [expr {$x1 + $bar}] $y2
    pgmon_tapbar $kind [expr {$x2 - $bar}] $y1 $x2 $y2
}

proc pgmon_label {name layer x1 y1 x2 y2 index} {
    pgmon_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

#--- cells -----------------------------------------------------------------------
# A cell left on disk or in memory by an earlier run is emptied first: drawn
# over again, it would hold every device twice.
proc pgmon_fresh {cell} {
    if {[cellname list exists $cell] eq "0"} {file delete -force $cell.mag}
    load $cell -silent
    box values -400000 -400000 400000 400000
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc pgmon_layer_bbox {layer} {
    box values -200000 -200000 200000 200000
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# The generators draw at the edit cell's origin, so every device gets a cell.
# Returns the outline, the diffusion, the strip centres and the gate contact,
# in um from the cell's origin.
proc pgmon_mos {cell type w l} {
    pgmon_fresh $cell
    set device sky130_fd_pr__${type}_01v8
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    sky130::${device}_draw $params
    set d [string index $type 0]
    set strips [pgmon_layer_bbox ${d}diffc]
    set outline [pgmon_layer_bbox ${d}diff]
    foreach layer {poly metal1} {
        lassign $outline x1 y1 x2 y2
        lassign [pgmon_layer_bbox $layer] lx1 ly1 lx2 ly2
        set outline [list [expr {min($x1, $lx1)}] [expr {min($y1, $ly1)}] \
            [expr {max($x2, $lx2)}] [expr {max($y2, $ly2)}]]
    }
    save $cell
    return [dict create outline $outline diff [pgmon_layer_bbox ${d}diff] \
        left [expr {[lindex $strips 0] + 0.085}] \
        right [expr {[lindex $strips 2] - 0.085}] \
        strip_y [expr {([lindex $strips 1] + [lindex $strips 3]) / 2.0}] \
        pc [pgmon_layer_bbox pc]]
}

proc pgmon_place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [pgmon_internal $x] [pgmon_internal $y]
}

#--- layout --------------------------------------------------------------------
set snap_was [snap]
snap internal

foreach {name spec} $pgmon_cells {
    lassign $spec type w l turn
    dict set geom $name [pgmon_mos rr_pgmon_$name $type $w $l]
    dict set turned $name $turn
}

pgmon_fresh rr_pgmon_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3.5 l 3.5}]
save rr_pgmon_cap

pgmon_fresh rr_pgmon_divider
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $pgmon_unit_l nx [expr {$pgmon_units + 2}] guard 0]]
set divider_poly [pgmon_layer_bbox xpc]
save rr_pgmon_divider

pgmon_fresh rr_pgmon

# Terminals are {net x y dir via}: a via at (x, y), then a metal2 stub to the
# net's track in the channel below (down) or above (up).
set terminals {}
set y_base 0.0

#--- band placement ---
# Unturned devices sit on their diffusion's lower edge; turned ones on the
# lower end of the rotated diffusion. Returns the next free x.
proc pgmon_band_item {cellname nets x} {
    upvar geom geom turned turned terminals terminals y_base y_base band_top band_top
    global pgmon_gap
    set g [dict get $geom $cellname]
    lassign [dict get $g outline] ox1 oy1 ox2 oy2
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    lassign [dict get $g pc] px1 py1 px2 py2
    set gate_y [expr {($py1 + $py2) / 2.0}]
    lassign $nets first second gate
    if {[dict get $turned $cellname] == 0} {
        set cx [expr {$x - $ox1}]
        set cy [expr {$y_base - $dy1}]
        pgmon_place rr_pgmon_$cellname $cx $cy
        set yv [expr {$y_base + 0.16}]
        lappend terminals [list $first [expr {$cx + [dict get $g left]}] $yv down m1]
        lappend terminals [list $second [expr {$cx + [dict get $g right]}] $yv down m1]
        set gy [expr {$cy + max($gate_y, $dy2 + 0.31)}]
        lappend terminals [list $gate [expr {$cx + ($px1 + $px2) / 2.0}] $gy up m1]
        set band_top [expr {max($band_top, $gy + 0.16)}]
        return [expr {$cx + $ox2 + $pgmon_gap}]
    }
    # (x, y) turns to (y, -x)
    set cx [expr {$x - $oy1}]
    set cy [expr {$y_base + $dx2}]
    pgmon_place rr_pgmon_$cellname $cx $cy 90
    set sx [expr {$cx + [dict get $g strip_y]}]
    lappend terminals [list $first $sx [expr {$cy - [dict get $g left]}] up m1]
    lappend terminals [list $second $sx [expr {$cy - [dict get $g right]}] down m1]
    lappend terminals [list $gate [expr {$cx + $gate_y}] [expr {$cy - $px1 - 0.3}] up m1]
    set band_top [expr {max($band_top, $cy - $ox1)}]
    return [expr {$cx + $oy2 + $pgmon_gap}]
}

set band_top [expr {$y_base + 1.0}]
set x 0.5

# logic NMOS
foreach {cellname name nets} $pgmon_logic_n {
    set x [pgmon_band_item $cellname $nets $x]
}

# d's capacitor: the top plate leaves on metal4 to a via stack left of the
# bottom plate, the bottom plate drops to gnd on its right.
# The via stack keeps 1.34 um from the top plate (capm.11).
set top_x [expr {$x + 0.3}]
set cap_x [expr {$top_x + 4.2}]
set cap_y [expr {$y_base + 1.95}]
pgmon_place rr_pgmon_cap $cap_x $cap_y
pgmon_paint metal4 [expr {$top_x - 0.2}] [expr {$cap_y - 0.2}] [expr {$cap_x - 2.0}] [expr {$cap_y + 0.2}]
pgmon_via3 $top_x $cap_y
pgmon_via2 $top_x $cap_y
lappend terminals [list d $top_x $cap_y down m2]
set bottom_x [expr {$cap_x + 2.42}]
pgmon_via2 $bottom_x [expr {$cap_y - 1.5}]
lappend terminals [list gnd $bottom_x [expr {$cap_y - 1.5}] down m2]
set x [expr {$cap_x + 2.68 + 1.4}]

# bias row
foreach {cellname name nets} $pgmon_bias_row {
    set x [pgmon_band_item $cellname $nets $x]
}

# PMOS section in its own well and tap ring
set x [expr {$x + 0.8}]
set well_x1 $x
set ring_x1 [expr {$x + 0.2}]
set x [expr {$ring_x1 + $pgmon_bar + 0.8}]
foreach {cellname name nets} $pgmon_p_row {
    set x [pgmon_band_item $cellname $nets $x]
}
set ring_x2 [expr {$x - $pgmon_gap + 0.8 + $pgmon_bar}]
set ring_y1 [expr {$y_base - 0.8 - $pgmon_bar}]
set p_top 0.0
foreach t $terminals {
    lassign $t net tx ty dir
    if {$tx > $ring_x1 && $dir eq "up"} {set p_top [expr {max($p_top, $ty + 0.16)}]}
}
set ring_y2 [expr {$p_top + 0.6 + $pgmon_bar}]
pgmon_ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2 $pgmon_bar
pgmon_paint nwell [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] \
    [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]
set tie_x [expr {$ring_x1 + $pgmon_bar + 0.3}]
pgmon_via1 $tie_x [expr {$ring_y1 + $pgmon_bar / 2.0}]
lappend terminals [list vst $tie_x [expr {$ring_y1 + $pgmon_bar / 2.0}] down m1]
set band_right [expr {$ring_x2 + 0.2}]

# Substrate tap under the NMOS sections, so that no N diffusion lies 15 um
# or more from one (LU.2)
set tap_y1 $ring_y1
pgmon_tapbar p -0.5 $tap_y1 [expr {$well_x1 - 0.6}] [expr {$tap_y1 + $pgmon_bar}]
pgmon_via1 -0.2 [expr {$tap_y1 + $pgmon_bar / 2.0}]
lappend terminals [list gnd -0.2 [expr {$tap_y1 + $pgmon_bar / 2.0}] down m1]
set band_top [expr {max($band_top, $ring_y2 + 0.2)}]
set band_bottom [expr {$ring_y1 - 0.2}]

#--- divider placement ---
# The serpentine starts at unit 1, which meets the left dummy at the bottom.
lassign $divider_poly -> -> div_x2 div_y2
set unit_pitch 0.83
set div_count [expr {$pgmon_units + 2}]
proc pgmon_unit_x {k} {
    upvar div_cx div_cx unit_pitch unit_pitch div_count div_count
    return [expr {$div_cx + ($k - ($div_count - 1) / 2.0) * $unit_pitch}]
}

#--- channels ---
# Upper channel: tracks for the band's upward stubs, then above them those of
# the divider's downward stubs, so that no two stubs share a height.
foreach t $terminals {
    lassign $t net tx ty dir
    set order [expr {$dir eq "down" ? $pgmon_tracks_down : $pgmon_tracks_up}]
    if {$net ni $order} {error "rr_pgmon: no $dir track for $net"}
}
set lower_top [expr {$band_bottom - 0.6}]
set y [expr {$lower_top - 0.165}]
foreach net $pgmon_tracks_down {
    dict set track_down $net $y
    set y [expr {$y - $pgmon_track}]
}
set lower_bottom [expr {$y + $pgmon_track - 0.165}]

set y [expr {$band_top + 0.6 + 0.165}]
foreach net $pgmon_tracks_up {
    dict set track_up $net $y
    set y [expr {$y + $pgmon_track}]
}
foreach net $pgmon_tracks_div {
    dict set track_div $net $y
    set y [expr {$y + $pgmon_track}]
}
set upper_top [expr {$y - $pgmon_track + 0.165}]

set div_cy [expr {$upper_top + 1.0 + $div_y2}]
set div_cx [expr {-0.2 + $div_x2}]
pgmon_place rr_pgmon_divider $div_cx $div_cy
set head_top [expr {$div_cy + 51.0}]
set head_bottom [expr {$div_cy - 51.0}]

#--- divider chain ---
# Unit k (1 to 78) runs up if k is odd: its top joins k + 1 and its bottom k - 1.
for {set k 1} {$k < $pgmon_units} {incr k} {
    set y [expr {$k % 2 ? $head_top : $head_bottom}]
    pgmon_paint metal1 [expr {[pgmon_unit_x $k] - 0.125}] [expr {$y - 0.6}] \
        [expr {[pgmon_unit_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.6}]
}
pgmon_paint metal1 [expr {[pgmon_unit_x 0] - 0.125}] [expr {$head_bottom - 0.6}] \
    [expr {[pgmon_unit_x 1] + 0.125}] [expr {$head_bottom + 0.6}]
foreach k [list 0 [expr {$pgmon_units + 1}]] {
    set xd [pgmon_unit_x $k]
    pgmon_via1 $xd $head_top
    pgmon_via1 $xd $head_bottom
    lappend terminals [list gnd $xd $head_top down m1]
}
foreach {net units} $pgmon_taps {
    if {$units == $pgmon_units} {
        set xt [pgmon_unit_x $units]
    } else {
        set xt [expr {([pgmon_unit_x $units] + [pgmon_unit_x [expr {$units + 1}]]) / 2.0}]
    }
    set yt [expr {$units % 2 ? $head_top : $head_bottom}]
    pgmon_via1 $xt $yt
    lappend terminals [list $net $xt $yt down m1]
}

#--- stubs ---
foreach t $terminals {
    lassign $t net tx ty dir via
    if {$via eq "m1"} {pgmon_via1 $tx $ty}
    if {$ty > $upper_top} {
        set yk [dict get $track_div $net]
        dict lappend xs_div $net $tx
    } elseif {$dir eq "up"} {
        set yk [dict get $track_up $net]
        dict lappend xs_up $net $tx
    } else {
        set yk [dict get $track_down $net]
        dict lappend xs_down $net $tx
    }
    pgmon_paint metal2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $yk
    pgmon_via2 $tx $yk
}

#--- tracks and risers ---
# A riser keeps clear of the divider's stubs, which come down to the same tracks.
set div_stubs {}
foreach t $terminals {
    lassign $t net tx ty
    if {$ty > $upper_top} {lappend div_stubs $tx}
}
set x [expr {$band_right + 0.8}]
foreach net $pgmon_risers {
    for {set try 0} {$try < 20} {incr try} {
        set clear 1
        foreach tx $div_stubs {
            if {abs($tx - $x) < 0.6} {set clear 0}
        }
        if {$clear} break
        set x [expr {$x + 0.1}]
    }
    dict set riser_x $net $x
    set x [expr {$x + $pgmon_riser}]
}
set risers_right [expr {$x - $pgmon_riser + 0.15}]
foreach {tracks xs} [list track_down xs_down track_up xs_up track_div xs_div] {
    if {![info exists $xs]} continue
    dict for {net list} [set $xs] {
        set yk [dict get [set $tracks] $net]
        set xr [dict get $riser_x $net]
        pgmon_via2 $xr $yk
        pgmon_paint metal3 [expr {min([tcl::mathfunc::min {*}$list], $xr) - 0.165}] [expr {$yk - 0.165}] \
            [expr {max([tcl::mathfunc::max {*}$list], $xr) + 0.165}] [expr {$yk + 0.165}]
        dict lappend riser_y $net $yk
    }
}

# gnd also reaches the guard ring's lower bar
set guard_y1 [expr {$lower_bottom - 1.0 - $pgmon_bar}]
dict lappend riser_y gnd [expr {$guard_y1 + $pgmon_bar / 2.0}]
pgmon_via1 [dict get $riser_x gnd] [expr {$guard_y1 + $pgmon_bar / 2.0}]
foreach net $pgmon_risers {
    set ys [dict get $riser_y $net]
    set xr [dict get $riser_x $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 1.0)}]
    pgmon_paint metal2 [expr {$xr - 0.15}] [expr {$y1 - 0.185}] [expr {$xr + 0.15}] [expr {$y2 + 0.185}]
    dict set riser_span $net [list $y1 $y2]
}

#--- guard ring ---
set guard_x1 -1.6
set guard_x2 [expr {max($risers_right, [pgmon_unit_x $div_count]) + 1.0}]
set guard_y2 [expr {$div_cy + $div_y2 + 1.0 + $pgmon_bar}]
pgmon_ring p $guard_x1 $guard_y1 $guard_x2 $guard_y2 $pgmon_bar

#--- labels ---
# Port order is that of the schematic.
set index 1
foreach net $pgmon_ports {
    lassign [dict get $riser_span $net] y1 y2
    set xr [dict get $riser_x $net]
    pgmon_label $net metal2 [expr {$xr - 0.15}] $y1 [expr {$xr + 0.15}] [expr {$y1 + 0.5}] $index
    incr index
}
foreach net $pgmon_probes {
    lassign [dict get $riser_span $net] y1 y2
    set xr [dict get $riser_x $net]
    pgmon_label $net metal2 [expr {$xr - 0.15}] $y1 [expr {$xr + 0.15}] [expr {$y1 + 0.5}] 0
}

#--- write -------------------------------------------------------------------
snap $snap_was
select top cell
set bbox [lmap v [box values] {format %.2f [magic::i2u $v]}]
puts "rr_pgmon: bbox $bbox"
save rr_pgmon
gds write rr_pgmon
quit -noprompt
