# pad_diodes.tcl: the drawing of pad_diodes, the CDM primary at the RF pad, in Magic.
# Ports PAD VDD VSS. The diodes are the kit's fixed ESD cells (draw_esd_unit in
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
# cell is rated for. Design current: 6 A through DN and through the string, the
# peak of the cdm bench's calibration into 1 ohm at 500 V (architecture.md); a
# unit takes half of its element's current, 3 A, more than its HBM rating: the
# unit's own metal is the kit's, sized for 150 ns.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- pad_diodes ------------------------------------------------------------------
# Ports PAD VDD VSS. Two rows of four units, one unit of each element a row, in the
# order VSS |DN| PAD |S1| N1 |S2| N2 |S3| VSS, so that each net between two units
# meets in one column (the gap between them), and each column runs through both
# rows:
#   DN: diodevss_2kv x 2 (schematic m=2), mirrored: its VSS pin on the left, PAD
#       on the right; its n-well ring on VDD.
#   S1, S2, S3: diodevdd_2kv x 2 each: anode (centre finger) on the left, its
#       n-well (cathode) on the right; p+ rings on VSS.
# From the bottom: the VSS bus, row 0, row 1, the PAD landing. The VSS columns (the
# cell's two edges) go down into the VSS bus, the PAD column up into its landing;
# N1 and N2 stay on Metal2..Metal5 between the rows. VDD (the DN rings) is a
# Metal1/Metal2 line at the left edge.
proc draw_pad_diodes {} {
    draw_start pad_diodes
    draw_esd_read pad_diodes
    set g 4.2          ;# ring to ring in a row: the columns' Metal2 stays under 10 um wide (Mn.f)
    set pitch [expr {9.72 + $g}]
    set gr 1.0         ;# row to row (rings 1 um apart; the columns run through)
    set bus 8.0        ;# bus height: TopMetal1 + TopMetal2, 1.25 A/um: 10 A for 6 A
    set yr0 $bus
    set yr1 [expr {$yr0 + 37.05 + $gr}]
    set ytop [expr {$yr1 + 37.05}]

    # The units: u(row,slot) = pins and ring.
    foreach r {0 1} yr [list $yr0 $yr1] {
        set u($r,0) [draw_esd_unit diodevss_2kv 0 $yr 1]
        for {set k 1} {$k <= 3} {incr k} {
            set u($r,$k) [draw_esd_unit diodevdd_2kv [expr {$k * $pitch}] $yr 0]
        }
    }

    # ---- columns ----
    # c0 VSS: DN's VSS pins (the left edge); c1 PAD: DN's PAD pins and S1's anodes;
    # c2 N1: S1's wells and S2's anodes; c3 N2: S2's wells and S3's anodes; c4 VSS:
    # S3's wells (the right edge). In a row a unit's pin takes 3 A: at least 170
    # cuts of Via2, Via3, Via4 under it (18 mA each); a pin of 3.6 x 21.6 um holds
    # 308 to 315 at Magic's 0.48 um via pitch (counted in the GDS).
    set pv {}; set pp {}; set p1 {}; set p2 {}; set pw {}
    foreach r {0 1} {
        lappend pv [list [dict get $u($r,0) other]]
        lappend pp [list [dict get $u($r,0) pad] [dict get $u($r,1) pad]]
        lappend p1 [list [dict get $u($r,1) other] [dict get $u($r,2) pad]]
        lappend p2 [list [dict get $u($r,2) other] [dict get $u($r,3) pad]]
        lappend pw [list [dict get $u($r,3) other]]
    }
    set ylo [expr {$yr0 + 3.6}]          ;# the pins' extent over both rows
    set yhi [expr {$yr1 + 33.45}]
    set rowpins [list [list $ylo [expr {$yr0 + 33.45}]] [list [expr {$yr1 + 3.6}] $yhi]]
    # Metal3..Metal5 of the PAD and left VSS columns only over each row's pins (the
    # rows are joined on TopMetal, below), which keeps the pad's wiring capacitance
    # down; N1, N2 and the right VSS column (which takes the rings' ties) run
    # through.
    lassign [draw_esd_column $pv $rowpins metal5] c0a c0b
    lassign [draw_esd_column $pp $rowpins metal5] c1a c1b
    lassign [draw_esd_column $p1 [list [list $ylo $yhi]] metal5] c2a c2b
    lassign [draw_esd_column $p2 [list [list $ylo $yhi]] metal5] c3a c3b
    draw_name N1 metal3 $c2a $ylo $c2b [expr {$ylo + 2.0}]
    draw_name N2 metal3 $c3a $ylo $c3b [expr {$ylo + 2.0}]
    lassign [draw_esd_column $pw [list [list $yr0 $ytop]] metal5] c4a c4b

    # VDD: a Metal1 + Metal2 line 3 um wide left of DN (0.69 A: it carries only the
    # DN well ring's substrate diode, on when VDD falls below VSS), its Metal1 merged
    # with the left side of each DN ring over the rows' whole height (under DN's VSS
    # pins: VDD to VSS capacitance, a decap).
    set xv2 [expr {$c0a - 0.6}]
    set xv1 [expr {$xv2 - 3.0}]
    draw_rect metal1 $xv1 $yr0 0.6 $ytop
    draw_rect metal2 $xv1 $yr0 $xv2 $ytop
    draw_rect via1 [expr {$xv1 + 0.06}] [expr {$yr0 + 0.06}] [expr {$xv2 - 0.06}] [expr {$ytop - 0.06}]

    # The p+ rings of S1..S3 (VSS): Metal1 across the gaps at the ring rows and over
    # the gap between the rows, tied to c4 (the right VSS column) by Via1/Via2 pads
    # on the rings under it.
    set sx1 [lindex [dict get $u(0,1) ring] 0]
    set sx2 [lindex [dict get $u(0,3) ring] 2]
    draw_rect metal1 $sx1 $yr0 $sx2 [expr {$yr0 + 1.35}]
    draw_rect metal1 $sx1 [expr {$yr0 + 37.05 - 1.35}] $sx2 [expr {$yr1 + 1.35}]
    draw_rect metal1 $sx1 [expr {$ytop - 1.35}] $sx2 $ytop
    # DN's n-well rings (VDD): Metal1 over the gap between the rows.
    draw_rect metal1 0 [expr {$yr0 + 37.05 - 1.35}] 9.72 [expr {$yr1 + 1.35}]
    set rx1 [expr {$sx2 - 1.25}]
    set rx2 [expr {$sx2 - 0.1}]
    foreach {ya yb} [list [expr {$yr0 + 0.1}] [expr {$yr0 + 1.25}] \
                         [expr {$yr0 + 35.8}] [expr {$yr1 + 1.25}] \
                         [expr {$ytop - 1.25}] [expr {$ytop - 0.1}]] {
        draw_rect metal2 $rx1 $ya $rx2 $yb
        draw_rect via1 [expr {$rx1 + 0.06}] [expr {$ya + 0.06}] [expr {$rx2 - 0.06}] [expr {$yb - 0.06}]
        draw_rect via2 [expr {$rx1 + 0.06}] [expr {$ya + 0.06}] [expr {$rx2 - 0.06}] [expr {$yb - 0.06}]
    }

    # ---- up to the buses ----
    # The VSS columns (c0 widened over the VDD line, c4 to the right) and the PAD
    # column get TopVia1 and TopMetal1 over their length, and TopMetal2 on that:
    # 7.2 um of TopMetal1 + TopMetal2 carries 9 A, and a column's 6 A (both rows)
    # reaches the bus through it. TopVia1 over each row's pins (the Metal5 there),
    # kept 0.42 um inside TopMetal1 and Metal5 (TV1.c, TV1.d): at least 90 cuts a
    # row wanted (63 mA each: 5.7 A for a row's 3 A). TopVia2 where there is no TopVia1
    # (cuts stacked on TopVia1 come out of Magic's GDS rules overlapping): between
    # the rows and at the column's ends, at least 0.3 um from TopVia1 and from the
    # bus; a column's TopMetal1 and TopMetal2 both meet the bus's. Counted in the
    # GDS: 105 TopVia1 cuts a row in each VSS column and 280 in the PAD column;
    # TopVia2 12 cuts in each VSS column (400 mA each: 4.8 A, more than the 2.4 A
    # that TopMetal1 alone can't take of 6 A) and 36 in the PAD column.
    set xb1 $xv1
    set xb2 [expr {$c4b + 3.6}]
    set tops [list \
        [list $c0a $c0b $xv1 $c0b $yr0 $yhi] \
        [list $c1a $c1b $c1a $c1b $ylo $ytop] \
        [list $c4a $c4b $c4a $xb2 $yr0 $yhi]]
    foreach t $tops {
        lassign $t m1 m2 a1 a2 b1 b2
        draw_rect metal6 $a1 $b1 $a2 $b2
        draw_rect metal7 $a1 $b1 $a2 $b2
        set yfree [expr {$b1 + 0.3}]
        foreach rp $rowpins {
            lassign $rp s1 s2
            draw_rect via5 [expr {$m1 + 0.32}] [expr {$s1 + 0.32}] [expr {$m2 - 0.32}] [expr {$s2 - 0.32}]
            if {$s1 - 0.3 - $yfree >= 1.9} { draw_rect via6 $a1 $yfree $a2 [expr {$s1 - 0.3}] }
            set yfree [expr {$s2 + 0.3}]
        }
        if {$b2 - 0.3 - $yfree >= 1.9} { draw_rect via6 $a1 $yfree $a2 [expr {$b2 - 0.3}] }
    }
    # The VSS bus under row 0, the cell's width; over row 1 the PAD column goes on
    # as the pad's landing, 7.2 um wide (9 A): a bus of the cell's width there gave
    # the pad 11 fF more to VSS in Magic's extraction.
    draw_bus $xb1 0 $xb2 $yr0
    draw_bus $c1a $ytop $c1b [expr {$ytop + $bus}]

    draw_port PAD metal7 $c1a $ytop $c1b [expr {$ytop + $bus}]
    draw_port VDD metal2 $xv1 $yr0 $xv2 $ytop
    draw_port VSS metal7 $xb1 0 $xb2 $yr0
    draw_save pad_diodes
}

draw_run pad_diodes
