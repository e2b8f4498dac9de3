# um; x = 0 is the axis of symmetry, u the distance from it, s = -1 on the ext (inp) side
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc srect {layer s u1 y1 u2 y2} {
    rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

# a via region with its metals grown for the end enclosure; Magic fills it with cuts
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

# via 1 on a 0.23 um strip, metal 1 grown along the strip
proc vstrip {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# metal 1 to metal 3 at one point
proc stack {x y} {
    vstrip $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y 0.4 0.4
}

proc device {gen name x y params {mirror 0}} {
    set p [dict merge [sky130::${gen}_defaults] $params]
    set cell [magic::gencell_makecell sky130::$gen {*}$p]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    if {$mirror} { sideways }
    identify $name
}

file delete -force stoic_comp.mag
load stoic_comp

# rows: tail switch, pair, latch nfets, latch and precharge pfets, then the SR latch's pfets and nfets
set y0 0.0
set yp 9.4
set y3 16.8
set y5 24.755
set y7 [expr {$y5 + 1.5}]
set ydp [expr {$y5 + 3.04}]
set ydn [expr {$ydp + 8.93}]
set top [expr {$ydn + 1.2}]

# input networks: resistors beside the pair, MIM columns outside
set ur 13.3
set yr 9.18
set uc 30.3
set ymim {8.4 31.8 55.2}

# tail switch: two halves about the axis, clk on their joined gates
foreach s {-1 1} name {M0A M0B} {
    device sky130_fd_pr__nfet_01v8 $name [expr {$s * 2.8}] $y0 {w 4 l 0.15 nf 1 topc 1 botc 0 viagb 100}
    srect metal1 $s 2.905 [expr {$y0 - 2.6}] 3.135 [expr {$y0 - 2.155}]
    stack [expr {$s * 2.58}] [expr {$y0 - 0.2}]
    srect metal3 $s 2.38 [expr {$y0 - 0.2}] 2.78 [expr {$yp + 4.6}]
    via via2 [expr {$s * 2.58}] $yp 0.4 0.4
}
rect metal1 -2.945 [expr {$y0 + 2.005}] 2.945 [expr {$y0 + 2.235}]
rect metal1 -0.25 [expr {$y0 + 1.95}] 0.25 [expr {$y0 + 2.29}]
stack 0 [expr {$y0 + 2.12}]

# input pair: dummy, A A B B B B A A, dummy; A is M1 (gatep, xm), B is M2 (gaten, xp)
device sky130_fd_pr__nfet_01v8_lvt PAIR 0 $yp {w 7.5 l 1 nf 10 viagl 100 viagr 100}
proc strip {i} { expr {-6.45 + 1.29 * $i} }

# dummy gates to their outer strips, which are tail
foreach s {-1 1} {
    srect metal1 $s 6.335 [expr {$yp - 4.14}] 6.565 [expr {$yp - 3.75}]
    srect metal1 $s 5.325 [expr {$yp - 4.14}] 6.565 [expr {$yp - 3.91}]
}

# gate bars: A on top, B below
rect metal1 -4.995 [expr {$yp + 3.91}] -2.745 [expr {$yp + 4.14}]
rect metal1 2.745 [expr {$yp + 3.91}] 4.995 [expr {$yp + 4.14}]
# B's bar is split at the axis, so that only the gate lines cross under clk
rect metal1 -2.415 [expr {$yp - 4.14}] -0.165 [expr {$yp - 3.91}]
rect metal1 0.165 [expr {$yp - 4.14}] 2.415 [expr {$yp - 3.91}]
foreach x {-3.87 3.87} { via via1 $x [expr {$yp + 4.025}] 0.4 0.26 }
foreach x {-1.935 1.935} { via via1 $x [expr {$yp - 4.025}] 0.4 0.26 }

# lines over the strips: xm above the tail, xp below it, each out on its own side
set xm_y [list [expr {$yp + 2.2}] [expr {$yp + 3.0}]]
set tail_y [list [expr {$yp - 0.4}] [expr {$yp + 0.4}]]
set xp_y [list [expr {$yp - 3.0}] [expr {$yp - 2.2}]]
rect metal2 -6.7 [lindex $tail_y 0] 6.7 [lindex $tail_y 1]
rect metal2 -7.85 [lindex $xm_y 0] 6.7 [lindex $xm_y 1]
rect metal2 -6.7 [lindex $xp_y 0] 7.85 [lindex $xp_y 1]
foreach i {0 1 2 3 4 5 6 7 8 9 10} {
    set line [lindex {tail tail xm tail xp tail xp tail xm tail tail} $i]
    set ys [set ${line}_y]
    cut via1 [expr {[strip $i] - 0.13}] [expr {[lindex $ys 0] + 0.1}] [expr {[strip $i] + 0.13}] [expr {[lindex $ys 1] - 0.1}]
}

# xm and xp risers outside the pair. Both run the same length, each across its own gate line,
# and the tail risers run on over both gate lines, so that the two sides see the same crossings.
foreach s {-1 1} ys [list $xm_y $xp_y] {
    set y [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
    via via2 [expr {$s * 7.6}] $y 0.4 0.4
    srect metal3 $s 7.4 [expr {$yp - 4.5}] 7.8 [expr {$y3 + 2.3}]
}

# gate lines: gatep along the top pads, gaten along the bottom, each out to its resistor
set gate_line [list [expr {$yr + 1.87}] [expr {$yr + 2.37}]]
foreach s {-1 1} y [list [expr {$yp + 4.025}] [expr {$yp - 4.025}]] {
    srect metal2 $s -4.05 [expr {$y - 0.25}] 9.75 [expr {$y + 0.25}]
    srect metal2 $s 9.25 [expr {min($y, [lindex $gate_line 0]) - 0.25}] 9.75 [expr {max($y, [lindex $gate_line 1])}]
}

# latch nfets M3 and M4: xm or xp on the outer strips, the output in the middle, gates on top
foreach s {-1 1} name {M3 M4} {
    set x [expr {$s * 5.6}]
    device sky130_fd_pr__nfet_01v8 $name $x $y3 {w 2 l 0.5 nf 2 topc 1 botc 0 viagb 100}
    foreach u {4.81 6.39} {
        cut via1 [expr {$s * $u - 0.13}] [expr {$y3 - 1.0}] [expr {$s * $u + 0.13}] [expr {$y3 - 0.64}]
    }
    srect metal2 $s 4.63 [expr {$y3 - 1.05}] 7.85 [expr {$y3 - 0.59}]
    via via2 [expr {$s * 7.6}] [expr {$y3 - 0.82}] 0.4 0.4
    stack $x [expr {$y3 + 0.45}]
    srect metal1 $s 4.975 [expr {$y3 + 1.005}] 6.225 [expr {$y3 + 1.235}]
    srect metal1 $s 5.755 [expr {$y3 + 1.005}] 6.045 [expr {$y5 - 2.025}]
}

# latch pfets M5 and M6 over them, vdd on the outer strips
foreach s {-1 1} name {M5 M6} {
    set x [expr {$s * 5.6}]
    device sky130_fd_pr__pfet_01v8 $name $x $y5 {w 4 l 0.3 nf 2 topc 0 botc 1 viagt 100}
    foreach u {5.01 6.19} {
        srect metal1 $s [expr {$u - 0.115}] [expr {$y5 + 2.1}] [expr {$u + 0.115}] [expr {$y5 + 2.6}]
    }
    srect metal1 $s 5.16 [expr {$y5 - 2.255}] 6.04 [expr {$y5 - 2.025}]
    stack $x [expr {$y5 + 0.6}]
}

# precharge pfets, clk on their bottom gates: M7 and M8 inside, M9 and M10 outside
foreach s {-1 1} names {{M7 M9} {M8 M10}} {
    foreach u {1.05 3.15} name $names {
        device sky130_fd_pr__pfet_01v8 $name [expr {$s * $u}] $y7 {w 1 l 0.15 nf 1 topc 0 botc 1 viagt 100}
        srect metal1 $s [expr {$u - 0.335}] [expr {$y7 + 0.6}] [expr {$u - 0.105}] [expr {$y7 + 1.1}]
        stack [expr {$s * ($u + 0.22)}] [expr {$y7 + 0.18}]
    }
}
rect metal1 -3.295 [expr {$y7 - 0.755}] 3.295 [expr {$y7 - 0.525}]
rect metal1 -0.25 [expr {$y7 - 0.81}] 0.25 [expr {$y7 - 0.47}]
stack 0 [expr {$y7 - 0.64}]

# between the latch rows: xm and xp, then the crossed outputs
set xm_b [expr {$y3 + 2.3}]
set om_b [expr {$y3 + 3.1}]
set op_b [expr {$y3 + 3.9}]
foreach s {-1 1} {
    srect metal2 $s 3.12 [expr {$xm_b - 0.25}] 7.85 [expr {$xm_b + 0.25}]
    via via2 [expr {$s * 7.6}] $xm_b 0.4 0.4
    via via2 [expr {$s * 3.37}] $xm_b 0.4 0.4
    srect metal3 $s 3.17 $xm_b 3.57 [expr {$y7 + 0.18}]
}
foreach s {-1 1} {
    via via2 [expr {$s * 5.6}] $om_b 0.4 0.4
    via via2 [expr {$s * 1.27}] $om_b 0.4 0.4
    srect metal3 $s 1.07 $om_b 1.47 [expr {$y7 + 0.18}]
    via via1 [expr {$s * 5.9}] $op_b 0.26 0.4
}

# The crossed outputs change rows at the axis, so that on each side the lower row carries that
# side's output and both outputs have the same neighbours.
rect metal2 -5.85 [expr {$om_b - 0.25}] -0.52 [expr {$om_b + 0.25}]
via via1 -0.7 $om_b
rect metal1 -0.85 [expr {$om_b - 0.18}] -0.55 [expr {$op_b + 0.15}]
rect metal1 -0.85 [expr {$op_b - 0.15}] 0.88 [expr {$op_b + 0.15}]
via via1 0.7 $op_b
rect metal2 0.52 [expr {$op_b - 0.25}] 6.08 [expr {$op_b + 0.25}]
rect metal2 -6.08 [expr {$op_b - 0.25}] 0.25 [expr {$op_b + 0.25}]
rect metal2 -0.25 [expr {$om_b - 0.25}] 0.25 [expr {$op_b + 0.25}]
rect metal2 -0.25 [expr {$om_b - 0.25}] 5.85 [expr {$om_b + 0.25}]

# rails: vss under the tail switch and along each side, vdd between the pfet rows
rect metal1 -9.25 [expr {$y0 - 2.8}] 9.25 [expr {$y0 - 2.515}]
rect metal1 -8.3 [expr {$y5 + 2.54}] 8.3 [expr {$ydp + 0.2}]
rect metal1 -9.25 [expr {$ydn - 0.2}] 9.25 [expr {$ydn + 0.5}]
foreach s {-1 1} {
    srect metal1 $s 8.75 [expr {$y0 - 2.8}] 9.25 [expr {$ydn + 0.5}]
    srect metal1 $s 7.0 [expr {$yp - 0.3}] 9.0 [expr {$yp + 0.3}]
    srect metal1 $s 6.9 [expr {$y3 - 1.745}] 9.0 [expr {$y3 - 1.515}]
}
rect nwell -8.41 [expr {$y7 - 1.42}] 8.41 [expr {$ydp + 3.16}]

# SR latch rows, from the axis out: qb or q gate, setb or resetb gate, second and first inverter;
# pfets hang from the vdd rail with their gates up, nfets from the vss rail with their gates down
set ys [expr {$ydp + 3.6}]
set yq [expr {$ydp + 4.4}]
set yqb [expr {$ydp + 5.2}]
foreach s {-1 1} names {{M12 M14 M11 M13 M21 M22 M19 M20} {M16 M18 M15 M17 M25 M26 M23 M24}} {
    set own [expr {$s < 0 ? $yq : $yqb}]
    set other [expr {$s < 0 ? $yqb : $yq}]
    foreach u {1.05 3.15 5.25 7.35} wp {1.0 1.0 1.5 0.42} wn {1.0 1.0 0.42 1.5} {pname nname} $names \
            level [list $other $ys $ys $yq] psupply {-0.22 0.22 0.22 0.22} nsupply {-0.22 0 0.22 0.22} {
        set yc [expr {$ydp + $wp / 2 + 0.74}]
        set yn [expr {$ydn - $wn / 2 - 0.715}]
        device sky130_fd_pr__pfet_01v8 $pname [expr {$s * $u}] $yc [list w $wp l 0.15 nf 1 topc 1 botc 0 viagb 100]
        device sky130_fd_pr__nfet_01v8 $nname [expr {$s * $u}] $yn [list w $wn l 0.15 nf 1 topc 0 botc 1 viagt 100]
        set pstrip($u) [expr {$yc - 0.18}]
        set nstrip($u) [expr {$yn + 0.155}]

        # gate through the gap, jogged out to its via
        srect metal1 $s [expr {$u - 0.145}] [expr {$yc + $wp / 2 + 0.025}] [expr {$u + 0.145}] [expr {$yn - $wn / 2 - 0.005}]
        srect metal1 $s [expr {$u - 0.145}] [expr {$level - 0.18}] [expr {$u + 0.63}] [expr {$level + 0.18}]
        if {$u == 7.35} {
            stack [expr {$s * ($u + 0.45)}] $level
        } else {
            vstrip [expr {$s * ($u + 0.45)}] $level
        }

        # supply strips out to the rings
        set x [expr {$u + $psupply}]
        srect metal1 $s [expr {$x - 0.115}] [expr {$ydp + 0.15}] [expr {$x + 0.115}] [expr {$pstrip($u) - $wp / 2 + 0.05}]
        if {$nsupply != 0} {
            set x [expr {$u + $nsupply}]
            srect metal1 $s [expr {$x - 0.115}] [expr {$nstrip($u) + $wn / 2 - 0.05}] [expr {$x + 0.115}] [expr {$ydn - 0.15}]
        }
    }

    # q to both pfet drains, sq between the stacked nfets
    srect metal1 $s 1.155 [expr {$pstrip(1.05) - 0.15}] 3.045 [expr {$pstrip(1.05) + 0.15}]
    srect metal1 $s 1.155 [expr {$nstrip(1.05) - 0.15}] 3.045 [expr {$nstrip(1.05) + 0.15}]

    # q up to the nfet's drain in metal 3, then across to the other side's gates
    stack [expr {$s * 2.93}] $pstrip(3.15)
    stack [expr {$s * 3.37}] $nstrip(3.15)
    srect metal3 $s 2.73 $pstrip(3.15) 3.13 [expr {$ys + 0.2}]
    srect metal3 $s 2.73 [expr {$ys - 0.2}] 3.57 [expr {$ys + 0.2}]
    srect metal3 $s 3.17 [expr {$ys - 0.2}] 3.57 $nstrip(3.15)
    via via2 [expr {$s * 3.37}] $own 0.4 0.4
    srect metal2 $s -1.68 [expr {$own - 0.25}] 3.62 [expr {$own + 0.25}]

    # inverter outputs down to their nfets and along to the next gate
    foreach u {5.03 7.13} col {5.25 7.35} next {3.15 5.25} {
        vstrip [expr {$s * $u}] $pstrip($col)
        vstrip [expr {$s * $u}] $nstrip($col)
        srect metal2 $s [expr {$u - 0.18}] $pstrip($col) [expr {$u + 0.18}] $nstrip($col)
        srect metal2 $s [expr {$next + 0.27}] [expr {$ys - 0.18}] [expr {$u + 0.18}] [expr {$ys + 0.18}]
    }

    # latch output up the side to the first inverter
    srect metal3 $s 5.4 [expr {$y3 + 0.45}] 5.8 [expr {$yq + 0.25}]
    srect metal3 $s 5.4 [expr {$yq - 0.25}] 8.05 [expr {$yq + 0.25}]
}

# clk down the axis from the top edge
rect metal3 -0.15 [expr {$y0 + 2.12}] 0.15 $top

# input networks: 200 ohm, then the gate line to its two MIMs. The line climbs in metal 3 past
# the bottom row, clear of C5's plate, and keeps the 1.34 um that capm.11 asks of other metal 3.
set yg [expr {$yr + 2.12}]
set ygm [expr {[lindex $ymim 1] - 10.6}]
set yi [expr {$yr - 2.12}]
foreach s {-1 1} name {R1 R2} {
    device sky130_fd_pr__res_high_po_5p73 $name [expr {$s * $ur}] $yr {l 2.25 viagl 100} [expr {$s < 0}]
    srect metal1 $s 9.2 [expr {$yr - 0.25}] 9.8 [expr {$yr + 0.25}]
    cut via1 [expr {$s * $ur - 1.0}] [expr {$yg - 0.15}] [expr {$s * $ur + 1.0}] [expr {$yg + 0.15}]
    srect metal2 $s 9.25 [expr {$yg - 0.25}] [expr {$uc - 13.15}] [expr {$yg + 0.25}]
    via via2 [expr {$s * ($uc - 13.4)}] $yg 0.4 0.4
    srect metal3 $s [expr {$uc - 13.65}] $yg [expr {$uc - 13.15}] $ygm
    via via3 [expr {$s * ($uc - 13.4)}] $ygm 0.4 0.4
    srect metal4 $s [expr {$uc - 13.7}] [expr {$ygm - 0.3}] [expr {$uc - 12.6}] [expr {[lindex $ymim 2] + 10.0}]
}

# MIM columns, bottom plates joined; C6 and C5 at the bottom, then the gates' pairs
foreach s {-1 1} names {{C6 C1 C2} {C5 C3 C4}} {
    foreach y $ymim name $names {
        device sky130_fd_pr__cap_mim_m3_1 $name [expr {$s * $uc}] $y {w 22 l 22} [expr {$s < 0}]
    }
    foreach y [lrange $ymim 1 2] {
        srect metal4 $s [expr {$uc - 12.7}] [expr {$y - 10.0}] [expr {$uc - 11.4}] [expr {$y + 10.0}]
        srect metal3 $s [expr {$uc - 11.93}] [expr {$y - 12.2}] [expr {$uc + 11.93}] [expr {$y - 11.2}]
    }

    # bottom plates to the vss spine
    stack [expr {$s * 9.0}] [expr {$y0 - 2.3}]
    srect metal3 $s 8.75 [expr {$y0 - 2.8}] [expr {$uc - 11.4}] [expr {$y0 - 1.8}]
}

# rep's MIM on inn; the dummy's top plate on its own bottom plate
cut via1 [expr {$ur - 1.0}] [expr {$yi - 0.15}] [expr {$ur + 1.0}] [expr {$yi + 0.15}]
rect metal2 [expr {$ur - 1.05}] [expr {$yi - 0.25}] [expr {$uc - 13.15}] [expr {$yi + 0.25}]
via via2 [expr {$uc - 13.4}] $yi 0.4 0.4
via via3 [expr {$uc - 13.4}] $yi 0.4 0.4
rect metal4 [expr {$uc - 13.7}] [expr {$yi - 0.45}] [expr {$uc - 11.4}] [expr {$yi + 0.45}]
set y [lindex $ymim 0]
rect metal4 [expr {-$uc - 11.5}] [expr {$y - 5.0}] [expr {-$uc - 10.0}] [expr {$y + 5.0}]

# ports in the schematic's order
set i 0
foreach {name x y layer use} [list \
        inp -$ur $yi metal1 signal inn $ur $yi metal1 signal clk 0 [expr {$top - 0.3}] metal3 signal \
        q -2.5 $yq metal2 signal qb 2.5 $yqb metal2 signal \
        vdd -7.5 [expr {$y5 + 2.9}] metal1 power vss -9.0 $y0 metal1 ground] {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make [incr i]
    port use $use
    port class inout
}

select top cell
drc catchup
puts "magic drc: [drc list count total]"
gds write stoic_comp
quit -noprompt
