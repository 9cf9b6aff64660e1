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
# 8/7 = 1.14 A (under the 1.33 A its cell is rated for), a DU unit 8/10 = 0.80 A;
# a unit's own metal is the kit's.
#
# Each path at 8 A against that rule. Widths are the drawing's (below); cuts were
# counted in the GDS (build/layout/pad_diodes.gds) with klayout.db, a cut counted in
# a column where its centre lies inside the column's Metal5 (Via2..TopVia1, one row
# of pins a field) or TopMetal1 (TopVia2). A column's current is the most it
# carries in either half; TopVia2 must carry what TopMetal1 alone can't (TopVia1
# lands on TopMetal1).
#   part                         drawn                 carries          needs
#   VSS bus                      7.0 um TM1+TM2 8.75 A 8 A              6.4 um
#     its TopVia2                102 cuts       40.8 A 8 - 3.5 = 4.5 A  12 cuts
#   VSS columns 1, 2 (inner)     5.56 um        6.95 A 3.2 A (DU, 4)    2.6 um
#     TopVia2                    14 cuts a column      3.2 - 2.78 A     2 cuts
#     a row field: TopVia1       210 cuts       13.2 A 2.29 A (DN, 2)   37 cuts
#     a row field: Via2, 3, 4    682 cuts each  12.3 A 2.29 A           128 cuts
#   VSS column 0 (left edge)     3.64 um        4.55 A 2.29 A (DN, 2)   1.9 um
#     TopVia2                    7 cuts         2.8 A  2.29 - 1.82 A    2 cuts
#     a row field: TopVia1       105 cuts       6.6 A  1.14 A (one)     19 cuts
#     a row field: Via2, 3, 4    434 cuts each  7.8 A  1.14 A           64 cuts
#   VSS column 3 (right edge)    as column 0           1.14 A (DN, 1)
#   PAD columns (TM1+TM2)        3.0 um         3.75 A 3.43 A (col 0:   2.8 um
#                                                      3 DN; col 1 3.2 A DU)
#     TopVia2                    19 cuts a column      3.43 - 1.5 A     5 cuts
#     a row field: TopVia1       75 cuts        4.7 A  2.29 A (DN, 2)   37 cuts
#     a row field: Via2, 3, 4    360 cuts each  6.5 A  2.29 A           128 cuts
#                                (Via2 315 in column 2's row 0, one DU pin: 0.8 A)
#   PAD bus                      7.0 um TM1+TM2 8.75 A 8 A              6.4 um
#     its TopVia2                69 cuts        27.6 A 4.5 A            12 cuts
# Every part meets the rule at 8 A; the tightest are the buses (9 % over) and the
# PAD columns' TopMetal (9 % over). Against the kit's DC limits (doc/layout_esd.md:
# TopMetal1 + TopMetal2 31 mA/um) the same 8 A would ask 260 um of bus: the drawing
# holds to the pulse rule only.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- pad_diodes ------------------------------------------------------------------
# Ports PAD VDD VSS. Three rows of six slots, 17 units:
#   row 2 (top):    DN DN DN DN DN DN
#   row 1:          DN DU DU DU DU DU
#   row 0 (bottom): DU DU DU DU DU --
# DN: diodevss_2kv (schematic m=7), its n-well ring on VDD. DU: diodevdd_2kv
# (m=10), its n-well pin and its p+ ring both on VSS. Both kit cells have the centre
# finger (PAD) on one side and the other terminal (VSS in both halves here) on the
# other, so the slots alternate, even ones mirrored, and every gap between two
# units is one net, the same through all rows:
#   VSS |s0| PAD |s1| VSS |s2| PAD |s3| VSS |s4| PAD |s5| VSS
# Three PAD columns (each two units a row) join a PAD bus above row 2; four VSS
# columns go down into the VSS bus under row 0. The DN units are grouped in row 2
# and at s0 of row 1, so that their VDD rings join on Metal1, and so that no PAD
# column carries more than three DN units (3.43 A) or four DU units (3.2 A), no
# VSS column more than two DN units (2.29 A) or four DU units (3.2 A).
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
        {DU DU DU DU DU -}
        {DN DU DU DU DU DU}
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
    for {set k 0} {$k < 3} {incr k} { set pc($k) {} }
    for {set k 0} {$k < 4} {incr k} { set vc($k) {} }
    for {set r 0} {$r < 3} {incr r} {
        for {set k 0} {$k < 3} {incr k} {
            set pr {}
            foreach s [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
                if {[info exists u($r,$s)]} { lappend pr [dict get $u($r,$s) pad] }
            }
            lappend pc($k) $pr
        }
        for {set k 0} {$k < 4} {incr k} {
            set pr {}
            foreach s [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
                if {[info exists u($r,$s)]} { lappend pr [dict get $u($r,$s) other] }
            }
            if {[llength $pr]} { lappend vc($k) $pr }
        }
    }
    # Spans of each row's pins: the pad pins (7.745 to 29.315 um in the ring), the
    # other pins (3.725 to 33.335 um).
    set ppins {}
    set opins {}
    foreach y $yr {
        lappend ppins [list [expr {$y + 7.745}] [expr {$y + 29.315}]]
        lappend opins [list [expr {$y + 3.6}] [expr {$y + 33.45}]]
    }
    # PAD columns: Metal3..Metal5 over each row's pad pins only (the rows are joined
    # on TopMetal), which keeps the pad's wiring capacitance down.
    for {set k 0} {$k < 3} {incr k} {
        set pcx($k) [draw_esd_column $pc($k) $ppins metal5]
    }
    # VSS columns: Metal3..Metal5 from the VSS bus up through all rows (the rings'
    # Via1/Via2 ties, below, sit under them between the rows), Via3 and Via4 only
    # over each row's pins (Via3 over the ties' Via2 would be cut in two grids).
    set yvt [expr {[lindex $yr 2] + 33.45}]
    for {set k 0} {$k < 4} {incr k} {
        set vcx($k) [draw_esd_column $vc($k) {} metal5]
        lassign $vcx($k) a b
        foreach l {metal3 metal4 metal5} { draw_rect $l $a $yr0 $b $yvt }
        draw_esd_column $vc($k) $opins metal5
    }

    # ---- rings ----
    # DU's p+ rings (VSS): Metal1 across the gaps at their ring rows (row 0 slots
    # 0-4, row 1 slots 1-5) and over the gap between rows 0 and 1 (slots 1-4), tied
    # to VSS columns 1 and 2 by Via1/Via2 pads at each ring row.
    set y0 [lindex $yr 0]; set y1 [lindex $yr 1]; set y2 [lindex $yr 2]
    set x0 0.0
    set xs1 $pitch
    set xe4 [expr {4 * $pitch + 9.72}]
    set xe5 [expr {5 * $pitch + 9.72}]
    draw_rect metal1 $x0 $y0 $xe4 [expr {$y0 + 1.35}]
    draw_rect metal1 $x0 [expr {$y0 + 35.7}] $xe4 [expr {$y0 + $rh}]
    draw_rect metal1 $xs1 [expr {$y0 + 35.7}] $xe4 [expr {$y1 + 1.35}]
    draw_rect metal1 $xs1 $y1 $xe5 [expr {$y1 + 1.35}]
    draw_rect metal1 $xs1 [expr {$y1 + 35.7}] $xe5 [expr {$y1 + $rh}]
    foreach k {1 2} {
        lassign $vcx($k) a b
        foreach {ya yb} [list [expr {$y0 + 0.1}] [expr {$y0 + 1.25}] \
                             [expr {$y0 + 35.8}] [expr {$y1 + 1.25}] \
                             [expr {$y1 + 35.8}] [expr {$y1 + 36.95}]] {
            draw_rect metal2 $a $ya $b $yb
            draw_rect via1 [expr {$a + 0.06}] [expr {$ya + 0.06}] [expr {$b - 0.06}] [expr {$yb - 0.06}]
            draw_rect via2 [expr {$a + 0.06}] [expr {$ya + 0.06}] [expr {$b - 0.06}] [expr {$yb - 0.06}]
        }
    }
    # DN's n-well rings (VDD): Metal1 across the gaps at row 2's ring rows, and over
    # the gap between rows 1 and 2 at slot 0.
    draw_rect metal1 $x0 $y2 $xe5 [expr {$y2 + 1.35}]
    draw_rect metal1 $x0 [expr {$y2 + 35.7}] $xe5 $ytop
    draw_rect metal1 $x0 [expr {$y1 + 35.7}] 9.72 [expr {$y2 + 1.35}]
    # VDD: a Metal1 + Metal2 line 3 um wide left of VSS column 0, from row 1 up,
    # tied to the DN rings of slot 0 by Metal1 bands along their ring rows (a Metal1
    # sheet over 5 um wide would need 0.6 um from DN's inner ring, M1.f).
    set xv2 [expr {[lindex $vcx(0) 0] - 0.6}]
    set xv1 [expr {$xv2 - 3.0}]
    draw_rect metal1 $xv1 $y1 $xv2 $ytop
    draw_rect metal2 $xv1 $y1 $xv2 $ytop
    draw_rect via1 [expr {$xv1 + 0.06}] [expr {$y1 + 0.06}] [expr {$xv2 - 0.06}] [expr {$ytop - 0.06}]
    foreach {b1 b2} [list $y1 [expr {$y1 + 1.35}] [expr {$y1 + 35.7}] [expr {$y2 + 1.35}] [expr {$ytop - 1.35}] $ytop] {
        draw_rect metal1 $xv1 $b1 1.35 $b2
    }

    # ---- up to the buses ----
    # Every column gets TopMetal1 + TopMetal2 over its length, TopVia1 over each
    # row's pins (the Metal5 there), kept 0.42 um inside TopMetal1 and Metal5 (TV1.c,
    # TV1.d), and TopVia2 where there is no TopVia1 (cuts stacked on TopVia1 come out
    # of Magic's GDS rules overlapping): between the rows and at the columns' ends,
    # 0.3 um from TopVia1 and from the buses. PAD columns run from row 0's pad pins
    # up into the PAD bus; VSS columns from the VSS bus up to row 2's pins.
    # A VSS column's TopMetal covers its Metal3..Metal5; a PAD column's is 3.0 um
    # wide on the column's centre, 3.75 A for the 3.43 A of PAD column 0 over row 2
    # (the most any PAD column carries): over the column's full 3.8 um it gave the
    # pad 4 fF more to VSS in Magic's extraction (285.5 against 281.1 fF).
    set wtp 3.0
    set tops {}
    for {set k 0} {$k < 3} {incr k} {
        lassign $pcx($k) a b
        set c [expr {($a + $b) / 2.0}]
        set tp($k) [list [expr {$c - $wtp / 2.0}] [expr {$c + $wtp / 2.0}]]
        lappend tops [list {*}$tp($k) [expr {[lindex $yr 0] + 7.745}] $ytop $ppins]
    }
    for {set k 0} {$k < 4} {incr k} {
        lassign $vcx($k) a b
        lappend tops [list $a $b $yr0 $yvt $opins]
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
    draw_port VDD metal2 $xv1 $y1 $xv2 $ytop
    draw_port VSS metal7 $xb1 0 $xb2 $yr0
    draw_save pad_diodes
}

draw_run pad_diodes
