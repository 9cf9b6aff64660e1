# pad_diodes.tcl: the drawing of pad_diodes, the pad's shunt arm and CDM primary, in
# Magic. Ports PAD VDD VSS. The diodes are the kit's fixed ESD cells (draw_esd_unit in
# draw.tcl); every wire, via, column and bus below is painted by hand.
#   OUT=build/layout/pad_diodes magic -dnull -noconsole -rcfile $MAGICRC layout/pad_diodes.tcl
# (`make build/layout/pad_diodes.gds`) writes OUT/pad_diodes.gds.
#
# Pulse current rule (CDM, about 1 ns), here and in gate_clamp.tcl. The kit gives
# DC electromigration limits only (esd_clamps.tcl), which for a CDM peak of amperes
# would ask hundreds of um of TopMetal. The rule taken is the density at which the
# kit's own 2 kV diode cell carries its rated 2 kV HBM peak (1.33 A, 150 ns): its
# centre terminal takes it in three Metal2 fingers 3.56 um wide, 125 mA per um of
# 0.49 um Metal2 (0.25 A/um2 of cross-section), through 72 Via1 cuts (18 mA a cut).
# Metals by thickness at 0.25 A/um2: Metal2..Metal5 120 mA/um, TopMetal1 (2 um)
# 500 mA/um, TopMetal2 (3 um) 750 mA/um. Via2..Via4 18 mA a cut as Via1; TopVia1
# 63 mA and TopVia2 400 mA a cut (Via1's figure times the smaller of the kit's DC
# ratio to Via1, 3.5 and 25, and the cut's area ratio, 4.9 and 22). No credit is
# taken for a CDM pulse being about 100 times shorter than the HBM pulse the kit's
# cell is rated for.
# Design current: 8 A through each half, DN (VSS to PAD) and DU (PAD to VSS): the
# cdm bench's source at 500 V into 1 ohm peaks at 8.09 A (row cdm_cal_ipeak of
# signoff/aretank_own.toml, 8.087 A at tt). A half's units share it: a DN unit
# 8/6 = 1.33 A (the 1.33 A its cell is rated for over 150 ns), a DU unit
# 8/9 = 0.89 A; a unit's own metal is the kit's.
#
# Each path at 8 A against that rule. Widths are the drawing's (below); cuts were
# counted in the GDS (build/layout/pad_diodes.gds) with klayout.db, a cut counted in
# a column where its centre lies inside the column's Metal5 (Via2..TopVia1, one row
# of pins a field) or TopMetal1 (TopVia2, between the buses). A column's current is
# the most it carries in either half; TopVia2 must carry what TopMetal1 alone can't
# (TopVia1 lands on TopMetal1).
#   part                         drawn                 carries          needs
#   VSS bus                      7.0 um TM1+TM2 8.75 A 8 A              6.4 um
#     its TopVia2                102 cuts       40.8 A 8 - 3.5 = 4.5 A  12 cuts
#   VSS column 1 (inner)         5.56 um        6.95 A 3.56 A (DU, 4)   2.9 um
#     TopVia2                    14 cuts        5.6 A  3.56 - 2.78 A    2 cuts
#   VSS column 2 (inner)         5.56 um        6.95 A 2.67 A (DN, 2)   2.2 um
#     TopVia2                    46 cuts        18.4 A 2.67 - 2.78 A    none
#   VSS columns 1, 2, a row field:
#     TopVia1                    210 cuts       13.2 A 2.67 A (DN, 2)   43 cuts
#     Via2, 3, 4                 682 cuts each  12.3 A 2.67 A           149 cuts
#   VSS column 0 (left edge)     3.64 um        4.55 A 1.78 A (DU, 2)   1.5 um
#     TopVia2                    7 cuts         2.8 A  1.78 - 1.82 A    none
#   VSS column 3 (right edge)    3.64 um        4.55 A 1.33 A (DN, 1)   1.1 um
#     TopVia2                    23 cuts        9.2 A  1.33 - 1.82 A    none
#   VSS columns 0, 3, a row field:
#     TopVia1                    105 cuts       6.6 A  1.33 A (one)     22 cuts
#     Via2, 3, 4                 434 cuts each  7.8 A  1.33 A           75 cuts
#   PAD column 0 (TM1+TM2)       3.0 um         3.75 A 3.56 A (DU, 4)   2.9 um
#     TopVia2                    19 cuts        7.6 A  3.56 - 1.5 A     6 cuts
#     a row field: TopVia1       75 cuts        4.7 A  2.67 A (DN, 2)   43 cuts
#   PAD columns 1, 2 (TM1+TM2)   2.4 um         3.0 A  2.67 A (DN, 2;   2.2 um
#                                                      column 1 DU, 3)
#     TopVia2                    19, 11 cuts    7.6, 4.4 A 2.67 - 1.2 A 4 cuts
#     a row field: TopVia1       50 cuts        3.15 A 2.67 A (DN, 2)   43 cuts
#   PAD columns, a row field:
#     Via2, 3, 4                 360 cuts each  6.5 A  2.67 A (DN, 2)   149 cuts
#                                (Via2 315 in column 1's row 0, one DU pin: 0.89 A)
#   PAD bus                      7.0 um TM1+TM2 8.75 A 8 A              6.4 um
#     its TopVia2                66 cuts        26.4 A 4.5 A            12 cuts
# Every part meets the rule at 8 A; the tightest are PAD column 0's TopMetal (5 %
# over), the buses (9 % over), PAD columns 1 and 2's TopMetal (12.5 % over) and
# their fields' TopVia1 (18 % over). Against the kit's DC limits
# (doc/layout_esd.md: TopMetal1 + TopMetal2 31 mA/um) the same 8 A would ask
# 260 um of bus: the drawing holds to the pulse rule only.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- pad_diodes ------------------------------------------------------------------
# Ports PAD VDD VSS. Three rows of six slots, 15 units:
#   row 2 (top):    DN DN DN DN DN DN
#   row 1:          DU DU DU DU DU DU
#   row 0 (bottom): DU DU DU -- -- --
# DN: diodevss_2kv (schematic m=6), its n-well ring on VDD. DU: diodevdd_2kv
# (m=9), its n-well pin and its p+ ring both on VSS. Both kit cells have the centre
# finger (PAD) on one side and the other terminal (VSS in both halves here) on the
# other, so the slots alternate, even ones mirrored, and every gap between two
# units is one net, the same through all rows:
#   VSS |s0| PAD |s1| VSS |s2| PAD |s3| VSS |s4| PAD |s5| VSS
# Three PAD columns (two units a row) join a PAD bus above row 2; four VSS columns
# go down into the VSS bus under row 0. Beside the units' own combs (171 fF of
# PAD to VSS in Magic for these 15 units placed with no wire drawn), the pad's
# wiring C grows with the PAD columns' row fields (about 4 fF each of Metal3..Metal5
# and vias) and with their TopMetal's length: 15 units need 8 fields, which this
# plan has (PAD column 2 starts at row 1, column 1 has one unit in row 0). Magic's
# PAD to VSS (layout/esd_netlist.tcl) on each plan, the others drawn in a scratch
# copy: this one 248.4 fF; three rows of five slots (row 1 DN DU DU DU DU, 9
# fields, PAD column 0 at three DN units and 3.3 um of TopMetal) 263.6 fF; four
# rows of four (two PAD columns of four rows, column 0 at five DU units, 4.44 A,
# and 3.6 um of TopMetal) 249.9 fF. The DN units fill row 2, so that their VDD
# rings join on Metal1; no PAD column carries more than two DN units (2.67 A) or
# four DU units (3.56 A), no VSS column more than two DN or four DU units.
proc draw_pad_diodes {} {
    draw_start pad_diodes
    draw_esd_read pad_diodes
    set g 0.8          ;# ring to ring in a row (NW.b 0.62 between DN wells; the pins of a gap overlap)
    set pitch [expr {9.72 + $g}]
    set gr 1.0         ;# row to row (DN's n-well to DU's inner n-well 2.56 um, NW.b1 1.8)
    set rh 37.05       ;# a unit's ring height
    set vbus 7.0       ;# VSS bus height: TopMetal1 + TopMetal2, 1.25 A/um: 8.75 A for 8 A
    set pbus 7.0       ;# PAD bus height, the same
    set yr0 $vbus
    set yr {}
    for {set r 0} {$r < 3} {incr r} { lappend yr [expr {$yr0 + $r * ($rh + $gr)}] }
    set ytop [expr {[lindex $yr 2] + $rh}]
    set plan {
        {DU DU DU - - -}
        {DU DU DU DU DU DU}
        {DN DN DN DN DN DN}
    }
    set kit {DN diodevss_2kv DU diodevdd_2kv}

    # The units: u(row,slot) = pins and ring.
    for {set r 0} {$r < 3} {incr r} {
        for {set s 0} {$s < 6} {incr s} {
            set t [lindex $plan $r $s]
            if {$t eq "-"} continue
            set u($r,$s) [draw_esd_unit [dict get $kit $t] [expr {$s * $pitch}] [lindex $yr $r] [expr {$s % 2 == 0}]]
        }
    }

    # ---- columns ----
    # A PAD column k takes the pad pins of slots 2k and 2k+1; a VSS column k the
    # other pins of slots 2k-1 and 2k (column 0 the left edge, 3 the right edge).
    # For each row in which a column has pins, it keeps them (pc, vc) and their span
    # (psp, vsp): the pad pins 7.745 to 29.315 um in the ring, the other pins 3.725
    # to 33.335 um.
    for {set k 0} {$k < 3} {incr k} { set pc($k) {}; set psp($k) {} }
    for {set k 0} {$k < 4} {incr k} { set vc($k) {}; set vsp($k) {} }
    for {set r 0} {$r < 3} {incr r} {
        set y [lindex $yr $r]
        for {set k 0} {$k < 3} {incr k} {
            set pr {}
            foreach s [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
                if {[info exists u($r,$s)]} { lappend pr [dict get $u($r,$s) pad] }
            }
            if {[llength $pr]} {
                lappend pc($k) $pr
                lappend psp($k) [list [expr {$y + 7.745}] [expr {$y + 29.315}]]
            }
        }
        for {set k 0} {$k < 4} {incr k} {
            set pr {}
            foreach s [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
                if {[info exists u($r,$s)]} { lappend pr [dict get $u($r,$s) other] }
            }
            if {[llength $pr]} {
                lappend vc($k) $pr
                lappend vsp($k) [list [expr {$y + 3.6}] [expr {$y + 33.45}]]
            }
        }
    }
    # PAD columns: Metal3..Metal5 over each row's pad pins only (the rows are joined
    # on TopMetal), which keeps the pad's wiring capacitance down.
    for {set k 0} {$k < 3} {incr k} {
        set pcx($k) [draw_esd_column $pc($k) $psp($k) metal5]
    }
    # VSS columns: Metal3..Metal5 from the VSS bus up through all rows (the rings'
    # Via1/Via2 ties, below, sit under them between the rows), Via3 and Via4 only
    # over each row's pins (Via3 over the ties' Via2 would be cut in two grids).
    set yvt [expr {[lindex $yr 2] + 33.45}]
    for {set k 0} {$k < 4} {incr k} {
        set vcx($k) [draw_esd_column $vc($k) {} metal5]
        lassign $vcx($k) a b
        foreach l {metal3 metal4 metal5} { draw_rect $l $a $yr0 $b $yvt }
        draw_esd_column $vc($k) $vsp($k) metal5
    }

    # ---- rings ----
    # DU's p+ rings (VSS): Metal1 across the gaps at their ring rows (row 0 slots
    # 0-2, row 1 slots 0-5) and over the gap between rows 0 and 1 (slots 0-2), tied
    # to VSS column 1 by Via1/Via2 pads at each ring row (the ring carries no
    # current: the kit's model puts only the n-well's junction on it, shorted here).
    set y0 [lindex $yr 0]; set y1 [lindex $yr 1]; set y2 [lindex $yr 2]
    set x0 0.0
    set xe2 [expr {2 * $pitch + 9.72}]
    set xe5 [expr {5 * $pitch + 9.72}]
    draw_rect metal1 $x0 $y0 $xe2 [expr {$y0 + 1.35}]
    draw_rect metal1 $x0 [expr {$y0 + 35.7}] $xe2 [expr {$y1 + 1.35}]
    draw_rect metal1 $x0 $y1 $xe5 [expr {$y1 + 1.35}]
    draw_rect metal1 $x0 [expr {$y1 + 35.7}] $xe5 [expr {$y1 + $rh}]
    lassign $vcx(1) a b
    foreach {ya yb} [list [expr {$y0 + 0.1}] [expr {$y0 + 1.25}] \
                         [expr {$y0 + 35.8}] [expr {$y1 + 1.25}] \
                         [expr {$y1 + 35.8}] [expr {$y1 + 36.95}]] {
        draw_rect metal2 $a $ya $b $yb
        draw_rect via1 [expr {$a + 0.06}] [expr {$ya + 0.06}] [expr {$b - 0.06}] [expr {$yb - 0.06}]
        draw_rect via2 [expr {$a + 0.06}] [expr {$ya + 0.06}] [expr {$b - 0.06}] [expr {$yb - 0.06}]
    }
    # DN's n-well rings (VDD): Metal1 across the gaps at row 2's ring rows.
    draw_rect metal1 $x0 $y2 $xe5 [expr {$y2 + 1.35}]
    draw_rect metal1 $x0 [expr {$y2 + 35.7}] $xe5 $ytop
    # VDD: a Metal1 + Metal2 line 3 um wide left of VSS column 0 along row 2, tied
    # to the DN ring of slot 0 by Metal1 bands along its ring rows (a Metal1 sheet
    # over 5 um wide would need 0.6 um from DN's inner ring, M1.f).
    set xv2 [expr {[lindex $vcx(0) 0] - 0.6}]
    set xv1 [expr {$xv2 - 3.0}]
    draw_rect metal1 $xv1 $y2 $xv2 $ytop
    draw_rect metal2 $xv1 $y2 $xv2 $ytop
    draw_rect via1 [expr {$xv1 + 0.06}] [expr {$y2 + 0.06}] [expr {$xv2 - 0.06}] [expr {$ytop - 0.06}]
    foreach {b1 b2} [list $y2 [expr {$y2 + 1.35}] [expr {$ytop - 1.35}] $ytop] {
        draw_rect metal1 $xv1 $b1 1.35 $b2
    }

    # ---- up to the buses ----
    # Every column gets TopMetal1 + TopMetal2 over its length, TopVia1 over each
    # row's pins (the Metal5 there), kept 0.42 um inside TopMetal1 and Metal5 (TV1.c,
    # TV1.d), and TopVia2 where there is no TopVia1 (cuts stacked on TopVia1 come out
    # of Magic's GDS rules overlapping): between the rows and at the columns' ends,
    # 0.3 um from TopVia1 and from the buses. PAD columns run from their lowest
    # row's pad pins up into the PAD bus; VSS columns from the VSS bus up to row 2's
    # pins. A VSS column's TopMetal covers its Metal3..Metal5; a PAD column's is
    # narrower, on the column's centre, as wide as its current asks: 3.0 um
    # (3.75 A) on PAD column 0 for its four DU units (3.56 A), 2.4 um (3.0 A) on
    # columns 1 and 2, each at most two DN or three DU units (2.67 A). Magic's PAD
    # to VSS: 248.4 fF; 250.0 fF with all three at 3.0 um.
    set wtp {3.0 2.4 2.4}
    set tops {}
    for {set k 0} {$k < 3} {incr k} {
        lassign $pcx($k) a b
        set c [expr {($a + $b) / 2.0}]
        set w [lindex $wtp $k]
        set tp($k) [list [expr {$c - $w / 2.0}] [expr {$c + $w / 2.0}]]
        lappend tops [list {*}$tp($k) [lindex $psp($k) 0 0] $ytop $psp($k)]
    }
    for {set k 0} {$k < 4} {incr k} {
        lassign $vcx($k) a b
        lappend tops [list $a $b $yr0 $yvt $vsp($k)]
    }
    foreach t $tops {
        lassign $t a b b1 b2 spans
        draw_rect metal6 $a $b1 $b $b2
        draw_rect metal7 $a $b1 $b $b2
        set yfree [expr {$b1 + 0.3}]
        foreach rp $spans {
            lassign $rp s1 s2
            draw_rect via5 [expr {$a + 0.32}] [expr {$s1 + 0.32}] [expr {$b - 0.32}] [expr {$s2 - 0.32}]
            if {$s1 - 0.3 - $yfree >= 1.9} { draw_rect via6 $a $yfree $b [expr {$s1 - 0.3}] }
            set yfree [expr {$s2 + 0.3}]
        }
        if {$b2 - 0.3 - $yfree >= 1.9} { draw_rect via6 $a $yfree $b [expr {$b2 - 0.3}] }
    }
    # The VSS bus under row 0, the cell's width; the PAD bus over row 2, from PAD
    # column 0 to PAD column 2 only.
    set xb1 $xv1
    set xb2 [lindex $vcx(3) 1]
    draw_bus $xb1 0 $xb2 $yr0
    set xp1 [lindex $tp(0) 0]
    set xp2 [lindex $tp(2) 1]
    draw_bus $xp1 $ytop $xp2 [expr {$ytop + $pbus}]

    draw_port PAD metal7 $xp1 $ytop $xp2 [expr {$ytop + $pbus}]
    draw_port VDD metal2 $xv1 $y2 $xv2 $ytop
    draw_port VSS metal7 $xb1 0 $xb2 $yr0
    draw_save pad_diodes
}

draw_run pad_diodes
