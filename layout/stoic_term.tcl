# um, columns from their left edge, y up from the legs' gate buses

set pitch 29.6
set gate_bus_y {0 1.2 2.4 3.6 4.8}
set replica_bus_y {-6.0 -4.8 -3.6 -2.4 -1.2}
set tap_bus {6.5 14.5}
set row_centre 36.8
set jog_levels {b1 59.0 b2 60.2 b3 61.4}
set ring_bottom 79.0

# tp runs in metal 5 just outside the top pads and tn is its mirror image about the pad rows,
# with the n leg's slices mirrored, so no bus crosses a slice. The buses stay more than 8 um
# apart, the extractor's coupling halo, because each fF here loads the line.
set pad_axis [expr {$ring_bottom + 4.925}]
set tp_bus [list [expr {$ring_bottom + 9.2}] [expr {$ring_bottom + 17.2}]]
set tn_bus [list [expr {2 * $pad_axis - [lindex $tp_bus 1]}] [expr {2 * $pad_axis - [lindex $tp_bus 0]}]]
set rep_plate [list [expr {[lindex $tp_bus 1] + 1.0}] [expr {[lindex $tp_bus 1] + 3.5}]]
set dummy_bottom [expr {$ring_bottom + 9.35}]
set dummy_top [expr {[lindex $tp_bus 1] + 10.65}]

# column kinds from left to right: dummy, the legs interleaved around the replica, dummy
set kinds {D P N P N P N P N R N P N P N P N P D}

proc draw {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc paint_stack {layers x1 y1 x2 y2} {
    foreach layer $layers { draw $layer $x1 $y1 $x2 $y2 }
}

proc put_cell {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc res_cell {length count} {
    set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set p l $length
    dict set p nx $count
    dict set p viagb 100
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 {*}$p]
}

proc fet_cell {width fingers} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w $width
    dict set p l 0.15
    dict set p nf $fingers
    dict set p viagt 100
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}$p]
}

file delete -force stoic_term.mag
load stoic_term

# kit devices, one definition each
set unit_cell [res_cell 4.4 17]
set fixed_cell [res_cell 4.93 4]
set fifth_cell [res_cell 4.93 1]
set replica_cell [res_cell 5.0 1]

# switches from left: bit, fingers, finger width, ring half width, centre in the column
set switches {}
set x 0.0
foreach {bit fingers width} {0 2 20 1 2 40 2 4 40 3 8 40 4 16 40} {
    set half [expr {0.24 * $fingers + 0.655}]
    lappend switches [list $bit $fingers $width $half [expr {$x + $half}] [fet_cell $width $fingers]]
    set x [expr {$x + 2 * $half + 0.3}]
}

# resistor rows share their ring bottom; unit bars from the left, then the fifth bar, then four
set unit_half 4.93
set fixed_half 5.195
set replica_half 5.23
set unit_x 10.355
set fifth_x 22.105
set fixed_x 26.25
proc bar_x {k} { return [expr {0.995 + 1.17 * $k}] }

# pad rows: unit bars at the top, the fixed group's strap at the top, both at the bottom
set top_pad [list [expr {$ring_bottom + 7.15}] [expr {$ring_bottom + 9.1}]]
set fixed_pad [list [expr {$ring_bottom + 8.0}] [expr {$ring_bottom + 9.65}]]
set bottom_pad [list [expr {$ring_bottom + 0.75}] [expr {$ring_bottom + 2.7}]]

# series chains: bars joined at the far side (jumps) and the line side (returns)
set far_jumps {0 2 4 6 8 10 12}
set line_jumps {1 3 5 9}
set line_bars {7 11 13 14 15 16}
set fixed_feeds {22.105 28.005}
set tap_line {24.4 25.4 26.4}
set tap_wide 61.0

# metal 1 to metal 4 on a pad, then metal 4 out to a via4 cut just inside the bus
proc via_stack {x pad bus} {
    lassign $pad y1 y2
    lassign $bus b1 b2
    draw via1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    paint_stack {via2 via3} [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    if {$b1 > $y1} {
        set v1 [expr {$b1 + 0.25}]
        set v2 [expr {$b1 + 1.45}]
    } else {
        set v1 [expr {$b2 - 1.45}]
        set v2 [expr {$b2 - 0.25}]
    }
    draw metal4 [expr {$x - 0.6}] [expr {min($y1, $v1)}] [expr {$x + 0.6}] [expr {max($y2, $v2)}]
    draw via4 [expr {$x - 0.6}] $v1 [expr {$x + 0.6}] $v2
}

set xmax [expr {[llength $kinds] * $pitch}]
set slice_left $pitch
set slice_right [expr {$xmax - $pitch}]

set column 0
foreach kind $kinds {
    set x0 [expr {$column * $pitch}]
    incr column
    set yb $ring_bottom

    put_cell $unit_cell R${column}U [expr {$x0 + $unit_x}] [expr {$yb + $unit_half}]
    put_cell $fixed_cell R${column}F [expr {$x0 + $fixed_x}] [expr {$yb + $fixed_half}]
    if {$kind eq "R"} {
        put_cell $replica_cell R${column}X [expr {$x0 + $fifth_x}] [expr {$yb + $replica_half}]
    } else {
        put_cell $fifth_cell R${column}X [expr {$x0 + $fifth_x}] [expr {$yb + $fixed_half}]
    }

    # dummy column: every bar shorted to the substrate
    if {$kind eq "D"} {
        draw metal1 $x0 [expr {$yb + 7.8}] [expr {$x0 + 28.3}] [expr {$yb + 9.0}]
        draw metal1 $x0 [lindex $bottom_pad 0] [expr {$x0 + 28.3}] [lindex $bottom_pad 1]
        draw metal1 $x0 [expr {$yb - 0.1}] [expr {$x0 + 0.4}] [expr {$yb + 9.0}]
        continue
    }

    # line side: top for tp and rep, bottom for tn
    if {$kind eq "N"} {
        set line_pad $bottom_pad
        set far_pad $top_pad
        set line_fixed $bottom_pad
        set far_fixed $fixed_pad
    } else {
        set line_pad $top_pad
        set far_pad $bottom_pad
        set line_fixed $fixed_pad
        set far_fixed $bottom_pad
    }

    # chains
    foreach {jumps pad} [list $far_jumps $far_pad $line_jumps $line_pad] {
        foreach k $jumps {
            draw metal1 [expr {$x0 + [bar_x $k]}] [lindex $pad 0] [expr {$x0 + [bar_x [expr {$k + 1}]]}] [lindex $pad 1]
        }
    }
    draw metal1 [expr {$x0 + $fifth_x - 0.295}] [lindex $line_fixed 0] [expr {$x0 + 28.3}] [lindex $line_fixed 1]
    draw metal1 [expr {$x0 + $fifth_x - 0.295}] [lindex $far_fixed 0] [expr {$x0 + 28.3}] [lindex $far_fixed 1]

    # line side to the bus: risers to the rep plate, or via stacks on the pads
    if {$kind eq "R"} {
        set feeds {}
        foreach k $line_bars { lappend feeds [list [expr {$x0 + [bar_x $k]}] $line_pad] }
        foreach xf $fixed_feeds { lappend feeds [list [expr {$x0 + $xf}] $line_fixed] }
        foreach feed $feeds {
            lassign $feed xf pad
            draw metal1 [expr {$xf - 0.295}] [lindex $pad 0] [expr {$xf + 0.295}] [lindex $rep_plate 1]
            draw via1 [expr {$xf - 0.2}] [lindex $pad 0] [expr {$xf + 0.2}] [lindex $rep_plate 1]
        }
    } else {
        # bars 14 and 15 reach the stacks on 13 and 16 in metal 1, because an n slice's bit 3
        # riser passes between them, and the strap stops short of it
        set bus [expr {$kind eq "P" ? $tp_bus : $tn_bus}]
        draw metal1 [expr {$x0 + [bar_x 13]}] [lindex $line_pad 0] [expr {$x0 + [bar_x 14]}] [lindex $line_pad 1]
        draw metal1 [expr {$x0 + [bar_x 15]}] [lindex $line_pad 0] [expr {$x0 + [bar_x 16]}] [lindex $line_pad 1]
        foreach k {7 11 13 16} { via_stack [expr {$x0 + [bar_x $k]}] $line_pad $bus }
        foreach xf $fixed_feeds { via_stack [expr {$x0 + $xf}] $line_fixed $bus }
    }
    if {$kind eq "R"} {
        paint_stack {metal1 metal2 metal3} [expr {$x0 + 7.5}] [lindex $rep_plate 0] [expr {$x0 + 28.5}] [lindex $rep_plate 1]
        paint_stack {via1 via2} [expr {$x0 + 7.7}] [expr {[lindex $rep_plate 0] + 0.2}] \
            [expr {$x0 + 28.3}] [expr {[lindex $rep_plate 1] - 0.2}]
    }

    # fixed branch to the tap bus: narrow metal 2 near the line buses, widened well below them
    lassign $tap_line ta tm tb
    set ta [expr {$x0 + $ta}]
    set tm [expr {$x0 + $tm}]
    set tb [expr {$x0 + $tb}]
    draw via1 $ta [lindex $far_fixed 0] $tm [lindex $far_fixed 1]
    draw metal2 $ta [expr {$tap_wide - 0.5}] $tm [lindex $far_fixed 1]
    paint_stack {metal2 metal3 metal4} $ta [expr {[lindex $tap_bus 1] - 1.0}] $tb $tap_wide
    paint_stack {via2 via3} [expr {$ta + 0.2}] [expr {$tap_wide - 4.0}] [expr {$tb - 0.2}] [expr {$tap_wide - 0.2}]

    # switches, the replica's on their own gate buses
    set bus_y [expr {$kind eq "R" ? $replica_bus_y : $gate_bus_y}]
    foreach sw $switches {
        lassign $sw bit fingers width half xc cell
        set xc [expr {$x0 + $xc}]
        set yc [expr {$row_centre + 20.0 - $width / 2.0}]
        put_cell $cell M${column}B$bit $xc $yc
        set gx1 [expr {$xc - $half - 0.03}]
        set gx2 [expr {$xc - $half + 0.2}]
        set last [expr {$xc + ($fingers - 1) * 0.24 + 0.145}]
        set gate_top [expr {$yc + $width / 2.0 + 0.205}]
        set gate_bottom [expr {$yc - $width / 2.0 - 0.435}]
        set gy [lindex $bus_y $bit]

        # gate: straps at both ends, a line down the left ring side to its bus
        draw metal1 $gx1 $gate_top $last [expr {$gate_top + 0.23}]
        draw metal1 $gx1 $gate_bottom $last [expr {$gate_bottom + 0.23}]
        draw metal1 $gx1 [expr {$gy + 0.05}] $gx2 [expr {$gate_top + 0.23}]
        draw via1 [expr {$gx1 - 0.03}] [expr {$gy + 0.05}] $gx2 [expr {$gy + 0.55}]

        # odd strips are drains, shared by two fingers; even strips are sources
        set drain_y [expr {$row_centre + 16.0}]
        set source_y [expr {$yc - $width / 2.0 + 3.0}]
        for {set s 0} {$s <= $fingers} {incr s} {
            set xs [expr {$xc + ($s - $fingers / 2.0) * 0.48}]
            set y [expr {$s % 2 ? $drain_y : $source_y}]
            draw via1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$y + 1.0}]
        }
        set first [expr {$xc - $fingers / 2.0 * 0.48}]
        draw metal2 [expr {$first + 0.48 - 0.2}] $drain_y [expr {2 * $xc - $first - 0.48 + 0.2}] [expr {$drain_y + 1.0}]
        draw metal2 [expr {$first - 0.13}] $source_y [expr {2 * $xc - $first + 0.13}] [expr {$source_y + 1.0}]
        draw metal2 [expr {$xc - $half + 0.3}] [expr {[lindex $tap_bus 1] - 0.5}] [expr {$xc + $half - 0.3}] [expr {$source_y + 1.0}]
        set drain_x($bit) $xc
    }

    # branch ends down to the drains; bits 1 to 3 jog across in metal 3
    set drain_top [expr {$row_centre + 16.0}]
    set b0 [expr {$x0 + [bar_x 0]}]
    draw via1 [expr {$b0 - 0.2}] [lindex $line_pad 0] [expr {$b0 + 0.2}] [lindex $line_pad 1]
    draw metal2 [expr {$x0 + 0.85}] $drain_top [expr {$x0 + 1.35}] [lindex $line_pad 1]
    if {$kind eq "N"} {
        # far ends on top: bit 3 steps off its bar, bit 4 leaves past the ring
        set b3 [expr {$x0 + [bar_x 14]}]
        set x3 [expr {$x0 + 17.96}]
        draw via1 [expr {$b3 - 0.2}] [lindex $top_pad 0] [expr {$b3 + 0.2}] [lindex $top_pad 1]
        draw metal2 [expr {$b3 - 0.2}] [expr {$yb + 7.9}] [expr {$x3 + 0.2}] [expr {$yb + 8.3}]
        set b4 [expr {$x0 + 20.9}]
        draw metal1 [expr {$x0 + [bar_x 15]}] [lindex $top_pad 0] [expr {$b4 + 0.2}] [lindex $top_pad 1]
        draw via1 [expr {$b4 - 0.2}] [expr {$yb + 7.5}] [expr {$b4 + 0.2}] [expr {$yb + 8.7}]
        draw metal2 [expr {$b4 - 0.2}] $drain_top [expr {$b4 + 0.2}] [expr {$yb + 8.7}]
        set ends [list 1 [expr {$x0 + [bar_x 8]}] $bottom_pad 2 [expr {$x0 + [bar_x 12]}] $bottom_pad 3 $x3 {}]
        set x3_top [expr {$yb + 8.3}]
    } else {
        set b3 [expr {$x0 + [bar_x 14]}]
        draw via1 [expr {$b3 - 0.2}] [lindex $bottom_pad 0] [expr {$b3 + 0.2}] [lindex $bottom_pad 1]
        set b4 [expr {$x0 + 19.13}]
        draw metal1 [expr {$x0 + [bar_x 15]}] [lindex $bottom_pad 0] [expr {$x0 + [bar_x 16]}] [lindex $bottom_pad 1]
        draw via1 [expr {$b4 - 0.2}] [lindex $bottom_pad 0] [expr {$b4 + 0.2}] [lindex $bottom_pad 1]
        draw metal2 [expr {$b4 - 0.2}] $drain_top [expr {$b4 + 0.2}] [lindex $bottom_pad 1]
        set ends [list 1 [expr {$x0 + [bar_x 8]}] $top_pad 2 [expr {$x0 + [bar_x 12]}] $top_pad 3 $b3 $bottom_pad]
        set x3_top [lindex $bottom_pad 1]
    }
    foreach {bit xr pad} $ends {
        set xs $drain_x($bit)
        set yj [dict get $jog_levels b$bit]
        if {$bit == 3} {
            set ytop $x3_top
        } else {
            draw via1 [expr {$xr - 0.2}] [lindex $pad 0] [expr {$xr + 0.2}] [lindex $pad 1]
            set ytop [lindex $pad 1]
        }
        draw metal2 [expr {$xr - 0.2}] $yj [expr {$xr + 0.2}] $ytop
        draw metal3 [expr {min($xr, $xs) - 0.2}] $yj [expr {max($xr, $xs) + 0.2}] [expr {$yj + 0.5}]
        draw via2 [expr {$xr - 0.2}] $yj [expr {$xr + 0.2}] [expr {$yj + 0.5}]
        draw via2 [expr {$xs - 0.2}] $yj [expr {$xs + 0.2}] [expr {$yj + 0.5}]
        draw metal2 [expr {$xs - 0.2}] $drain_top [expr {$xs + 0.2}] [expr {$yj + 0.5}]
    }

    # vss dummies above the ring under tp, one over each riser that passes under tn
    draw metal2 [expr {$x0 + 0.85}] $dummy_bottom [expr {$x0 + 1.35}] $dummy_top
    set risers [list [expr {$x0 + [bar_x 8]}] [expr {$x0 + [bar_x 12]}] $b4]
    if {$kind ne "R"} {
        lappend risers [expr {$kind eq "N" ? $x3 : $b3}]
        # an n slice's tap riser ends on the fixed strap below, while a p slice's one mirrors it
        # down to the bottom pads
        set y_tap [expr {$kind eq "N" ? [lindex $fixed_pad 1] + 0.25 : [lindex $bottom_pad 1] + 0.2}]
        draw metal2 $ta $y_tap $tm $dummy_top
        foreach xr $risers { draw metal2 [expr {$xr - 0.2}] $dummy_bottom [expr {$xr + 0.2}] $dummy_top }
    } else {
        # under the rep plate the dummies end on a metal 3 line to the first one; bit 3's
        # place holds a replica feed
        set y1 [expr {[lindex $rep_plate 0] - 0.9}]
        set y2 [expr {[lindex $rep_plate 0] - 0.4}]
        draw metal3 [expr {$x0 + 0.85}] $y1 $tm $y2
        draw via2 [expr {$x0 + 0.9}] $y1 [expr {$x0 + 1.3}] $y2
        draw metal2 $ta $dummy_bottom $tm $y2
        draw via2 [expr {$ta + 0.3}] $y1 [expr {$tm - 0.3}] $y2
        foreach xr $risers {
            draw metal2 [expr {$xr - 0.2}] $dummy_bottom [expr {$xr + 0.2}] $y2
            draw via2 [expr {$xr - 0.2}] $y1 [expr {$xr + 0.2}] $y2
        }
    }

    # in a p slice, the n slices' bit 3 and 4 risers mirrored down through the line pads
    if {$kind eq "P"} {
        foreach {xr xj ytop} [list [expr {$x0 + 17.96}] $b3 [expr {$yb + 8.3}] [expr {$x0 + 20.9}] $b4 [expr {$yb + 8.7}]] {
            draw metal2 [expr {$xr - 0.2}] [expr {2 * $pad_axis - $ytop}] [expr {$xr + 0.2}] [expr {$dummy_bottom + 0.4}]
            draw metal2 [expr {min($xr, $xj) - 0.2}] $dummy_bottom [expr {max($xr, $xj) + 0.2}] [expr {$dummy_bottom + 0.4}]
        }
    }
}

# dummies' vss line, down both ends of the array to the ring strap
draw metal2 -0.5 [expr {$dummy_top - 0.5}] [expr {$xmax + 0.5}] $dummy_top
foreach x1 [list -0.5 $xmax] {
    draw metal1 $x1 [expr {$ring_bottom - 0.1}] [expr {$x1 + 0.5}] [expr {$ring_bottom + 0.7}]
    draw via1 [expr {$x1 + 0.05}] [expr {$ring_bottom}] [expr {$x1 + 0.45}] [expr {$ring_bottom + 0.6}]
    draw metal2 $x1 $ring_bottom [expr {$x1 + 0.5}] $dummy_top
}

# buses, fed at the replica column
set xm [expr {$xmax / 2.0}]
set vdd_y [expr {$row_centre + 20.715}]
draw metal1 $slice_left $vdd_y $slice_right [expr {$vdd_y + 0.23}]
draw metal1 -0.5 [expr {$ring_bottom - 0.1}] [expr {$xmax + 0.5}] [expr {$ring_bottom + 0.2}]
foreach y $gate_bus_y {
    draw metal2 [expr {$slice_left - 0.5}] $y [expr {$slice_right + 0.5}] [expr {$y + 0.6}]
}
foreach y $replica_bus_y {
    draw metal2 [expr {$xm - $pitch / 2.0 - 0.5}] $y [expr {$xm + $pitch / 2.0 + 0.5}] [expr {$y + 0.6}]
}
foreach bus [list $tn_bus $tp_bus] {
    draw metal5 $slice_left [lindex $bus 0] $slice_right [lindex $bus 1]
}
paint_stack {metal2 metal3 metal4 metal5} [expr {$slice_left - 0.5}] [lindex $tap_bus 0] \
    [expr {$slice_right + 0.5}] [lindex $tap_bus 1]
foreach {x1 x2} [list $slice_left [expr {$xm - 2.0}] [expr {$xm + 2.0}] $slice_right] {
    paint_stack {via2 via3 via4} $x1 [expr {[lindex $tap_bus 0] + 0.5}] $x2 [expr {[lindex $tap_bus 1] - 0.5}]
}

# ports in the schematic's order, at the replica column
set ports [list \
    tp metal5 [expr {([lindex $tp_bus 0] + [lindex $tp_bus 1]) / 2}] \
    tn metal5 [expr {([lindex $tn_bus 0] + [lindex $tn_bus 1]) / 2}] \
    rep metal3 [expr {([lindex $rep_plate 0] + [lindex $rep_plate 1]) / 2}] \
    tap metal4 [expr {([lindex $tap_bus 0] + [lindex $tap_bus 1]) / 2}] \
    vdd metal1 [expr {$vdd_y + 0.115}] \
    vss metal1 [expr {$ring_bottom + 0.05}] \
    gb4 metal2 [expr {[lindex $gate_bus_y 4] + 0.3}] \
    gb3 metal2 [expr {[lindex $gate_bus_y 3] + 0.3}] \
    gb2 metal2 [expr {[lindex $gate_bus_y 2] + 0.3}] \
    gb1 metal2 [expr {[lindex $gate_bus_y 1] + 0.3}] \
    gb0 metal2 [expr {[lindex $gate_bus_y 0] + 0.3}] \
    rb4 metal2 [expr {[lindex $replica_bus_y 4] + 0.3}] \
    rb3 metal2 [expr {[lindex $replica_bus_y 3] + 0.3}] \
    rb2 metal2 [expr {[lindex $replica_bus_y 2] + 0.3}] \
    rb1 metal2 [expr {[lindex $replica_bus_y 1] + 0.3}] \
    rb0 metal2 [expr {[lindex $replica_bus_y 0] + 0.3}]]
set index 0
foreach {name layer y} $ports {
    box values [expr {$xm - 0.05}]um [expr {$y - 0.05}]um [expr {$xm + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
    port make [incr index]
    port class inout
    if {$name eq "vdd"} { port use power } elseif {$name eq "vss"} { port use ground } else { port use signal }
}

select top cell
gds write stoic_term
quit -noprompt
