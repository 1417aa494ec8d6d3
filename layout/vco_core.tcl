# GEOMETRY HELPERS
# Every length is in um. Devices come from the kit's generators; the helpers below only paint
# wires, vias and labels, and remember where each device's terminals landed.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# a via of metal n to n+1, with 0.05 of both metals around it; via 5 is TopVia1 (0.42 cut)
proc via {n x y} {
    set lower [expr {$n == 0 ? "m1" : "m$n"}]
    set upper [expr {$n == 5 ? "metal6" : "m[expr {$n + 1}]"}]
    set cut   [expr {$n == 0 ? "pc" : "via$n"}]
    lassign [expr {$n == 5 ? {0.45 0.85 0.31} : {0.15 0.15 0.1}}] lo up c
    rect $lower [expr {$x - $lo}] [expr {$y - $lo}] [expr {$x + $lo}] [expr {$y + $lo}]
    rect $upper [expr {$x - $up}] [expr {$y - $up}] [expr {$x + $up}] [expr {$y + $up}]
    rect $cut   [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# vias from metal a up to metal b at one point
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} { rect m$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    }
}

# a wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# port label on metal, in the cell being edited
proc pin {name layer x y} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name c $layer
    select area label
    port make
}

# DEVICES
# A MOS is drawn with its gates joined on metal1 at both ends and every diffusion strip on
# metal1 and metal2. The even strips (0, 2, ...) are carried up on metal2 to a metal3 bar above
# the device, the odd strips down to a bar below it. The guard ring's left side has no contacts,
# so the gate bars are joined round that end to a metal2 pad; the ring's pad is on the right.
# "flip 1" sends the even strips down and the odd ones up.
# dev($name,*) keeps the bars and pads.
proc mos {name type x y w l nf args} {
    global dev
    set flip [expr {[dict exists $args flip] ? [dict get $args flip] : 0}]
    set args [dict remove $args flip]
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    # vias only on the half of each strip that its bar leaves from, which keeps the metal2 of
    # neighbouring strips apart
    set half [expr {$flip ? {viadrn +50 viasrc -50} : {viadrn -50 viasrc +50}}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 viagate 0 \
        guard 1 glc 0 full_metal 0 {*}$half {*}$args
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set top [expr {$cy + $w / 2.0 + 0.75}]
    set bot [expr {$cy - $w / 2.0 - 0.75}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        if {($k + $flip) % 2 == 0} {
            rect m2 [expr {$xs - 0.1}] $cy [expr {$xs + 0.1}] [expr {$top + 0.15}]
            via 2 $xs $top
        } else {
            rect m2 [expr {$xs - 0.1}] [expr {$bot - 0.15}] [expr {$xs + 0.1}] $cy
            via 2 $xs $bot
        }
    }
    wire m3 [expr {$x0 - 0.05}] $top [expr {$xn + 0.05}] $top 0.3
    wire m3 [expr {$x0 - 0.05}] $bot [expr {$xn + 0.05}] $bot 0.3
    # gate bars joined round the left end, where the ring has no contacts
    set gx [expr {$x0 - 0.5}]
    set gy [expr {$w / 2.0 + 0.22}]
    wire m1 $gx [expr {$cy - $gy}] $gx [expr {$cy + $gy}] 0.16
    wire m1 $gx [expr {$cy - $gy}] $x0 [expr {$cy - $gy}] 0.16
    wire m1 $gx [expr {$cy + $gy}] $x0 [expr {$cy + $gy}] 0.16
    via 1 $gx $cy
    via 1 [expr {$xn + 0.51}] $cy
    rect m2 [expr {$gx - 0.15}] [expr {$cy - 0.25}] [expr {$gx + 0.15}] [expr {$cy + 0.25}]
    rect m2 [expr {$xn + 0.36}] [expr {$cy - 0.25}] [expr {$xn + 0.66}] [expr {$cy + 0.25}]

    set dev($name,gate) [list $gx $cy]
    set dev($name,tap)  [list [expr {$xn + 0.51}] $cy]
    set dev($name,even) [list $x0 $xn [expr {$flip ? $bot : $top}]]
    set dev($name,odd)  [list $x0 $xn [expr {$flip ? $top : $bot}]]
    set dev($name,box)  [list $bx1 $by1 $bx2 $by2]
    set dev($name,c)    [list $cx $cy]
}

# gate pad of a device to a metal4 track at x, along metal3; returns the pad's y
proc gate_track {name x} {
    global dev
    lassign $dev($name,gate) gx gy
    via 2 $gx $gy
    wire m3 $gx $gy $x $gy
    via 3 $x $gy
    return $gy
}

# cross-coupled gate of the half on side s (1 above the axis) down or up to the other rail
proc cross_gate {name x s} {
    set gy [gate_track $name $x]
    wire m4 $x $gy $x [expr {-11 * $s}]
    stack 4 6 $x [expr {-11 * $s}]
}

# the same, placed by the centre of its diffusion
proc mosc {name type cx cy w l nf args} {
    set x [expr {$cx - ($nf * ($l + 0.38) + 1.94) / 2.0 + 0.46}]
    set y [expr {$cy - ($w + 2.1) / 2.0 + 0.46}]
    mos $name $type $x $y $w $l $nf {*}$args
}

# PAIR
# One drain-switched pair, mirrored about y = 0 between the tank rails at y = +-11 (metal6).
# Column A holds the switch and the cross-coupled device of each side, column B the enable
# inverter and the clamps. Tracks on metal4: the two gate crossings at the left, en, en_b, vss
# and vdd to the right.
proc draw_vco_pair {} {
    global dev
    load vco_pair
    set ax 4.0
    set bx 8.0
    set cross(1) 1.3
    set cross(-1) 0.5
    set en 6.2
    set vss [expr {$bx + 1.0}]
    set vdd [expr {$bx + 1.9}]

    foreach s {1 -1} side {p n} other {n p} {
        set sw xms$side
        set gm xm$side
        set cl xmc$side

        # switch: its middle strip is the tank, the outer strips the inner drain
        mosc $sw sg13_lv_nmos $ax [expr {6.4 * $s}] 2 0.13 2 flip [expr {$s > 0}]
        mosc $gm sg13_lv_nmos $ax [expr {2.0 * $s}] 1.5 0.13 1
        mosc $cl sg13_lv_nmos $bx [expr {2.45 * $s}] 0.6 0.13 1

        # tank
        wire m3 $ax [expr {8.15 * $s}] $ax [expr {11 * $s}]
        stack 3 6 $ax [expr {11 * $s}]

        # inner drain
        wire m3 $ax [expr {3.5 * $s}] $ax [expr {4.65 * $s}]
        wire m3 $ax [expr {3.5 * $s}] $bx [expr {3.5 * $s}]

        # gates: cross-coupled to the other rail, the switch to en, the clamp to en_b
        cross_gate $gm $cross($s) $s
        gate_track $sw $en
        gate_track $cl $bx

        # rings and sources to vss
        lassign $dev($sw,tap) tx ty
        wire m2 $tx $ty $tx 0
        lassign $dev($cl,tap) tx ty
        via 2 $tx $ty
        wire m3 $tx $ty $vss $ty
        via 3 $vss $ty
        wire m3 $bx [expr {1.4 * $s}] $bx 0
    }
    rect m3 3.5 -0.65 $vss 0.65
    via 2 5.02 0
    via 3 $vss 0

    # ENABLE INVERTER
    mosc xmin sg13_lv_nmos $bx 6.4 0.6 0.13 1
    mosc xmip sg13_lv_pmos $bx -6.4 0.6 0.13 1
    gate_track xmin $en
    gate_track xmip $en
    via 3 $bx 5.35
    via 3 $bx -5.35
    wire m3 $bx 7.45 $vss 7.45
    via 3 $vss 7.45
    lassign $dev(xmin,tap) tx ty
    via 2 $tx $ty
    wire m3 $tx $ty $vss $ty
    via 3 $vss $ty
    wire m3 $bx -7.45 $vdd -7.45
    via 3 $vdd -7.45
    lassign $dev(xmip,tap) tx ty
    via 2 $tx $ty
    wire m3 $tx $ty $vdd $ty
    via 3 $vdd $ty

    # TRACKS
    wire m4 $en 6.4 $en -16.85 0.6
    wire m4 $bx 5.35 $bx -5.35
    wire m4 $vss 7.45 $vss -16.85 0.6
    wire m4 $vdd -6.4 $vdd -16.85 0.6
    rect metal6 0 9.5 10.4 12.5
    rect metal6 0 -12.5 10.4 -9.5

    pin tank_p metal6 5.2 11
    pin tank_n metal6 5.2 -11
    pin en m4 $en -16.8
    pin vss m4 $vss -16.8
    pin vdd m4 $vdd -16.8
}

# FIXED PAIR
# The cross pair that gives start-up gm whatever the mask, and its source switch between the
# two halves.
proc draw_vco_fixed {} {
    global dev
    load vco_fixed
    set cx 8.0
    set cross(1) 1.2
    set cross(-1) 0.5
    set enable 3.0
    set vss 15.5

    mosc xmfp sg13_lv_nmos $cx 5 2 0.15 20
    mosc xmfn sg13_lv_nmos $cx -5 2 0.15 20 flip 1
    mosc xmfen sg13_lv_nmos $cx 0 2 0.13 12

    foreach s {1 -1} device {xmfp xmfn} {
        # drains to the rail
        foreach x {4 8 12} {
            wire m3 $x [expr {6.75 * $s}] $x [expr {11 * $s}]
            stack 3 6 $x [expr {11 * $s}]
        }

        cross_gate $device $cross($s) $s

        lassign $dev($device,tap) tx ty
        via 2 $tx $ty
        wire m3 $tx $ty $vss $ty
        via 3 $vss $ty
    }

    # common source
    foreach x {6 8 10} {
        foreach y {3.25 1.75 -3.25} { via 3 $x $y }
        wire m4 $x 3.25 $x -3.25
    }

    # switch
    set gy [gate_track xmfen $enable]
    wire m4 $enable $gy $enable -16.85 0.6
    lassign $dev(xmfen,tap) tx ty
    via 2 $tx $ty
    wire m3 $tx $ty $vss $ty
    via 3 $vss $ty
    wire m3 4.9 -1.75 $vss -1.75
    via 3 $vss -1.75
    wire m4 $vss 5 $vss -16.85 1.0

    rect metal6 0 9.5 16.5 12.5
    rect metal6 0 -12.5 16.5 -9.5
    pin tank_p metal6 8 11
    pin tank_n metal6 8 -11
    pin vco_en m4 $enable -16.8
    pin vss m4 $vss -16.8
}

# BAND BANK
# Each bit is mirrored about y = 0 so that tank_p and tank_n see the same wiring: the switch
# straddles the axis, and each half holds one bias resistor under its cap.

set bank(width)  {8 16 32 64}             ;# switch width per bit
set bank(cap)    {3.1 4.22 5.87 8.26}     ;# cap side per bit
set bank(res_y)  3.4                      ;# gap from the axis to a resistor ring
set bank(res_nx) 8                        ;# series segments per bias resistor
set bank(res_l)  9.625
set bank(pitch)  0.98                     ;# rppd segment pitch, from the kit's generator

# vias between metals a and b with pads large enough for the metal area rule
proc bank_stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} {
            rect m$n [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        }
    }
}

# one bit in the column from x; returns the right edge of its parts
proc bank_bit {k x} {
    global dev bank
    set sw_w [lindex $bank(width) $k]
    set side [lindex $bank(cap) $k]
    set nf   [expr {$sw_w / 2}]
    set ry   $bank(res_y)
    set nx   $bank(res_nx)
    set pitch  $bank(pitch)
    set ring_h [expr {$bank(res_l) + 1.98}]
    set plate  [expr {$side + 1.2}]

    # inverter
    mos binvp$k sg13_lv_pmos [expr {$x + 0.5}] 0.71 0.6 0.13 1
    mos binvn$k sg13_lv_nmos [expr {$x + 0.5}] -2.49 0.6 0.13 1
    lassign $dev(binvp$k,gate) gx gy
    wire m2 $gx 1.6 $gx -1.6 0.2
    lassign $dev(binvp$k,tap) tx ty
    wire m2 $tx $ty $tx 0.55 0.2
    via 2 $tx 0.55
    lassign $dev(binvn$k,tap) tx ty
    wire m2 $tx $ty $tx -0.55 0.2
    via 2 $tx -0.55
    set xb [expr {$x + 1.3}]
    via 3 $xb 2.65
    via 3 $xb -2.65
    wire m4 $xb 2.65 $xb -2.65 0.3

    # band switch, tap to vss
    mos bsw$k sg13_lv_nmos [expr {$x + 3.2}] -1.59 2 0.13 $nf
    lassign $dev(bsw$k,gate) sx sy
    wire m2 $gx 0 $sx 0 0.3
    lassign $dev(bsw$k,even) x0 xn
    set center [expr {($x0 + $xn) / 2.0}]
    lassign $dev(bsw$k,tap) tx ty
    via 2 $tx -0.55

    # control pin stub
    bank_stack 2 4 $gx 0
    rect m4 [expr {$gx - 0.3}] -17 [expr {$gx + 0.3}] 0.2
    pin b$k m4 $gx -16.8

    set ring_x [expr {$x + 0.2 + ($nx - 1) * $pitch + 1.62}]
    set right  [expr {$ring_x + 0.46}]
    foreach s {1 -1} plate_net {p n} {
        # resistor chain, ends next to the switch
        set ring_y [expr {$s > 0 ? $ry : -$ry - $ring_h}]
        box [format %.3f [expr {$x + 0.2}]]um [format %.3f $ring_y]um \
            [format %.3f [expr {$x + 0.2}]]um [format %.3f $ring_y]um
        magic::gencell sg13g2::rppd rb$k$plate_net w 0.5 l $bank(res_l) nx $nx bar 0
        set near [expr {$s * ($ry + 0.71)}]
        set far  [expr {$s * ($ry + $ring_h - 0.71)}]
        for {set i 0} {$i < $nx - 1} {incr i} {
            set xa [expr {$x + 1.01 + $i * $pitch}]
            set yj [expr {$i % 2 == 0 ? $far : $near}]
            wire m2 $xa $yj [expr {$xa + $pitch}] $yj 0.3
        }
        set xr [expr {$x + 1.01 + ($nx - 1) * $pitch}]
        set xl [expr {$x + 1.01}]
        foreach xe [list $xl $xr] {
            rect m2 [expr {$xe - 0.18}] [expr {$near - 0.25}] [expr {$xe + 0.18}] [expr {$near + 0.25}]
        }
        via 2 $xl $near
        wire m3 $xl $near $xl [expr {$s * 2.65}] 0.3
        bank_stack 2 5 $xr $near

        # ring tie to the switch tap
        wire m2 $tx 0 $tx [expr {$s * $ry}] 0.3
        wire m2 $tx [expr {$s * $ry}] $ring_x [expr {$s * $ry}] 0.3
        via 1 $ring_x [expr {$s * $ry}]

        # switch bar up to the bottom plate
        set y_bar [expr {$s * 1.75}]
        for {set xs $x0} {$xs <= $xn + 0.01} {set xs [expr {$xs + 1.02}]} {
            via 3 $xs $y_bar
            via 4 $xs $y_bar
        }
        wire m4 [expr {$x0 - 0.05}] $y_bar [expr {$xn + 0.05}] $y_bar 0.3
        set cap_x [expr {$center - $plate / 2.0}]
        set cap_y [expr {$s * 11 - $plate / 2.0}]
        box [format %.3f $cap_x]um [format %.3f $cap_y]um [format %.3f $cap_x]um [format %.3f $cap_y]um
        magic::gencell sg13g2::cap_cmim cb$k$plate_net w $side l $side
        set strap_x1 [expr {min($cap_x, $x0 - 0.2)}]
        set strap_x2 [expr {max($cap_x + $plate, $xn + 0.2, $xr + 0.2)}]
        set strap_y  [expr {$s > 0 ? $cap_y + 0.3 : $cap_y + $plate - 0.3}]
        rect m5 $strap_x1 [expr {min($y_bar - $s * 0.15, $strap_y)}] \
            $strap_x2 [expr {max($y_bar - $s * 0.15, $strap_y)}]
        set right [expr {max($right, $strap_x2, $tx + 0.15, $cap_x + $plate)}]
    }
    return $right
}

proc draw_vco_bank {} {
    load vco_bank

    set x 0.5
    foreach k {3 2 1 0} {
        set x [expr {[bank_bit $k $x] + 0.8}]
    }

    # supplies
    set x_ct  [expr {$x + 0.5}]
    set x_vss [expr {$x + 2.2}]
    wire m3 1.31 0.55 $x_ct 0.55 0.3
    wire m3 1.31 -0.55 $x_vss -0.55 0.3
    via 3 $x_ct 0.55
    via 3 $x_vss -0.55
    rect m4 [expr {$x_ct - 0.5}] -17 [expr {$x_ct + 0.5}] 0.7
    rect m4 [expr {$x_vss - 0.6}] -17 [expr {$x_vss + 0.6}] -0.4
    pin ct m4 $x_ct -16.8
    pin vss m4 $x_vss -16.8

    # tank rails
    set w [expr {$x_vss + 1.1}]
    rect metal6 0 9.5 $w 12.5
    rect metal6 0 -12.5 $w -9.5
    pin tank_p metal6 [expr {$w - 0.8}] 11
    pin tank_n metal6 [expr {$w - 0.8}] -11
}

# FOLDED RESISTOR
# Segments run in series with both ends on the top row. Returns the x of the two ends and the
# y of the top contact row.
proc folded_resistor {name x top segments length} {
    set height [expr {$length + 2.9}]
    box [expr {$x + 0.46}]um [expr {$top - $height + 0.46}]um \
        [expr {$x + 0.46}]um [expr {$top - $height + 0.46}]um
    magic::gencell sg13g2::rppd $name w 0.5 l $length nx $segments bar 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set upper [expr {$by2 - 1.17}]
    set lower [expr {$by1 + 1.17}]
    set first [expr {$bx1 + 1.27}]
    set last  [expr {$first + ($segments - 1) * 0.98}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 ? $upper : $lower}]
        set xk [expr {$first + $k * 0.98}]
        wire m2 $xk $y [expr {$xk + 0.98}] $y 0.37
    }
    foreach xe [list $first $last] {
        wire m2 $xe $upper $xe [expr {$upper - 0.4}] 0.36
        wire m3 $xe $upper $xe [expr {$upper - 0.4}]
        via 2 $xe $upper
    }
    return [list $first $last $upper]
}

proc draw_vco_vbias {} {
    load vco_vbias
    set plate 30.05
    set edge 127.0

    # CAPS
    # Each 5 pF cap is four 28.85 um units, the largest the generator draws, in a 2 x 2 group.
    # A 5 um channel between the two rows of groups takes the top plates down to metal4.
    set columns {0.3 30.95 61.6 92.25}
    set rows {0.3 30.95 66.0 96.65}
    foreach {group c r} {cs0 0 2  cs2 2 2  cs1 0 0  cf2 2 0} {
        set k 0
        foreach dc {0 1} {
            foreach dr {0 1} {
                set x [lindex $columns [expr {$c + $dc}]]
                set y [lindex $rows [expr {$r + $dr}]]
                box ${x}um ${y}um ${x}um ${y}um
                magic::gencell sg13g2::cap_cmim X${group}_$k w 28.85 l 28.85
                incr k
            }
        }
        set x0 [lindex $columns $c]
        set x1 [lindex $columns [expr {$c + 1}]]
        set y0 [lindex $rows $r]
        set y1 [lindex $rows [expr {$r + 1}]]
        foreach y [list $y0 $y1] {
            set yc [expr {$y + $plate / 2.0}]
            rect metal6 [expr {$x1 - 1.6}] [expr {$yc - 1.0}] [expr {$x1 + 1.0}] [expr {$yc + 1.0}]
        }
        foreach x [list $x0 $x1] {
            set xc [expr {$x + $plate / 2.0}]
            rect metal6 [expr {$xc - 1.0}] [expr {$y1 - 1.6}] [expr {$xc + 1.0}] [expr {$y1 + 1.0}]
        }
    }

    # bottom plates, all vss
    foreach y $rows {
        foreach x [lrange $columns 1 end] {
            rect m5 [expr {$x - 0.7}] [expr {$y + 7.0}] [expr {$x + 0.1}] [expr {$y + 8.0}]
        }
    }
    foreach x $columns {
        foreach {y0 y1} {0.3 30.95  30.95 66.0  66.0 96.65} {
            set xs [expr {$y1 - $y0 > 31 ? $x + 20.0 : $x + 7.0}]
            rect m5 $xs [expr {$y0 + $plate - 0.1}] [expr {$xs + 1.0}] [expr {$y1 + 0.1}]
        }
    }

    # RESISTORS
    # The string sits under the upper caps, every end on one row just below the top edge.
    set top [expr {$edge - 0.83}]
    set x 1.0
    foreach name {Xrs0 Xrs1 Xrs2 Xrs3 Xrf2} segments {36 20 20 2 26} length {25 27 26 20 37} {
        set ends($name) [folded_resistor $name $x $top $segments $length]
        set x [expr {$x + 2.54 + ($segments - 1) * 0.98}]
    }
    lassign $ends(Xrs0) vss vg0a yt
    lassign $ends(Xrs1) vg0b vg1a
    lassign $ends(Xrs2) vg1b vg2a
    lassign $ends(Xrs3) vg2b vdd
    lassign $ends(Xrf2) vg2c vg2f

    # rings tied along their top edges
    wire m1 1.4 [expr {$yt + 0.71}] [expr {$x - 0.4}] [expr {$yt + 0.71}] 0.16

    # tap joins
    wire m3 $vg0a $yt $vg0b $yt
    wire m3 $vg1a $yt $vg1b $yt
    wire m3 $vg2a $yt $vg2b $yt
    set hop [expr {$yt + 0.8}]
    wire m3 $vg2b $yt $vg2b $hop
    wire m3 $vg2c $yt $vg2c $hop
    wire m3 $vg2b $hop $vg2c $hop

    # TOP PLATES TO METAL4
    # Each group sends a tongue of metal6 into the channel, drops to a metal5 island and leaves
    # on metal4 for the resistor row.
    set low  [expr {[lindex $rows 1] + $plate}]
    set high [lindex $rows 2]
    set channel [expr {($low + $high) / 2.0}]
    set taps [list \
        vg0  [expr {($vg0a + $vg0b) / 2.0}] 1 \
        vg1  [expr {($vg1a + $vg1b) / 2.0}] -1 \
        vg2  [expr {($vg2a + $vg2b) / 2.0}] 1 \
        vg2f $vg2f -1]
    foreach {net xm side} $taps {
        set xt [expr {$xm - 1.8}]
        if {$side > 0} {
            rect metal6 [expr {$xt - 1.2}] [expr {$channel - 1.2}] [expr {$xt + 1.2}] [expr {$high + 1.3}]
        } else {
            rect metal6 [expr {$xt - 1.2}] [expr {$low - 1.3}] [expr {$xt + 1.2}] [expr {$channel + 1.2}]
        }
        rect m5 [expr {$xt - 1.2}] [expr {$channel - 1.2}] [expr {$xt + 2.3}] [expr {$channel + 1.2}]
        rect via5 [expr {$xt - 0.75}] [expr {$channel - 0.75}] [expr {$xt + 0.75}] [expr {$channel + 0.75}]
        via 4 $xm $channel
        via 3 $xm $yt
        set end [expr {$net eq "vg2" ? $yt + 0.15 : $edge}]
        rect m4 [expr {$xm - 0.3}] [expr {$channel - 0.15}] [expr {$xm + 0.3}] $end
        if {$net ne "vg2"} { pin $net m4 $xm [expr {$edge - 0.2}] }
    }

    # SUPPLY PINS
    via 3 $vdd $yt
    rect m4 [expr {$vdd - 0.3}] [expr {$yt - 0.15}] [expr {$vdd + 0.3}] $edge
    pin vdd m4 $vdd [expr {$edge - 0.2}]

    rect m1 [expr {$vss - 0.23}] $yt [expr {$vss + 0.23}] [expr {$yt + 0.71}]
    via 3 $vss $yt
    via 4 $vss [expr {$edge - 0.6}]
    rect m4 [expr {$vss - 0.5}] [expr {$yt - 0.15}] [expr {$vss + 0.5}] $edge
    pin vss m4 $vss [expr {$edge - 0.2}]
}

# VARACTOR SLICE
# The p side sits above y = 0 and the n side mirrors it below. Each side has a pMOS whose
# source, drain and well are one node, its coupling cap under the tank rail and its 15 k tap
# resistor beside it. The two resistor rings share their inner edge on y = 0, which carries vss.
proc varactor_slice {index left side fingers} {
    global dev
    set width  [expr {$fingers * 0.88 + 1.94}]
    set center [expr {$left + $width / 2.0}]
    set plate  [expr {$side + 1.2}]
    set column [expr {$left + $width + 0.6}]

    foreach s {p n} sign {1 -1} {
        # varactor
        set name Mv$s$index
        mos $name sg13_lv_pmos [expr {$left + 0.46}] [expr {$sign > 0 ? 1.66 : -4.34}] 1.5 0.5 $fingers
        lassign $dev($name,even) x0 xn top
        lassign $dev($name,odd) - - bottom
        lassign $dev($name,tap) xt yt
        wire m3 $xn $top $xt $top
        wire m3 $xn $bottom $xt $bottom
        wire m3 $xt $bottom $xt $top
        via 2 $xt $yt

        # coupling cap
        set yc [expr {$sign * 11.0}]
        box [expr {$center - $plate / 2.0}]um [expr {$yc - $plate / 2.0}]um \
            [expr {$center - $plate / 2.0}]um [expr {$yc - $plate / 2.0}]um
        magic::gencell sg13g2::cap_cmim Xcc$s$index w $side l $side

        # bar nearest the cap up to its bottom plate
        set bar  [expr {$sign > 0 ? $top : $bottom}]
        set edge [expr {$yc - $sign * $plate / 2.0}]
        set row  [expr {$edge + $sign * 0.35}]
        rect m4 [expr {$x0 - 0.2}] [expr {min($bar, $row) - 0.15}] \
                [expr {$xn + 0.2}] [expr {max($bar, $row) + 0.15}]
        for {set k 0} {$k < $fingers} {incr k} {
            via 3 [expr {$x0 + 0.44 + $k * 0.88}] $bar
        }
        set x1 [expr {max($x0, $center - $plate / 2.0 + 0.5)}]
        set x2 [expr {min($xn, $center + $plate / 2.0 - 0.5)}]
        for {set x $x1} {$x <= $x2 + 0.01} {set x [expr {$x + 0.8}]} {
            via 4 $x $row
        }

        # tap resistor, two 14 um segments
        box [expr {$column + 0.46}]um [expr {$sign > 0 ? 0 : -15.98}]um \
            [expr {$column + 0.46}]um [expr {$sign > 0 ? 0 : -15.98}]um
        magic::gencell sg13g2::rppd Xrv$s$index w 0.5 l 14 nx 2 bar 0
        select cell Xrv$s$index
        lassign [box values] bx1 by1 bx2 by2
        set cx   [expr {($bx1 + $bx2) / 2.0}]
        set near [expr {($by1 + $by2) / 2.0 - $sign * 7.28}]
        set far  [expr {($by1 + $by2) / 2.0 + $sign * 7.28}]
        wire m2 [expr {$cx - 0.49}] $far [expr {$cx + 0.49}] $far 0.37
        foreach x [list [expr {$cx - 0.49}] [expr {$cx + 0.49}]] {
            wire m2 $x $near $x [expr {$near + $sign * 0.4}] 0.36
        }
        via 2 [expr {$cx - 0.49}] $near
        wire m3 $xt $near $xt $bar
        wire m3 $xt $near [expr {$cx - 0.49}] $near
        stack 2 4 [expr {$cx + 0.49}] $near
    }

    # vtune to both gates
    lassign $dev(Mvp$index,gate) gx gy
    wire m2 [expr {$gx - 0.05}] [expr {-$gy}] [expr {$gx - 0.05}] $gy 0.2

    set tap [expr {$cx + 0.49}]
    rect m4 [expr {$tap - 0.3}] -17 [expr {$tap + 0.3}] [expr {abs($near) + 0.15}]
    return [list $gx $tap $column]
}

proc draw_vco_var {} {
    draw_vco_vbias
    load vco_var

    # SLICES
    set left 1.8
    set gates {}
    set taps {}
    set columns {}
    foreach index {0 1 2} side {9.45 7.75 7.3} fingers {6 6 14} {
        lassign [varactor_slice $index $left $side $fingers] gx tap column
        lappend gates $gx
        lappend taps $tap
        lappend columns $column
        set left [expr {$column + 4.12}]
    }
    set ground [expr {$column + 4.42}]
    set width [expr {$ground + 0.8}]

    # TANK RAILS
    rect metal6 0 9.5 $width 12.5
    rect metal6 0 -12.5 $width -9.5
    pin tank_p metal6 [expr {$width / 2.0}] 11
    pin tank_n metal6 [expr {$width / 2.0}] -11

    # VTUNE
    wire m2 0.5 0 [lindex $gates end] 0
    stack 2 4 0.5 0
    rect m4 0.2 -17 0.8 0.15
    pin vtune m4 0.5 -16.8

    # TAPS
    foreach tap $taps name {vg0 vg1 vg2f} {
        pin $name m4 $tap -16.8
    }

    # VSS
    wire m1 [expr {[lindex $columns 0] + 0.5}] 0 $ground 0
    stack 1 4 $ground 0
    rect m4 [expr {$ground - 0.5}] -17 [expr {$ground + 0.5}] 0.15
    pin vss m4 $ground -16.8
}

# TAIL
# 0.3 x 0.5 landing, enough area for a lone via
proc landing {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# up to the metal5 vdd sheet, from metal2 or metal3
proc to_sheet {x y {from 2}} {
    for {set n $from} {$n <= 4} {incr n} {
        via $n $x $y
        landing m$n $x $y
    }
}

# metal3 landing on a gate pad
proc gate_up {name} {
    global dev
    lassign $dev($name,gate) x y
    via 2 $x $y
    landing m2 $x $y
}

proc diode {name} {
    global dev
    gate_up $name
    lassign $dev($name,gate) x y
    lassign $dev($name,even) x0 xn yt
    wire m3 $x $y $x $yt
    wire m3 $x $yt $x0 $yt
}

proc tap_to_source {name} {
    global dev
    lassign $dev($name,tap) x y
    lassign $dev($name,odd) x0 xn yb
    wire m2 $x $y $x $yb
    wire m2 $xn $yb $x $yb
    via 2 $x $yb
    wire m3 $xn $yb $x $yb
}

# join the facing bars of two rows over the given span
proc join_bars {upper lower x1 x2} {
    global dev
    set yu [lindex $dev($upper,odd) 2]
    set yl [lindex $dev($lower,even) 2]
    rect m3 $x1 [expr {$yl - 0.15}] $x2 [expr {$yu + 0.15}]
}

proc draw_vco_tail {} {
    global dev
    load vco_tail
    set height 58.9
    set width 158.6

    # GATE FILTER CAP
    # One 81.6 um MIM would break the 5625 um2 limit, so the 10 pF is two 57.7 um halves.
    # The generator stops at 30 um unless its limits are raised.
    foreach {name x} {cfilt0 0 cfilt1 58.9} {
        box ${x}um 0um ${x}um 0um
        magic::gencell sg13g2::cap_cmim $name w 57.7 l 57.7 wmax 75 lmax 75
    }
    rect metal6 58.0 0.7 59.8 58.2

    # pgate tab, dropped to metal4 beside the cap
    set island_y 25.25
    rect metal6 116.9 [expr {$island_y - 1.25}] 120.4 [expr {$island_y + 1.25}]

    # FILTER RESISTOR
    # Folded under the cap to save area. The plate above it is vdd, which the filter node is
    # referred to anyway; the mirror devices stay clear of the MIM.
    set rx 76.0
    set ry 1.65
    set segments 36
    set seg_length 53.42
    box ${rx}um ${ry}um ${rx}um ${ry}um
    magic::gencell sg13g2::rppd rfilt w 0.5 l $seg_length nx $segments bar 0
    set bottom_end [expr {$ry + 0.75}]
    set top_end [expr {$ry + $seg_length + 1.98 - 0.75}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set xa [expr {$rx + 0.81 + 0.98 * $k}]
        set xb [expr {$xa + 0.98}]
        set y [expr {$k % 2 == 0 ? $top_end : $bottom_end}]
        rect m1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xb + 0.23}] [expr {$y + 0.145}]
        rect m2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
    }
    set pdiode_end [expr {$rx + 0.81}]
    set pgate_end [expr {$rx + 0.81 + 0.98 * ($segments - 1)}]
    foreach x {78 86 94 102 110} { stack 1 3 $x $ry }

    # DEVICES
    # Rows are placed by the lower-left corner of their box; the generator adds 0.46 of well.
    set place {
        minvn  sg13_lv_nmos 0.6 0.13  1 120.0  52.0
        minvp  sg13_lv_pmos 1   0.13  1 123.45 51.8
        men    sg13_lv_pmos 4   0.13 50 127.82 50.3
        mtail1 sg13_lv_pmos 3   0.3  49 120.0  43.4
        mtail2 sg13_lv_pmos 3   0.3  49 120.0  36.5
        mtail3 sg13_lv_pmos 3   0.3  49 120.0  29.6
        mtail4 sg13_lv_pmos 3   0.3  49 120.0  22.7
        mdump  sg13_lv_pmos 4   0.13 50 127.82 14.8
        mload  sg13_lv_nmos 1.5 0.13 20 143.12  9.4
        mfast  sg13_lv_nmos 2   0.13  1 120.0   3.5
        mpdiode sg13_lv_pmos 3  0.3   7 123.65  2.5
        mmir   sg13_lv_nmos 2   1     5 131.55  3.5
        mbias  sg13_lv_nmos 2   1     1 141.55  3.5
    }
    foreach {name type w l nf bx by} $place {
        mos $name $type [expr {$bx + 0.46}] [expr {$by + 0.46}] $w $l $nf
    }

    # WELL TIES
    foreach name {minvp men mtail1 mtail2 mtail3 mtail4 mdump mpdiode} {
        to_sheet {*}$dev($name,tap)
    }
    foreach name {minvn mload mmir mbias} { tap_to_source $name }

    # LEFT CHANNEL
    # vss to the inverter, vco_en, en_b and pgate run down beside the devices on metal4.
    set x_vss 115.6
    set x_en 116.4
    set x_enb 117.2
    set x_pgate 119.1

    # TAIL
    lassign $dev(men,odd) x0 xn y
    set tail_x1 [expr {$x0 - 0.2}]
    set tail_x2 [expr {$xn + 0.2}]
    join_bars men mtail1 $tail_x1 $tail_x2
    join_bars mtail2 mtail3 $tail_x1 $tail_x2
    join_bars mtail4 mdump $tail_x1 $tail_x2
    lassign $dev(mtail1,even) x0 xn y
    join_bars mtail1 mtail2 [expr {$x0 - 0.2}] [expr {$xn + 0.2}]
    join_bars mtail3 mtail4 [expr {$x0 - 0.2}] [expr {$xn + 0.2}]

    set y_top [lindex $dev(mtail1,even) 2]
    set y_mid [lindex $dev(mtail3,even) 2]
    set y_low [lindex $dev(mdump,even) 2]
    foreach x {130.5 135.5 140.5 145.5 150.5} {
        rect m4 [expr {$x - 0.5}] [expr {$y_low - 0.3}] [expr {$x + 0.5}] [expr {$y_top + 0.3}]
        foreach y [list $y_top $y_mid $y_low] {
            via 3 [expr {$x - 0.25}] $y
            via 3 [expr {$x + 0.25}] $y
        }
    }
    foreach name {mtail2 mtail4} {
        set y [lindex $dev($name,even) 2]
        foreach x {122.5 126.0 133.0 138.0 143.0 148.0 153.0} { to_sheet $x $y 3 }
    }
    foreach name {mtail1 mtail2 mtail3 mtail4} {
        gate_up $name
        lassign $dev($name,gate) x y
        wire m3 $x_pgate $y $x $y
        via 3 $x_pgate $y
    }

    # CT
    lassign $dev(men,even) x0 xn y
    rect m3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$xn + 0.2}] [expr {$height - 0.5}]
    set x_ct 141.5
    rect m4 [expr {$x_ct - 1.25}] [expr {$y - 0.15}] [expr {$x_ct + 1.25}] $height
    foreach dx {-0.75 -0.25 0.25 0.75} {
        foreach dy {0.3 1.0 1.7} { via 3 [expr {$x_ct + $dx}] [expr {$y + $dy}] }
    }

    # ENABLE
    gate_up minvn
    gate_up minvp
    lassign $dev(minvn,gate) x y
    wire m3 $x_en $y [lindex $dev(minvp,gate) 0] $y
    via 3 $x_en $y

    lassign $dev(men,gate) x_gate y_gate
    set y_enb [lindex $dev(minvp,even) 2]
    wire m2 $x_gate $y_gate $x_gate $y_enb
    via 2 $x_gate $y_enb
    rect m3 [expr {$x_enb - 0.15}] [expr {[lindex $dev(minvn,even) 2] - 0.15}] \
        [expr {$x_gate + 0.15}] [expr {$y_enb + 0.15}]
    via 3 $x_enb $y_enb

    set y [lindex $dev(minvn,odd) 2]
    wire m3 $x_vss $y [lindex $dev(minvn,odd) 0] $y
    via 3 $x_vss $y
    lassign $dev(minvp,odd) x0 xn y
    to_sheet [expr {($x0 + $xn) / 2.0}] $y 3

    gate_up mdump
    lassign $dev(mdump,gate) x y
    wire m3 $x_en $y $x $y
    via 3 $x_en $y

    # DUMP
    lassign $dev(mload,even) x0 xn y
    join_bars mdump mload [expr {$x0 - 0.2}] [expr {$xn + 0.2}]
    diode mload

    # MIRROR AND FAST PATH
    diode mpdiode
    diode mbias
    gate_up mmir
    wire m3 {*}$dev(mmir,gate) [lindex $dev(mbias,gate) 0] [lindex $dev(mmir,gate) 1]

    set y_pdiode [lindex $dev(mpdiode,even) 2]
    wire m3 $pdiode_end $y_pdiode [lindex $dev(mmir,even) 1] $y_pdiode
    via 2 $pdiode_end $bottom_end
    landing m2 $pdiode_end $bottom_end
    wire m3 $pdiode_end $bottom_end $pdiode_end $y_pdiode

    lassign $dev(mfast,odd) x0 xn y_fast
    via 2 $pgate_end $bottom_end
    landing m2 $pgate_end $bottom_end
    wire m3 $pgate_end $bottom_end [expr {$xn + 0.2}] $bottom_end
    rect m3 [expr {$x0 - 0.2}] [expr {$bottom_end - 0.15}] [expr {$xn + 0.2}] [expr {$y_fast + 0.15}]
    via 3 $x_pgate $bottom_end

    gate_up mfast
    lassign $dev(mfast,gate) x y
    wire m3 $x_enb $y $x $y
    via 3 $x_enb $y

    lassign $dev(mpdiode,odd) x0 xn y
    foreach x [list [expr {$x0 + 0.68}] [expr {$xn - 0.68}]] { to_sheet $x $y 3 }

    # VSS
    set x_rail 157.4
    rect m3 [expr {$rx - 0.2}] 0.3 [expr {$x_rail + 1.0}] 1.8
    foreach name {mmir mbias} {
        lassign $dev($name,odd) x0 xn y
        rect m3 [expr {$x0 - 0.2}] 1.8 [expr {$xn + 0.66}] [expr {$y + 0.15}]
    }
    lassign $dev(mfast,tap) x y
    wire m2 $x $y $x 1.05
    via 2 $x 1.05
    # the dump current leaves here while vco_en is low
    lassign $dev(mload,odd) x0 xn y
    rect m3 [expr {$x0 - 0.2}] 8.0 [expr {$x_rail + 0.65}] [expr {$y + 0.15}]
    foreach dx {-0.5 0.0 0.5} {
        via 3 [expr {$x_rail + $dx}] $y
        foreach yr {0.7 1.4} { via 3 [expr {$x_rail + $dx}] $yr }
    }
    via 3 $x_vss 1.05

    # LONG RUNS ON METAL4
    wire m4 $x_vss 1.05 $x_vss [lindex $dev(minvn,odd) 2] 0.4
    rect m4 [expr {$x_en - 0.3}] [lindex $dev(mdump,gate) 1] [expr {$x_en + 0.3}] $height
    wire m4 $x_enb [lindex $dev(mfast,gate) 1] $x_enb $y_enb 0.4
    wire m4 $x_pgate $bottom_end $x_pgate [lindex $dev(mtail1,gate) 1] 0.4
    rect m4 [expr {$x_rail - 1.0}] 0.3 [expr {$x_rail + 1.0}] $height

    set x_ib 155.75
    rect m4 [expr {$x_ib - 0.3}] [lindex $dev(mbias,even) 2] [expr {$x_ib + 0.3}] $height
    lassign $dev(mbias,even) x0 xn y
    wire m3 $xn $y $x_ib $y
    via 3 $x_ib $y

    # VDD SHEET
    # Two strips under 30 um wide, so metal5 needs no slits; the pgate island is cut out.
    rect m5 117.8 0 137.0 $height
    rect m5 137.5 0 $width $height
    rect m5 137.0 0 137.5 0.9
    rect m5 137.0 [expr {$height - 0.9}] 137.5 $height
    box 117.8um [expr {$island_y - 1.25}]um 120.35um [expr {$island_y + 1.25}]um
    erase m5
    rect m5 118.1 [expr {$island_y - 1.0}] 120.1 [expr {$island_y + 1.0}]
    rect via5 118.35 [expr {$island_y - 0.75}] 119.85 [expr {$island_y + 0.75}]
    via 4 $x_pgate $island_y

    set x_vdd 133.5
    rect m4 [expr {$x_vdd - 1.0}] 56.0 [expr {$x_vdd + 1.0}] $height
    foreach dx {-0.75 -0.25 0.25 0.75} {
        foreach y {56.6 57.4 58.2} { via 4 [expr {$x_vdd + $dx}] $y }
    }

    # PINS
    set y_pin [expr {$height - 0.2}]
    pin vdd m4 $x_vdd $y_pin
    pin vss m4 $x_rail $y_pin
    pin ct m4 $x_ct $y_pin
    pin ib_vco m4 $x_ib $y_pin
    pin vco_en m4 $x_en $y_pin
}

# TOP
# The strip between the tank rails runs left to right: fixed pair, the sixteen pairs, the bank and
# the varactors. Below it a bus per net on metal3, each cell's metal4 pin dropping to its bus;
# the tail and the varactors' bias string sit under the buses, pins up.
proc bus_tap {x y_from y_bus {width 0.6}} {
    global taken
    foreach line $taken {
        lassign $line lo hi
        if {$x + $width / 2.0 + 0.25 > $lo && $x - $width / 2.0 - 0.25 < $hi} {
            error "a metal4 line at x = $x would touch the one from $lo to $hi"
        }
    }
    wire m4 $x $y_from $x $y_bus $width
    via 3 $x $y_bus
    lappend taken [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
}

# a cell at (x, y) whose pins {net x_in_cell width ...} end at y_pin in the cell, each dropped or raised to its bus
proc place {cell x y y_pin pins} {
    global bus
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    foreach {net at width} $pins {
        bus_tap [expr {$x + $at}] [expr {$y + $y_pin}] $bus($net) $width
    }
}

proc draw_vco_core {} {
    global bus taken
    set taken {}
    array set bus {vss -19.5 vdd -22.5 ct -25.5 vco_en -27.5 ib_vco -28.5 vtune -29.5
                   vg0 -30.5 vg1 -31.5 vg2f -32.5 b0 -33.5 b1 -34.5 b2 -35.5 b3 -36.5}
    set pitch 10.4
    set array_x 16.5
    set end [expr {$array_x + 16 * $pitch}]

    load vco_core
    box 0 0 0 0
    getcell vco_fixed child 0 0 parent 0 0
    bus_tap 3.0 -17 $bus(vco_en)
    bus_tap 15.5 -17 $bus(vss) 1.0

    for {set k 0} {$k < 16} {incr k} {
        set x [expr {$array_x + $k * $pitch}]
        box 0 0 0 0
        getcell vco_pair child 0 0 parent ${x}um 0
        wire m4 [expr {$x + 6.2}] -17 [expr {$x + 6.2}] -37.5 0.6
        pin m$k m4 [expr {$x + 6.2}] -37.3
        bus_tap [expr {$x + 9.0}] -17 $bus(vss) 0.6
        bus_tap [expr {$x + 9.9}] -17 $bus(vdd) 0.6
    }

    # BANK AND VARACTORS
    place vco_bank $end 0 -17 {b3 1.01 0.6  b2 22.5 0.6  b1 35.83 0.6  b0 45.77 0.6  ct 55.7 1.0  vss 57.4 1.2}
    set end [expr {$end + 58.5}]
    place vco_var $end 0 -17 {vtune 0.5 0.6  vg0 11.87 0.6  vg1 23.81 0.6  vg2f 42.79 0.6  vss 44.96 1.0}
    set end [expr {$end + 45.76}]

    # UNDER THE BUSES
    # Placed where their pins rise between the lines that drop from the strip.
    place vco_vbias 193.0 -171.0 127.0 {vss 2.27 1.0  vg0 37.84 0.6  vg1 59.0 0.6  vdd 82.41 0.6  vg2f 109.45 0.6}
    set end [expr {max($end, 193.0 + 123.0)}]
    place vco_tail 32.7 -102.9 58.9 {vco_en 116.4 0.6  vdd 133.5 2.0  ct 141.5 2.5  ib_vco 155.75 0.6  vss 157.4 2.0}

    # BUSES
    foreach net [array names bus] {
        set width [expr {$net in {vss vdd ct} ? 2.0 : 0.6}]
        wire m3 0.5 $bus($net) $end $bus($net) $width
        pin $net m3 0.6 $bus($net)
    }
    rect metal6 0 9.5 $end 12.5
    rect metal6 0 -12.5 $end -9.5
    pin tank_p metal6 1.5 11
    pin tank_n metal6 1.5 -11

    select top cell
    writeall force
    gds write vco_core.gds
}

# RUN
gds readonly true
draw_vco_pair
draw_vco_fixed
draw_vco_bank
draw_vco_var
draw_vco_tail
draw_vco_core
quit -noprompt
