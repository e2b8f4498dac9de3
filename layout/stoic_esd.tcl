# um, from the nfet's centre; the pfet sits above it at yp
set nf 64
set pitch 0.48          ;# finger pitch of the generator at L = 0.18
set x0 -15.36           ;# leftmost diffusion strip, a source strip
set wb 6.0              ;# outer rail buses, metal 1 to 4
set wt 2.7              ;# inner rail buses, metal 1 and 2 under the io spine
set xs 18.0             ;# outer edge of the side straps and buses
set spine 8.0           ;# half width of the io spine in metal 4

# finger metal, from each device's centre
set drain_end 3.04      ;# drain metal 1 and 2 over 19 via1 cuts
set band 2.205          ;# metal 3 band over 11 via2 cuts a drain
set source_m2 1.8       ;# inner source strips' metal 2 over 4 via1 cuts

# source metal 1 as {distance half-width} steps, each before the next mcon's current
# joins; the end strips carry half
set source_steps {1.15 0.15 1.5 0.19 1.85 0.21}
set end_steps {2.2 0.15}

# generator ring edges: tap outer edge, metal 1 inner edge
set tap_n 3.87
set ring_n 3.67
set tap_p 3.915
set ring_p 3.715
set tap_x 16.015
set ring_x 15.815

# latch-up ring about the nfet: n tap in its own n-well, 0.4 um clear of the buses
set latch_in [expr {$ring_n + $wb + 0.4}]
set latch_top [expr {$ring_n + $wt + 0.4}]
set yp [expr {$latch_top + 1.2 + 1.27 + $tap_p + 0.98}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# one of the kit's devices, its ring contacted on all four sides
proc device {gen name y} {
    set p [sky130::${gen}_defaults]
    dict set p w 6
    dict set p l 0.18
    dict set p nf $::nf
    dict set p guard 1
    dict set p viagate 0
    foreach side {viagb viagt} { dict set p $side 100 }
    # full cover on the short sides puts their end contacts on the long sides' ones
    foreach side {viagl viagr} { dict set p $side 90 }
    set cell [magic::gencell_makecell sky130::$gen {*}$p]
    box values 0um ${y}um 0um ${y}um
    getcell $cell child 0 0
    identify $name
}

# two more contact rows outside the generator's ring, so the ring takes the diode's
# share of the zap at the design density
proc tap_rows {diff cont yc tap} {
    foreach s {-1 1} {
        set a [expr {$yc + $s * ($tap - 0.05)}]
        set b [expr {$yc + $s * ($tap + 0.80)}]
        rect $diff -$::tap_x [expr {min($a,$b)}] $::tap_x [expr {max($a,$b)}]
        set a [expr {$yc + $s * ($tap + 0.17)}]
        set b [expr {$yc + $s * ($tap + 0.68)}]
        rect $cont [expr {-$::tap_x + 0.17}] [expr {min($a,$b)}] [expr {$::tap_x - 0.17}] [expr {max($a,$b)}]
        set a [expr {$yc + $s * ($tap - 0.1)}]
        set b [expr {$yc + $s * ($tap + 0.76)}]
        rect locali -$::tap_x [expr {min($a,$b)}] $::tap_x [expr {max($a,$b)}]
        set a [expr {$yc + $s * ($tap + 0.19)}]
        set b [expr {$yc + $s * ($tap + 0.72)}]
        rect mcon [expr {-$::tap_x + 0.19}] [expr {min($a,$b)}] [expr {$::tap_x - 0.19}] [expr {max($a,$b)}]
    }
    foreach s {-1 1} {
        set a [expr {$s * ($::tap_x - 0.05)}]
        set b [expr {$s * ($::tap_x + 0.80)}]
        rect $diff [expr {min($a,$b)}] [expr {$yc - $tap - 0.80}] [expr {max($a,$b)}] [expr {$yc + $tap + 0.80}]
        set a [expr {$s * ($::tap_x + 0.17)}]
        set b [expr {$s * ($::tap_x + 0.68)}]
        rect $cont [expr {min($a,$b)}] [expr {$yc - $tap - 0.68}] [expr {max($a,$b)}] [expr {$yc + $tap + 0.68}]
        set a [expr {$s * ($::tap_x - 0.1)}]
        set b [expr {$s * ($::tap_x + 0.76)}]
        rect locali [expr {min($a,$b)}] [expr {$yc - $tap - 0.76}] [expr {max($a,$b)}] [expr {$yc + $tap + 0.76}]
        set a [expr {$s * ($::tap_x + 0.19)}]
        set b [expr {$s * ($::tap_x + 0.72)}]
        rect mcon [expr {min($a,$b)}] [expr {$yc - $tap - 0.72}] [expr {max($a,$b)}] [expr {$yc + $tap + 0.72}]
    }
}

# fingers: gates to the ring in local interconnect, drains up to a metal 3 band across
# the middle, sources out to both ring sides. A drain's 19 via1 cuts fill its strip, so
# its metal 2 runs the whole length and the sources get metal 2 only near their ends.
proc fingers {yc tap ring} {
    for {set j 0} {$j < $::nf} {incr j} {
        set xg [expr {$::x0 + $::pitch / 2 + $j * $::pitch}]
        set s [expr {($j % 2) ? 1 : -1}]
        set a [expr {$yc + $s * ($tap - 0.68)}]
        set b [expr {$yc + $s * ($tap - 0.085)}]
        rect locali [expr {$xg - 0.085}] [expr {min($a,$b)}] [expr {$xg + 0.085}] [expr {max($a,$b)}]
    }
    for {set i 0} {$i <= $::nf} {incr i} {
        set x [expr {$::x0 + $i * $::pitch}]
        if {$i % 2} {
            stack {metal1 metal2} [expr {$x - 0.13}] [expr {$yc - $::drain_end}] [expr {$x + 0.13}] [expr {$yc + $::drain_end}]
            rect via1 [expr {$x - 0.13}] [expr {$yc - $::drain_end + 0.03}] [expr {$x + 0.13}] [expr {$yc + $::drain_end - 0.03}]
            # wider under via2 for its enclosure
            rect metal2 [expr {$x - 0.14}] [expr {$yc - $::band - 0.02}] [expr {$x + 0.14}] [expr {$yc + $::band + 0.02}]
            rect via2 [expr {$x - 0.14}] [expr {$yc - $::band + 0.065}] [expr {$x + 0.14}] [expr {$yc + $::band - 0.065}]
            continue
        }
        set inner [expr {$i > 0 && $i < $::nf}]
        set steps [expr {$inner ? $::source_steps : $::end_steps}]
        foreach s {-1 1} {
            set end [expr {$yc + $s * $ring}]
            foreach {from half} $steps {
                set a [expr {$yc + $s * $from}]
                rect metal1 [expr {$x - $half}] [expr {min($a,$end)}] [expr {$x + $half}] [expr {max($a,$end)}]
            }
            if {!$inner} continue
            set a [expr {$yc + $s * $::source_m2}]
            rect metal2 [expr {$x - 0.13}] [expr {min($a,$end)}] [expr {$x + 0.13}] [expr {max($a,$end)}]
            set a [expr {$yc + $s * ($::source_m2 + 0.03)}]
            set b [expr {$yc + $s * ($::source_m2 + 1.25)}]
            rect via1 [expr {$x - 0.13}] [expr {min($a,$b)}] [expr {$x + 0.13}] [expr {max($a,$b)}]
        }
    }
    rect metal3 [expr {$::x0 + $::pitch - 0.2}] [expr {$yc - $::band}] [expr {-$::x0 - $::pitch + 0.2}] [expr {$yc + $::band}]
}

# a rail bus with via arrays between its layers
proc bus {layers x1 y1 x2 y2} {
    stack $layers $x1 $y1 $x2 $y2
    foreach lower [lrange $layers 0 end-1] {
        set via via[string index $lower end]
        rect $via [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

# the rails about one device, over the ring and its extra rows; s = -1 puts the outer
# bus below. The inner bus has no metal 3 under the io spine, where it carries less
# than half its end current.
proc rails {yc ring s} {
    set outer [expr {$yc + $s * $ring}]
    set far [expr {$outer + $s * $::wb}]
    bus {metal1 metal2 metal3 metal4} -$::xs [expr {min($outer,$far)}] $::xs [expr {max($outer,$far)}]
    set inner [expr {$yc - $s * $ring}]
    set near [expr {$inner - $s * $::wt}]
    bus {metal1 metal2} -$::xs [expr {min($inner,$near)}] $::xs [expr {max($inner,$near)}]
    set gap [expr {$::spine + 0.2}]
    foreach {x1 x2} [list -$::xs -$gap $gap $::xs] {
        bus {metal2 metal3} $x1 [expr {min($inner,$near)}] $x2 [expr {max($inner,$near)}]
    }
    foreach side {-1 1} {
        set a [expr {$side * $::ring_x}]
        set b [expr {$side * $::xs}]
        bus {metal1 metal2 metal3} [expr {min($a,$b)}] [expr {$yc - $ring}] [expr {max($a,$b)}] [expr {$yc + $ring}]
    }
}

# a fresh cell, whatever an earlier run left in the folder
file delete -force stoic_esd.mag
load stoic_esd

device sky130_fd_pr__nfet_01v8 MN 0
device sky130_fd_pr__pfet_01v8 MP $yp
select clear

tap_rows psubdiff psubdiffcont 0 $tap_n
tap_rows nsubdiff nsubdiffcont $yp $tap_p
rect nwell [expr {-$tap_x - 0.98}] [expr {$yp - $tap_p - 0.98}] [expr {$tap_x + 0.98}] [expr {$yp + $tap_p + 0.98}]
fingers 0 $tap_n $ring_n
fingers $yp $tap_p $ring_p
rails 0 $ring_n -1
rails $yp $ring_p 1

# latch-up ring: n tap to vdd between the pad's n+ and the pfet's n-well
set lx [expr {$xs + 0.4}]
set ly1 [expr {-$latch_in}]
set ly2 $latch_top
foreach {x1 y1 x2 y2} [list -$lx [expr {$ly1 - 1.2}] $lx $ly1  -$lx $ly2 $lx [expr {$ly2 + 1.2}] \
        [expr {-$lx - 1.2}] [expr {$ly1 - 1.2}] -$lx [expr {$ly2 + 1.2}]  $lx [expr {$ly1 - 1.2}] [expr {$lx + 1.2}] [expr {$ly2 + 1.2}]] {
    rect nwell $x1 $y1 $x2 $y2
}
set lm1 [expr {-$lx - 0.85}]
set lm2 [expr {$lx + 0.85}]
foreach {x1 y1 x2 y2} [list $lm1 [expr {$ly1 - 0.85}] $lm2 [expr {$ly1 - 0.35}]  $lm1 [expr {$ly2 + 0.35}] $lm2 [expr {$ly2 + 0.85}] \
        $lm1 [expr {$ly1 - 0.85}] [expr {-$lx - 0.35}] [expr {$ly2 + 0.85}]  [expr {$lx + 0.35}] [expr {$ly1 - 0.85}] $lm2 [expr {$ly2 + 0.85}]] {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect nsubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect metal1 $x1 $y1 $x2 $y2
}

# its top side joins the pfet's inner vdd bus in metal 1
rect metal1 $lm1 [expr {$ly2 + 0.35}] $lm2 [expr {$yp - $ring_p - $wt + 0.1}]

# io spine in metal 4 from band to band, clear of the rails' metal 3
rect metal4 -$spine [expr {-$band}] $spine [expr {$yp + $band}]
foreach yc [list 0 $yp] {
    rect via3 [expr {-$spine + 0.1}] [expr {$yc - $band + 0.1}] [expr {$spine - 0.1}] [expr {$yc + $band - 0.1}]
}

# ports, labelled on metal 4, in the schematic's order
set i 0
foreach {name y use} [list io [expr {$yp / 2}] signal \
        vdd [expr {$yp + $ring_p + $wb / 2}] power vss [expr {-$ring_n - $wb / 2}] ground] {
    box values -1um [expr {$y - 0.5}]um 1um [expr {$y + 0.5}]um
    label $name c metal4
    port make [incr i]
    port use $use
    port class inout
}

select top cell
gds write stoic_esd
quit -noprompt
