# core.tcl: the drawn core of aretank, in Magic with the IHP SG13G2 kit's
# device generators (sg13g2::*_draw through magic::gencell). It draws the four
# leaf cells of the xschem schematics: lna_core, trim_bank, esd_clamps and
# power_clamp. No router and no generator library of the project's own: each
# cell is placed and wired by hand below, device by device.
#
# Run (the Makefile's `make layout` does this, one Magic per cell):
#   CELL=esd_clamps OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes OUT/CELL.gds (GDS and extraction output are built, never committed).

# The drawings come first, one proc a cell (draw_lna_core, draw_trim_bank,
# draw_esd_clamps, draw_power_clamp), after the helpers they share (core_*); each
# cell's own helpers are prefixed lna_, bank_ and esd_; the run is at the end.

# ---- drawing helpers shared by the cells ----

# Snap to Magic's 5 nm internal grid.
proc core_g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# Paint one rectangle, corners in um.
proc core_r {layer x1 y1 x2 y2} {
    box values [core_g $x1]um [core_g $y1]um [core_g $x2]um [core_g $y2]um
    paint $layer
}

# A port label on a layer at the centre of a rectangle; ports are made in call order.
proc core_port {name layer x1 y1 x2 y2} {
    box values [core_g $x1]um [core_g $y1]um [core_g $x2]um [core_g $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# ============================================================================
# lna_core
# ============================================================================

# lna_core.tcl: the drawing of lna_core (input device M1, cascode M2, mirror reference
# Mb, gate-source MIM Cex), sourced by layout/core.tcl. Ports G S D BIAS VDD VSS.
# Devices come from the kit's generators (sg13g2::sg13_lv_nmos and sg13g2::cap_cmim
# through magic::gencell); every wire, via and strap below is painted by hand.
#
# Floor plan (x to the right, y up; the M1 row's diffusion spans y = 0 to 4 um):
#   left        Cex (13 x 13 um MIM), its top plate on G (port G at the cell's left
#               side), its bottom plate on S (port S at the cell's bottom edge)
#   then        the G via stack (Metal2 up to TopMetal1), then the p+ substrate ring
#   row 1       dummy | M1 x8 | Mb | M1 x10 | Mb | M1 x10 | Mb | M1 x8 | dummy, one
#               gate pitch (0.51 um) throughout; S strapped on Metal3 + Metal4 over it
#   below it    G bar (Metal2 to Metal4), then the BIAS bus (Metal2), then the ring
#   gap         C: one short Metal2 bridge per drain column, joined on Metal3; Mb's
#               and the dummies' gate contacts
#   row 2       M2 in four segments straight above M1's, gates on the VDD bar on top
#   top         D bus (Metal3 to Metal5), port D at the cell's top edge
#
# Magic's names: metal6 = TopMetal1, via5 = TopVia1. A painted via area gets its cuts
# from Magic's GDS rules (Via1..4: 0.005 um border; TopVia1: 0.1 um), so the metal
# around each via area is painted by hand. psd/psc: p+ substrate diffusion/contact.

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
    box values [core_g $x]um [core_g $y]um [core_g $x]um [core_g $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name w 4 l 0.13 nf $nf m 1 guard 0 \
        topc $tc botc $bc viagate $viagate viasrc $viasd viadrn $viasd \
        conn_gates 0 doports 0
}

# A via area of one type with its two metals around it (the metals 0.06 um wider).
proc lna_via {via lo hi x1 y1 x2 y2} {
    core_r $lo [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    core_r $hi [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    core_r $via $x1 $y1 $x2 $y2
}

# ---- lna_core ----------------------------------------------------------------------
proc draw_lna_core {} {
    drc off
    load lna_core -force
    # Start from an empty cell: a drawing left on disk by an earlier run is cleared.
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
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
        core_r via1 [expr {$x - 0.1}] 3.55 [expr {$x + 0.1}] 3.85
        core_r via1 [expr {$x - 0.1}] 4.69 [expr {$x + 0.1}] 4.99
        core_r metal2 [expr {$x - 0.1}] 3.49 [expr {$x + 0.1}] 5.05
    }
    # The columns joined by a Metal3 line across the gap (a via2 on each bridge): one
    # node, as in the schematic, at 0.25 um from the S strap's edge.
    core_r metal3 [expr {[lna_x [lindex $ccol 0]] - 0.16}] 4.05 \
        [expr {[lna_x [lindex $ccol end]] + 0.16}] 4.5
    foreach s $ccol {
        set x [lna_x $s]
        core_r via2 [expr {$x - 0.1}] 4.15 [expr {$x + 0.1}] 4.4
    }
    # The node's name on one bridge (not a port), so that benches can probe C.
    set x [lna_x [lindex $ccol 0]]
    box values [core_g [expr {$x - 0.1}]]um 4.4um [core_g [expr {$x + 0.1}]]um 4.6um
    label C c metal2

    # ---- S: on every S strip of M1 and the dummies' outer strips, via1 and via2
    # stacked over 2.9 um (the lower part, clear of C's vias at the top), into a
    # Metal3 strap over the whole row with Metal4 on it: S's 5.3 mA reach the left
    # end on 3.6 um of Metal3 + Metal4.
    foreach s [concat [list $sL $sR] $scol] {
        set x [lna_x $s]
        core_r metal2 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 3.2
        core_r via1 [expr {$x - 0.1}] 0.26 [expr {$x + 0.1}] 3.14
        core_r via2 [expr {$x - 0.1}] 0.26 [expr {$x + 0.1}] 3.14
    }
    set xsL [expr {[lna_x $sL] - 0.3}]
    set xsR [expr {[lna_x $sR] + 0.3}]
    set xcex2 -3.9         ;# Cex's bottom plate right edge
    core_r metal3 -3.6 0.2 $xsR 3.8
    core_r metal4 -3.6 0.2 $xsR 3.8
    for {set x $xsL} {$x < $xsR - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xsR - 0.1)}]
        core_r via3 [expr {$x + 0.1}] 0.3 $x2 3.7
    }

    # ---- G: M1's gate contacts (Metal1 pads 0.08 um apart, joined by a bar each
    # segment), their Metal2 pads on a bar of Metal2, Metal3 and Metal4 (1 um of
    # each) under the whole row, which runs left to the via stack up to Cex's top
    # plate: the gate's one feed, below the row, away from C and D.
    foreach sg $segs {
        lassign $sg s0 nf
        set s1 [expr {$s0 + $nf - 1}]
        core_r metal1 [expr {[lna_x $s0] - 0.215}] -0.325 [expr {[lna_x $s1] + 0.215}] -0.115
    }
    set xg1 -3.7           ;# G stack: x = -3.7 .. -1.8, left of the ring
    set xgR [expr {[lna_x 45] + 0.1}]
    core_r metal2 [expr {$xg1 + 0.3}] -1.3 $xgR -0.18
    core_r metal3 [expr {$xg1 + 0.3}] -1.3 $xgR -0.3
    core_r metal4 [expr {$xg1 + 0.3}] -1.3 $xgR -0.3
    for {set x [expr {$xg1 + 0.45}]} {$x < $xgR - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xgR - 0.1)}]
        core_r via2 $x -1.2 $x2 -0.4
        core_r via3 $x -1.2 $x2 -0.4
    }
    # The stack: Metal2 .. Metal4 pads 1.3 um square, a Metal5 pad of 1 um under
    # one TopVia1 (0.1 um border), the TopMetal1 strip 0.45 um around it.
    core_r metal2 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.3
    core_r metal3 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.3
    core_r metal4 [expr {$xg1 + 0.3}] -1.6 [expr {$xg1 + 1.6}] -0.4
    core_r via2 [expr {$xg1 + 0.45}] -1.45 [expr {$xg1 + 1.45}] -0.45
    core_r via3 [expr {$xg1 + 0.45}] -1.45 [expr {$xg1 + 1.45}] -0.5
    core_r metal5 [expr {$xg1 + 0.45}] -1.5 [expr {$xg1 + 1.45}] -0.5
    core_r via4 [expr {$xg1 + 0.5}] -1.45 [expr {$xg1 + 1.4}] -0.55
    core_r via5 [expr {$xg1 + 0.45}] -1.5 [expr {$xg1 + 1.45}] -0.5

    # ---- BIAS and Mb's VSS: each Mb's gate contact joined to its drain strip in
    # Metal1 between the rows (the diode); both strips run down in Metal1 under the
    # G bar, the drain to a via1 on the BIAS bus (Metal2), the source on to the ring.
    set xbl 1e9
    foreach mb $mbs {
        lassign $mb sg ss sd
        set xg [lna_x $sg]
        set xd [lna_x $sd]
        set xs [lna_x $ss]
        core_r metal1 [expr {min($xg, $xd) - 0.13}] 4.14 [expr {max($xg, $xd) + 0.13}] 4.30
        core_r metal1 [expr {$xd - 0.13}] 3.9 [expr {$xd + 0.13}] 4.30
        core_r metal1 [expr {$xd - 0.13}] -1.96 [expr {$xd + 0.13}] 0.1
        core_r via1 [expr {$xd - 0.1}] -1.9 [expr {$xd + 0.1}] -1.7
        core_r metal1 [expr {$xs - 0.13}] -2.3 [expr {$xs + 0.13}] 0.1
        set xbl [expr {min($xbl, $xd - 0.2)}]
    }
    core_r metal2 $xbl -2.0 26.0 -1.6

    # ---- Dummies: gate contact to the outer strip, in Metal1 between the rows.
    foreach {sg so} [list 0 $sL 46 $sR] {
        set xg [lna_x $sg]
        set xo [lna_x $so]
        core_r metal1 [expr {$xo - 0.13}] 3.9 [expr {$xo + 0.13}] 4.30
        core_r metal1 [expr {min($xg, $xo) - 0.13}] 4.14 [expr {max($xg, $xo) + 0.13}] 4.30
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
        core_r psd $a $b $c $d
        core_r metal1 $a $b $c $d
        core_r psc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }

    # ---- VDD: M2's gate contacts on a Metal1 bar over the M2 row, out through a
    # via1 to Metal2 across the ring on the right.
    core_r metal1 [expr {[lna_x 1] - 0.13}] 8.68 24.05 9.08
    lna_via via1 metal1 metal2 23.66 8.74 23.94 9.02
    core_r metal2 23.6 8.68 26.0 9.08

    # ---- D: M2's drain strips up over the VDD bar and the ring to a D bus of Metal3,
    # Metal4 and Metal5 above the ring (2 um x 23 um: the drain coil lands on it).
    set dcol {}
    foreach sg $segs {
        lassign $sg s0 nf
        for {set k 0} {$k <= $nf} {incr k 2} { lappend dcol [expr {$s0 - 0.5 + $k}] }
    }
    foreach s $dcol {
        set x [lna_x $s]
        core_r via1 [expr {$x - 0.1}] 8.12 [expr {$x + 0.1}] 8.42
        core_r metal2 [expr {$x - 0.1}] 8.06 [expr {$x + 0.1}] 11.9
        core_r via2 [expr {$x - 0.1}] 10.2 [expr {$x + 0.1}] 11.8
    }
    set xd1 [expr {[lna_x 0.5] - 0.4}]
    set xd2 [expr {[lna_x 45.5] + 0.4}]
    core_r metal3 $xd1 10.1 $xd2 12.1
    core_r metal4 $xd1 10.1 $xd2 12.1
    core_r metal5 $xd1 10.1 $xd2 12.1
    for {set x $xd1} {$x < $xd2 - 1.0} {set x [expr {$x + 3.0}]} {
        set x2 [expr {min($x + 2.6, $xd2 - 0.1)}]
        core_r via3 [expr {$x + 0.1}] 10.2 $x2 12.0
        core_r via4 [expr {$x + 0.1}] 10.2 $x2 12.0
    }

    # ---- Cex: 13 x 13 um cap_cmim left of the ring, between the G stack and the
    # cell's left edge; bottom plate (Metal5, 14.2 um square) on S, top plate
    # (TopMetal1) on G.
    set cx1 [expr {$xcex2 - 14.2}]
    set cy1 $ry1
    box values [core_g $cx1]um [core_g $cy1]um [core_g $cx1]um [core_g $cy1]um
    magic::gencell sg13g2::cap_cmim cex w 13 l 13 m 1 doports 0
    # S: a Metal5 tab from the bottom plate over the S strap, via4 onto it.
    core_r metal5 $xcex2 0.2 -0.5 3.8
    core_r via4 -3.5 0.3 -0.6 3.7
    # G: TopMetal1 over the top plate's contact area, and a 1.9 um TopMetal1 strip
    # from it to the G stack.
    set tx1 [expr {$cx1 + 0.8}]
    set tx2 [expr {$xcex2 - 0.8}]
    set ty1 [expr {$cy1 + 0.8}]
    set ty2 [expr {$cy1 + 14.2 - 0.8}]
    core_r metal6 $tx1 $ty1 $tx2 $ty2
    core_r metal6 [expr {$tx2 - 2.0}] -1.95 [expr {$xg1 + 1.9}] -0.05

    # ---- Ports, each on metal in this cell.
    core_port G metal6 $tx1 3.0 [expr {$tx1 + 2.0}] 6.0
    core_port S metal5 [expr {$cx1 + 1.0}] $cy1 [expr {$xcex2 - 1.0}] [expr {$cy1 + 0.5}]
    core_port D metal5 $xd1 11.6 $xd2 12.1
    core_port BIAS metal2 25.5 -2.0 26.0 -1.6
    core_port VDD metal2 25.5 8.68 26.0 9.08
    core_port VSS metal1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
    writeall force
}

# ============================================================================
# trim_bank
# ============================================================================

# trim_bank: the tank capacitor between A (pad side) and B (the tank node X), drawn
# in Magic with the IHP SG13G2 kit's device generators and wired by hand.
# Sourced by layout/core.tcl, which calls draw_trim_bank and writes the GDS.
#
# Floor plan (x to the right, y up; um; origin at the centre of the MIM array's
# first dummy column; the cell spans x -22.7 .. 69.8, y -80.9 .. 10.2):
#   y   3.8 .. 10.2  top dummy row, the A strap on TopMetal2 over it
#   y  -3.2 ..  3.2  C0 (left, 17.9 um square, beside all three rows) | dummy |
#                    7 unit caps | dummy; an A riser in each wide end gap
#   y -10.2 .. -3.8  bottom dummy row
#   y -15.1 .. -11.1 switch-node landings (TopMetal2 bridge down to Metal2)
#   y -23.6 .. -14.1 the 7 switches, one under each unit
#   y -28.3 .. -24.1 the B strap (Metal3 to TopMetal2) over a substrate-tap row
#   y -32.3 .. -29.1 gate tracks, VDD and VSS rails
#   y -79.0 .. -33.1 the rhigh resistors (gate feeds, switch-node bias, weak pulls)
#   y -80.9 .. -80.3 the TRIM pins
# Dummies: both plates on B (a shorted cap_cmim, which LVS drops; B is the tank
# node X, an RF ground through 5 pF, so their plate C costs the pad nothing).

# ---- helpers -------------------------------------------------------------------

proc bank_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc bank_paint {layer x1 y1 x2 y2} {
    bank_box $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device (gencell) so that its bounding box starts at (x, y),
# optionally rotated by rot degrees. Returns the placed bounding box.
proc bank_place {name gen params x y {rot 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    if {$rot != 0} {
        rotate $rot
        select cell $name
    }
    move to ${x}um ${y}um
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# A resistor head used as a terminal: its Metal1 grown to the kit's minimum area,
# a Via1 and a Metal2 pad at (hx, c), the head's centre.
proc bank_head {hx c} {
    bank_paint m1 [expr {$hx-0.23}] [expr {$c-0.13}] [expr {$hx+0.23}] [expr {$c+0.13}]
    bank_paint m2 [expr {$hx-0.16}] [expr {$c-0.16}] [expr {$hx+0.16}] [expr {$c+0.16}]
    bank_paint via1 [expr {$hx-0.1}] [expr {$c-0.1}] [expr {$hx+0.1}] [expr {$c+0.1}]
}

proc bank_label {name layer x1 y1 x2 y2 idx} {
    bank_box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# ---- GDS marker layers the Magic writer leaves out ----------------------------
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0): its GDS writer gives
# the resistor pSD but neither of the two (and a second GDS write in the same
# session loses the pSD as well, so nothing here writes GDS of its own). The
# kit's DRC and Magic's own GDS reader need both: nSD identical to pSD around the
# resistor, EXTBlock enclosing it by 0.18 um. The resistors here are straight
# segments side by side, whose pSD is their bounding box grown by 0.18 um, so
# both markers are that rectangle. They are written as raw GDS records into one
# read-only marker cell, which the GDS writer copies as it stands.

proc bank_gds_rec {rtype dtype {data ""}} {
    return "[binary format Scc [expr {4 + [string length $data]}] $rtype $dtype]$data"
}

proc bank_gds_str {s} {
    if {[string length $s] % 2} {append s "\0"}
    return $s
}

# Write one structure holding rectangles {layer dtype x1 y1 x2 y2} (nm).
proc bank_gds_write {path cellname rects} {
    set d12 [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out [bank_gds_rec 0 2 [binary format S 600]]
    append out [bank_gds_rec 1 2 $d12]
    append out [bank_gds_rec 2 6 [bank_gds_str BANKMARKS]]
    append out [bank_gds_rec 3 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A54]]
    append out [bank_gds_rec 5 2 $d12]
    append out [bank_gds_rec 6 6 [bank_gds_str $cellname]]
    foreach r $rects {
        lassign $r l dt x1 y1 x2 y2
        append out [bank_gds_rec 8 0]
        append out [bank_gds_rec 13 2 [binary format S $l]]
        append out [bank_gds_rec 14 2 [binary format S $dt]]
        append out [bank_gds_rec 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [bank_gds_rec 17 0]
    }
    append out [bank_gds_rec 7 0]
    append out [bank_gds_rec 4 0]
    set f [open $path wb]; puts -nonewline $f $out; close $f
}

# Markers for the rhigh instances named in ::bank_res: written to
# bank_rhigh_marks.gds in the run folder and placed as a read-only cell.
proc bank_rhigh_marks {} {
    set rects {}
    foreach name $::bank_res {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        set x1 [expr {round($x1*1000) - 180}]; set y1 [expr {round($y1*1000) - 180}]
        set x2 [expr {round($x2*1000) + 180}]; set y2 [expr {round($y2*1000) + 180}]
        lappend rects [list 7 0 $x1 $y1 $x2 $y2] [list 111 0 $x1 $y1 $x2 $y2]
    }
    bank_gds_write bank_rhigh_marks.gds bank_rhigh_marks $rects
    gds readonly true
    gds read bank_rhigh_marks.gds
    gds readonly false
    load trim_bank
    box 0 0 0 0
    getcell bank_rhigh_marks
    select clear
}

# ---- the cell --------------------------------------------------------------------

proc draw_trim_bank {} {
    # a clean start: no cell of an earlier run in the run folder is read back
    foreach f [glob -nocomplain *.mag] { file delete $f }
    load trim_bank -force

    # Geometry (um). Unit pitch 7.0: a 6.4 um Metal5 plate (5.2 um MIM + 0.6) and
    # the kit's 0.6 um MIM-array spacing.
    set P 7.0
    set xs {}
    # the gaps at the row's ends are 5.3 um wider, for the A risers
    for {set i 1} {$i <= 7} {incr i} { lappend xs [expr {5.3 + $P*$i}] }
    set xd0 0.0
    set xd8 66.6
    set yu 0.0
    set yb -7.0
    set yt 7.0
    # unit order: 4 on N2, 2 on N1, 1 on N0, each code's units side by side so that
    # their top plates join on TopMetal1 and no lower wire adds to the switch node
    set code {2 2 2 2 1 1 0}
    set ucap {w 5.2 l 5.2}

    # -- the MIM array: units in one row, dummies all round ----------------------
    set k 0
    foreach x $xs {
        bank_place cu$k cap_cmim $ucap [expr {$x-3.2}] [expr {$yu-3.2}]
        incr k
    }
    set d 0
    foreach x [concat $xd0 $xs $xd8] {
        # top and bottom dummy rows over every column
        bank_place cd$d cap_cmim $ucap [expr {$x-3.2}] [expr {$yb-3.2}]; incr d
        bank_place cd$d cap_cmim $ucap [expr {$x-3.2}] [expr {$yt-3.2}]; incr d
    }
    # end dummies of the unit row
    bank_place cd$d cap_cmim $ucap [expr {$xd0-3.2}] [expr {$yu-3.2}]; incr d
    bank_place cd$d cap_cmim $ucap [expr {$xd8-3.2}] [expr {$yu-3.2}]; incr d

    # C0 beside the array, its bottom plate (B) merged with the dummy ring's
    # (16.7 um square, the schematic's C0; right edge on the dummy ring at -3.8)
    bank_place c0 cap_cmim {w 16.7 l 16.7} -21.7 -8.95

    # Dummy ring: Metal5 (bottom plates) and TopMetal1 (top plates) each one piece,
    # tied together by TopVia1 in the four wide gaps, all on B.
    bank_paint m5 -3.2 -10.2 69.8 -3.8
    bank_paint m5 -3.2 3.8 69.8 10.2
    bank_paint m5 -3.2 -3.8 3.2 3.8
    bank_paint m5 63.4 -3.8 69.8 3.8
    bank_paint m6 -2.4 -9.4 69.0 -4.6
    bank_paint m6 -2.4 4.6 69.0 9.4
    bank_paint m6 -2.4 -4.6 2.4 4.6
    bank_paint m6 64.2 -4.6 69.0 4.6
    foreach {x1 x2} {3.6 8.7 57.9 63.0} {
        foreach {y1 y2} {-8.6 -5.4 5.4 8.6} { bank_paint via5 $x1 $y1 $x2 $y2 }
    }
    # C0's bottom plate joins the ring (B), a tab below it takes the B strap's via4
    bank_paint m5 -3.8 -9.45 -3.2 9.45
    bank_paint m5 -21.2 -12.0 -4.5 -8.95

    # A: the units' bottom plates are one Metal5 strip, fed at both ends by a
    # riser (TopVia1 + TopVia2) to the A strap on TopMetal2, which lands on C0's
    # top plate: both ends alike, so the units see the same A wiring. The strap
    # runs over the top dummy row, which shields it from the substrate (its C
    # goes to B, inside the tank, rather than to VSS at the pad).
    # Each riser: TopVia1 4 x 6, TopVia2 2 x 3 (about 0.1 and 0.2 ohm), since the
    # risers carry the current of all seven units, whose switches add to only
    # about 2.6 ohm at code 7.
    bank_paint m5 3.8 -3.2 62.8 3.2
    foreach {x1 x2} {4.1 8.2 58.4 62.5} {
        bank_paint m6 $x1 -2.96 $x2 2.96
        bank_paint via5 [expr {$x1+0.32}] -2.64 [expr {$x2-0.32}] 2.64
        bank_paint via6 $x1 -2.96 $x2 2.96
        bank_paint m7 $x1 -2.96 $x2 9.9
    }
    bank_paint m7 -21.9 3.9 62.5 9.9
    bank_paint via6 -20.9 -8.15 -4.6 8.15

    # Switch nodes: each code's top plates joined on TopMetal1 across their gaps
    set groups {}
    foreach x $xs c $code {
        if {[dict exists $groups $c]} {
            dict set groups $c [list [lindex [dict get $groups $c] 0] $x]
        } else {
            dict set groups $c [list $x $x]
        }
    }
    dict for {c r} $groups {
        bank_paint m6 [expr {[lindex $r 0]-2.4}] -2.4 [expr {[lindex $r 1]+2.4}] 2.4
    }

    # -- switches: one under each unit, its node short ---------------------------
    # y levels: the landing stack centred at yl, its TopMetal1 1.7 um below the
    # dummy ring's; the switch right under it (bottom y0); the B strap from yb1
    # to yb2 right under the switches; then the gate tracks, the VDD and VSS
    # rails, and the resistors from yrt down.
    set y0 -23.6
    set yl -12.6
    set yb2 [expr {$y0-0.52}]
    set yb1 [expr {$yb2-4.2}]
    set k 0
    foreach x $xs c $code {
        # Each unit's top plate goes down through a TopMetal2 bridge over the bottom
        # dummy row to a stacked landing right above its switch: TopVia2 2 x 2 at
        # both ends, TopVia1 3 x 3, Via4 to Via2 5 x 5 each, about 2 ohm in all by
        # the via figures of the kit's Magic tech, against about 18 ohm of switch.
        bank_paint m7 [expr {$x-2.0}] -15.1 [expr {$x+2.0}] 1.6
        bank_paint via6 [expr {$x-1.95}] -2.35 [expr {$x+1.95}] 1.55
        bank_paint m6 [expr {$x-2.0}] -15.1 [expr {$x+2.0}] -11.1
        bank_paint via6 [expr {$x-1.95}] -15.05 [expr {$x+1.95}] -11.15
        foreach m {m5 m4 m3 m2} {
            bank_paint $m [expr {$x-1.25}] [expr {$yl-1.25}] [expr {$x+1.25}] [expr {$yl+1.25}]
        }
        foreach v {via5 via4 via3 via2} {
            bank_paint $v [expr {$x-1.15}] [expr {$yl-1.15}] [expr {$x+1.15}] [expr {$yl+1.15}]
        }

        # The switch, fingers stacked along y (2.55 x 9.48 um), gate contacts on
        # the right. Its strips are Metal1 only (the kit's Metal2 over every strip
        # doubles the drain-to-source wire C, which adds to the OFF C). Two Metal2
        # straps beside the device take them through Via1 alone: the drain strap
        # (left, under the landing) goes up into it, the source strap (right, over
        # the gate bar) down into the B strap, 2.5 um apart, and neither crosses
        # the other's strips.
        set x0 [expr {$x+0.325}]
        bank_place ms$k sg13_lv_nmos {w 2 l 0.13 nf 18 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0} \
            $x0 $y0 90
        bank_paint m2 [expr {$x-0.375}] $y0 [expr {$x+0.375}] $yl
        bank_paint m2 [expr {$x0+2.55}] [expr {$yb1+0.24}] [expr {$x0+3.3}] [expr {$y0+9.0}]
        for {set j 0} {$j <= 18} {incr j} {
            set c [expr {$y0+0.15+0.51*$j}]
            if {$j % 2 == 0} {
                bank_paint m2 [expr {$x-0.375}] [expr {$c-0.15}] [expr {$x0+0.98}] [expr {$c+0.15}]
                bank_paint via1 [expr {$x0+0.3}] [expr {$c-0.1}] [expr {$x0+0.92}] [expr {$c+0.1}]
            } else {
                bank_paint m2 [expr {$x0+1.38}] [expr {$c-0.15}] [expr {$x0+3.3}] [expr {$c+0.15}]
                bank_paint via1 [expr {$x0+1.44}] [expr {$c-0.1}] [expr {$x0+2.06}] [expr {$c+0.1}]
            }
        }
        # the source strap's foot in the B strap: a Via2 array
        bank_paint m2 [expr {$x0+2.55}] [expr {$yb1+0.24}] [expr {$x+4.2}] [expr {$yb2-0.24}]
        bank_paint via2 [expr {$x0+2.61}] [expr {$yb1+0.3}] [expr {$x+4.14}] [expr {$yb2-0.3}]
        # gate: the contact bar down and right to a via to the Metal2 drop
        set xgb [expr {$x0+2.32}]
        bank_paint m1 $xgb [expr {$y0-0.62}] [expr {$xgb+0.16}] [expr {$y0+0.3}]
        bank_paint m1 $xgb [expr {$y0-0.62}] [expr {$x+4.98}] [expr {$y0-0.22}]
        bank_paint m2 [expr {$x+4.6}] [expr {$y0-0.68}] [expr {$x+4.92}] [expr {$y0-0.22}]
        bank_paint via1 [expr {$x+4.66}] [expr {$y0-0.52}] [expr {$x+4.86}] [expr {$y0-0.32}]
        incr k
    }

    # -- B strap, substrate taps, fingers ------------------------------------------
    # B: Metal3 to TopMetal2 under the switches, taking every source strap; it
    # carries all seven units' current to the B pin beside C0 (TopMetal2, 4 um
    # wide: about 0.2 ohm end to end). Metal4 fingers between the switches (and a
    # plate under C0) rise to the dummy ring's and C0's Metal5, so C0's bottom
    # plate and the switch sources meet on one wide low-loss strap.
    foreach m {m3 m4 m5 m6 m7} { bank_paint $m -22.5 $yb1 69.5 $yb2 }
    foreach v {via3 via4} { bank_paint $v -22.3 [expr {$yb1+0.2}] 69.3 [expr {$yb2-0.2}] }
    bank_paint via5 -22.3 [expr {$yb1+0.2}] 69.3 [expr {$yb2-0.2}]
    bank_paint via6 -22.5 $yb1 69.5 $yb2
    set fingers {{3.0 9.3 3.2 9.1} {57.0 63.9 57.2 63.7}}
    foreach x [lrange $xs 0 end-1] {
        lappend fingers [list [expr {$x+2.5}] [expr {$x+4.5}] [expr {$x+2.8}] [expr {$x+4.2}]]
    }
    foreach f $fingers {
        lassign $f x1 x2 v1 v2
        bank_paint m4 $x1 [expr {$yb2-0.2}] $x2 -3.95
        bank_paint via4 $v1 -10.0 $v2 -4.0
    }
    bank_paint m4 -21.5 [expr {$yb2-0.2}] -5.0 -9.7
    bank_paint via4 -21.3 -11.8 -5.2 -9.9
    # substrate tap row (VSS) under the B strap: 2.6 um below the switches, at
    # most 12 um from any of their fingers
    set ytap [expr {($yb1+$yb2)/2.0}]
    bank_paint psd -22.3 [expr {$ytap-0.35}] 69.3 [expr {$ytap+0.35}]
    bank_paint m1 -22.3 [expr {$ytap-0.2}] 69.3 [expr {$ytap+0.2}]
    bank_paint psc -22.2 [expr {$ytap-0.15}] 69.2 [expr {$ytap+0.15}]

    # -- resistors -------------------------------------------------------------------
    set ta1 [expr {$yb1-1.3}]; set ta2 [expr {$yb1-0.8}]
    set tb1 [expr {$yb1-2.1}]; set tb2 [expr {$yb1-1.6}]
    set vdd1 [expr {$yb1-3.1}]; set vdd2 [expr {$yb1-2.5}]
    set vss1 [expr {$yb1-4.0}]; set vss2 [expr {$yb1-3.4}]
    set yrt [expr {$yb1-4.8}]
    # Gate feeds RG: one straight rhigh, 0.5 x 12 um. Bias RN (4 x 17 um) and weak
    # pulls RW (15 x 45 um): the kit's rhigh array of straight segments side by
    # side, joined in series by Metal1 between their heads (the generator's bent
    # rhigh extracts with one end open). RN's two ends are both at its top, facing
    # the switches: its N end sits right under its switch's drain drop, so the
    # switch node's only wire is that drop.
    set rg {w 0.5 l 12 bar 0 guard 0 vias 0}
    set rn {w 0.5 l 17 nx 4 bar 0 guard 0 vias 0}
    set rw {w 0.5 l 45 nx 15 bar 0 guard 0 vias 0}
    # x of each resistor's left edge: each RG beside its RW, so that a TRIM pin
    # joins their lower heads; each RN under its N drop; the RWs where room is
    set xrg2 -22.5; set xrw2 -21.0
    set xrg1 -5.6;  set xrw1 -4.1
    set xrw0 20.7;  set xrg0 42.5
    # N drops: N2 from the second unit, N1 from the fifth, N0 from the seventh
    set ndrop {2 1 1 4 0 6}
    foreach {c i} $ndrop {
        set xn([set c]) [lindex $xs $i]
    }
    set hrw 45.86
    set hrn 17.86
    bank_place rg2 rhigh $rg $xrg2 [expr {$yrt-12.86}]
    bank_place rg1 rhigh $rg $xrg1 [expr {$yrt-12.86}]
    bank_place rg0 rhigh $rg $xrg0 [expr {$yrt-12.86}]
    foreach c {2 1 0} {
        set xw [set xrw$c]
        bank_place rw$c rhigh $rw $xw [expr {$yrt-$hrw}]
        # series: tops of segments k, k+1 joined for even k, bottoms for odd k;
        # ends: first segment's bottom (TRIM), last segment's top (VDD or VSS)
        for {set k 0} {$k < 14} {incr k} {
            set a [expr {$xw+0.98*$k+0.02}]
            if {$k % 2 == 0} {
                bank_paint m1 $a [expr {$yrt-0.335}] [expr {$a+1.44}] [expr {$yrt-0.045}]
            } else {
                bank_paint m1 $a [expr {$yrt-$hrw+0.045}] [expr {$a+1.44}] [expr {$yrt-$hrw+0.335}]
            }
        }
        set xr [expr {$xn($c)-3.19}]
        bank_place rn$c rhigh $rn $xr [expr {$yrt-$hrn}]
        # series: bottoms joined for even k, tops for odd k; both ends at the top
        for {set k 0} {$k < 3} {incr k} {
            set a [expr {$xr+0.98*$k+0.02}]
            if {$k % 2 == 0} {
                bank_paint m1 $a [expr {$yrt-$hrn+0.045}] [expr {$a+1.44}] [expr {$yrt-$hrn+0.335}]
            } else {
                bank_paint m1 $a [expr {$yrt-0.335}] [expr {$a+1.44}] [expr {$yrt-0.045}]
            }
        }
    }
    set ::bank_res {rg2 rg1 rg0 rw2 rw1 rw0 rn2 rn1 rn0}

    # gate tracks (Metal1) between the B strap and the rails: G2 and G0 share the
    # upper one (they do not overlap in x), G1 the lower
    set xg2 [expr {$xrg2+0.25}]
    set xg1 [expr {$xrg1+0.25}]
    set xg0 [expr {$xrg0+0.25}]
    bank_paint m1 [expr {$xg2-0.2}] $ta1 [expr {[lindex $xs 3]+5.0}] $ta2
    bank_paint m1 [expr {$xg0-0.2}] $ta1 [expr {[lindex $xs 6]+5.0}] $ta2
    bank_paint m1 [expr {$xg1-0.2}] $tb1 [expr {[lindex $xs 5]+5.0}] $tb2
    # each switch's gate drop ends on its code's track
    foreach x $xs c $code {
        if {$c == 1} { set t1 $tb1; set t2 $tb2 } else { set t1 $ta1; set t2 $ta2 }
        set tc [expr {($t1+$t2)/2.0}]
        bank_paint m2 [expr {$x+4.6}] [expr {$tc-0.16}] [expr {$x+4.92}] [expr {$y0-0.22}]
        bank_paint via1 [expr {$x+4.66}] [expr {$tc-0.1}] [expr {$x+4.86}] [expr {$tc+0.1}]
    }
    # track to each gate resistor's top head (Metal2 drop from the track)
    foreach {xg t1 t2} [list $xg2 $ta1 $ta2 $xg1 $tb1 $tb2 $xg0 $ta1 $ta2] {
        set tc [expr {($t1+$t2)/2.0}]
        bank_paint m2 [expr {$xg-0.16}] [expr {$yrt-0.31}] [expr {$xg+0.16}] [expr {$tc+0.16}]
        bank_paint via1 [expr {$xg-0.1}] [expr {$tc-0.1}] [expr {$xg+0.1}] [expr {$tc+0.1}]
        bank_head $xg [expr {$yrt-0.15}]
    }

    # VDD and VSS rails (Metal3) just above the resistor heads they feed
    bank_paint m3 -22.5 $vdd1 69.5 $vdd2
    bank_paint m3 -22.5 $vss1 69.5 $vss2
    # risers from a resistor head (centre x) to a rail
    foreach {xh r1 r2} [list \
            [expr {$xrw2+13.97}] $vdd1 $vdd2 \
            [expr {$xrw1+13.97}] $vss1 $vss2 \
            [expr {$xrw0+13.97}] $vss1 $vss2 \
            [expr {$xn(2)-2.94}] $vdd1 $vdd2 \
            [expr {$xn(1)-2.94}] $vdd1 $vdd2 \
            [expr {$xn(0)-2.94}] $vdd1 $vdd2] {
        bank_paint m2 [expr {$xh-0.16}] [expr {$yrt-0.31}] [expr {$xh+0.16}] [expr {$r2-0.05}]
        bank_head $xh [expr {$yrt-0.15}]
        set rc [expr {($r1+$r2)/2.0}]
        bank_paint via2 [expr {$xh-0.1}] [expr {$rc-0.1}] [expr {$xh+0.1}] [expr {$rc+0.1}]
    }
    # the tap row down to the VSS rail
    bank_paint m2 -20.16 [expr {$vss1+0.1}] -19.84 [expr {$ytap+0.1}]
    bank_paint via1 -20.1 [expr {$ytap-0.1}] -19.9 [expr {$ytap+0.1}]
    bank_paint via2 -20.1 [expr {$vss1+0.2}] -19.9 [expr {$vss1+0.4}]

    # N drops: from the chosen switch's drain strap straight down to its RN head
    foreach c {2 1 0} {
        set x $xn($c)
        bank_paint m2 [expr {$x-0.16}] [expr {$yrt-0.31}] [expr {$x+0.16}] [expr {$y0+0.3}]
        bank_head $x [expr {$yrt-0.15}]
    }

    # TRIM pins at the bottom: each gate resistor's lower head and its weak pull's
    # lower head on one Metal2 rail
    set ytr2 [expr {$yrt-$hrw-1.3}]
    set ytr1 [expr {$ytr2-0.6}]
    foreach {xg xw} [list $xrg2 $xrw2 $xrg1 $xrw1 $xrg0 $xrw0] {
        bank_paint m2 [expr {$xg+0.09}] $ytr1 [expr {$xg+0.41}] [expr {$yrt-12.86+0.31}]
        bank_head [expr {$xg+0.25}] [expr {$yrt-12.86+0.15}]
        bank_paint m2 [expr {$xw+0.09}] $ytr1 [expr {$xw+0.41}] [expr {$yrt-$hrw+0.31}]
        bank_head [expr {$xw+0.25}] [expr {$yrt-$hrw+0.15}]
        bank_paint m2 [expr {min($xg,$xw)+0.05}] $ytr1 [expr {max($xg,$xw)+0.45}] $ytr2
    }

    # -- ports, on metal in the top cell ------------------------------------------
    bank_label A m7 -20.0 5.0 -16.0 9.0 1
    bank_label B m7 -22.0 [expr {$yb1+0.5}] -18.0 [expr {$yb2-0.5}] 2
    bank_label TRIM2 m2 [expr {$xrg2+0.1}] $ytr1 [expr {$xrg2+0.4}] $ytr2 3
    bank_label TRIM1 m2 [expr {$xrg1+0.1}] $ytr1 [expr {$xrg1+0.4}] $ytr2 4
    bank_label TRIM0 m2 [expr {$xrg0+0.1}] $ytr1 [expr {$xrg0+0.4}] $ytr2 5
    bank_label VDD m3 -22.4 $vdd1 -21.0 $vdd2 6
    bank_label VSS m3 -22.4 $vss1 -21.0 $vss2 7

    # nSD and EXTBlock for the rhigh resistors (see bank_rhigh_marks)
    bank_rhigh_marks

    load trim_bank
    select top cell
    writeall force
}

# ============================================================================
# esd_clamps and power_clamp
# ============================================================================

# esd_clamps.tcl: the drawings of esd_clamps (the input clamps Dp and Dn at X) and
# power_clamp (the RC-triggered supply clamp), sourced by layout/core.tcl.
# Devices come from the kit's generators (sg13g2::*_draw through magic::gencell);
# every wire, via, strap and bus below is painted by hand.
#
# Current rule used for every strap, bus and via count (0.7 A, the 1 kV HBM peak):
# the kit's DC electromigration limits (
# SG13G2 process specification, section 2.15, 11 years at 105 C): Metal1 1 mA/um,
# Metal2..Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; Via1..Via4 0.4 mA,
# TopVia1 1.4 mA, TopVia2 10 mA a cut. The kit gives no figure for a short pulse, so
# the DC one is used for the 150 ns HBM pulse as well.
#
# Magic's names: metal6 = TopMetal1, metal7 = TopMetal2, via5 = TopVia1,
# via6 = TopVia2. A painted via area gets its cuts from Magic's GDS rules (Via1..4:
# 0.005 um border; TopVia1: 0.1 um; TopVia2: 0.5 um), so metal endcaps are painted
# around each via area by hand.

# ---- helpers ---------------------------------------------------------------------

# One column of NROW two-finger devices in a guard ring from the kit's
# generator at (X0, Y0), copied NCOL - 1 times to the east at PITCH: the rings of
# neighbouring columns coincide.
proc esd_columns {dev name w l nrow ncol pitch x0 y0} {
    box values [core_g $x0]um [core_g $y0]um [core_g $x0]um [core_g $y0]um
    magic::gencell sg13g2::$dev ${name}_c0 w $w l $l nf 2 m $nrow guard 1 \
        viagate 0 doports 0
    select cell ${name}_c0
    for {set j 1} {$j < $ncol} {incr j} { copy e ${pitch}um }
    select clear
}

# Start a cell afresh in the run folder: generated devices saved by an earlier
# run would be read back in place of the ones made now.
proc esd_start {cell} {
    drc off
    foreach f [glob -nocomplain *.mag] { file delete $f }
    load $cell -force
}

# Save the cell and the generated devices under it in the run folder.
proc esd_save {cell} {
    foreach c [cellname list children $cell] {
        catch {save $c}
    }
    save $cell
}

# A TopMetal1 + TopMetal2 bus joined by TopVia2 over its whole area.
proc esd_bus {x1 y1 x2 y2} {
    core_r metal6 $x1 $y1 $x2 $y2
    core_r metal7 $x1 $y1 $x2 $y2
    core_r via6 $x1 $y1 $x2 $y2
}

# One clamp of esd_clamps: ncol columns of nrow gate-tied hv MOS of 2 fingers of
# 10 um each (ncol*nrow separate devices), their drains (the middle diffusion) on X,
# their outer diffusions, gates and guard ring on the rail, wired up to TopMetal1.
#   dev, l   kit device and gate length; pitch: column pitch (ring centre to ring
#            centre, shared rings); sin: the outer diffusion's Metal1 inner edge from
#            the column centre (both as the generator draws them)
#   x0, y0   lower-left guard-ring centre of column 0
#   xtop     y where the X TopMetal1 straps end (the X bus edge)
#   rtop     y where the rail TopMetal1 straps end (the rail bus edge)
# Returns {xa1 ya1 xa2 ya2}, the extent of the wired array.
proc esd_diode_array {name dev l pitch sin ncol nrow x0 y0 xtop rtop} {
    set dy 10.92      ;# device pitch in a column (generator: finger height + poly space)
    set ring 5.59     ;# guard-ring row centre beyond the end device's centre
    set hp [expr {$pitch / 2.0}]
    set pw [expr {$hp - $sin}]   ;# half width of the rail plate at a ring position

    # Column 0 from the generator, the others copies of it at the ring pitch: the
    # rings of neighbouring columns coincide, so each column sits in its own well/
    # substrate tie ring, 0.95 um (Dp) or 1.0 um (Dn) from every drain diffusion.
    esd_columns $dev $name 10 $l $nrow $ncol $pitch $x0 $y0

    set yb $y0
    set yt [expr {$y0 + 2 * $ring + ($nrow - 1) * $dy}]
    set ys1 [expr {$y0 + $ring - 5.195}]                       ;# strap extent
    set ys2 [expr {$y0 + $ring + ($nrow - 1) * $dy + 5.195}]
    set xa1 [expr {$x0 - $pw}]
    set xa2 [expr {$x0 + $ncol * $pitch + $pw}]

    # Rail plates at every ring position: Metal1 from the outer diffusion's contact
    # strip over the ring to the next column's, and Metal2 on it (the generator's
    # Via1 strips on the outer diffusions join them). 1.28 um of Metal2: 2.5 mA,
    # more than one device's 2.2 mA share of 0.67 A (300 devices).
    for {set r 0} {$r <= $ncol} {incr r} {
        set xr [expr {$x0 + $r * $pitch}]
        core_r metal1 [expr {$xr - $pw}] [expr {$yb - 0.08}] [expr {$xr + $pw}] [expr {$yt + 0.08}]
        core_r metal2 [expr {$xr - $pw}] [expr {$yb - 0.08}] [expr {$xr + $pw}] [expr {$yt + 0.08}]
    }
    # Gates to the rail: a Metal1 bar from each poly contact (top and bottom of each
    # finger) out to the plate beside it.
    for {set j 0} {$j < $ncol} {incr j} {
        set xc [expr {$x0 + $hp + $j * $pitch}]
        for {set i 0} {$i < $nrow} {incr i} {
            set yc [expr {$y0 + $ring + $i * $dy}]
            foreach yo {5.14 -5.30} {
                core_r metal1 [expr {$xc - $sin}] [expr {$yc + $yo}] [expr {$xc - 0.26}] [expr {$yc + $yo + 0.16}]
                core_r metal1 [expr {$xc + 0.26}] [expr {$yc + $yo}] [expr {$xc + $sin}] [expr {$yc + $yo + 0.16}]
            }
        }
        # X line on the drains of the column: 0.7 um of Metal2 (1.4 mA) over the
        # generator's Via1 strip; it carries at most a quarter of a device's 2.2 mA.
        core_r metal2 [expr {$xc - 0.35}] $ys1 [expr {$xc + 0.35}] $ys2
    }

    # Metal3 straps across the array, four a device row (pitch dy/4, 2.2 um wide),
    # X and rail alternating; Via2 where a strap crosses a line of its net.
    set straps {}
    for {set i 0} {$i < $nrow} {incr i} {
        set yc [expr {$y0 + $ring + $i * $dy}]
        for {set k 0} {$k < 4} {incr k} {
            set ys [expr {$yc + ($k - 1.5) * $dy / 4.0}]
            set net [expr {$k % 2 == 0 ? "X" : "R"}]
            lappend straps [list $ys $net]
            core_r metal3 $xa1 [expr {$ys - 1.1}] $xa2 [expr {$ys + 1.1}]
            if {$net eq "X"} {
                for {set j 0} {$j < $ncol} {incr j} {
                    set xc [expr {$x0 + $hp + $j * $pitch}]
                    core_r via2 [expr {$xc - 0.29}] [expr {$ys - 1.04}] [expr {$xc + 0.29}] [expr {$ys + 1.04}]
                }
            } else {
                for {set r 0} {$r <= $ncol} {incr r} {
                    set xr [expr {$x0 + $r * $pitch}]
                    core_r via2 [expr {$xr - $pw + 0.06}] [expr {$ys - 1.04}] [expr {$xr + $pw - 0.06}] [expr {$ys + 1.04}]
                }
            }
        }
    }

    # TopMetal1 straps over the array, 6 um wide at a 7.64 um pitch (1.64 um gaps,
    # TM1.b), X and rail alternating, X at both ends: 17 straps on either array,
    # 9 X and 8 rail. Each takes its share of 0.67 A to its bus, at most 84 mA on
    # a rail strap: 6 um of TopMetal1 carries 90 mA.
    # Where a Metal3 strap crosses a TopMetal1 strap of its net: a stack of Via3,
    # Metal4, Via4, Metal5 and TopVia1 (12 TopVia1 cuts, 17 mA; a crossing takes
    # about 7 mA). A Metal3 strap carries at most 2 mA between two taps (4.4 mA
    # allowed on 2.2 um).
    set nt [expr {int(($xa2 - $xa1 + 1.64) / 7.64)}]
    if {$nt % 2 == 0} { incr nt -1 }
    set off [expr {$xa1 + (($xa2 - $xa1) - ($nt * 7.64 - 1.64)) / 2.0}]
    for {set t 0} {$t < $nt} {incr t} {
        set tx1 [expr {$off + $t * 7.64}]
        set tx2 [expr {$tx1 + 6.0}]
        set net [expr {$t % 2 == 0 ? "X" : "R"}]
        set yend [expr {$net eq "X" ? $xtop : $rtop}]
        if {$yend > $ys2} {
            core_r metal6 $tx1 $ys1 $tx2 $yend
        } else {
            core_r metal6 $tx1 $yend $tx2 $ys2
        }
        foreach s $straps {
            lassign $s ys snet
            if {$snet ne $net} continue
            core_r metal4 $tx1 [expr {$ys - 1.1}] $tx2 [expr {$ys + 1.1}]
            core_r metal5 $tx1 [expr {$ys - 1.1}] $tx2 [expr {$ys + 1.1}]
            core_r via3 [expr {$tx1 + 0.06}] [expr {$ys - 1.04}] [expr {$tx2 - 0.06}] [expr {$ys + 1.04}]
            core_r via4 [expr {$tx1 + 0.06}] [expr {$ys - 1.04}] [expr {$tx2 - 0.06}] [expr {$ys + 1.04}]
            core_r via5 [expr {$tx1 + 0.32}] [expr {$ys - 1.1}] [expr {$tx2 - 0.32}] [expr {$ys + 1.1}]
        }
    }
    return [list $xa1 $ys1 $xa2 $ys2]
}

# ---- esd_clamps ------------------------------------------------------------------
# Ports X VDD VSS. From the bottom: the VSS bus, Dn, the X bus, Dp, the VDD bus.
#   Dp: 300 sg13_hv_pmos of 2 fingers x 10 um, l = 0.4 um, in 50 columns of 6
#       (schematic: w=20u ng=2 m=300). Drain (middle diffusion) on X; outer
#       diffusions, gates and n-well ring on VDD: the drain-to-well junction is the
#       up-diode, and above X - VDD = |Vt| the channel conducts too.
#   Dn: the same with sg13_hv_nmos, l = 0.45 um, p+ substrate ring on VSS.
# 300 devices of 2 fingers keep each extracted finger far below the junction model's
# IMAX (2.45 mA an instance): 0.67 A over 600 fingers is 1.1 mA each.
proc draw_esd_clamps {} {
    esd_start esd_clamps
    set ncol 50        ;# 50 x 6: wide enough for 8 rail straps of TopMetal1 (84 mA each)
    set nrow 6
    set bus 24.0       ;# bus height: TopMetal1 + TopMetal2 carry 31 mA/um: 0.74 A
    set gap 4.0        ;# ring row to bus: the other net's straps stop 4 um short (TM1.b 1.64)
    set arrh [expr {2 * 5.59 + ($nrow - 1) * 10.92}]   ;# ring centre to ring centre

    # Dn is the wider array (2.68 um column pitch against 2.58): both centred on it.
    set wn [expr {$ncol * 2.68 + 2 * 0.64}]
    set wp [expr {$ncol * 2.58 + 2 * 0.64}]
    set bx1 0.0
    set bx2 $wn
    set y_vss1 0.0
    set y_vss2 $bus
    set yn0 [expr {$y_vss2 + $gap}]                    ;# Dn ring row (bottom)
    set y_x1 [expr {$yn0 + $arrh + $gap}]
    set y_x2 [expr {$y_x1 + $bus}]
    set yp0 [expr {$y_x2 + $gap}]                      ;# Dp ring row (bottom)
    set y_vdd1 [expr {$yp0 + $arrh + $gap}]
    set y_vdd2 [expr {$y_vdd1 + $bus}]

    esd_diode_array dn sg13_hv_nmos 0.45 2.68 0.70 $ncol $nrow 0.64 $yn0 $y_x1 $y_vss2
    esd_diode_array dp sg13_hv_pmos 0.40 2.58 0.65 $ncol $nrow \
        [expr {($wn - $wp) / 2.0 + 0.64}] $yp0 $y_x2 $y_vdd1

    # Buses: X between the clamps (the tank lands on its TopMetal2), the rails outside.
    esd_bus $bx1 $y_vss1 $bx2 $y_vss2
    esd_bus $bx1 $y_x1 $bx2 $y_x2
    esd_bus $bx1 $y_vdd1 $bx2 $y_vdd2
    core_port X metal7 $bx1 $y_x1 $bx2 $y_x2
    core_port VDD metal7 $bx1 $y_vdd1 $bx2 $y_vdd2
    core_port VSS metal7 $bx1 $y_vss1 $bx2 $y_vss2
    esd_save esd_clamps
}

# ---- power_clamp -----------------------------------------------------------------

# Columns of 2-finger lv MOS (5 um fingers, l = 0.13 um), one column a generator
# call of nrow devices in a guard ring, the columns at the ring pitch (2.04 um) so
# that neighbouring rings coincide: the ring ties the well or substrate within
# 1 um of every finger. Drain = the middle diffusion; rail = the outer diffusions
# and the ring; the gates of each inner gap (top contacts of one device, bottom
# contacts of the next) are joined on Metal1 and brought up to a Metal3 gate line
# across the array. Per device row: a drain strap (lower half) and a rail strap
# (upper half) on Metal3, 2.27 um each.
# Returns a dict: xa1 xa2 (array extent), ya1 ya2 (strap extent), dstraps,
# rstraps, glines (lists of {y1 y2}), xcols (column centres).
proc esd_lv_array {name dev ncol nrow x0 y0} {
    set pitch 2.04
    set hp 1.02
    set dy 5.92       ;# device pitch in a column (generator)
    set ring 3.09     ;# ring row centre beyond the end device's centre
    esd_columns $dev $name 5 0.13 $nrow $ncol $pitch $x0 $y0

    set yb $y0
    set yt [expr {$y0 + 2 * $ring + ($nrow - 1) * $dy}]
    set xa1 [expr {$x0 - 0.66}]
    set xa2 [expr {$x0 + $ncol * $pitch + 0.66}]
    set rows {}
    for {set i 0} {$i < $nrow} {incr i} { lappend rows [expr {$y0 + $ring + $i * $dy}] }
    set xcols {}
    for {set j 0} {$j < $ncol} {incr j} { lappend xcols [expr {$x0 + $hp + $j * $pitch}] }

    # Rail plates at the ring positions: Metal2 over the outer contact strips (the
    # generator's Via1 strips) and the ring beside each device, narrowed between
    # devices to clear the gate joints. The ring's Metal1 is widened to 0.3 um and
    # joined to the plate by Via1 along it; no wider Metal1 there, which would ask
    # 0.22 um (M1.e) from the drain strip 0.21 um away.
    for {set r 0} {$r <= $ncol} {incr r} {
        set xr [expr {$x0 + $r * $pitch}]
        core_r metal1 [expr {$xr - 0.15}] [expr {$yb - 0.08}] [expr {$xr + 0.15}] [expr {$yt + 0.08}]
        core_r metal2 [expr {$xr - 0.45}] [expr {$yb - 0.08}] [expr {$xr + 0.45}] [expr {$yt + 0.08}]
        core_r via1 [expr {$xr - 0.1}] [expr {$yb + 0.1}] [expr {$xr + 0.1}] [expr {$yt - 0.1}]
        foreach yc $rows {
            core_r metal2 [expr {$xr - 0.61}] [expr {$yc - 2.43}] [expr {$xr + 0.61}] [expr {$yc + 2.43}]
        }
    }
    set glines {}
    set dstraps {}
    set rstraps {}
    foreach yc $rows {
        lappend dstraps [list [expr {$yc - 2.42}] [expr {$yc - 0.15}]]
        lappend rstraps [list [expr {$yc + 0.15}] [expr {$yc + 2.42}]]
    }
    for {set i 0} {$i < $nrow - 1} {incr i} {
        set yc [lindex $rows $i]
        lappend glines [list [expr {$yc + 2.66}] [expr {$yc + 3.26}]]
    }
    foreach xc $xcols {
        # Drain line on Metal2 (the generator's strip widened to 0.34 um).
        foreach yc $rows {
            core_r metal2 [expr {$xc - 0.17}] [expr {$yc - 2.43}] [expr {$xc + 0.17}] [expr {$yc + 2.43}]
        }
        # Gate joints in the inner gaps: Metal1, Via1, Via2 up to the gate line.
        for {set i 0} {$i < $nrow - 1} {incr i} {
            set yc [lindex $rows $i]
            core_r metal1 [expr {$xc - 0.385}] [expr {$yc + 2.64}] [expr {$xc + 0.385}] [expr {$yc + 3.28}]
            core_r via1 [expr {$xc - 0.3}] [expr {$yc + 2.70}] [expr {$xc + 0.3}] [expr {$yc + 3.22}]
            core_r via2 [expr {$xc - 0.3}] [expr {$yc + 2.70}] [expr {$xc + 0.3}] [expr {$yc + 3.22}]
        }
        # The outer gate contacts (bottom row, top row) reach the joints through the
        # fingers' poly; a Metal1 bar joins each pair.
        set y1 [lindex $rows 0]
        set y2 [lindex $rows end]
        core_r metal1 [expr {$xc - 0.385}] [expr {$y1 - 2.80}] [expr {$xc + 0.385}] [expr {$y1 - 2.64}]
        core_r metal1 [expr {$xc - 0.385}] [expr {$y2 + 2.64}] [expr {$xc + 0.385}] [expr {$y2 + 2.80}]
    }
    # Metal3: straps and gate lines across the array; Via2 to the drain lines and
    # to the rail plates.
    foreach s $dstraps {
        lassign $s s1 s2
        core_r metal3 $xa1 $s1 $xa2 $s2
        foreach xc $xcols {
            core_r via2 [expr {$xc - 0.12}] [expr {$s1 + 0.06}] [expr {$xc + 0.12}] [expr {$s2 - 0.06}]
        }
    }
    foreach s $rstraps {
        lassign $s s1 s2
        core_r metal3 $xa1 $s1 $xa2 $s2
        for {set r 0} {$r <= $ncol} {incr r} {
            set xr [expr {$x0 + $r * $pitch}]
            core_r via2 [expr {$xr - 0.55}] [expr {$s1 + 0.06}] [expr {$xr + 0.55}] [expr {$s2 - 0.06}]
        }
    }
    foreach g $glines {
        lassign $g g1 g2
        core_r metal3 $xa1 $g1 $xa2 $g2
    }
    return [dict create xa1 $xa1 xa2 $xa2 ya1 [lindex $dstraps 0 0] ya2 [lindex $rstraps end 1] \
        dstraps $dstraps rstraps $rstraps glines $glines xcols $xcols yb $yb yt $yt]
}

# A stack from Metal3 up to TopMetal1 over a Metal3 strap crossing a TopMetal1
# strap: Metal4 and Metal5 pads, Via3 and Via4 over the crossing, TopVia1 kept
# 0.42 um inside the TopMetal1 strap's sides (TV1.d).
proc esd_stack {x1 y1 x2 y2} {
    core_r metal4 $x1 $y1 $x2 $y2
    core_r metal5 $x1 $y1 $x2 $y2
    core_r via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    core_r via4 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    core_r via5 [expr {$x1 + 0.32}] $y1 [expr {$x2 - 0.32}] $y2
}

# A via pad from Metal2 to Metal4 (Via2, Via3 over a square of side a).
proc esd_via24 {xc yc a} {
    set h [expr {$a / 2.0}]
    core_r metal2 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    core_r metal3 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    core_r metal4 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    core_r via2 [expr {$xc - $h + 0.06}] [expr {$yc - $h + 0.06}] [expr {$xc + $h - 0.06}] [expr {$yc + $h - 0.06}]
    core_r via3 [expr {$xc - $h + 0.06}] [expr {$yc - $h + 0.06}] [expr {$xc + $h - 0.06}] [expr {$yc + $h - 0.06}]
}

# The kit's rhigh generator in Magic writes the resistor without nSD (7/0) and
# EXTBlock (111/0), which the kit's rules need on rhigh (Rhi.b: nSD identical to
# pSD; EXTBlock over the resistor) and without which the resistor is not read
# back as rhigh. The generated cell is written to GDS, the two layers are added
# there as copies of its pSD (KLayout through $PYTHON_EXE), and the result is read
# back read-only, so that Magic writes it out unchanged. Returns the cell's name.
proc esd_rhigh_cell {parent name w l} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::rhigh ${name}_gen w $w l $l m 1 nx 1 bar 0 guard 0 doports 0
    select cell ${name}_gen
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    select clear
    load $def
    gds write ${def}_raw.gds
    set py {
import sys
import klayout.db as db
src, dst, name = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
psd = db.Region(top.begin_shapes_rec(ly.layer(14, 0))).merged()
for ln, dt in ((7, 0), (111, 0)):
    top.shapes(ly.layer(ln, dt)).insert(psd)
top.name = name
ly.write(dst)
}
    set pyexe python3
    if {[info exists ::env(PYTHON_EXE)]} { set pyexe $::env(PYTHON_EXE) }
    exec $pyexe -c $py ${def}_raw.gds ${name}.gds $name
    load $parent
    gds readonly true
    gds read ${name}.gds
    gds readonly false
    load $parent
    return $name
}

# power_clamp, ports VDD VSS. From the bottom: the VSS bus, the clamp band, the
# VDD bus (the RC resistor runs under it). In the band, left to right: the clamp
# NMOS MCL, the GATE collector, the inverter (MPI above MNI), the RC collector,
# the MIM capacitor.
#   MCL: 300 sg13_lv_nmos of 2 fingers x 5 um in 50 columns of 6 (schematic:
#        w=3000u ng=600): drain (middle) VDD, outer diffusions and p+ ring VSS.
#        The substrate ring around every column ties the substrate within 1 um
#        of every finger, and spreads the clamp over 50 columns so that the
#        TopMetal1 straps have room (below).
#   MPI: 20 sg13_lv_pmos, 2 x 5 um, 10 columns of 2 (w=200u ng=40), drain GATE,
#        n-well ring and sources VDD, gates RC.
#   MNI: 8 sg13_lv_nmos, 2 x 5 um, 4 columns of 2 (w=80u ng=16), drain GATE,
#        p+ ring and sources VSS, gates RC.
#   RRC: rhigh 0.5 x 85 um, straight (b=0), VDD to RC.
#   CRC: cap_cmim 36.5 x 36.5 um, top plate RC, bottom plate (Metal5) VSS.
proc draw_power_clamp {} {
    esd_start power_clamp
    set bus 24.0       ;# bus height: TopMetal1 + TopMetal2, 0.74 A
    set y_vss2 $bus
    set yb0 [expr {$y_vss2 + 4.0}]        ;# ring rows of the arrays start 4 um up
    set band 46.0                          ;# fits the 37.7 um MIM with room
    set y_vdd1 [expr {$y_vss2 + $band}]
    set y_vdd2 [expr {$y_vdd1 + $bus}]

    # ---- MCL and its TopMetal1/TopMetal2 straps ----
    set mcl [esd_lv_array mcl sg13_lv_nmos 50 6 0.66 $yb0]
    set xa1 [dict get $mcl xa1]
    set xa2 [dict get $mcl xa2]
    # Metal4 and Metal5 on every MCL strap (Via3, Via4 along it): a strap carries
    # up to 5.7 mA between two taps (2.2 mA a column), 13 mA allowed on the three
    # layers of 2.27 um.
    foreach s [concat [dict get $mcl dstraps] [dict get $mcl rstraps]] {
        lassign $s s1 s2
        core_r metal4 $xa1 $s1 $xa2 $s2
        core_r metal5 $xa1 $s1 $xa2 $s2
        core_r via3 [expr {$xa1 + 0.06}] [expr {$s1 + 0.06}] [expr {$xa2 - 0.06}] [expr {$s2 - 0.06}]
        core_r via4 [expr {$xa1 + 0.06}] [expr {$s1 + 0.06}] [expr {$xa2 - 0.06}] [expr {$s2 - 0.06}]
    }
    # TopMetal1 straps 6.5 um at an 8.5 um pitch, VDD and VSS alternating, VDD at
    # both ends; TopMetal2 on each (TopVia2 along it): five VSS straps share 0.67 A,
    # 134 mA each, against 200 mA for 6.5 um of TopMetal1 + TopMetal2. A tap
    # collects 18.6 mA (8.3 columns); it has 14 TopVia1 cuts (19.6 mA).
    set nt [expr {int(($xa2 - $xa1 + 2.0) / 8.5)}]
    if {$nt % 2 == 0} { incr nt -1 }
    set off [expr {$xa1 + (($xa2 - $xa1) - ($nt * 8.5 - 2.0)) / 2.0}]
    set ya1 [dict get $mcl ya1]
    set ya2 [dict get $mcl ya2]
    for {set t 0} {$t < $nt} {incr t} {
        set tx1 [expr {$off + $t * 8.5}]
        set tx2 [expr {$tx1 + 6.5}]
        if {$t % 2 == 0} {
            set y1 $ya1; set y2 $y_vdd1; set straps [dict get $mcl dstraps]
        } else {
            set y1 $y_vss2; set y2 $ya2; set straps [dict get $mcl rstraps]
        }
        core_r metal6 $tx1 $y1 $tx2 $y2
        core_r metal7 $tx1 $y1 $tx2 $y2
        # TopVia1 at the strap rows of the strap's net, TopVia2 between them (not
        # stacked on TopVia1).
        set yfree $y1
        foreach s $straps {
            lassign $s s1 s2
            core_r via5 [expr {$tx1 + 0.32}] $s1 [expr {$tx2 - 0.32}] $s2
            if {$s1 - 0.3 - $yfree >= 1.9} { core_r via6 $tx1 $yfree $tx2 [expr {$s1 - 0.3}] }
            set yfree [expr {$s2 + 0.3}]
        }
        if {$y2 - $yfree >= 1.9} { core_r via6 $tx1 $yfree $tx2 $y2 }
    }

    # ---- GATE collector (Metal4) right of MCL ----
    set gx1 [expr {$xa2 + 1.5}]           ;# clear of MCL's Metal4 straps
    set gx2 [expr {$gx1 + 1.2}]           ;# 1.2 um: 2.4 mA, the gate's charging current
    # ---- the inverter, beside the clamp gate it drives ----
    set xi0 [expr {$gx2 + 3.5}]           ;# n-well of MPI clear of MCL's n+ (NW.d)
    set mni [esd_lv_array mni sg13_lv_nmos 4 2 $xi0 $yb0]
    set ypt [dict get $mcl yt]                           ;# MPI's top ring row = MCL's
    set mpi [esd_lv_array mpi sg13_lv_pmos 10 2 $xi0 [expr {$ypt - 2 * 3.09 - 5.92}]]
    set rx1 [expr {[dict get $mpi xa2] + 2.5}]   ;# RC collector (Metal4) right of it
    set rx2 [expr {$rx1 + 1.2}]
    core_r metal4 $gx1 [expr {$yb0 - 0.5}] $gx2 [expr {$ypt + 0.5}]
    # MCL gate lines out to the GATE collector.
    foreach g [dict get $mcl glines] {
        lassign $g g1 g2
        core_r metal3 $xa2 $g1 $gx2 $g2
        core_r via3 [expr {$gx1 + 0.06}] [expr {$g1 + 0.06}] [expr {$gx2 - 0.06}] [expr {$g2 - 0.06}]
    }
    # Inverter drains (GATE) out to it, inverter gate lines (RC) to the RC collector.
    foreach inv [list $mni $mpi] {
        foreach s [dict get $inv dstraps] {
            lassign $s s1 s2
            core_r metal3 $gx1 $s1 [dict get $inv xa1] $s2
            core_r via3 [expr {$gx1 + 0.06}] [expr {$s1 + 0.06}] [expr {$gx2 - 0.06}] [expr {$s2 - 0.06}]
        }
        foreach g [dict get $inv glines] {
            lassign $g g1 g2
            core_r metal3 [dict get $inv xa2] $g1 $rx2 $g2
            core_r via3 [expr {$rx1 + 0.06}] [expr {$g1 + 0.06}] [expr {$rx2 - 0.06}] [expr {$g2 - 0.06}]
        }
    }
    # The inverter's rails: one TopMetal1 strap over each array, stacked down to
    # its rail straps (a few mA while the clamp gate slews).
    set xm [expr {([dict get $mpi xa1] + [dict get $mpi xa2]) / 2.0}]
    core_r metal6 [expr {$xm - 3.0}] [dict get $mpi ya1] [expr {$xm + 3.0}] $y_vdd1
    foreach s [dict get $mpi rstraps] {
        lassign $s s1 s2
        esd_stack [expr {$xm - 3.0}] $s1 [expr {$xm + 3.0}] $s2
    }
    set xn [expr {([dict get $mni xa1] + [dict get $mni xa2]) / 2.0}]
    core_r metal6 [expr {$xn - 3.0}] $y_vss2 [expr {$xn + 3.0}] [dict get $mni ya2]
    foreach s [dict get $mni rstraps] {
        lassign $s s1 s2
        esd_stack [expr {$xn - 3.0}] $s1 [expr {$xn + 3.0}] $s2
    }

    # ---- the MIM: bottom plate VSS (Metal5 down under the VSS bus, TopVia1 there),
    # top plate RC (a TopMetal1 tab out to a stack on the RC collector) ----
    set cx0 [expr {$rx2 + 4.0}]
    set cy0 [expr {$yb0 + ($ypt - $yb0 - 37.7) / 2.0}]
    box values [core_g $cx0]um [core_g $cy0]um [core_g $cx0]um [core_g $cy0]um
    magic::gencell sg13g2::cap_cmim crc w 36.5 l 36.5 lmax 40 wmax 40 doports 0
    set cx2 [expr {$cx0 + 37.7}]
    core_r metal5 [expr {$cx0 + 8.0}] 2.0 [expr {$cx2 - 8.0}] [expr {$cy0 + 0.5}]
    core_r via5 [expr {$cx0 + 8.0}] 2.0 [expr {$cx2 - 8.0}] [expr {$y_vss2 - 2.0}]
    set ty [expr {$cy0 + 37.7 / 2.0}]
    core_r metal6 [expr {$rx1 - 1.0}] [expr {$ty - 1.5}] [expr {$cx0 + 3.0}] [expr {$ty + 1.5}]
    core_r metal4 $rx1 [expr {$ty - 1.5}] [expr {$rx2 + 0.8}] [expr {$ty + 1.5}]
    core_r metal5 [expr {$rx1 - 0.5}] [expr {$ty - 1.5}] [expr {$rx2 + 1.3}] [expr {$ty + 1.5}]
    core_r via4 [expr {$rx1 + 0.06}] [expr {$ty - 1.44}] [expr {$rx2 + 0.74}] [expr {$ty + 1.44}]
    core_r via5 [expr {$rx1 - 0.5}] [expr {$ty - 1.08}] [expr {$rx2 + 1.3}] [expr {$ty + 1.08}]

    # ---- the RC resistor under the VDD bus: RC end over the RC collector ----
    set rname [esd_rhigh_cell power_clamp esd_rhigh 0.5 85]
    set yr [expr {($y_vdd1 + $y_vdd2) / 2.0}]
    set xr_rc [expr {($rx1 + $rx2) / 2.0}]
    box values [core_g [expr {$xr_rc - 85.86 - 2.0}]]um [core_g $yr]um [core_g [expr {$xr_rc - 85.86 - 2.0}]]um [core_g $yr]um
    getcell $rname 90
    set bb [box values]
    set rx_lo [lindex $bb 0]
    set rx_hi [lindex $bb 2]
    set ry [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    puts "esd: rhigh placed at $bb"
    core_r metal4 $rx1 [expr {$yb0 - 0.5}] $rx2 [expr {$ry + 1.0}]
    # Metal2 from each end contact out to a Via2/Via3 pad.
    core_r metal2 [expr {$rx_hi - 0.4}] [expr {$ry - 0.18}] [expr {$rx_hi + 1.0}] [expr {$ry + 0.18}]
    esd_via24 [expr {$rx_hi + 1.0}] $ry 1.2
    core_r metal2 [expr {$rx_lo - 1.0}] [expr {$ry - 0.18}] [expr {$rx_lo + 0.4}] [expr {$ry + 0.18}]
    esd_via24 [expr {$rx_lo - 1.0}] $ry 1.2
    esd_stack [expr {$rx_lo - 4.0}] [expr {$ry - 1.6}] [expr {$rx_lo - 1.0 + 0.6}] [expr {$ry + 1.6}]

    # ---- buses and ports ----
    set bx2 [expr {$cx2 + 2.0}]
    esd_bus 0 0 $bx2 $y_vss2
    esd_bus 0 $y_vdd1 $bx2 $y_vdd2
    core_port VDD metal7 0 $y_vdd1 $bx2 $y_vdd2
    core_port VSS metal7 0 0 $bx2 $y_vss2
    esd_save power_clamp
}

# ============================================================================
set here [file dirname [file normalize [info script]]]
if {![info exists ::env(CELL)] || ![info exists ::env(OUT)]} {
    puts stderr "core.tcl: set CELL and OUT"; quit -noprompt
}
set cell $::env(CELL)
set out [file normalize $::env(OUT)]
file mkdir $out
cd $out
# Start from nothing: Magic's `load CELL -force` would read a .mag left by an
# earlier run and draw over it.
foreach old [glob -nocomplain -directory $out *.mag *.ext] { file delete $old }

# ---- the run: draw the cell named by CELL and write its GDS ----

if {[info procs draw_$cell] eq ""} {
    puts stderr "core.tcl: no drawing for cell $cell"; quit -noprompt
}
if {[catch {draw_$cell} err]} {
    puts stderr "core.tcl: drawing $cell failed: $err"; quit -noprompt
}
load $cell
select top cell
gds write $out/$cell.gds
puts "core.tcl: wrote $out/$cell.gds"
quit -noprompt
