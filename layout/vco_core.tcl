# SIZES
# Each device as W (total) and L in um and its finger count, as cells/vco_core.sp gives them; MIM
# sides and rppd lengths in um. Everything below is placed from these and the generators' boxes.
array set size {
    switch     {7.2 0.13 4}
    cross      {5.4 0.13 2}
    clamp      {0.6 0.13 1}
    pair_invp  {0.6 0.13 1}
    pair_invn  {0.6 0.13 1}
    gate_drvp  {16 0.13 8}
    gate_drvn  {0.6 0.13 1}
    bank_invp  {0.6 0.13 1}
    bank_invn  {0.6 0.13 1}
    bank0      {8 0.13 4}
    bank1      {16 0.13 8}
    bank2      {32 0.13 16}
    bank3      {64 0.13 32}
    var0       {9 0.5 6}
    var1       {9 0.5 6}
    var2       {21 0.5 14}
    bias       {2 1 1}
    mirror     {10 1 5}
    pdiode     {21 0.3 7}
    fast       {2 0.13 1}
    tail       {900 0.3 300}
    en_invp    {1 0.13 1}
    en_invn    {0.6 0.13 1}
    enable     {240 0.13 60}
    dump       {240 0.13 60}
    dump_load  {36 0.13 24}
    rail_mir   {5 1 2}
    rail_pdio  {10.8 0.3 3}
    rail_leg   {10.8 0.3 3}
    rail_stack {3.3 0.13 2}
    rail_fast  {2 0.13 1}
}
array set cap {
    bank       {3.72 5.06 7.04 9.91}
    coupling   {9.45 7.75 7.3}
    filter     57.7
    string     28.85
    rail       28.85
}
array set res {
    bank       77
    tap        28
    filter     1923
    string     {Xrs0 900 Xrs1 540 Xrs2 520 Xrs3 40 Xrf2 962}
    rail       1923
}

# CURRENT
# The tail's current at fast_cold, shared by the ten enabled pairs, against the kit's
# electromigration limits for 105 C (process specification, section 2.15).
set current(tail)  5.4                    ;# mA
set current(pair)  [expr {$current(tail) / 10.0}]
set limit(via)     0.4                    ;# JMAXVIA1 to JMAXVIA4, mA a cut
set limit(topvia)  1.4                    ;# JMAXTVIA1, mA a cut
set limit(metal)   2.0                    ;# JMAXM2 to JMAXM5, mA/um over 0.3 um
set limit(top)     15.0                   ;# JMAXM6, mA/um
set margin         1.2                    ;# parallel cuts and strips do not share evenly

# tank rails on TopMetal1, centred on y = +-rail
set rail       12.5
set rail_width 3.0

# GEOMETRY HELPERS
# Every length is in um. Devices come from the kit's generators; the helpers below only paint
# wires, vias and labels, and remember where each device's terminals and each cell's pins landed.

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

# Cuts of via n (2 to 5) for the given current in mA with the margin, as many columns as fit in
# the width and as many rows as the kit's limit then needs, centred on (x, y). Rows are 0.48 apart (Vn.b1) and
# columns 0.41 (Vn.b); TopVia1 cuts 0.84 both ways. Returns the field's half height.
proc via_field {n current x y width {name ""}} {
    global limit margin
    if {$n == 5} {
        lassign {0.62 0.84 0.84 0.14 0.54 1.4} cut dx dy lo up per
    } else {
        lassign {0.2 0.41 0.48 0.05 0.05 0.4} cut dx dy lo up per
    }
    set need [expr {max(1, int(ceil($current * $margin / $per - 1e-9)))}]
    set columns [expr {int(floor(($width - $cut - 2 * $lo) / $dx + 1e-6)) + 1}]
    if {$columns < 1} { error "via field of via$n: $width um is too narrow" }
    set columns [expr {min($columns, $need)}]
    set rows [expr {int(ceil(double($need) / $columns))}]
    set count [expr {$rows * $columns}]
    set half_x [expr {(($columns - 1) * $dx + $cut) / 2.0}]
    set half_y [expr {(($rows - 1) * $dy + $cut) / 2.0}]
    set lower [expr {$n == 5 ? "m5" : "m$n"}]
    set upper [expr {$n == 5 ? "metal6" : "m[expr {$n + 1}]"}]
    # a small field's pads are stretched along y to the metal area rule (0.144 um2)
    foreach layer [list $lower $upper] border [list $lo $up] {
        set pad_x [expr {$half_x + $border}]
        set pad_y [expr {max($half_y + $border, 0.16 / (4.0 * $pad_x))}]
        rect $layer [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    }
    set c [expr {$cut / 2.0}]
    set layer [expr {$n == 5 ? "via5" : "via$n"}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set xc [expr {$x - $half_x + $c + $i * $dx}]
            set yc [expr {$y - $half_y + $c + $j * $dy}]
            rect $layer [expr {$xc - $c}] [expr {$yc - $c}] [expr {$xc + $c}] [expr {$yc + $c}]
        }
    }
    if {$name ne ""} {
        puts [format "current: %s | %s | %s | %.3f mA | %.2f mA | %.2f" $name \
            [expr {$n == 5 ? "TopVia1" : "Via$n"}] [expr {$count == 1 ? "1 cut" : "$count cuts"}] \
            $current [expr {$count * $per}] [expr {$count * $per / $current}]]
    }
    return [expr {$half_y + max($lo, $up)}]
}

# metal width for a current in mA with the margin, in steps of 0.1 um and at least the given width
proc width_for {current {least 0.6}} {
    global limit margin
    return [expr {max($least, ceil($current * $margin / $limit(metal) * 10.0 - 1e-9) / 10.0)}]
}

# a metal run's share of the table
proc metal_note {name layer current width} {
    global limit
    set density [expr {$layer eq "TopMetal1" ? $limit(top) : $limit(metal)}]
    puts [format "current: %s | %s | %.2f um | %.3f mA | %.2f mA | %.2f" $name $layer $width \
        $current [expr {$width * $density}] [expr {$width * $density / $current}]]
}

# a wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# start a cell; pins drawn in it are kept by name
proc open_cell {name} {
    global cell
    load $name
    set cell $name
}

# port label on metal, in the cell being edited
proc pin {name layer x y} {
    global cell pinat
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name c $layer
    select area label
    port make
    set pinat($cell,$name) [list $x $y]
}

# finger width, length and fingers of a device in the table
proc dims {key} {
    global size
    lassign $size($key) w l nf
    return [list [expr {$w / double($nf)}] $l $nf]
}

# generator box of a MOS: width and height
proc mos_width {key} {
    lassign [dims $key] w l nf
    return [expr {$nf * ($l + 0.38) + 1.94}]
}
proc mos_height {key} {
    lassign [dims $key] w l nf
    return [expr {$w + 2.1}]
}

# DEVICES
# A MOS is drawn with its gates joined on metal1 at both ends and every diffusion strip on
# metal1 and metal2. The even strips (0, 2, ...) are carried up on metal2 to a metal3 bar above
# the device, the odd strips down to a bar below it. The guard ring's left side has no contacts,
# so the gate bars are joined round that end to a metal2 pad; the ring's pad is on the right.
# "flip 1" sends the even strips down and the odd ones up; "cuts n" gives every strip n via2
# cuts into its bar.
# dev($name,*) keeps the bars and pads.
proc mos {name type x y w l nf args} {
    global dev
    set flip [expr {[dict exists $args flip] ? [dict get $args flip] : 0}]
    set cuts [expr {[dict exists $args cuts] ? [dict get $args cuts] : 1}]
    set args [dict remove $args flip cuts]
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
            set bar $top
            set toward -1
            rect m2 [expr {$xs - 0.1}] $cy [expr {$xs + 0.1}] [expr {$top + 0.15}]
        } else {
            set bar $bot
            set toward 1
            rect m2 [expr {$xs - 0.1}] [expr {$bot - 0.15}] [expr {$xs + 0.1}] $cy
        }
        for {set j 0} {$j < $cuts} {incr j} { via 2 $xs [expr {$bar + $toward * 0.48 * $j}] }
        wire m3 $xs $bar $xs [expr {$bar + $toward * 0.48 * ($cuts - 1)}]
        # a strip of several cuts is widened to their pads until it meets the generator's own
        # metal2, which leaves no notch, and kept clear of the gate pad
        if {$cuts > 1} { wire m2 $xs $bar $xs [expr {$cy - $toward * 0.6}] }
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

# a device of the table, placed by the centre of its diffusion
proc mosc {name type key cx cy args} {
    lassign [dims $key] w l nf
    set x [expr {$cx - [mos_width $key] / 2.0 + 0.46}]
    set y [expr {$cy - [mos_height $key] / 2.0 + 0.46}]
    mos $name $type $x $y $w $l $nf {*}$args
}

# a device of the table, placed by the lower left corner of its box
proc mosb {name type key bx by args} {
    lassign [dims $key] w l nf
    mos $name $type [expr {$bx + 0.46}] [expr {$by + 0.46}] $w $l $nf {*}$args
}

# a device's even or odd bar to a metal4 track at x, along metal3; returns the bar's y
proc bar_to {name which x} {
    global dev
    set y [lindex $dev($name,$which) 2]
    lassign $dev($name,c) cx
    wire m3 $cx $y $x $y
    via 3 $x $y
    return $y
}

# a device's ring pad to a metal4 track at x, along metal3
proc tap_to {name x} {
    global dev
    lassign $dev($name,tap) tx ty
    via 2 $tx $ty
    wire m3 $tx $ty $x $ty
    via 3 $x $ty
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
    global rail
    set gy [gate_track $name $x]
    wire m4 $x $gy $x [expr {-$rail * $s}]
    stack 4 6 $x [expr {-$rail * $s}]
}

# both tank rails across a cell
proc rails {x1 x2} {
    global rail rail_width
    set h [expr {$rail_width / 2.0}]
    rect metal6 $x1 [expr {$rail - $h}] $x2 [expr {$rail + $h}]
    rect metal6 $x1 [expr {-$rail - $h}] $x2 [expr {-$rail + $h}]
}

# PAIR
# One drain-switched pair, mirrored about y = 0 between the tank rails. Column A holds the
# switch and the cross-coupled device of each side, column B the clamps and the enable inverter.
# Tracks on metal4: the two gate crossings at the left, the switches' gate g, en, en_b, vss, vdd
# and the gate rail vsw to the right. The driver of g sits beyond the tank rails, its nMOS on one
# side and its pMOS on the other. Each switch's middle strip is its tank drain, each cross
# device's middle strip its inner drain.
proc draw_vco_pair {} {
    global dev extent rail current margin limit
    open_cell vco_pair

    # columns and tracks from the devices' widths
    set cross(-1) 0.5
    set cross(1) 1.3
    set column_a [expr {max([mos_width switch], [mos_width cross])}]
    set column_b [expr {max([mos_width clamp], [mos_width pair_invn], [mos_width pair_invp])}]
    set ax [expr {2.5 + $column_a / 2.0}]
    set gate [expr {$ax + $column_a / 2.0 + 0.72}]
    set en [expr {$gate + 0.7}]
    set bx [expr {$gate + 0.575 + $column_b / 2.0}]
    set vss [expr {$bx + 1.0}]
    set vdd [expr {$bx + 1.9}]
    set vsw [expr {$bx + 2.8}]
    # 1.0 um past the last track keeps the next pair's crossing track further from it, about 3.5 fF
    # less on each tank node than 0.5 um
    set width [expr {$vsw + 1.0}]

    # rows from the devices' heights: the cross device's source bar on y = 0.5, the clamp's
    # drain bar level with the cross device's, the switch and the inverter above them
    lassign [dims cross] cross_w
    lassign [dims switch] switch_w
    lassign [dims clamp] clamp_w
    set cross_y [expr {1.25 + $cross_w / 2.0}]
    set drain_y [expr {$cross_y + $cross_w / 2.0 + 0.75}]
    set switch_y [expr {$cross_y + ([mos_height cross] + [mos_height switch]) / 2.0 + 0.55}]
    set clamp_y [expr {$drain_y - $clamp_w / 2.0 - 0.75}]
    set inv_y [expr {$clamp_y + ([mos_height clamp] + [mos_height pair_invn]) / 2.0 + 0.5}]
    set tank_y [expr {$switch_y + $switch_w / 2.0 + 0.75}]
    if {$switch_y + [mos_height switch] / 2.0 > $rail - 1.0} {
        error "the pair's switch reaches the tank rail"
    }

    # A side carries the pair's whole current at the peak of the swing; each strip's cuts into
    # its bar are sized for it.
    set strip_cuts [expr {int(ceil($current(pair) * $margin / $limit(via) - 1e-9))}]
    set strip_limit [expr {$strip_cuts * $limit(via)}]
    puts [format "current: pair device strips to their bars | Via2 | %d cuts a strip | %.3f mA | %.2f mA | %.2f" \
        $strip_cuts $current(pair) $strip_limit [expr {$strip_limit / $current(pair)}]]

    foreach s {1 -1} side {p n} {
        set sw xms$side
        set gm xm$side
        set cl xmc$side
        set up [expr {$s > 0}]

        mosc $sw sg13_lv_nmos switch $ax [expr {$switch_y * $s}] flip $up cuts $strip_cuts
        mosc $gm sg13_lv_nmos cross $ax [expr {$cross_y * $s}] flip $up cuts $strip_cuts
        mosc $cl sg13_lv_nmos clamp $bx [expr {$clamp_y * $s}] flip [expr {!$up}]

        # tank, sized for the whole pair's current on one side
        set rail_y [expr {$rail * $s}]
        wire m3 $ax [expr {$tank_y * $s}] $ax $rail_y
        foreach n {3 4 5} field {0.8 0.8 1.0} {
            via_field $n $current(pair) $ax $rail_y $field [expr {$s > 0 ? "pair tank tap" : ""}]
        }

        # inner drain
        wire m3 $ax [expr {$drain_y * $s}] $ax [expr {($switch_y - $switch_w / 2.0 - 0.75) * $s}]
        wire m3 $ax [expr {$drain_y * $s}] $bx [expr {$drain_y * $s}]

        # gates: cross-coupled to the other rail, the switch to g, the clamp to en_b
        cross_gate $gm $cross($s) $s
        gate_track $sw $gate
        gate_track $cl $bx

        # rings and sources to vss
        lassign $dev($sw,tap) tx ty
        wire m2 $tx $ty $tx 0
        lassign $dev($cl,tap) tx ty
        via 2 $tx $ty
        wire m3 $tx $ty $vss $ty
        via 3 $vss $ty
        wire m3 $bx [lindex $dev($cl,odd) 2] $bx 0
    }

    # sources to the vss track
    rect m3 [expr {$ax - 0.56}] -0.65 $vss 0.65
    via 2 [lindex $dev(xmsp,tap) 0] 0
    via_field 3 $current(pair) $vss 0 0.6 "pair sources to vss track"
    metal_note "pair sources, metal3 collector" Metal3 $current(pair) 1.3
    metal_note "pair vss track" Metal4 $current(pair) 0.6

    # ENABLE INVERTER
    mosc xmin sg13_lv_nmos pair_invn $bx $inv_y
    mosc xmip sg13_lv_pmos pair_invp $bx [expr {-$inv_y}]
    gate_track xmin $en
    gate_track xmip $en
    set out_n [lindex $dev(xmin,odd) 2]
    set out_p [lindex $dev(xmip,even) 2]
    via 3 $bx $out_n
    via 3 $bx $out_p
    bar_to xmin even $vss
    tap_to xmin $vss
    bar_to xmip odd $vdd
    tap_to xmip $vdd

    # GATE DRIVER
    # g is the rail while en is high; the pMOS's body is the rail too
    set drv_y [expr {$rail + 3.7}]
    mosc xmgn sg13_lv_nmos gate_drvn $bx $drv_y
    mosc xmgp sg13_lv_pmos gate_drvp $bx [expr {-$drv_y}]
    gate_track xmgn $bx
    gate_track xmgp $bx
    set g_n [lindex $dev(xmgn,odd) 2]
    set g_p [lindex $dev(xmgp,odd) 2]
    foreach y [list $g_n $g_p] {
        wire m3 $bx $y $gate $y
        via 3 $gate $y
    }
    bar_to xmgn even $vss
    tap_to xmgn $vss
    bar_to xmgp even $vsw
    tap_to xmgp $vsw

    # TRACKS
    # The long tracks run as far above the axis as below it, so that both rails cross the same
    # lines and the pair may be placed upside down.
    set bottom [expr {-$rail - 5.85}]
    wire m4 $gate $g_n $gate $g_p
    wire m4 $en [expr {-$bottom}] $en $bottom 0.6
    wire m4 $bx $drv_y $bx [expr {-$drv_y}]
    wire m4 $vss [expr {-$bottom}] $vss $bottom 0.6
    wire m4 $vdd [expr {-$bottom}] $vdd $bottom 0.6
    wire m4 $vsw [expr {-$bottom}] $vsw $bottom 0.6
    rails 0 $width

    pin tank_p metal6 [expr {$width / 2.0}] $rail
    pin tank_n metal6 [expr {$width / 2.0}] [expr {-$rail}]
    pin en m4 $en [expr {$bottom + 0.05}]
    pin vss m4 $vss [expr {$bottom + 0.05}]
    pin vdd m4 $vdd [expr {$bottom + 0.05}]
    pin vsw m4 $vsw [expr {$bottom + 0.05}]
    set extent(vco_pair) $width
    set extent(pair_tap) $ax
}

# BAND BANK
# Each bit is mirrored about y = 0 so that tank_p and tank_n see the same wiring: the switch
# straddles the axis, and each half holds one bias resistor under its cap.

set bank(res_y)  3.4                      ;# gap from the axis to a resistor ring
set bank(res_nx) 8                        ;# series segments per bias resistor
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
    global dev bank cap res rail
    lassign [dims bank$k] sw_w sw_l nf
    set side [lindex $cap(bank) $k]
    set ry   $bank(res_y)
    set nx   $bank(res_nx)
    set res_l [expr {round($res(bank) / double($nx) * 1000.0) / 1000.0}]
    set pitch  $bank(pitch)
    set ring_h [expr {$res_l + 1.98}]
    set plate  [expr {$side + 1.2}]

    # inverter
    mosb binvp$k sg13_lv_pmos bank_invp [expr {$x + 0.04}] 0.25
    mosb binvn$k sg13_lv_nmos bank_invn [expr {$x + 0.04}] -2.95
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
    mos bsw$k sg13_lv_nmos [expr {$x + 3.2}] [expr {0.46 - [mos_height bank$k] / 2.0}] $sw_w $sw_l $nf
    lassign $dev(bsw$k,gate) sx sy
    wire m2 $gx 0 $sx 0 0.3
    lassign $dev(bsw$k,even) x0 xn
    set center [expr {($x0 + $xn) / 2.0}]
    lassign $dev(bsw$k,tap) tx ty
    via 2 $tx -0.55

    # control pin line, as far up as down like every line that leaves the strip
    bank_stack 2 4 $gx 0
    rect m4 [expr {$gx - 0.3}] -17 [expr {$gx + 0.3}] 17
    pin b$k m4 $gx -16.8

    set ring_x [expr {$x + 0.2 + ($nx - 1) * $pitch + 1.62}]
    set right  [expr {$ring_x + 0.46}]
    foreach s {1 -1} plate_net {p n} {
        # resistor chain, ends next to the switch
        set ring_y [expr {$s > 0 ? $ry : -$ry - $ring_h}]
        box [format %.3f [expr {$x + 0.2}]]um [format %.3f $ring_y]um \
            [format %.3f [expr {$x + 0.2}]]um [format %.3f $ring_y]um
        magic::gencell sg13g2::rppd rb$k$plate_net w 0.5 l $res_l nx $nx bar 0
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
        set y_bar [expr {$s * ($sw_w / 2.0 + 0.75)}]
        for {set xs $x0} {$xs <= $xn + 0.01} {set xs [expr {$xs + 1.02}]} {
            via 3 $xs $y_bar
            via 4 $xs $y_bar
        }
        wire m4 [expr {$x0 - 0.05}] $y_bar [expr {$xn + 0.05}] $y_bar 0.3
        set cap_x [expr {$center - $plate / 2.0}]
        set cap_y [expr {$s * $rail - $plate / 2.0}]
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
    global extent rail pinwidth
    open_cell vco_bank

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
    rect m4 [expr {$x_ct - 0.5}] -17 [expr {$x_ct + 0.5}] 17
    rect m4 [expr {$x_vss - 0.6}] -17 [expr {$x_vss + 0.6}] 17
    pin ct m4 $x_ct -16.8
    pin vss m4 $x_vss -16.8
    set pinwidth(vco_bank) {ct 1.0 vss 1.2}

    # tank rails
    set w [expr {$x_vss + 1.1}]
    rails 0 $w
    pin tank_p metal6 [expr {$w - 0.8}] $rail
    pin tank_n metal6 [expr {$w - 0.8}] [expr {-$rail}]
    set extent(vco_bank) $w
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
    global cap res extent pinwidth
    open_cell vco_vbias
    set plate [expr {$cap(string) + 1.2}]
    set step [expr {$plate + 0.6}]

    # CAPS
    # Each 5 pF cap is four units, the largest the generator draws, in a 2 x 2 group.
    # A 5 um channel between the two rows of groups takes the top plates down to metal4.
    set columns {}
    foreach k {0 1 2 3} { lappend columns [expr {0.3 + $k * $step}] }
    set rows [list 0.3 [expr {0.3 + $step}] [expr {4.7 + 2 * $step}] [expr {4.7 + 3 * $step}]]
    set edge [expr {[lindex $rows 3] + $plate + 0.3}]
    foreach {group c r} {cs0 0 2  cs2 2 2  cs1 0 0  cf2 2 0} {
        set k 0
        foreach dc {0 1} {
            foreach dr {0 1} {
                set x [lindex $columns [expr {$c + $dc}]]
                set y [lindex $rows [expr {$r + $dr}]]
                box ${x}um ${y}um ${x}um ${y}um
                magic::gencell sg13g2::cap_cmim X${group}_$k w $cap(string) l $cap(string)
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
        foreach {y0 y1} [list {*}[lrange $rows 0 1] {*}[lrange $rows 1 2] {*}[lrange $rows 2 3]] {
            set xs [expr {$y1 - $y0 > $step + 0.5 ? $x + 20.0 : $x + 7.0}]
            rect m5 $xs [expr {$y0 + $plate - 0.1}] [expr {$xs + 1.0}] [expr {$y1 + 0.1}]
        }
    }

    # RESISTORS
    # The string sits under the upper caps, every end on one row just below the top edge.
    set top [expr {$edge - 0.83}]
    set x 1.0
    foreach name {Xrs0 Xrs1 Xrs2 Xrs3 Xrf2} segments {36 20 20 2 26} {
        set length [expr {round([dict get $res(string) $name] / double($segments) * 1000.0) / 1000.0}]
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
    set pinwidth(vco_vbias) {vss 1.0}
    set extent(vco_vbias) [list [expr {[lindex $columns 3] + $plate + 0.3}] $edge]
}

# VARACTOR SLICE
# The p side sits above y = 0 and the n side mirrors it below. Each side has a pMOS whose
# source, drain and well are one node, its coupling cap under the tank rail and its 15 k tap
# resistor beside it. The two resistor rings share their inner edge on y = 0, which carries vss.
proc varactor_slice {index left side} {
    global dev rail res
    lassign [dims var$index] var_w var_l fingers
    set width  [mos_width var$index]
    set tap_l  [expr {$res(tap) / 2.0}]
    set tap_h  [expr {$tap_l / 2.0 + 0.28}]
    set center [expr {$left + $width / 2.0}]
    set plate  [expr {$side + 1.2}]
    set column [expr {$left + $width + 0.6}]

    foreach s {p n} sign {1 -1} {
        # varactor
        set name Mv$s$index
        set y [expr {$sign > 0 ? 1.66 : -0.74 - [mos_height var$index]}]
        mos $name sg13_lv_pmos [expr {$left + 0.46}] $y $var_w $var_l $fingers
        lassign $dev($name,even) x0 xn top
        lassign $dev($name,odd) - - bottom
        lassign $dev($name,tap) xt yt
        wire m3 $xn $top $xt $top
        wire m3 $xn $bottom $xt $bottom
        wire m3 $xt $bottom $xt $top
        via 2 $xt $yt

        # coupling cap
        set yc [expr {$sign * $rail}]
        box [expr {$center - $plate / 2.0}]um [expr {$yc - $plate / 2.0}]um \
            [expr {$center - $plate / 2.0}]um [expr {$yc - $plate / 2.0}]um
        magic::gencell sg13g2::cap_cmim Xcc$s$index w $side l $side

        # bar nearest the cap up to its bottom plate
        set bar  [expr {$sign > 0 ? $top : $bottom}]
        set edge [expr {$yc - $sign * $plate / 2.0}]
        set row  [expr {$edge + $sign * 0.35}]
        rect m4 [expr {$x0 - 0.2}] [expr {min($bar, $row) - 0.15}] \
                [expr {$xn + 0.2}] [expr {max($bar, $row) + 0.15}]
        set pitch [expr {$var_l + 0.38}]
        for {set k 0} {$k < $fingers} {incr k} {
            via 3 [expr {$x0 + ($k + 0.5) * $pitch}] $bar
        }
        set x1 [expr {max($x0, $center - $plate / 2.0 + 0.5)}]
        set x2 [expr {min($xn, $center + $plate / 2.0 - 0.5)}]
        for {set x $x1} {$x <= $x2 + 0.01} {set x [expr {$x + 0.8}]} {
            via 4 $x $row
        }

        # tap resistor, two segments
        set ring_y [expr {$sign > 0 ? 0 : -($tap_l + 1.98)}]
        box [expr {$column + 0.46}]um ${ring_y}um [expr {$column + 0.46}]um ${ring_y}um
        magic::gencell sg13g2::rppd Xrv$s$index w 0.5 l $tap_l nx 2 bar 0
        select cell Xrv$s$index
        lassign [box values] bx1 by1 bx2 by2
        set cx   [expr {($bx1 + $bx2) / 2.0}]
        set near [expr {($by1 + $by2) / 2.0 - $sign * $tap_h}]
        set far  [expr {($by1 + $by2) / 2.0 + $sign * $tap_h}]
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
    rect m4 [expr {$tap - 0.3}] -17 [expr {$tap + 0.3}] 17
    return [list $gx $tap $column]
}

proc draw_vco_var {} {
    global cap extent rail pinwidth
    draw_vco_vbias
    open_cell vco_var

    # SLICES
    set left 1.8
    set gates {}
    set taps {}
    set columns {}
    foreach index {0 1 2} side $cap(coupling) {
        lassign [varactor_slice $index $left $side] gx tap column
        lappend gates $gx
        lappend taps $tap
        lappend columns $column
        set left [expr {$column + 4.12}]
    }
    set ground [expr {$column + 4.42}]
    set width [expr {$ground + 0.8}]

    # TANK RAILS
    rails 0 $width
    pin tank_p metal6 [expr {$width / 2.0}] $rail
    pin tank_n metal6 [expr {$width / 2.0}] [expr {-$rail}]
    set extent(vco_var) $width

    # VTUNE
    wire m2 0.5 0 [lindex $gates end] 0
    stack 2 4 0.5 0
    rect m4 0.2 -17 0.8 17
    pin vtune m4 0.5 -16.8

    # TAPS
    foreach tap $taps name {vg0 vg1 vg2f} {
        pin $name m4 $tap -16.8
    }

    # VSS
    wire m1 [expr {[lindex $columns 0] + 0.5}] 0 $ground 0
    stack 1 4 $ground 0
    rect m4 [expr {$ground - 0.5}] -17 [expr {$ground + 0.5}] 17
    pin vss m4 $ground -16.8
    set pinwidth(vco_var) {vss 1.0}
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
    global dev size cap res current extent pinwidth
    open_cell vco_tail
    set plate [expr {$cap(filter) + 1.2}]
    set height $plate
    set caps_right [expr {2 * $plate}]

    # GATE FILTER CAP
    # One MIM of the whole 10 pF would break the 5625 um2 limit, so it is two halves.
    # The generator stops at 30 um unless its limits are raised.
    foreach {name x} [list cfilt0 0 cfilt1 $plate] {
        box ${x}um 0um ${x}um 0um
        magic::gencell sg13g2::cap_cmim $name w $cap(filter) l $cap(filter) wmax 75 lmax 75
    }
    rect metal6 [expr {$plate - 0.9}] 0.7 [expr {$plate + 0.9}] [expr {$plate - 0.7}]

    # DEVICE ROWS
    # The tail is four equal rows between the enable device above and the dump device below;
    # rows are placed by the lower-left corner of their box, top down, 1.8 apart.
    lassign $size(tail) tail_w tail_l tail_nf
    set size(tail_row) [list [expr {$tail_w / 4.0}] $tail_l [expr {$tail_nf / 4}]]
    if {$tail_nf % 4} { error "the tail's $tail_nf fingers do not split into four rows" }
    set left [expr {$caps_right + 2.2}]
    set right [expr {$left + [mos_width tail_row]}]
    set y [expr {$height - 2.5 - [mos_height enable]}]
    set rows [list men pmos enable $y]
    foreach name {mtail1 mtail2 mtail3 mtail4} {
        set y [expr {$y - 1.8 - [mos_height tail_row]}]
        lappend rows $name pmos tail_row $y
    }
    set y [expr {$y - 1.8 - [mos_height dump]}]
    lappend rows mdump pmos dump $y
    set y [expr {$y - 1.8 - [mos_height dump_load]}]
    lappend rows mload nmos dump_load $y
    foreach {name type key by} $rows {
        set bx [expr {$name in {mtail1 mtail2 mtail3 mtail4} ? $left : $right - [mos_width $key]}]
        mosb $name sg13_lv_$type $key $bx $by
    }
    if {$y < 7.6} { error "the dump load runs into the mirror row" }

    # small devices at the left of the top row and along the bottom row, each a gap after the last
    set place {
        minvn   nmos en_invn 0.0 52.0
        minvp   pmos en_invp 1.0 51.8
        mfast   nmos fast    0.0 3.5
        mpdiode pmos pdiode  1.2 2.5
        mmir    nmos mirror  1.2 3.5
        mbias   nmos bias    1.2 3.5
    }
    set x $left
    foreach {name type key gap by} $place {
        if {$name in {minvn mfast}} { set x $left }
        mosb $name sg13_lv_$type $key [expr {$x + $gap}] $by
        set x [expr {$x + $gap + [mos_width $key]}]
    }

    # pgate tab, dropped to metal4 beside the cap, level with the last tail row
    set island_y [lindex $dev(mtail4,c) 1]
    rect metal6 [expr {$caps_right - 0.9}] [expr {$island_y - 1.25}] \
        [expr {$caps_right + 2.6}] [expr {$island_y + 1.25}]

    # FILTER RESISTOR
    # Folded under the cap to save area, in an even number of segments so that both ends are on
    # the bottom row. The plate above it is vdd, which the filter node is referred to anyway;
    # the mirror devices stay clear of the MIM.
    set rx [expr {$plate + 17.1}]
    set ry 1.65
    set longest [expr {$height - $ry - 3.83}]
    set segments [expr {2 * int(ceil($res(filter) / (2.0 * $longest)))}]
    set seg_length [expr {round($res(filter) / double($segments) * 100.0) / 100.0}]
    if {$rx + 0.98 * $segments > $caps_right - 2.5} { error "the filter resistor does not fit under the cap" }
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
    for {set x [expr {$rx + 2.0}]} {$x < $pgate_end - 1.0} {set x [expr {$x + 8.0}]} { stack 1 3 $x $ry }

    # WELL TIES
    foreach name {minvp men mtail1 mtail2 mtail3 mtail4 mdump mpdiode} {
        to_sheet {*}$dev($name,tap)
    }
    foreach name {minvn mload mmir mbias} { tap_to_source $name }

    # LEFT CHANNEL
    # vss to the inverter, vco_en, en_b and pgate run down beside the devices on metal4.
    set x_vss [expr {$caps_right - 2.2}]
    set x_en [expr {$caps_right - 1.4}]
    set x_enb [expr {$caps_right - 0.6}]
    set x_pgate [expr {$caps_right + 1.3}]

    # TAIL NODE
    # The rows' drains meet on metal3 between rows and on metal4 strips over them; every strip's
    # cuts are sized for the whole current, shared by the strips.
    lassign $dev(men,odd) x0 xn y
    set tail_x1 [expr {$x0 - 0.2}]
    set tail_x2 [expr {$xn + 0.2}]
    join_bars men mtail1 $tail_x1 $tail_x2
    join_bars mtail2 mtail3 $tail_x1 $tail_x2
    join_bars mtail4 mdump $tail_x1 $tail_x2
    lassign $dev(mtail1,even) x0 xn y
    join_bars mtail1 mtail2 [expr {$x0 - 0.2}] [expr {$xn + 0.2}]
    join_bars mtail3 mtail4 [expr {$x0 - 0.2}] [expr {$xn + 0.2}]

    set levels {}
    foreach {upper lower} {men mtail1 mtail2 mtail3 mtail4 mdump} {
        lappend levels [expr {([lindex $dev($upper,odd) 2] + [lindex $dev($lower,even) 2]) / 2.0}]
    }
    set strips 5
    set span [expr {($tail_x2 - $tail_x1) / $strips}]
    set strip_x {}
    for {set k 0} {$k < $strips} {incr k} { lappend strip_x [expr {$tail_x1 + ($k + 0.5) * $span}] }
    set share [expr {$current(tail) / $strips}]
    set label "tail drains to enable, each of $strips strips"
    foreach x $strip_x {
        set reach 0
        foreach y $levels {
            set reach [via_field 3 $share $x $y 1.0 $label]
            set label ""
        }
        set low [expr {[lindex $levels 2] - $reach}]
        set high [expr {[lindex $levels 0] + $reach}]
        rect m4 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
    }
    metal_note "tail node strips, $strips in parallel" Metal4 $current(tail) [expr {$strips * 1.0}]

    # TAIL SOURCES
    # Each vdd bar is half the tail's sources; it rises to the metal5 sheet between the strips and
    # in the tail rows' part left of the strips.
    set points {}
    for {set k 1} {$k < $strips} {incr k} { lappend points [expr {$tail_x1 + $k * $span}] }
    for {set x [expr {$tail_x1 - 3.5}]} {$x > $left + 1.5} {set x [expr {$x - 3.5}]} { lappend points $x }
    set share [expr {$current(tail) / 2.0 / [llength $points]}]
    set label "tail sources to the vdd sheet, each of [expr {2 * [llength $points]}] points"
    foreach name {mtail2 mtail4} {
        set y [lindex $dev($name,even) 2]
        foreach x $points {
            via_field 3 $share $x $y 0.8 $label
            via_field 4 $share $x $y 0.8 $label
            set label ""
        }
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
    set x_ct [expr {($x0 + $xn) / 2.0}]
    set ct_width [width_for $current(tail) 2.5]
    rect m4 [expr {$x_ct - $ct_width / 2.0}] [expr {$y - 0.15}] [expr {$x_ct + $ct_width / 2.0}] $height
    via_field 3 $current(tail) $x_ct [expr {($y + $height - 0.5) / 2.0}] $ct_width "enable drains to the ct pin"
    metal_note "ct pin in the tail" Metal4 $current(tail) $ct_width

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
    # The whole tail current leaves through the dump load while vco_en is low.
    set vss_width [width_for $current(tail) 2.0]
    set x_rail [expr {$right + 1.1 + $vss_width / 2.0}]
    set width [expr {$x_rail + $vss_width / 2.0 + 0.2}]
    rect m3 [expr {$rx - 0.2}] 0.3 [expr {$x_rail + $vss_width / 2.0}] 1.8
    foreach name {mmir mbias} {
        lassign $dev($name,odd) x0 xn y
        rect m3 [expr {$x0 - 0.2}] 1.8 [expr {$xn + 0.66}] [expr {$y + 0.15}]
    }
    lassign $dev(mfast,tap) x y
    wire m2 $x $y $x 1.05
    via 2 $x 1.05
    lassign $dev(mload,odd) x0 xn y
    rect m3 [expr {$x0 - 0.2}] 8.0 [expr {$x_rail + $vss_width / 2.0}] [expr {$y + 0.15}]
    via_field 3 $current(tail) $x_rail [expr {(8.0 + $y + 0.15) / 2.0}] $vss_width "dump load to the vss pin"
    via_field 3 0.2 $x_rail 1.05 $vss_width
    via 3 $x_vss 1.05
    metal_note "vss pin in the tail" Metal4 $current(tail) $vss_width

    # LONG RUNS ON METAL4
    wire m4 $x_vss 1.05 $x_vss [lindex $dev(minvn,odd) 2] 0.4
    rect m4 [expr {$x_en - 0.3}] [lindex $dev(mdump,gate) 1] [expr {$x_en + 0.3}] $height
    wire m4 $x_enb [lindex $dev(mfast,gate) 1] $x_enb $y_enb 0.4
    wire m4 $x_pgate $bottom_end $x_pgate [lindex $dev(mtail1,gate) 1] 0.4
    rect m4 [expr {$x_rail - $vss_width / 2.0}] 0.3 [expr {$x_rail + $vss_width / 2.0}] $height

    set x_ib [expr {$right + 0.49}]
    rect m4 [expr {$x_ib - 0.3}] [lindex $dev(mbias,even) 2] [expr {$x_ib + 0.3}] $height
    lassign $dev(mbias,even) x0 xn y
    wire m3 $xn $y $x_ib $y
    via 3 $x_ib $y

    # VDD SHEET
    # Strips under 30 um wide, so metal5 needs no slits, cut over tail strips and joined at both
    # ends; the pgate island is cut out. Each cut runs beside strips wider than 10 um for more than
    # 10 um, so it is the 0.6 um that rule M5.f asks there (SG13G2 layout rules, section 5.17).
    set sheet_x1 $caps_right
    set pieces [expr {int(ceil(($width - $sheet_x1) / 29.0))}]
    set cut_width 0.6
    rect m5 $sheet_x1 0 $width $height
    set cuts {}
    for {set k 1} {$k < $pieces} {incr k} {
        set target [expr {$sheet_x1 + $k * ($width - $sheet_x1) / $pieces}]
        set best [lindex $strip_x 0]
        foreach x $strip_x { if {abs($x - $target) < abs($best - $target)} { set best $x } }
        box [expr {$best - $cut_width / 2.0}]um 0.9um [expr {$best + $cut_width / 2.0}]um [expr {$height - 0.9}]um
        erase m5
        lappend cuts $best
    }
    metal_note "vdd sheet, each of $pieces strips" Metal5 $current(tail) \
        [expr {($width - $sheet_x1) / $pieces - $cut_width}]
    box [expr {$caps_right}]um [expr {$island_y - 1.25}]um [expr {$caps_right + 2.55}]um [expr {$island_y + 1.25}]um
    erase m5
    rect m5 [expr {$caps_right + 0.3}] [expr {$island_y - 1.0}] [expr {$caps_right + 2.3}] [expr {$island_y + 1.0}]
    rect via5 [expr {$caps_right + 0.55}] [expr {$island_y - 0.75}] [expr {$caps_right + 2.05}] [expr {$island_y + 0.75}]
    via 4 $x_pgate $island_y

    set vdd_width [width_for $current(tail) 2.0]
    set x_vdd [expr {$x_ct - 9.0}]
    # the pin's metal4 and its vias keep at least 0.2 um off a cut, else move to 0.3 um beside it
    foreach x $cuts {
        if {abs($x - $x_vdd) < ($vdd_width + $cut_width) / 2.0 + 0.2} {
            set x_vdd [expr {$x - ($vdd_width + $cut_width) / 2.0 - 0.3}]
        }
    }
    rect m4 [expr {$x_vdd - $vdd_width / 2.0}] [expr {$height - 2.9}] [expr {$x_vdd + $vdd_width / 2.0}] $height
    via_field 4 $current(tail) $x_vdd [expr {$height - 1.3}] $vdd_width "vdd pin to the sheet"
    metal_note "vdd pin in the tail" Metal4 $current(tail) $vdd_width

    # PINS
    set y_pin [expr {$height - 0.2}]
    pin vdd m4 $x_vdd $y_pin
    pin vss m4 $x_rail $y_pin
    pin ct m4 $x_ct $y_pin
    pin ib_vco m4 $x_ib $y_pin
    pin vco_en m4 $x_en $y_pin
    set extent(vco_tail) [list $width $height]
    set pinwidth(vco_tail) [list vdd $vdd_width vss $vss_width ct $ct_width ib_vco 0.6 vco_en 0.6]
}

# GATE RAIL
# The stack, its mirror and the filter's bypass in one column, the 1 M resistor folded beside it,
# all under the 18.75 pF of three rows of five units. Tracks on metal4 run up the column, vco_en
# and ib_vco to its left, vss, vdd, rbias, rstack and vsw to its right, and the pin lines leave
# at the top edge.
proc draw_vco_rail {} {
    global dev cap res extent pinwidth
    open_cell vco_rail
    set plate [expr {$cap(rail) + 1.2}]
    set step [expr {$plate + 0.6}]

    # CAPS
    set columns {}
    foreach k {0 1 2 3 4} { lappend columns [expr {0.3 + $k * $step}] }
    set rows {}
    foreach k {0 1 2} { lappend rows [expr {0.3 + $k * $step}] }
    set k 0
    foreach x $columns {
        foreach y $rows {
            box ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::cap_cmim Xcr$k w $cap(rail) l $cap(rail)
            incr k
        }
    }
    foreach y $rows {
        set yc [expr {$y + $plate / 2.0}]
        foreach x [lrange $columns 1 end] {
            rect metal6 [expr {$x - 1.6}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
            rect m5 [expr {$x - 0.7}] [expr {$y + 7.0}] [expr {$x + 0.1}] [expr {$y + 8.0}]
        }
    }
    foreach y0 [lrange $rows 0 end-1] y1 [lrange $rows 1 end] {
        foreach x $columns {
            set xc [expr {$x + $plate / 2.0}]
            rect metal6 [expr {$xc - 1.0}] [expr {$y1 - 1.6}] [expr {$xc + 1.0}] [expr {$y1 + 1.0}]
            rect m5 [expr {$x + 7.0}] [expr {$y0 + $plate - 0.1}] [expr {$x + 8.0}] [expr {$y1 + 0.1}]
        }
    }
    set plates_top [expr {[lindex $rows end] + $plate}]

    # TRACKS
    # under the third cap column, whose top plate the vsw tongue meets
    set cx 77.0
    array set track [list vco_en 73.5 ib_vco 74.3 vss 79.5 vdd 80.3 rbias 81.1 rstack 81.9 vsw 82.7]

    # STACK COLUMN
    # bottom up: mirror, pMOS diode, leg, bypass, lower and upper diode
    set y 2.0
    foreach {name type key} {
        xmrm  nmos rail_mir
        xmrp  pmos rail_pdio
        xmrl  pmos rail_leg
        xmrfast pmos rail_fast
        xmr2  nmos rail_stack
        xmr1  nmos rail_stack
    } {
        set h [mos_height $key]
        mosc $name sg13_lv_$type $key $cx [expr {$y + $h / 2.0}]
        set y [expr {$y + $h + 1.2}]
    }

    gate_track xmrm $track(ib_vco)
    bar_to xmrm even $track(rbias)
    bar_to xmrm odd $track(vss)
    tap_to xmrm $track(vss)

    diode xmrp
    bar_to xmrp even $track(rbias)
    bar_to xmrp odd $track(vdd)
    tap_to xmrp $track(vdd)

    lassign $dev(xmrp,gate) gx gp
    lassign $dev(xmrl,gate) gx gl
    wire m2 $gx $gp $gx $gl 0.2
    bar_to xmrl even $track(rstack)
    bar_to xmrl odd $track(vdd)
    tap_to xmrl $track(vdd)

    gate_track xmrfast $track(vco_en)
    bar_to xmrfast even $track(vsw)
    bar_to xmrfast odd $track(rstack)
    tap_to xmrfast $track(vdd)

    diode xmr2
    bar_to xmr2 odd $track(vss)
    tap_to xmr2 $track(vss)
    diode xmr1
    bar_to xmr1 even $track(rstack)
    tap_to xmr1 $track(vss)
    lassign $dev(xmr1,odd) x0 xn upper_mid
    lassign $dev(xmr2,even) x0 xn lower_mid
    rect m3 [expr {$x0 - 0.05}] [expr {$lower_mid - 0.15}] [expr {$xn + 0.05}] [expr {$upper_mid + 0.15}]

    # FILTER RESISTOR
    set segments 36
    set length [expr {round($res(rail) / double($segments) * 100.0) / 100.0}]
    lassign [folded_resistor xrr 1.0 [expr {$plates_top - 2.0}] $segments $length] first last yt
    wire m3 $last $yt $track(rstack) $yt
    via 3 $track(rstack) $yt
    set hop [expr {$yt + 1.5}]
    wire m3 $first $yt $first $hop
    wire m3 $first $hop $track(vsw) $hop
    via 3 $track(vsw) $hop
    set ring_x [expr {($first + $last) / 2.0}]
    set ring_y [expr {$yt + 0.71}]
    via 1 $ring_x $ring_y
    via 2 $ring_x $ring_y
    rect m2 [expr {$ring_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_y + 0.2}]
    wire m3 $ring_x $ring_y $track(vss) $ring_y
    via 3 $track(vss) $ring_y

    # TOP PLATES TO METAL4
    set island [expr {$plates_top + 1.6}]
    set xt [expr {$track(vsw) - 1.8}]
    rect metal6 [expr {$xt - 1.2}] [expr {$plates_top - 1.3}] [expr {$xt + 1.2}] [expr {$island + 1.2}]
    rect m5 [expr {$xt - 1.2}] [expr {$island - 1.2}] [expr {$xt + 2.3}] [expr {$island + 1.2}]
    rect via5 [expr {$xt - 0.75}] [expr {$island - 0.75}] [expr {$xt + 0.75}] [expr {$island + 0.75}]
    via 4 $track(vsw) $island
    via 4 $track(vss) [expr {$plates_top - 0.3}]

    # PIN LINES
    set edge [expr {$island + 1.7}]
    set lines [list \
        vco_en [lindex $dev(xmrfast,gate) 1] $edge \
        ib_vco [lindex $dev(xmrm,gate) 1] $edge \
        vss [lindex $dev(xmrm,odd) 2] $edge \
        vdd [lindex $dev(xmrp,odd) 2] $edge \
        rbias [lindex $dev(xmrm,even) 2] [lindex $dev(xmrp,even) 2] \
        rstack [lindex $dev(xmrl,even) 2] $yt \
        vsw [lindex $dev(xmrfast,even) 2] $edge]
    foreach {net from to} $lines {
        rect m4 [expr {$track($net) - 0.2}] [expr {$from - 0.15}] [expr {$track($net) + 0.2}] $to
        if {$to == $edge} { pin $net m4 $track($net) [expr {$edge - 0.2}] }
    }
    set pinwidth(vco_rail) {vco_en 0.4 ib_vco 0.4 vss 0.4 vdd 0.4 vsw 0.4}
    set extent(vco_rail) [list [expr {[lindex $columns end] + $plate + 0.3}] $edge]
}

# TOP
# The strip between the tank rails has the coil's port at its middle: eight pairs, the bank and
# the varactors, eight pairs. Every other pair is placed upside down, so that each rail meets
# either side of the pair cell equally often. Below the strip a bus per net on metal3, each
# cell's metal4 pin dropping to its bus; the tail and the varactors' bias string sit under the
# buses, pins up, with the tail's ct pin as near the port as the lines above allow.

# whether a metal4 line of the given width at x keeps clear of the lines already drawn
proc clear {x width} {
    global taken
    foreach line $taken {
        lassign $line lo hi
        if {$x + $width / 2.0 + 0.25 > $lo && $x - $width / 2.0 - 0.25 < $hi} { return 0 }
    }
    return 1
}

# the smallest shift, in steps of 0.1 um, at which every pin line of a cell placed at x clears;
# either way, or only to the right
proc clear_shift {cell x nets {way both}} {
    global pinat pinwidth taken
    set before $taken
    for {set step 0} {$step < 200} {incr step} {
        if {$way eq "both"} {
            set shift [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        } else {
            set shift [expr {$step * 0.1}]
        }
        set ok 1
        foreach {net current} $nets {
            set width 0.6
            if {[info exists pinwidth($cell)] && [dict exists $pinwidth($cell) $net]} {
                set width [dict get $pinwidth($cell) $net]
            }
            set at [expr {$x + $shift + [lindex $pinat($cell,$net) 0]}]
            if {![clear $at $width]} { set ok 0; break }
            lappend taken [list [expr {$at - $width / 2.0}] [expr {$at + $width / 2.0}]]
        }
        set taken $before
        if {$ok} { return $shift }
    }
    error "no clear place for the pin lines of $cell near x = $x"
}

# a metal4 line from a pin to its bus; a line that carries current lands on a field of cuts
proc bus_tap {x y_from net width {current 0} {name ""}} {
    global taken bus bus_width span
    if {![clear $x $width]} { error "a metal4 line at x = $x would touch another" }
    wire m4 $x $y_from $x $bus($net) $width
    if {$current > 0} {
        set reach [via_field 3 $current $x $bus($net) $width $name]
        if {$reach > $bus_width($net) / 2.0} { error "the cuts of $name overhang the $net bus" }
    } else {
        via 3 $x $bus($net)
    }
    lappend taken [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    lassign $span($net) lo hi
    set span($net) [list [expr {min($lo, $x - $width / 2.0)}] [expr {max($hi, $x + $width / 2.0)}]]
}

# a cell at (x, y) with the named pins dropped or raised to their buses; each entry is the net
# and the current in mA that its tap carries (0 for a lone via). A cell turned upside down
# ("v") must have its pin lines drawn as far up as down.
proc place {cell x y nets {turn ""}} {
    global pinat pinwidth
    box 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent ${x}um ${y}um
    foreach {net current} $nets {
        lassign $pinat($cell,$net) px py
        set width 0.6
        if {[info exists pinwidth($cell)] && [dict exists $pinwidth($cell) $net]} {
            set width [dict get $pinwidth($cell) $net]
        }
        set name [expr {$current > 0 ? "$net pin of $cell to its bus" : ""}]
        bus_tap [expr {$x + $px}] [expr {$y + $py}] $net $width $current $name
    }
}

proc draw_vco_core {} {
    global bus bus_width span taken extent pinat current rail rail_width
    set taken {}

    # BUSES
    # From the top down; the three that carry the tail's current are sized for it.
    set wide [width_for $current(tail) 3.0]
    set y [expr {-$rail - 7.5}]
    foreach net {vss vdd vsw ct vco_en ib_vco vtune vg0 vg1 vg2f b0 b1 b2 b3} {
        set bus_width($net) [expr {$net in {vss vdd ct} ? $wide : 0.6}]
        set bus($net) [expr {$y - $bus_width($net) / 2.0}]
        set span($net) {1e9 -1e9}
        set y [expr {$y - $bus_width($net) - 0.4}]
    }
    set lowest $y
    foreach net {vss vdd ct} { metal_note "$net bus" Metal3 $current(tail) $wide }

    # STRIP
    open_cell vco_core
    set pitch $extent(vco_pair)
    set width [expr {16 * $pitch + $extent(vco_bank) + $extent(vco_var)}]
    set middle [expr {$width / 2.0}]
    lassign $pinat(vco_pair,en) en_x
    set x 0.0
    for {set k 0} {$k < 16} {incr k} {
        if {$k == 8} {
            place vco_bank $x 0 {b3 0 b2 0 b1 0 b0 0 ct 0 vss 0}
            set x [expr {$x + $extent(vco_bank)}]
            place vco_var $x 0 {vtune 0 vg0 0 vg1 0 vg2f 0 vss 0}
            set x [expr {$x + $extent(vco_var)}]
        }
        place vco_pair $x 0 [list vss $current(pair) vdd 0 vsw 0] [expr {$k % 2 ? "v" : ""}]
        wire m4 [expr {$x + $en_x}] [lindex $pinat(vco_pair,en) 1] [expr {$x + $en_x}] [expr {$lowest - 0.7}] 0.6
        pin m$k m4 [expr {$x + $en_x}] [expr {$lowest - 0.5}]
        lappend taken [list [expr {$x + $en_x - 0.3}] [expr {$x + $en_x + 0.3}]]
        set x [expr {$x + $pitch}]
    }

    # UNDER THE BUSES
    lassign $extent(vco_tail) tail_width tail_height
    lassign $extent(vco_vbias) vbias_width vbias_height
    set top [expr {$lowest - 6.8}]
    set tail_x [expr {$middle - [lindex $pinat(vco_tail,ct) 0]}]
    set nets [list vco_en 0 ib_vco 0 vdd $current(tail) ct $current(tail) vss $current(tail)]
    set tail_x [expr {$tail_x + [clear_shift vco_tail $tail_x $nets]}]
    place vco_tail $tail_x [expr {$top - $tail_height}] $nets
    set vbias_x [expr {$tail_x + $tail_width + 1.7}]
    set nets {vss 0 vg0 0 vg1 0 vdd 0 vg2f 0}
    set vbias_x [expr {$vbias_x + [clear_shift vco_vbias $vbias_x $nets right]}]
    place vco_vbias $vbias_x [expr {$top - $vbias_height}] $nets

    # the gate rail under the tail's cap, its lines up through the tail's free metal4
    lassign $extent(vco_rail) rail_cell_width rail_cell_height
    set rail_x $tail_x
    set nets {vco_en 0 ib_vco 0 vss 0 vdd 0 vsw 0}
    set rail_x [expr {$rail_x + [clear_shift vco_rail $rail_x $nets right]}]
    place vco_rail $rail_x [expr {$top - $tail_height - 1.5 - $rail_cell_height}] $nets

    # BUSES AND PORTS
    # vdd and ct are labelled where the tail's pins meet their buses, vss under the coil's port.
    set ports [dict create \
        vdd [expr {$tail_x + [lindex $pinat(vco_tail,vdd) 0]}] \
        ct [expr {$tail_x + [lindex $pinat(vco_tail,ct) 0]}] \
        vss $middle]
    puts [format "ct: the tail's tap %.2f um from the port" [expr {[dict get $ports ct] - $middle}]]
    foreach net [array names bus] {
        lassign $span($net) lo hi
        set lo [expr {min($lo, 0.5)}]
        wire m3 $lo $bus($net) $hi $bus($net) $bus_width($net)
        pin $net m3 [expr {[dict exists $ports $net] ? [dict get $ports $net] : $lo + 0.1}] $bus($net)
    }
    rails 0 $width
    pin tank_p metal6 $middle $rail
    pin tank_n metal6 $middle [expr {-$rail}]
    metal_note "tank rail, each" TopMetal1 [expr {$current(tail) / 2.0}] $rail_width

    puts [format "rail: %.1f um from the port to each end, %.1f um wide" $middle $rail_width]
    puts [format "rail: farthest pair's tank tap %.1f um from the port" \
        [expr {$middle - $extent(pair_tap)}]]

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "size: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    writeall force
    gds write vco_core.gds
}

# RUN
gds readonly true
draw_vco_pair
draw_vco_bank
draw_vco_var
draw_vco_tail
draw_vco_rail
draw_vco_core
quit -noprompt
