# lna_core.tcl: the drawing of lna_core (input device M1, cascode M2, mirror reference
# Mb) in Magic. Ports G S D BIAS VDD VSS. Devices come from the
# kit's generator (sg13g2::sg13_lv_nmos through magic::gencell);
# every wire, via and strap below is painted by hand with the helpers of draw.tcl.
#   OUT=build/layout/lna_core magic -dnull -noconsole -rcfile $MAGICRC layout/lna_core.tcl
# (`make build/layout/lna_core.gds`) writes OUT/lna_core.gds.
#
# Floor plan (x to the right, y up; the M1 row's diffusion spans y = 0 to 4 um):
#   left        the G via stack (Metal2 up to TopMetal1, port G on its TopMetal1
#               pad) and the S tab (Metal5, port S), then the p+ substrate ring
#   row 1       dummy | M1 x8 | Mb | M1 x10 | Mb | M1 x10 | Mb | M1 x8 | dummy, one
#               gate pitch (0.51 um) throughout; S strapped on Metal3 + Metal4 over it
#   below it    G bar (Metal2 to Metal4), then the BIAS bus (Metal2), then the ring
#   gap         C: one short Metal2 bridge per drain column, joined on Metal3; Mb's
#               and the dummies' gate contacts
#   row 2       M2 in four segments straight above M1's, gates on the VDD bar on top
#   top         D bus (Metal3 to Metal5), port D at the cell's top edge
#
# psd/psc: p+ substrate diffusion/contact (Magic's names of the layers: draw.tcl).

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- helpers ---------------------------------------------------------------------

# Gate pitch of the row (the generator's finger pitch for l = 0.13 um, w = 4 um):
# x of the gate centre in slot s.
set ::lna_pitch 0.51
proc lna_x {s} {
    return [expr {$s * $::lna_pitch}]
}

# One generated sg13_lv_nmos of nf fingers of 4 um, its first gate in slot s0 and
# its diffusion's bottom edge at ydb. side: "bot" (gate contacts below the row) or
# "top" (above). The generator puts the instance's lower-left corner at the box:
# 0.405 um left of the first gate, and 0.37 um (contacts below) or 0.18 um (poly
# end only) below the diffusion.
proc lna_nmos {name nf s0 ydb side viagate viasd} {
    set x [expr {[lna_x $s0] - 0.405}]
    if {$side eq "bot"} {
        set y [expr {$ydb - 0.37}]
        set tc 0
        set bc 1
    } else {
        set y [expr {$ydb - 0.18}]
        set tc 1
        set bc 0
    }
    box values [draw_snap $x]um [draw_snap $y]um [draw_snap $x]um [draw_snap $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name w 4 l 0.13 nf $nf m 1 guard 0 \
        topc $tc botc $bc viagate $viagate viasrc $viasd viadrn $viasd \
        conn_gates 0 doports 0
}

# A via area of one type with its two metals around it (the metals 0.06 um wider).
proc lna_via {via lo hi x1 y1 x2 y2} {
    draw_rect $lo [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    draw_rect $hi [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    draw_rect $via $x1 $y1 $x2 $y2
}

# ---- lna_core ----------------------------------------------------------------------
proc draw_lna_core {} {
    draw_start lna_core
    box values 0 0 0 0

    set y1b 0.0            ;# M1/Mb row: diffusion y = 0 .. 4
    set y1t 4.0
    set y2b 4.54           ;# M2 row: the least gap that keeps the poly ends 0.18 apart
    set y2t 8.54

    # The M1/Mb row, slot by slot (gate centres 0.51 um apart, all fingers vertical):
    # M1 in segments of 8, 10, 10, 8 fingers, each with S diffusions at both ends;
    # Mb's three single fingers in the slots between them, each in its own diffusion
    # (M1's S and Mb's VSS can't share one), one empty slot on either side (the
    # 0.21 um diffusion space fits in one pitch), so every gate stays on the pitch.
    # Order: M1 8 | Mb | M1 10 | Mb | M1 10 | Mb | M1 8: Mb's centroid and M1's
    # both at the row's centre; the outer Mb fingers mirror each other.
    set segs {{1 8} {12 10} {25 10} {38 8}}   ;# first gate slot, fingers
    set mbs {{10 9.5 10.5} {23 22.5 23.5} {36 36.5 35.5}} ;# gate, VSS and BIAS diffusions
    set sL -0.5            ;# outer diffusion of the left dummy
    set sR 46.5            ;# outer diffusion of the right dummy

    # M1: gate contacts below the row only, away from C (no Miller C added on top);
    # its diffusion strips are Metal1 alone, the vias to S and C are drawn below,
    # each only as long as it needs to be (with Metal2 on every strip of both rows
    # Magic extracted 48 fF from C to S and 48 fF from C to D; 28 and 21 fF so).
    set i 0
    foreach sg $segs {
        lassign $sg s0 nf
        lna_nmos m1_$i $nf $s0 $y1b bot 100 0
        incr i
    }
    # Mb: the same finger (4 um x 0.13 um) and orientation; its gate contact above
    # the row (the diode is tied there), so that its two strips run down past M1's
    # gate contacts to VSS and BIAS.
    set i 0
    foreach mb $mbs {
        lna_nmos mb_$i 1 [lindex $mb 0] $y1b top 0 0
        incr i
    }
    # Dummy fingers at both ends of the row, sharing M1's outer S diffusion; their
    # gate contact above the row is tied to their outer diffusion, which is on S:
    # gate, drain and source on S, a shorted dummy that LVS drops.
    lna_nmos dm_l 1 0 $y1b top 0 0
    lna_nmos dm_r 1 46 $y1b top 0 0
    # M2 straight above M1, segment for segment, so that each of M1's drain columns
    # meets one of M2's source columns: C is a 1.5 um Metal2 bridge per column.
    # Metal1 strips alone here too: a via at the bottom of each C strip and at the
    # top of each D strip, so that D and C face each other on Metal1 only.
    set i 0
    foreach sg $segs {
        lassign $sg s0 nf
        lna_nmos m2_$i $nf $s0 $y2b top 0 0
        incr i
    }

    # Diffusion columns of M1 (S, C) and M2 (D, C): S/D at the segment ends.
    set scol {}
    set ccol {}
    foreach sg $segs {
        lassign $sg s0 nf
        for {set k 0} {$k <= $nf} {incr k} {
            set s [expr {$s0 - 0.5 + $k}]
            if {$k % 2 == 0} { lappend scol $s } else { lappend ccol $s }
        }
    }

    # ---- C: a via1 at the top of each M1 drain strip (Metal1 up to 3.93) and at
    # the bottom of the M2 source strip above it (from 4.61), and a Metal2 bridge
    # straight up between them: the least wire on the cascode node.
    foreach s $ccol {
        set x [lna_x $s]
        draw_rect via1 [expr {$x - 0.1}] 3.55 [expr {$x + 0.1}] 3.85
        draw_rect via1 [expr {$x - 0.1}] 4.69 [expr {$x + 0.1}] 4.99
        draw_rect metal2 [expr {$x - 0.1}] 3.49 [expr {$x + 0.1}] 5.05
    }
    # The columns joined by a Metal3 line across the gap (a via2 on each bridge): one
    # node, as in the schematic, at 0.25 um from the S strap's edge.
    draw_rect metal3 [expr {[lna_x [lindex $ccol 0]] - 0.16}] 4.05 \
        [expr {[lna_x [lindex $ccol end]] + 0.16}] 4.5
    foreach s $ccol {
        set x [lna_x $s]
        draw_rect via2 [expr {$x - 0.1}] 4.15 [expr {$x + 0.1}] 4.4
    }
    # The node's name on one bridge (not a port), so that benches can probe C.
    set x [lna_x [lindex $ccol 0]]
    box values [draw_snap [expr {$x - 0.1}]]um 4.4um [draw_snap [expr {$x + 0.1}]]um 4.6um
    label C c metal2

    # ---- S: on every S strip of M1 and the dummies' outer strips, via1 and via2
    # stacked over 2.9 um (the lower part, clear of C's vias at the top), into a
    # Metal3 strap over the whole row with Metal4 on it: S's 5.3 mA reach the left
    # end on 3.6 um of Metal3 + Metal4.
    foreach s [concat [list $sL $sR] $scol] {
        set x [lna_x $s]
        draw_rect metal2 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 3.2
        draw_rect via1 [expr {$x - 0.1}] 0.26 [expr {$x + 0.1}] 3.14
        draw_rect via2 [expr {$x - 0.1}] 0.26 [expr {$x + 0.1}] 3.14
    }
    set xsL [expr {[lna_x $sL] - 0.3}]
    set xsR [expr {[lna_x $sR] + 0.3}]
    set xcex2 -3.9         ;# the S tab's left edge
    draw_rect metal3 -3.6 0.2 $xsR 3.8
    draw_rect metal4 -3.6 0.2 $xsR 3.8
    for {set x $xsL} {$x < $xsR - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xsR - 0.1)}]
        draw_rect via3 [expr {$x + 0.1}] 0.3 $x2 3.7
    }

    # ---- G: M1's gate contacts (Metal1 pads 0.08 um apart, joined by a bar each
    # segment), their Metal2 pads on a bar of Metal2, Metal3 and Metal4 (1 um of
    # each) under the whole row, which runs left to the via stack up to the G
    # port's TopMetal1 pad: the gate's one feed, below the row, away from C and D.
    foreach sg $segs {
        lassign $sg s0 nf
        set s1 [expr {$s0 + $nf - 1}]
        draw_rect metal1 [expr {[lna_x $s0] - 0.215}] -0.325 [expr {[lna_x $s1] + 0.215}] -0.115
    }
    set xg1 -3.7           ;# G stack: x = -3.7 .. -1.8, left of the ring
    set xgR [expr {[lna_x 45] + 0.1}]
    draw_rect metal2 [expr {$xg1 + 0.3}] -1.3 $xgR -0.18
    draw_rect metal3 [expr {$xg1 + 0.3}] -1.3 $xgR -0.3
    draw_rect metal4 [expr {$xg1 + 0.3}] -1.3 $xgR -0.3
    for {set x [expr {$xg1 + 0.45}]} {$x < $xgR - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xgR - 0.1)}]
        draw_rect via2 $x -1.2 $x2 -0.4
        draw_rect via3 $x -1.2 $x2 -0.4
    }
    # The stack: Metal2 .. Metal4 pads 1.3 um square, a Metal5 pad of 1 um under
    # one TopVia1 (0.1 um border), the TopMetal1 strip 0.45 um around it.
    draw_rect metal2 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.3
    draw_rect metal3 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.3
    draw_rect metal4 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.4
    draw_rect via2 [expr {$xg1 + 0.45}] -1.45 [expr {$xg1 + 1.45}] -0.45
    draw_rect via3 [expr {$xg1 + 0.45}] -1.45 [expr {$xg1 + 1.45}] -0.5
    draw_rect metal5 [expr {$xg1 + 0.45}] -1.5 [expr {$xg1 + 1.45}] -0.5
    draw_rect via4 [expr {$xg1 + 0.5}] -1.45 [expr {$xg1 + 1.4}] -0.55
    draw_rect via5 [expr {$xg1 + 0.45}] -1.5 [expr {$xg1 + 1.45}] -0.5

    # ---- BIAS and Mb's VSS: each Mb's gate contact joined to its drain strip in
    # Metal1 between the rows (the diode); both strips run down in Metal1 under the
    # G bar, the drain to a via1 on the BIAS bus (Metal2), the source on to the ring.
    set xbl 1e9
    foreach mb $mbs {
        lassign $mb sg ss sd
        set xg [lna_x $sg]
        set xd [lna_x $sd]
        set xs [lna_x $ss]
        draw_rect metal1 [expr {min($xg, $xd) - 0.13}] 4.14 [expr {max($xg, $xd) + 0.13}] 4.30
        draw_rect metal1 [expr {$xd - 0.13}] 3.9 [expr {$xd + 0.13}] 4.30
        draw_rect metal1 [expr {$xd - 0.13}] -1.96 [expr {$xd + 0.13}] 0.1
        draw_rect via1 [expr {$xd - 0.1}] -1.9 [expr {$xd + 0.1}] -1.7
        draw_rect metal1 [expr {$xs - 0.13}] -2.3 [expr {$xs + 0.13}] 0.1
        set xbl [expr {min($xbl, $xd - 0.2)}]
    }
    draw_rect metal2 $xbl -2.0 26.0 -1.6

    # ---- Dummies: gate contact to the outer strip, in Metal1 between the rows.
    foreach {sg so} [list 0 $sL 46 $sR] {
        set xg [lna_x $sg]
        set xo [lna_x $so]
        draw_rect metal1 [expr {$xo - 0.13}] 3.9 [expr {$xo + 0.13}] 4.30
        draw_rect metal1 [expr {min($xg, $xo) - 0.13}] 4.14 [expr {max($xg, $xo) + 0.13}] 4.30
    }

    # ---- VSS: the p+ substrate ring around both rows (0.6 um of p+ with one row of
    # contacts, 0.5 um from the nearest n+); Mb's sources reach its bottom side.
    set rx1 -1.5
    set rx2 24.96
    set ry1 -2.8
    set ry2 9.9
    foreach r [list [list $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2] \
                    [list [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2] \
                    [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]] \
                    [list $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2]] {
        lassign $r a b c d
        draw_rect psd $a $b $c $d
        draw_rect metal1 $a $b $c $d
        draw_rect psc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }

    # ---- VDD: M2's gate contacts on a Metal1 bar over the M2 row, out through a
    # via1 to Metal2 across the ring on the right.
    draw_rect metal1 [expr {[lna_x 1] - 0.13}] 8.68 24.05 9.08
    lna_via via1 metal1 metal2 23.66 8.74 23.94 9.02
    draw_rect metal2 23.6 8.68 26.0 9.08

    # ---- D: M2's drain strips up over the VDD bar and the ring to a D bus of Metal3,
    # Metal4 and Metal5 above the ring (2 um x 23 um: the drain coil lands on it).
    set dcol {}
    foreach sg $segs {
        lassign $sg s0 nf
        for {set k 0} {$k <= $nf} {incr k 2} { lappend dcol [expr {$s0 - 0.5 + $k}] }
    }
    foreach s $dcol {
        set x [lna_x $s]
        draw_rect via1 [expr {$x - 0.1}] 8.12 [expr {$x + 0.1}] 8.42
        draw_rect metal2 [expr {$x - 0.1}] 8.06 [expr {$x + 0.1}] 11.9
        draw_rect via2 [expr {$x - 0.1}] 10.2 [expr {$x + 0.1}] 11.8
    }
    set xd1 [expr {[lna_x 0.5] - 0.4}]
    set xd2 [expr {[lna_x 45.5] + 0.4}]
    draw_rect metal3 $xd1 10.1 $xd2 12.1
    draw_rect metal4 $xd1 10.1 $xd2 12.1
    draw_rect metal5 $xd1 10.1 $xd2 12.1
    for {set x $xd1} {$x < $xd2 - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xd2 - 0.1)}]
        draw_rect via3 [expr {$x + 0.1}] 10.2 $x2 12.0
        draw_rect via4 [expr {$x + 0.1}] 10.2 $x2 12.0
    }

    # ---- G and S ports. G: a TopMetal1 pad over the G stack's TopVia1, 0.45 um
    # around it (Lg lands on it). S: a Metal5 tab over the S strap's left end,
    # via4 onto it (Ls lands on it). The cell has no gate-source MIM: the gate
    # clamp's C at G (gate_clamp, about 0.25 pF) took Cex's place.
    draw_rect metal6 $xg1 -1.95 [expr {$xg1 + 1.9}] -0.05
    draw_rect metal5 $xcex2 0.2 -0.5 3.8
    draw_rect via4 -3.5 0.3 -0.6 3.7

    # ---- Ports, each on metal in this cell.
    draw_port G metal6 $xg1 -1.95 [expr {$xg1 + 1.9}] -0.05
    draw_port S metal5 $xcex2 0.2 -0.5 3.8
    draw_port D metal5 $xd1 11.6 $xd2 12.1
    draw_port BIAS metal2 25.5 -2.0 26.0 -1.6
    draw_port VDD metal2 25.5 8.68 26.0 9.08
    draw_port VSS metal1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
    draw_save lna_core
}

draw_run lna_core
