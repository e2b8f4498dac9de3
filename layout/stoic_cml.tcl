proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via region with its metals grown for the end enclosure; Magic fills it with cuts
# metal 1 grows along the longer side only, to keep clear of strips 0.48 um apart
proc cut {layer x1 y1 x2 y2} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    set gx 0.05
    set gy 0.05
    if {$layer eq "via1"} {
        if {$x2 - $x1 < $y2 - $y1} { set gx 0.0 } else { set gy 0.0 }
    }
    rect $below [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    rect $above [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $layer $x1 $y1 $x2 $y2
}

proc via {layer x y {wx 0.26} {wy 0.26}} {
    cut $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# metal 1 to metal 3 at one point
proc stack {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y 0.4 0.4
}

proc device {gen name x y params} {
    set p [dict merge [sky130::${gen}_defaults] $params]
    set cell [magic::gencell_makecell sky130::$gen {*}$p]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

file delete -force stoic_cml.mag
load stoic_cml

# rows, bottom to top: mirror, gate channel, pair, loads
set ym 0.0
set yp 15.0
set yr 23.6

# mirror row: 2 dummies, MT 20, MB 2, MT 20, 2 dummies; 12 um fingers at 0.79 um
set wm 6.0
device sky130_fd_pr__nfet_01v8 MIRROR 0 $ym {w 12 l 0.5 nf 46 guard 1}
proc mx {i} { expr {($i - 23) * 0.79} }
proc mg {j} { expr {($j - 22.5) * 0.79} }

# gates on a bar over the top contacts; dummies to the ring
set gy1 [expr {$ym + $wm + 0.16}]
set gy2 [expr {$ym + $wm + 0.39}]
rect metal1 [expr {[mg 2] - 0.23}] $gy1 [expr {[mg 43] + 0.23}] $gy2
foreach j {0 1 44 45} {
    rect metal1 [expr {[mg $j] - 0.23}] $gy1 [expr {[mg $j] + 0.23}] [expr {$ym + $wm + 0.93}]
    rect viali [expr {[mg $j] - 0.085}] [expr {$ym + $wm + 0.70}] [expr {[mg $j] + 0.085}] [expr {$ym + $wm + 0.87}]
}

# over the strips: tail, ref and vss lines in metal 2
set tail_m [list [expr {$ym + 1.0}] [expr {$ym + 5.0}]]
set ref_y [list [expr {$ym - 0.5}] [expr {$ym + 0.5}]]
set vss_m [list [expr {$ym - 5.0}] [expr {$ym - 1.0}]]
rect metal2 [expr {[mx 3] - 0.2}] [lindex $tail_m 0] [expr {[mx 43] + 0.2}] [lindex $tail_m 1]
rect metal2 -19.0 [lindex $vss_m 0] 19.0 [lindex $vss_m 1]
for {set i 0} {$i <= 46} {incr i} {
    set x [mx $i]
    if {$i % 2 == 0 || $i == 1 || $i == 45} {
        cut via1 [expr {$x - 0.13}] [expr {[lindex $vss_m 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $vss_m 1] - 0.1}]
    } elseif {$i == 23} {
        cut via1 [expr {$x - 0.13}] [expr {[lindex $ref_y 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $ref_y 1] - 0.1}]
    } else {
        cut via1 [expr {$x - 0.13}] [expr {[lindex $tail_m 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $tail_m 1] - 0.1}]
    }
}

# vss line onto the ring's sides
foreach x {-18.74 18.74} {
    set y1 [expr {[lindex $vss_m 0] + 0.1}]
    set y2 [expr {[lindex $vss_m 1] - 0.1}]
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
    cut via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# replicas at the row's ends, gates outwards; the keeper beyond MRN
set xq 20.5
set xk 24.6
device sky130_fd_pr__nfet_01v8 MRP -$xq $ym {w 4 l 0.15 nf 1 guard 1}
device sky130_fd_pr__nfet_01v8 MRN $xq $ym {w 4 l 0.15 nf 1 guard 1}
device sky130_fd_pr__nfet_01v8 MK $xk $ym {w 0.42 l 2 nf 1 guard 1}

# replica sources on the ref line, drains up to the ibias line, gates out to the side
rect metal2 [expr {-$xq - 0.04}] [lindex $ref_y 0] [expr {$xk - 0.945}] [lindex $ref_y 1]
foreach {x side} [list -$xq -1 $xq 1] {
    via via1 [expr {$x - $side * 0.24}] $ym 0.26 0.8
    via via1 [expr {$x + $side * 0.24}] [expr {$ym + 1.3}] 0.26 0.8
    rect metal2 [expr {$x + $side * 0.24 - 0.2}] [expr {$ym + 0.9}] [expr {$x + $side * 0.24 + 0.2}] [expr {$ym + 7.8}]
    rect metal1 [expr {$x - 0.145}] [expr {$ym + 2.16}] [expr {$x + 0.145}] [expr {$ym + 2.55}]
    set xg [expr {$x + $side * 1.4}]
    rect metal1 [expr {min($x, $xg) - 0.145}] [expr {$ym - 2.39}] [expr {max($x, $xg) + 0.145}] [expr {$ym - 2.16}]
    stack $xg [expr {$ym - 2.275}]
}

# keeper: gate and drain joined, source on the ref line
rect metal1 [expr {$xk + 0.9}] [expr {$ym + 0.0}] [expr {$xk + 1.26}] [expr {$ym + 0.6}]
via via1 [expr {$xk - 1.145}] $ym
via via1 [expr {$xk + 1.1}] [expr {$ym + 0.4}]
rect metal2 [expr {$xk + 0.9}] [expr {$ym + 0.2}] [expr {$xk + 1.3}] [expr {$ym + 7.8}]

# gate channel: ibias, inp and inn lines
set ibias_y [list [expr {$ym + 7.2}] [expr {$ym + 7.8}]]
set inp_y [list [expr {$ym + 8.4}] [expr {$ym + 9.0}]]
set inn_y [list [expr {$ym + 9.6}] [expr {$ym + 10.2}]]
rect metal2 [expr {-$xq - 0.44}] [lindex $ibias_y 0] [expr {$xk + 1.3}] [lindex $ibias_y 1]
foreach x {-8.0 8.0} {
    via via1 $x [expr {($gy1 + $gy2) / 2}]
    rect metal2 [expr {$x - 0.2}] [expr {$gy1 - 0.02}] [expr {$x + 0.2}] [lindex $ibias_y 1]
}

# input pair row: dummy, A 4, B 8, A 4, dummy; source strips odd
set wp 3.25
device sky130_fd_pr__nfet_01v8 PAIR 0 $yp {w 6.5 l 0.15 nf 18 guard 1}
proc px {i} { expr {($i - 9) * 0.48} }
proc pg {j} { expr {($j - 8.5) * 0.48} }

# gates joined in poly under each group; bottom contacts of even fingers
set by1 [expr {$yp - $wp - 0.44}]
set by2 [expr {$yp - $wp - 0.11}]
foreach {first last} {1 4 5 12 13 16} {
    rect poly [expr {[pg $first] - 0.075}] $by1 [expr {[pg $last] + 0.165}] $by2
    set even [expr {$first + $first % 2}]
    rect metal1 [expr {[pg $even] - 0.145}] [expr {$yp - $wp - 0.39}] [expr {[pg $last] + 0.145}] [expr {$yp - $wp - 0.16}]
}
set gate_y [expr {$yp - $wp - 0.375}]

# top contacts of odd fingers on bars too, for metal area
foreach {first last} {1 3 5 11 13 15} {
    rect metal1 [expr {[pg $first] - 0.145}] [expr {$yp + $wp + 0.16}] [expr {[pg $last] + 0.145}] [expr {$yp + $wp + 0.39}]
}

# dummy gates to their own strips, which are tail
rect metal1 [expr {[px 0] - 0.115}] [expr {$yp - $wp - 0.39}] [expr {[px 1] + 0.115}] [expr {$yp - $wp + 0.1}]
rect metal1 [expr {[px 17] - 0.115}] [expr {$yp + $wp - 0.1}] [expr {[px 18] + 0.115}] [expr {$yp + $wp + 0.39}]

# over the strips: outn, outp and tail lines, all full length
set outn_p [list [expr {$yp + 2.15}] [expr {$yp + 2.95}]]
set outp_p [list [expr {$yp + 0.25}] [expr {$yp + 1.05}]]
set tail_p [list [expr {$yp - 2.95}] [expr {$yp - 0.75}]]
foreach line [list $outn_p $outp_p $tail_p] {
    rect metal2 -4.5 [lindex $line 0] 4.5 [lindex $line 1]
}
for {set i 0} {$i <= 18} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == 18} {
        set line $tail_p
    } elseif {$i <= 4 || $i >= 14} {
        set line $outn_p
    } else {
        set line $outp_p
    }
    cut via1 [expr {[px $i] - 0.13}] [expr {[lindex $line 0] + 0.1}] [expr {[px $i] + 0.13}] [expr {[lindex $line 1] - 0.1}]
}

# gate stubs down to the channel in metal 3
foreach {x line} [list -3.12 $inp_y 3.12 $inp_y 0.24 $inn_y] {
    stack $x $gate_y
    set y [expr {([lindex $line 0] + [lindex $line 1]) / 2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$gate_y + 0.2}]
    via via2 $x $y 0.4 0.4
}
rect metal2 [expr {-$xq - 1.7}] [lindex $inp_y 0] 3.42 [lindex $inp_y 1]
rect metal2 -0.06 [lindex $inn_y 0] [expr {$xq + 1.7}] [lindex $inn_y 1]
foreach {x line} [list -[expr {$xq + 1.4}] $inp_y [expr {$xq + 1.4}] $inn_y] {
    set y [expr {([lindex $line 0] + [lindex $line 1]) / 2}]
    rect metal3 [expr {$x - 0.2}] [expr {$ym - 2.475}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y 0.4 0.4
}

# tail risers from the pair's sources down to the mirror's drains
foreach x {-1.7 1.7} {
    rect metal3 [expr {$x - 0.3}] [expr {$ym + 2.5}] [expr {$x + 0.3}] [expr {$yp - 1.35}]
    via via2 $x [expr {$yp - 1.85}] 0.5 1.6
    via via2 $x [expr {$ym + 3.0}] 0.5 3.0
}

# loads: dummy, P N N P P N N P, dummy, 1.89 um apart; bodies along y
device sky130_fd_pr__res_high_po_1p41 LOADS 0 $yr {l 2.3 nx 10 guard 1}
set vdd_r [list [expr {$yr + 1.3}] [expr {$yr + 3.0}]]
set outp_r [list [expr {$yr - 1.8}] [expr {$yr - 1.25}]]
set outn_r [list [expr {$yr - 3.05}] [expr {$yr - 2.5}]]
foreach line [list $vdd_r $outp_r $outn_r] {
    rect metal2 -9.6 [lindex $line 0] 9.6 [lindex $line 1]
}
foreach k {0 1 2 3 4 5 6 7 8 9} net {vdd p n n p p n n p vdd} {
    set x [expr {($k - 4.5) * 1.89}]
    cut via1 [expr {$x - 0.5}] [expr {[lindex $vdd_r 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $vdd_r 1] - 0.1}]
    if {$net eq "vdd"} {
        rect metal1 [expr {$x - 0.655}] [expr {$yr - 3.2}] [expr {$x + 0.655}] [expr {$yr + 3.2}]
        continue
    }
    set line [expr {$net eq "p" ? $outp_r : $outn_r}]
    cut via1 [expr {$x - 0.5}] [expr {[lindex $line 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $line 1] - 0.1}]
}

# output risers, equal in length, each through both line pairs
foreach {x pair load} [list -2.4 $outn_p $outn_r 2.4 $outp_p $outp_r] {
    rect metal3 [expr {$x - 0.3}] [lindex $outp_p 0] [expr {$x + 0.3}] [lindex $outp_r 1]
    via via2 $x [expr {([lindex $pair 0] + [lindex $pair 1]) / 2}] 0.5 0.8
    via via2 $x [expr {([lindex $load 0] + [lindex $load 1]) / 2}] 0.5 0.4
}

# power-down switches right of the keeper: MPD, then the en inverter MEN and MEP
set xd 28.8
set xn 31.6
set xe 34.4
device sky130_fd_pr__nfet_01v8 MPD $xd $ym {w 1 l 0.15 nf 1 guard 1}
device sky130_fd_pr__nfet_01v8 MEN $xn $ym {w 0.42 l 0.15 nf 1 guard 1}
device sky130_fd_pr__pfet_01v8 MEP $xe $ym {w 0.84 l 0.15 nf 1 guard 1}

# sources tied to their rings in local interconnect, drains out to the left in metal 1
foreach x [list $xd $xn $xe] {
    rect li [expr {$x + 0.2}] [expr {$ym - 0.1}] [expr {$x + 0.8}] [expr {$ym + 0.1}]
    rect viali [expr {$x + 0.705}] [expr {$ym - 0.5}] [expr {$x + 0.875}] [expr {$ym + 0.5}]
    rect metal1 [expr {$x + 0.645}] [expr {$ym - 0.56}] [expr {$x + 0.935}] [expr {$ym + 0.56}]
}
rect metal1 [expr {$xd - 1.65}] [expr {$ym + 0.1}] [expr {$xd - 0.2}] [expr {$ym + 0.5}]
foreach x [list $xn $xe] {
    rect metal1 [expr {$x - 1.45}] [expr {$ym - 0.2}] [expr {$x - 0.2}] [expr {$ym + 0.2}]
    via via1 [expr {$x - 1.3}] $ym
}

# MPD's drain onto the keeper's ibias riser
via via1 [expr {$xd - 1.5}] [expr {$ym + 0.35}]
rect metal2 [expr {$xk + 0.9}] [expr {$ym + 0.2}] [expr {$xd - 1.32}] [expr {$ym + 0.6}]

# vss line on under the replicas, rings of MPD and MEN down to it
rect metal2 18.9 [lindex $vss_m 0] [expr {$xn + 1.0}] [expr {[lindex $vss_m 0] + 1.5}]
foreach x [list $xd $xn] {
    rect metal1 [expr {$x + 0.645}] [expr {[lindex $vss_m 0] + 0.05}] [expr {$x + 0.935}] [expr {$ym + 0.56}]
    cut via1 [expr {$x + 0.66}] [expr {[lindex $vss_m 0] + 0.1}] [expr {$x + 0.92}] [expr {[lindex $vss_m 0] + 1.4}]
}

# unused gate contacts grown to metal 1's minimum area
rect metal1 [expr {$xd - 0.145}] [expr {$ym + 0.66}] [expr {$xd + 0.145}] [expr {$ym + 0.95}]
rect metal1 [expr {$xn - 0.145}] [expr {$ym - 0.66}] [expr {$xn + 0.145}] [expr {$ym - 0.37}]
rect metal1 [expr {$xe - 0.145}] [expr {$ym - 0.915}] [expr {$xe + 0.145}] [expr {$ym - 0.625}]

# en_n from the inverter's drains to MPD's gate, below the rings
set enn_y [expr {$ym - 1.9}]
rect metal1 [expr {$xd - 0.145}] [expr {$enn_y - 0.13}] [expr {$xd + 0.145}] [expr {$ym - 0.66}]
via via1 $xd $enn_y
rect metal2 [expr {$xd - 0.18}] [expr {$enn_y - 0.2}] [expr {$xe - 1.12}] [expr {$enn_y + 0.2}]
foreach x [list $xn $xe] {
    rect metal2 [expr {$x - 1.48}] [expr {$enn_y - 0.2}] [expr {$x - 1.12}] [expr {$ym + 0.18}]
}

# en on both inverter gates, above the rings
set en_y [list [expr {$ym + 1.55}] [expr {$ym + 1.95}]]
foreach {x top} [list $xn 0.37 $xe 0.625] {
    rect metal1 [expr {$x - 0.145}] [expr {$ym + $top}] [expr {$x + 0.145}] [expr {$ym + 1.88}]
    via via1 $x [expr {$ym + 1.75}]
}
rect metal2 [expr {$xn - 0.18}] [lindex $en_y 0] [expr {$xe + 0.18}] [lindex $en_y 1]

# MEP's ring and source up to the vdd line of the loads
set xv [expr {$xe + 1.5}]
rect metal1 [expr {$xe + 0.8}] [expr {$ym - 0.2}] [expr {$xv + 0.2}] [expr {$ym + 0.2}]
via via1 $xv $ym
rect metal2 [expr {$xv - 0.18}] [expr {$ym - 0.18}] [expr {$xv + 0.18}] [lindex $vdd_r 1]
rect metal2 9.5 [expr {[lindex $vdd_r 1] - 0.4}] [expr {$xv + 0.18}] [lindex $vdd_r 1]

# ports in the schematic's order
set i 0
foreach {name x line use} [list \
        inp [expr {-$xq - 1.2}] $inp_y signal inn [expr {$xq + 1.2}] $inn_y signal \
        outp -8.0 $outp_r signal outn -8.0 $outn_r signal \
        ibias 0.0 $ibias_y signal en [expr {($xn + $xe) / 2}] $en_y signal \
        vdd 0.0 $vdd_r power vss 0.0 $vss_m ground] {
    set y [expr {([lindex $line 0] + [lindex $line 1]) / 2}]
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c metal2
    port make [incr i]
    port use $use
    port class inout
}

select top cell
drc catchup
puts "magic drc: [drc list count total]"
gds write stoic_cml
quit -noprompt
