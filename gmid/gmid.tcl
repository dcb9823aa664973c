#=============================================================================
# gmid.tcl   gm/ID design tables: derive, read, size
#=============================================================================

namespace eval gmid {
    variable columns {l_um vds_v vgs_v gmid_v ft_hz gmro idw_a_um}
    variable lengths {0.15 0.18 0.25 0.5 1 2 4 8}
    variable devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt}
}

#--- spice numbers -----------------------------------------------------------
proc gmid::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set text [string tolower [string trim $text]]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scale $suffix]}]
    }
    error "not a number: '$text'"
}

#--- raw sweep to design table -----------------------------------------------
# Each raw row is {l vds vgs id gds cgg} with magnitudes, W the swept width.
# gm comes from a central difference of ID along VGS, so the table's gm/ID is
# exact for any ID(VGS) that is a parabola between neighbouring points.
proc gmid::derive {raw width} {
    set groups [dict create]
    foreach row $raw {
        if {[llength $row] != 6} {
            error "raw sweep row has [llength $row] fields, not 6: $row"
        }
        lassign $row l vds vgs id gds cgg
        dict lappend groups [list $l $vds] $row
    }
    set table {}
    dict for {key rows} $groups {
        set rows [lsort -real -index 2 $rows]
        set count [llength $rows]
        for {set i 1} {$i < $count - 1} {incr i} {
            lassign [lindex $rows [expr {$i - 1}]] - - vgs0 id0
            lassign [lindex $rows $i] l vds vgs id gds cgg
            lassign [lindex $rows [expr {$i + 1}]] - - vgs2 id2
            if {$id <= 0 || $vgs2 == $vgs0} {
                continue
            }
            set gm [expr {($id2 - $id0) / ($vgs2 - $vgs0)}]
            if {$gm <= 0} {
                continue
            }
            set ft [expr {$cgg > 0 ? $gm / (2 * acos(-1) * $cgg) : 0.0}]
            set gmro [expr {$gds > 0 ? $gm / $gds : 0.0}]
            lappend table [list $l $vds $vgs [expr {$gm / $id}] $ft $gmro [expr {$id / $width}]]
        }
    }
    return $table
}

#--- table files -------------------------------------------------------------
proc gmid::write_table {path device table} {
    variable columns
    set out [open $path w]
    puts $out "# $device gm/ID table, written by gmid/sweep.tcl"
    puts $out [join $columns \t]
    foreach row $table {
        puts $out [join [lmap value $row {format %.6g $value}] \t]
    }
    close $out
}

proc gmid::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "no sweep table at $path (run make gmid)"
    }
    set in [open $path r]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set table {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match {#*} $line]} {
            continue
        }
        if {!$header} {
            if {[join [split $line \t] " "] ne $columns} {
                error "$path:$number: header is not '[join $columns { }]'"
            }
            set header 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: garbled row, [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: garbled row, '$field' is not a number"
            }
        }
        lappend table $fields
    }
    if {!$header || ![llength $table]} {
        error "$path holds no table rows"
    }
    return $table
}

#--- width for a gm/ID -------------------------------------------------------
# ID/W at the target gm/ID on one curve, interpolated on the strong-inversion
# side of the curve's gm/ID peak, where gm/ID falls monotonically with VGS.
proc gmid::current_density {rows target} {
    set rows [lsort -real -index 2 $rows]
    set peak 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 3] > [lindex $rows $peak 3]} {
            set peak $i
        }
    }
    set top [lindex $rows $peak 3]
    if {$target > $top} {
        error "gm/ID $target is above this curve's peak of [format %.3g $top]"
    }
    for {set i $peak} {$i < [llength $rows] - 1} {incr i} {
        lassign [lindex $rows $i] - - - g1 - - d1
        lassign [lindex $rows [expr {$i + 1}]] - - - g2 - - d2
        if {$target <= $g1 && $target >= $g2} {
            if {$g1 == $g2} {
                return $d1
            }
            return [expr {$d1 + ($d2 - $d1) * ($g1 - $target) / ($g1 - $g2)}]
        }
    }
    error "gm/ID $target is below this curve's range"
}

# The width needed at every swept drain voltage; the widest is the one kept.
proc gmid::worst {values} {
    if {![llength $values]} {
        error "no value to pick from"
    }
    set most [lindex $values 0]
    foreach value $values {
        if {$value > $most} {
            set most $value
        }
    }
    return $most
}

proc gmid::width {table length target current} {
    set curves [dict create]
    foreach row $table {
        if {abs([lindex $row 0] - $length) < 1e-6} {
            dict lappend curves [lindex $row 1] $row
        }
    }
    if {![dict size $curves]} {
        set swept [lsort -real -unique [lmap row $table {lindex $row 0}]]
        error "L $length um is not swept; lengths are: $swept"
    }
    set widths {}
    dict for {vds rows} $curves {
        lappend widths [expr {$current / [current_density $rows $target]}]
    }
    return [worst $widths]
}
