# ============================================================================
# piestack_core.tcl    Magic drawing of the stacking switch core
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#       layout/piestack_core.tcl   (run in build/layout, writes piestack_core.gds)
#
# Columns from left to right hold paths 0, 2, 1 and 3. Paths 2 and 3 are
# mirror images of paths 0 and 1, so lo_k and lo_k+2 each meet their two
# switch gates half a column either side of their own driver stem.

snap internal
load piestack_core -force
box values 0 0 0 0

# ---------------------------------------------------------------- grid
set finger     0.51                ;# drain-to-drain pitch of the fet generator
set pitch      50.0                ;# path column
set gap        4.5                 ;# switch centre to column centre
set switch_y   26.0                ;# switch row centre
set switch_f   3.0                 ;# switch finger width
set cap_half   22.6                ;# metal5 plate of the 44 um cmim
set vss_bottom 2.0                 ;# driver nmos ring bottom
set vdd_top    14.7                ;# driver pmos ring top
set channel    [expr {($vss_bottom + 4.51 + $vdd_top - 5.18) / 2.0}]  ;# between the tallest rings
set track_high 20.4                ;# lo0 and lo1
set track_low  18.4                ;# lo2 and lo3

# ---------------------------------------------------------------- helpers
proc um {value} { return [format %.3fum $value] }

proc paint_box {layer x1 y1 x2 y2} {
    set left  [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low   [expr {min($y1, $y2)}]
    set high  [expr {max($y1, $y2)}]
    box values [um $left] [um $low] [um $right] [um $high]
    paint $layer
}

# square contact of side size centred on (x, y)
proc via {layer x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Places a generator fet centred on (x, y) and straps it on metal2: odd
# diffusions (the inner ones) to the upper strap, even ones to the lower.
# Returns the x extents of the diffusions and the two strap bands.
proc fet {kind name f nf x y} {
    global finger
    # guard ring centre line
    set half_w [expr {$nf / 2.0 * $finger + $finger}]
    set half_h [expr {$f / 2.0 + 0.59}]
    box values [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]] \
               [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]]
    magic::gencell sg13g2::sg13_lv_$kind $name w $f l 0.13 nf $nf m 1 \
        conn_gates 1 guard 1 viasrc 0 viadrn 0
    set edge  [expr {$nf / 2.0 * $finger}]
    set inner [expr {$f / 2.0 - 0.2}]
    set odd   [list [expr {$y + 0.15}] [expr {$y + $inner}]]
    set even  [list [expr {$y - $inner}] [expr {$y - 0.15}]]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set xs [expr {$x - $edge + $stripe * $finger}]
        set band [expr {$stripe % 2 ? $odd : $even}]
        paint_box via1 [expr {$xs - 0.13}] [lindex $band 0] [expr {$xs + 0.13}] [lindex $band 1]
    }
    set left  [expr {$x - $edge - 0.13}]
    set right [expr {$x + $edge + 0.13}]
    return [list $left $right $odd $even]
}

# Rails keep clear of the guard rings and reach them through short stubs,
# because a wide rail merged with a ring needs 0.22 um to the gate strap
# inside it (M1.e).
proc tie {x rail ring} {
    paint_box metal1 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $ring
}

# metal2 strap band from x1 to x2
proc strap {band x1 x2} {
    paint_box metal2 $x1 [lindex $band 0] $x2 [lindex $band 1]
}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

# ---------------------------------------------------------------- lo driver
# Three inverters in a row away from the output stem at x0, towards side
# (+1 right, -1 left). Nmos ring bottoms line up on the vss rail and pmos
# ring tops on the vdd rail.
proc driver {k x0 side track} {
    global vss_bottom vdd_top channel finger
    # stage: pmos finger, pmos fingers, nmos finger, nmos fingers
    set stages {{3 24 2.5 12} {4 10 3 6} {2.5 8 2 4}}
    set lane $x0
    set offset 1.5
    foreach stage $stages number {3 2 1} {
        lassign $stage pf pn nf nn
        set half [expr {$pn / 2.0 * $finger + $finger}]
        set center [expr {$x0 + $side * ($offset + $half)}]
        set py [expr {$vdd_top - $pf / 2.0 - 0.59}]
        set ny [expr {$vss_bottom + $nf / 2.0 + 0.59}]
        lassign [fet pmos drv${k}_p$number $pf $pn $center $py] pleft pright podd peven
        lassign [fet nmos drv${k}_n$number $nf $nn $center $ny] nleft nright nodd neven
        set near [expr {$side > 0 ? $pleft : $pright}]
        set far  [expr {$side > 0 ? $pright : $pleft}]
        set nnear [expr {$side > 0 ? $nleft : $nright}]
        set nfar  [expr {$side > 0 ? $nright : $nleft}]

        # drains to the output lane on the stem side
        strap $podd $lane $far
        strap $nodd $lane $nfar
        via via2 $lane [middle $podd]
        via via2 $lane [middle $nodd]
        paint_box metal3 [expr {$lane - 0.3}] [middle $nodd] [expr {$lane + 0.3}] [middle $podd]

        # sources to the rails on the far side
        # Straps start 0.1 um before the near diffusion, because some finger
        # widths put a via1 cut at the strap corner (M2.c1).
        set rail [expr {$far + $side * 0.95}]
        strap $peven [expr {$near - $side * 0.1}] [expr {$rail + $side * 0.3}]
        strap $neven [expr {$nnear - $side * 0.1}] [expr {$rail + $side * 0.3}]
        paint_box metal2 [expr {$rail - 0.3}] [middle $peven] [expr {$rail + 0.3}] [expr {$vdd_top + 1.1}]
        via via1 $rail [expr {$vdd_top + 0.85}] 0.4
        paint_box metal2 [expr {$rail - 0.3}] [middle $neven] [expr {$rail + 0.3}] [expr {$vss_bottom - 1.1}]
        via via1 $rail [expr {$vss_bottom - 0.85}] 0.4

        # guard rings to the rails
        tie $center [expr {$vdd_top + 0.5}] $vdd_top
        tie $center [expr {$vss_bottom - 0.5}] $vss_bottom

        # gate bar between the facing gate straps
        set gate_low  [expr {$ny + $nf / 2.0 + 0.12}]
        set gate_high [expr {$py - $pf / 2.0 - 0.12}]
        paint_box metal2 [expr {$center - 0.3}] $gate_low [expr {$center + 0.3}] $gate_high
        via via2 $center $channel

        # input from the lane of the stage before, or the ph port
        set input [expr {$rail + $side * 1.2}]
        paint_box metal3 [expr {$center - 0.3}] [expr {$channel - 0.3}] $input [expr {$channel + 0.3}]
        if {$number == 1} {
            paint_box metal3 [expr {$input - 0.3}] [expr {$channel - 0.3}] \
                [expr {$input + 0.3}] [expr {$vss_bottom - 1.5}]
            port_label ph$k metal3 $input [expr {$vss_bottom - 1.2}]
        }
        set lane $input
        set offset [expr {abs($input - $x0) + 1.0}]
    }

    # pmos well over the whole row
    set end [expr {$x0 + $side * ($offset + 0.5)}]
    paint_box nwell [expr {$x0 + $side * 0.8}] [expr {$vdd_top - 5.55}] $end [expr {$vdd_top + 0.35}]

    # output stem to its track
    paint_box metal3 [expr {$x0 - 0.3}] [expr {$vss_bottom + 1.0}] [expr {$x0 + 0.3}] [expr {$track + 0.3}]
    via via3 $x0 $track
}

# ---------------------------------------------------------------- path
# Column centre xc, side +1 puts the grounding switch right of the transfer
# switch. Returns the gate x of the grounding and transfer switches.
proc path {k xc side} {
    global gap switch_y switch_f cap_half
    set xg [expr {$xc + $side * $gap}]
    set xt [expr {$xc - $side * $gap}]
    lassign [fet nmos mg$k $switch_f 10 $xg $switch_y] gleft gright godd geven
    lassign [fet nmos mt$k $switch_f 10 $xt $switch_y] tleft tright todd teven

    # n_k: both drain straps joined across the column centre
    strap $godd [expr {min($gleft, $tleft)}] [expr {max($gright, $tright)}]
    via via2 $xc [middle $godd]
    set island [expr {$switch_y + 2.6}]
    set plate  [expr {$switch_y + 6.0}]
    paint_box metal3 [expr {$xc - 0.4}] [middle $godd] [expr {$xc + 0.4}] [expr {$island + 1.0}]
    paint_box metal3 [expr {$xc - 1.5}] $island [expr {$xc + 1.5}] [expr {$island + 3.0}]
    paint_box metal4 [expr {$xc - 1.5}] $island [expr {$xc + 1.5}] [expr {$island + 3.0}]
    paint_box metal5 [expr {$xc - 1.5}] $island [expr {$xc + 1.5}] [expr {$island + 3.0}]
    via via3 [expr {$xc - 0.8}] [expr {$island + 0.7}]
    via via4 [expr {$xc + 0.8}] [expr {$island + 0.7}]
    via via5 $xc [expr {$island + 2.2}] 1.0
    paint_box metal6 [expr {$xc - 1.5}] [expr {$island + 1.2}] [expr {$xc + 1.5}] [expr {$plate + 4.0}]

    # C_R, top plate on n_k
    set yc [expr {$plate + $cap_half}]
    box values [um [expr {$xc - $cap_half}]] [um $plate] [um [expr {$xc - $cap_half}]] [um $plate]
    magic::gencell sg13g2::cap_cmim cr$k w 44 l 44 wmax 50 lmax 50

    # grounding switch source to the switch vss rail, outer side
    set outer [expr {$side > 0 ? $gright : $gleft}]
    set lane [expr {$outer + $side * 0.85}]
    strap $geven [expr {$side > 0 ? $gleft : $gright}] [expr {$lane + $side * 0.3}]
    paint_box metal2 [expr {$lane - 0.3}] [middle $geven] [expr {$lane + 0.3}] [expr {$switch_y - 3.1}]
    via via1 $lane [expr {$switch_y - 2.9}] 0.4

    # transfer switch source is bb_k, outer side
    set outer [expr {$side > 0 ? $tleft : $tright}]
    set lane [expr {$outer - $side * 0.85}]
    strap $teven [expr {$side > 0 ? $tright : $tleft}] [expr {$lane - $side * 0.3}]
    paint_box metal2 [expr {$lane - 0.3}] [middle $teven] [expr {$lane + 0.3}] [expr {$switch_y + 1.5}]
    port_label bb$k metal2 $lane [expr {$switch_y + 1.0}]

    # gate pads below the switches
    foreach xs [list $xg $xt] {
        paint_box metal2 [expr {$xs - 2.55}] [expr {$switch_y - $switch_f / 2.0 - 0.12}] \
            [expr {$xs + 2.55}] [expr {$switch_y - $switch_f / 2.0 - 1.3}]
        via via2 $xs [expr {$switch_y - $switch_f / 2.0 - 1.0}]
        tie $xs [expr {$switch_y - $switch_f / 2.0 - 1.1}] [expr {$switch_y - $switch_f / 2.0 - 0.59}]
    }
    return [list $xg $xt]
}

# lo_k: stem at the middle of its two gates, equal drops from the track
proc lo_route {k xa xb track} {
    global switch_y switch_f
    set gate [expr {$switch_y - $switch_f / 2.0 - 1.0}]
    paint_box metal4 $xa [expr {$track - 0.3}] $xb [expr {$track + 0.3}]
    foreach xs [list $xa $xb] {
        paint_box metal4 [expr {$xs - 0.3}] [expr {$track - 0.3}] [expr {$xs + 0.3}] [expr {$track + 0.3}]
        paint_box metal3 [expr {$xs - 0.3}] [expr {$track - 0.3}] [expr {$xs + 0.3}] [expr {$gate + 0.3}]
        via via3 $xs $track
    }
    port_label lo$k metal4 [expr {($xa + $xb) / 2.0}] $track
}

# ---------------------------------------------------------------- core
set width [expr {4 * $pitch}]

# columns: paths 0 and 2 form the left pair, 1 and 3 the right pair
set gates(0) [path 0 [expr {0.5 * $pitch}]  1]
set gates(2) [path 2 [expr {1.5 * $pitch}] -1]
set gates(1) [path 1 [expr {2.5 * $pitch}]  1]
set gates(3) [path 3 [expr {3.5 * $pitch}] -1]

# lo_k drives the grounding switch of path k and the transfer switch of k+2
foreach {k track} [list 0 $track_high 1 $track_high 2 $track_low 3 $track_low] {
    set partner [expr {($k + 2) % 4}]
    set xa [lindex $gates($k) 0]
    set xb [lindex $gates($partner) 1]
    lo_route $k [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] $track
    set stem [expr {($xa + $xb) / 2.0}]
    set pair_centre [expr {$k % 2 ? 3.0 * $pitch : $pitch}]
    driver $k $stem [expr {$stem > $pair_centre ? 1 : -1}] $track
}

# rf tree on metal5: equal stubs, pair bars and one bar between the pairs
set top [expr {$switch_y + 6.0 + 2 * $cap_half}]
foreach column {0.5 1.5 2.5 3.5} {
    set xc [expr {$column * $pitch}]
    paint_box metal5 [expr {$xc - 1.0}] [expr {$top - 0.5}] [expr {$xc + 1.0}] [expr {$top + 3.0}]
}
foreach pair {1.0 3.0} {
    set xp [expr {$pair * $pitch}]
    paint_box metal5 [expr {$xp - 0.5 * $pitch - 1.0}] [expr {$top + 1.0}] \
        [expr {$xp + 0.5 * $pitch + 1.0}] [expr {$top + 3.0}]
    paint_box metal5 [expr {$xp - 1.0}] [expr {$top + 1.0}] [expr {$xp + 1.0}] [expr {$top + 8.0}]
}
paint_box metal5 [expr {$pitch - 1.0}] [expr {$top + 6.0}] [expr {3 * $pitch + 1.0}] [expr {$top + 8.0}]
port_label rf metal5 [expr {2 * $pitch}] [expr {$top + 7.0}]

# rails: driver vss and vdd, switch vss, joined at both ends
paint_box metal1 0 [expr {$vss_bottom - 1.3}] $width [expr {$vss_bottom - 0.4}]
paint_box metal1 0 [expr {$vdd_top + 0.4}] $width [expr {$vdd_top + 1.3}]
paint_box metal1 0 [expr {$switch_y - 3.4}] $width [expr {$switch_y - $switch_f / 2.0 - 0.99}]
foreach x [list 1.0 [expr {$width - 1.0}]] {
    paint_box metal2 [expr {$x - 0.5}] [expr {$vss_bottom - 1.2}] [expr {$x + 0.5}] [expr {$switch_y - 2.6}]
    via via1 $x [expr {$vss_bottom - 0.85}] 0.6
    via via1 $x [expr {$switch_y - 2.9}] 0.4
}
port_label vss metal1 [expr {$width / 2.0}] [expr {$vss_bottom - 0.85}]
port_label vdd metal1 [expr {$width / 2.0}] [expr {$vdd_top + 0.85}]

# ---------------------------------------------------------------- write
select top cell
save piestack_core
gds write piestack_core.gds
quit -noprompt
