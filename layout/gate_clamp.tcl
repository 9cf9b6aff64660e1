# gate_clamp.tcl: the drawing of gate_clamp, the secondary clamps at M1's gate and
# the cascode's drain, in Magic. Ports G D VDD VSS. The diodes are the kit's fixed
# ESD cells (draw_esd_unit in draw.tcl); every wire, via, column and bus below is
# painted by hand.
#   OUT=build/layout/gate_clamp magic -dnull -noconsole -rcfile $MAGICRC layout/gate_clamp.tcl
# (`make build/layout/gate_clamp.gds`) writes OUT/gate_clamp.gds.
#
# Current rule: the pulse rule of pad_diodes.tcl (the density of the kit's own 2 kV
# diode cell at its rated peak: Metal2..Metal5 120 mA/um, Via2..Via4 18 mA a cut).
# Design current 0.5 A in each path (the string, DN, DD): Lg and Cb limit what
# reaches the gate, about 0.5 A in the lumped CDM check at -500 V; every wire below
# carries at least 0.8 A.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- gate_clamp ------------------------------------------------------------------
# Ports G D VDD VSS. Three rows of five units (15: DN 2, S1 6, S2 6, DD 1). In each
# row, slots 0-3 are S1 |S2 |S2 |S1 (diodevdd_2kv; the last two mirrored), so that
# the nets between them meet in columns that run through all rows:
#   G |S1| N1 |S2| VSS |S2| N1 |S1| G
# Slot 4 is DN (diodevss_2kv, its centre finger on G) in rows 1-2: G |DN| VSS; in
# row 0 it is DD (diodevdd_2kv, anode D, n-well VDD), moved 4.5 um right so that
# its D pin keeps clear of the G column. p+ rings of S1, S2, DD on VSS; DN's n-well
# rings on VDD.
# From the bottom: the G bus (and D's port right of it), rows 0-2, the VSS bus.
# Columns on Metal2 (between the pins), Metal3 and Metal4 (0.24 A/um: 0.86 A on the
# narrowest, 3.6 um); the two N1 columns joined by a Metal5 strap over the S2s;
# VDD a Metal1 + Metal2 line at the right edge.
proc draw_gate_clamp {} {
    draw_start gate_clamp
    draw_esd_read gate_clamp
    set nrow 3         ;# rows of units: S1 and S2 two a row each, DN (rows 1 up) or DD (row 0)
    set g 4.2          ;# ring to ring in a row (as pad_diodes: Metal2 under 10 um wide)
    set pitch [expr {9.72 + $g}]
    set gr 1.0         ;# row to row
    set bus 4.0        ;# Metal3 + Metal4 buses: 0.96 A
    set dd_shift 4.5   ;# DD's D pin 0.86 um clear of the G column (Mn.e 0.24)
    set yr0 [expr {$bus + 0.6}]
    set yr {}
    for {set r 0} {$r < $nrow} {incr r} { lappend yr [expr {$yr0 + $r * (37.05 + $gr)}] }
    set ytop [expr {[lindex $yr end] + 37.05}]
    set x4 [expr {4 * $pitch}]

    for {set r 0} {$r < $nrow} {incr r} {
        set y [lindex $yr $r]
        set u($r,0) [draw_esd_unit diodevdd_2kv 0 $y 0]
        set u($r,1) [draw_esd_unit diodevdd_2kv $pitch $y 0]
        set u($r,2) [draw_esd_unit diodevdd_2kv [expr {2 * $pitch}] $y 1]
        set u($r,3) [draw_esd_unit diodevdd_2kv [expr {3 * $pitch}] $y 1]
        if {$r == 0} {
            set u($r,4) [draw_esd_unit diodevdd_2kv [expr {$x4 + $dd_shift}] $y 0]
        } else {
            set u($r,4) [draw_esd_unit diodevss_2kv $x4 $y 0]
        }
    }

    # ---- columns ----
    set cg0 {}; set cn1 {}; set cvs {}; set cn3 {}; set cg4 {}; set cv5 {}
    for {set r 0} {$r < $nrow} {incr r} {
        lappend cg0 [list [dict get $u($r,0) pad]]
        lappend cn1 [list [dict get $u($r,0) other] [dict get $u($r,1) pad]]
        lappend cvs [list [dict get $u($r,1) other] [dict get $u($r,2) other]]
        lappend cn3 [list [dict get $u($r,2) pad] [dict get $u($r,3) other]]
        if {$r == 0} {
            lappend cg4 [list [dict get $u($r,3) pad]]
        } else {
            lappend cg4 [list [dict get $u($r,3) pad] [dict get $u($r,4) pad]]
            lappend cv5 [list [dict get $u($r,4) other]]
        }
    }
    set ylo [expr {$yr0 + 3.6}]                    ;# the pins' extent over the rows
    set yhi [expr {[lindex $yr end] + 33.45}]
    lassign [draw_esd_column $cg0 [list [list 0 $yhi]] metal4] c0a c0b
    lassign [draw_esd_column $cn1 [list [list $ylo $yhi]] metal4] c1a c1b
    # c2 (VSS) runs from row 0's lowest ring row up into the VSS bus on Metal3 and
    # Metal4, with Via3 only over each row's pins: the rings' Via2 pads (below) sit
    # in its gap at the ring rows, and Via3 over them would be cut in two grids.
    set rows {}
    foreach y $yr { lappend rows [list [expr {$y + 3.6}] [expr {$y + 33.45}]] }
    set c2x [draw_esd_column $cvs {} metal4]
    foreach l {metal3 metal4} { draw_rect $l [lindex $c2x 0] $yr0 [lindex $c2x 1] [expr {$ytop + $bus}] }
    lassign [draw_esd_column $cvs $rows metal4] c2a c2b
    lassign [draw_esd_column $cn3 [list [list $ylo $yhi]] metal4] c3a c3b
    lassign [draw_esd_column $cg4 [list [list 0 $yhi]] metal4] c4a c4b
    lassign [draw_esd_column $cv5 [list [list [expr {[lindex $yr 1] + 3.6}] [expr {$ytop + $bus}]]] metal4] c5a c5b
    draw_name N1 metal3 $c1a $ylo $c1b [expr {$ylo + 2.0}]
    # D: DD's anode pin, down to its port beside the G bus.
    lassign [draw_esd_column [list [list [dict get $u(0,4) pad]]] [list [list 0 [expr {$yr0 + 33.45}]]] metal4] cda cdb

    # N1's two columns joined by a Metal5 strap over the S2s between rows 1 and 2
    # (2 um: 0.24 A; it carries only the two halves' difference), Via4 where it
    # crosses them.
    set ys [expr {[lindex $yr 1] + 37.05 + $gr / 2.0}]
    draw_rect metal5 $c1a [expr {$ys - 1.0}] $c3b [expr {$ys + 1.0}]
    foreach {a b} [list $c1a $c1b $c3a $c3b] {
        draw_rect via4 [expr {$a + 0.06}] [expr {$ys - 0.94}] [expr {$b - 0.06}] [expr {$ys + 0.94}]
    }

    # The p+ rings of the S units (VSS): Metal1 across the gaps at the ring rows and
    # over the gaps between the rows, tied to the VSS column c2 by Via1/Via2 pads in
    # its gap at each ring row.
    set sx1 [lindex [dict get $u(0,0) ring] 0]
    set sx2 [lindex [dict get $u(0,3) ring] 2]
    set bands [list [list $yr0 [expr {$yr0 + 1.35}]]]
    for {set r 0} {$r < $nrow - 1} {incr r} {
        lappend bands [list [expr {[lindex $yr $r] + 35.7}] [expr {[lindex $yr [expr {$r + 1}]] + 1.35}]]
    }
    lappend bands [list [expr {$ytop - 1.35}] $ytop]
    set gx1 [expr {[lindex [dict get $u(0,1) ring] 2] + 0.3}]
    set gx2 [expr {[lindex [dict get $u(0,2) ring] 0] - 0.3}]
    foreach b $bands {
        lassign $b b1 b2
        draw_rect metal1 $sx1 $b1 $sx2 $b2
        draw_rect metal2 $gx1 [expr {$b1 + 0.1}] $gx2 [expr {$b2 - 0.1}]
        draw_rect via1 [expr {$gx1 + 0.06}] [expr {$b1 + 0.16}] [expr {$gx2 - 0.06}] [expr {$b2 - 0.16}]
        draw_rect via2 [expr {$gx1 + 0.06}] [expr {$b1 + 0.16}] [expr {$gx2 - 0.06}] [expr {$b2 - 0.16}]
    }
    # DD's p+ ring (VSS): Metal1 across the G column to the S1 beside it, at row 0's
    # two ring rows.
    set ddx1 [lindex [dict get $u(0,4) ring] 0]
    draw_rect metal1 $sx2 $yr0 [expr {$ddx1 + 1.35}] [expr {$yr0 + 1.35}]
    draw_rect metal1 $sx2 [expr {$yr0 + 35.7}] [expr {$ddx1 + 1.35}] [expr {$yr0 + 37.05}]

    # VDD: a Metal1 + Metal2 line 3 um wide right of DD (0.69 A), DD's n-well pin
    # joined to it on Metal2, and DN's n-well rings joined to it by Metal1 bands
    # along their top and bottom ring rows (1.35 and 3.7 um high: a Metal1 sheet
    # over the rows' height, wider than 5 um, would need 0.6 um from DN's inner
    # ring, M1.f, which the kit's ring keeps at 0.45 um).
    set xv1 [lindex [dict get $u(0,4) other] 2]
    set xv2 [expr {$xv1 + 3.0}]
    lassign [dict get $u(0,4) other] p1 p2 p3 p4
    draw_rect metal2 $p1 $p2 $xv2 $p4
    draw_rect metal1 $xv1 $yr0 $xv2 $ytop
    draw_rect metal2 $xv1 $yr0 $xv2 $ytop
    draw_rect via1 [expr {$xv1 + 0.06}] [expr {$yr0 + 0.06}] [expr {$xv2 - 0.06}] [expr {$ytop - 0.06}]
    # bands at DN's ring rows: the bottom of row 1, between the DN rows, the top
    set y1 [lindex $yr 1]
    set bl [list $y1 [expr {$y1 + 1.35}]]
    for {set r 1} {$r < $nrow - 1} {incr r} {
        lappend bl [expr {[lindex $yr $r] + 35.7}] [expr {[lindex $yr [expr {$r + 1}]] + 1.35}]
    }
    lappend bl [expr {[lindex $yr end] + 35.7}] $ytop
    foreach {b1 b2} $bl {
        draw_rect metal1 $x4 $b1 $xv2 $b2
    }

    # ---- buses and ports ----
    # G along the bottom from c0 to c4, VSS along the top from c2 to c5: Metal3 +
    # Metal4 with Via3, 4 um (0.96 A).
    foreach {a b y1 y2} [list $c0a $c4b 0 $bus $c2a $c5b $ytop [expr {$ytop + $bus}]] {
        draw_rect metal3 $a $y1 $b $y2
        draw_rect metal4 $a $y1 $b $y2
        draw_rect via3 [expr {$a + 0.06}] [expr {$y1 + 0.06}] [expr {$b - 0.06}] [expr {$y2 - 0.06}]
    }
    draw_port G metal4 $c0a 0 $c4b $bus
    draw_port D metal4 $cda 0 $cdb $bus
    draw_port VDD metal2 $xv1 $yr0 $xv2 $ytop
    draw_port VSS metal4 $c2a $ytop $c5b [expr {$ytop + $bus}]
    draw_save gate_clamp
}

draw_run gate_clamp
