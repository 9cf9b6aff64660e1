# trim_bank.tcl: the tank capacitor between A (pad side) and B (the tank node X),
# drawn in Magic with the IHP SG13G2 kit's device generators and wired by hand with
# the helpers of draw.tcl. Ports A B TRIM2 TRIM1 TRIM0 VDD VSS.
#   OUT=build/layout/trim_bank magic -dnull -noconsole -rcfile $MAGICRC layout/trim_bank.tcl
# (`make build/layout/trim_bank.gds`) writes OUT/trim_bank.gds.
#
# Floor plan (x to the right, y up; um; origin at the centre of the MIM array's
# first dummy column; the cell spans x -22.7 .. 69.8, y -80.9 .. 10.2):
#   y   3.8 .. 10.2  top dummy row, the A strap on TopMetal2 over it
#   y  -3.2 ..  3.2  C0 (left, 14.1 um square, beside all three rows) | dummy |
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
# Magic's GDS leaves out the rhigh resistors' nSD and EXTBlock: the Makefile adds
# them after this run (layout/rhigh_marks.py, cell bank_rhigh_marks).

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- helpers -------------------------------------------------------------------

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
    draw_rect metal1 [expr {$hx-0.23}] [expr {$c-0.13}] [expr {$hx+0.23}] [expr {$c+0.13}]
    draw_rect metal2 [expr {$hx-0.16}] [expr {$c-0.16}] [expr {$hx+0.16}] [expr {$c+0.16}]
    draw_rect via1 [expr {$hx-0.1}] [expr {$c-0.1}] [expr {$hx+0.1}] [expr {$c+0.1}]
}

# ---- the cell --------------------------------------------------------------------

proc draw_trim_bank {} {
    draw_start trim_bank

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
    # (c0w um square, the schematic's C0; its plate 1.2 um wider; right edge on
    # the dummy ring at -3.8, bottom edge on the B tab below it at -8.95)
    set c0w 16.7
    bank_place c0 cap_cmim [list w $c0w l $c0w] [expr {-5.0-$c0w}] -8.95

    # Dummy ring: Metal5 (bottom plates) and TopMetal1 (top plates) each one piece,
    # tied together by TopVia1 in the four wide gaps, all on B.
    draw_rect metal5 -3.2 -10.2 69.8 -3.8
    draw_rect metal5 -3.2 3.8 69.8 10.2
    draw_rect metal5 -3.2 -3.8 3.2 3.8
    draw_rect metal5 63.4 -3.8 69.8 3.8
    draw_rect metal6 -2.4 -9.4 69.0 -4.6
    draw_rect metal6 -2.4 4.6 69.0 9.4
    draw_rect metal6 -2.4 -4.6 2.4 4.6
    draw_rect metal6 64.2 -4.6 69.0 4.6
    foreach {x1 x2} {3.6 8.7 57.9 63.0} {
        foreach {y1 y2} {-8.6 -5.4 5.4 8.6} { draw_rect via5 $x1 $y1 $x2 $y2 }
    }
    # C0's bottom plate joins the ring (B), a tab below it takes the B strap's via4
    draw_rect metal5 -3.8 -9.45 -3.2 9.45
    draw_rect metal5 -21.2 -12.0 -4.5 -8.95

    # A: the units' bottom plates are one Metal5 strip, fed at both ends by a
    # riser (TopVia1 + TopVia2) to the A strap on TopMetal2, which lands on C0's
    # top plate: both ends alike, so the units see the same A wiring. The strap
    # runs over the top dummy row, which shields it from the substrate (its C
    # goes to B, inside the tank, rather than to VSS at the pad).
    # Each riser: TopVia1 4 x 6, TopVia2 2 x 3 (about 0.1 and 0.2 ohm), since the
    # risers carry the current of all seven units, whose switches add to only
    # about 2.3 ohm at code 7.
    draw_rect metal5 3.8 -3.2 62.8 3.2
    foreach {x1 x2} {4.1 8.2 58.4 62.5} {
        draw_rect metal6 $x1 -2.96 $x2 2.96
        draw_rect via5 [expr {$x1+0.32}] -2.64 [expr {$x2-0.32}] 2.64
        draw_rect via6 $x1 -2.96 $x2 2.96
        draw_rect metal7 $x1 -2.96 $x2 9.9
    }
    draw_rect metal7 -21.9 3.9 62.5 9.9
    # C0's top plate up to the A strap: TopVia2 over the MIM, 0.2 um inside it
    draw_rect via6 [expr {-4.2-$c0w}] -8.15 -4.6 [expr {-8.55+$c0w}]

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
        draw_rect metal6 [expr {[lindex $r 0]-2.4}] -2.4 [expr {[lindex $r 1]+2.4}] 2.4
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
    # Switch finger width fw: 18 fingers, the schematic's w = 18 fw = 41.4 um.
    # 2.3 um (from 2.0) for Ron about 16 ohm: with C0 at 12.9 um, Q_C at code 7
    # is 87.0 at ff_hot against 75.3 with 2.0 um (trim_bank_q; bar 85). The
    # device grows along x only: its source side, source strap and gate bar
    # move right by dw, inside the unit pitch.
    set fw 2.3
    set dw [expr {$fw-2.0}]
    set k 0
    foreach x $xs c $code {
        # Each unit's top plate goes down through a TopMetal2 bridge over the bottom
        # dummy row to a stacked landing right above its switch: TopVia2 2 x 2 at
        # both ends, TopVia1 3 x 3, Via4 to Via2 5 x 5 each, about 2 ohm in all by
        # the via figures of the kit's Magic tech, against about 16 ohm of switch.
        draw_rect metal7 [expr {$x-2.0}] -15.1 [expr {$x+2.0}] 1.6
        draw_rect via6 [expr {$x-1.95}] -2.35 [expr {$x+1.95}] 1.55
        draw_rect metal6 [expr {$x-2.0}] -15.1 [expr {$x+2.0}] -11.1
        draw_rect via6 [expr {$x-1.95}] -15.05 [expr {$x+1.95}] -11.15
        foreach m {metal5 metal4 metal3 metal2} {
            draw_rect $m [expr {$x-1.25}] [expr {$yl-1.25}] [expr {$x+1.25}] [expr {$yl+1.25}]
        }
        foreach v {via5 via4 via3 via2} {
            draw_rect $v [expr {$x-1.15}] [expr {$yl-1.15}] [expr {$x+1.15}] [expr {$yl+1.15}]
        }

        # The switch, fingers stacked along y (2.85 x 9.48 um), gate contacts on
        # the right. Its strips are Metal1 only (the kit's Metal2 over every strip
        # doubles the drain-to-source wire C, which adds to the OFF C). Two Metal2
        # straps beside the device take them through Via1 alone: the drain strap
        # (left, under the landing) goes up into it, the source strap (right, over
        # the gate bar) down into the B strap, 2.8 um apart, and neither crosses
        # the other's strips.
        set x0 [expr {$x+0.325}]
        bank_place ms$k sg13_lv_nmos [list w $fw l 0.13 nf 18 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0] \
            $x0 $y0 90
        draw_rect metal2 [expr {$x-0.375}] $y0 [expr {$x+0.375}] $yl
        draw_rect metal2 [expr {$x0+2.55+$dw}] [expr {$yb1+0.24}] [expr {$x0+3.3+$dw}] [expr {$y0+9.0}]
        for {set j 0} {$j <= 18} {incr j} {
            set c [expr {$y0+0.15+0.51*$j}]
            if {$j % 2 == 0} {
                draw_rect metal2 [expr {$x-0.375}] [expr {$c-0.15}] [expr {$x0+0.98}] [expr {$c+0.15}]
                draw_rect via1 [expr {$x0+0.3}] [expr {$c-0.1}] [expr {$x0+0.92}] [expr {$c+0.1}]
            } else {
                draw_rect metal2 [expr {$x0+1.38+$dw}] [expr {$c-0.15}] [expr {$x0+3.3+$dw}] [expr {$c+0.15}]
                draw_rect via1 [expr {$x0+1.44+$dw}] [expr {$c-0.1}] [expr {$x0+2.06+$dw}] [expr {$c+0.1}]
            }
        }
        # the source strap's foot in the B strap: a Via2 array
        draw_rect metal2 [expr {$x0+2.55+$dw}] [expr {$yb1+0.24}] [expr {$x+4.2}] [expr {$yb2-0.24}]
        draw_rect via2 [expr {$x0+2.61+$dw}] [expr {$yb1+0.3}] [expr {$x+4.14}] [expr {$yb2-0.3}]
        # gate: the contact bar down and right to a via to the Metal2 drop
        set xgb [expr {$x0+2.32+$dw}]
        draw_rect metal1 $xgb [expr {$y0-0.62}] [expr {$xgb+0.16}] [expr {$y0+0.3}]
        draw_rect metal1 $xgb [expr {$y0-0.62}] [expr {$x+4.98}] [expr {$y0-0.22}]
        draw_rect metal2 [expr {$x+4.6}] [expr {$y0-0.68}] [expr {$x+4.92}] [expr {$y0-0.22}]
        draw_rect via1 [expr {$x+4.66}] [expr {$y0-0.52}] [expr {$x+4.86}] [expr {$y0-0.32}]
        incr k
    }

    # -- B strap, substrate taps, fingers ------------------------------------------
    # B: Metal3 to TopMetal2 under the switches, taking every source strap; it
    # carries all seven units' current to the B pin beside C0 (TopMetal2, 4 um
    # wide: about 0.2 ohm end to end). Metal4 fingers between the switches (and a
    # plate under C0) rise to the dummy ring's and C0's Metal5, so C0's bottom
    # plate and the switch sources meet on one wide low-loss strap.
    foreach m {metal3 metal4 metal5 metal6 metal7} { draw_rect $m -22.5 $yb1 69.5 $yb2 }
    foreach v {via3 via4} { draw_rect $v -22.3 [expr {$yb1+0.2}] 69.3 [expr {$yb2-0.2}] }
    draw_rect via5 -22.3 [expr {$yb1+0.2}] 69.3 [expr {$yb2-0.2}]
    draw_rect via6 -22.5 $yb1 69.5 $yb2
    set fingers {{3.0 9.3 3.2 9.1} {57.0 63.9 57.2 63.7}}
    foreach x [lrange $xs 0 end-1] {
        lappend fingers [list [expr {$x+2.5}] [expr {$x+4.5}] [expr {$x+2.8}] [expr {$x+4.2}]]
    }
    foreach f $fingers {
        lassign $f x1 x2 v1 v2
        draw_rect metal4 $x1 [expr {$yb2-0.2}] $x2 -3.95
        draw_rect via4 $v1 -10.0 $v2 -4.0
    }
    draw_rect metal4 -21.5 [expr {$yb2-0.2}] -5.0 -9.7
    draw_rect via4 -21.3 -11.8 -5.2 -9.9
    # substrate tap row (VSS) under the B strap: 2.6 um below the switches, at
    # most 12 um from any of their fingers
    set ytap [expr {($yb1+$yb2)/2.0}]
    draw_rect psd -22.3 [expr {$ytap-0.35}] 69.3 [expr {$ytap+0.35}]
    draw_rect metal1 -22.3 [expr {$ytap-0.2}] 69.3 [expr {$ytap+0.2}]
    draw_rect psc -22.2 [expr {$ytap-0.15}] 69.2 [expr {$ytap+0.15}]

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
                draw_rect metal1 $a [expr {$yrt-0.335}] [expr {$a+1.44}] [expr {$yrt-0.045}]
            } else {
                draw_rect metal1 $a [expr {$yrt-$hrw+0.045}] [expr {$a+1.44}] [expr {$yrt-$hrw+0.335}]
            }
        }
        set xr [expr {$xn($c)-3.19}]
        bank_place rn$c rhigh $rn $xr [expr {$yrt-$hrn}]
        # series: bottoms joined for even k, tops for odd k; both ends at the top
        for {set k 0} {$k < 3} {incr k} {
            set a [expr {$xr+0.98*$k+0.02}]
            if {$k % 2 == 0} {
                draw_rect metal1 $a [expr {$yrt-$hrn+0.045}] [expr {$a+1.44}] [expr {$yrt-$hrn+0.335}]
            } else {
                draw_rect metal1 $a [expr {$yrt-0.335}] [expr {$a+1.44}] [expr {$yrt-0.045}]
            }
        }
    }

    # gate tracks (Metal1) between the B strap and the rails: G2 and G0 share the
    # upper one (they do not overlap in x), G1 the lower
    set xg2 [expr {$xrg2+0.25}]
    set xg1 [expr {$xrg1+0.25}]
    set xg0 [expr {$xrg0+0.25}]
    draw_rect metal1 [expr {$xg2-0.2}] $ta1 [expr {[lindex $xs 3]+5.0}] $ta2
    draw_rect metal1 [expr {$xg0-0.2}] $ta1 [expr {[lindex $xs 6]+5.0}] $ta2
    draw_rect metal1 [expr {$xg1-0.2}] $tb1 [expr {[lindex $xs 5]+5.0}] $tb2
    # each switch's gate drop ends on its code's track
    foreach x $xs c $code {
        if {$c == 1} { set t1 $tb1; set t2 $tb2 } else { set t1 $ta1; set t2 $ta2 }
        set tc [expr {($t1+$t2)/2.0}]
        draw_rect metal2 [expr {$x+4.6}] [expr {$tc-0.16}] [expr {$x+4.92}] [expr {$y0-0.22}]
        draw_rect via1 [expr {$x+4.66}] [expr {$tc-0.1}] [expr {$x+4.86}] [expr {$tc+0.1}]
    }
    # track to each gate resistor's top head (Metal2 drop from the track)
    foreach {xg t1 t2} [list $xg2 $ta1 $ta2 $xg1 $tb1 $tb2 $xg0 $ta1 $ta2] {
        set tc [expr {($t1+$t2)/2.0}]
        draw_rect metal2 [expr {$xg-0.16}] [expr {$yrt-0.31}] [expr {$xg+0.16}] [expr {$tc+0.16}]
        draw_rect via1 [expr {$xg-0.1}] [expr {$tc-0.1}] [expr {$xg+0.1}] [expr {$tc+0.1}]
        bank_head $xg [expr {$yrt-0.15}]
    }

    # VDD and VSS rails (Metal3) just above the resistor heads they feed
    draw_rect metal3 -22.5 $vdd1 69.5 $vdd2
    draw_rect metal3 -22.5 $vss1 69.5 $vss2
    # risers from a resistor head (centre x) to a rail
    foreach {xh r1 r2} [list \
            [expr {$xrw2+13.97}] $vdd1 $vdd2 \
            [expr {$xrw1+13.97}] $vss1 $vss2 \
            [expr {$xrw0+13.97}] $vss1 $vss2 \
            [expr {$xn(2)-2.94}] $vdd1 $vdd2 \
            [expr {$xn(1)-2.94}] $vdd1 $vdd2 \
            [expr {$xn(0)-2.94}] $vdd1 $vdd2] {
        draw_rect metal2 [expr {$xh-0.16}] [expr {$yrt-0.31}] [expr {$xh+0.16}] [expr {$r2-0.05}]
        bank_head $xh [expr {$yrt-0.15}]
        set rc [expr {($r1+$r2)/2.0}]
        draw_rect via2 [expr {$xh-0.1}] [expr {$rc-0.1}] [expr {$xh+0.1}] [expr {$rc+0.1}]
    }
    # the tap row down to the VSS rail
    draw_rect metal2 -20.16 [expr {$vss1+0.1}] -19.84 [expr {$ytap+0.1}]
    draw_rect via1 -20.1 [expr {$ytap-0.1}] -19.9 [expr {$ytap+0.1}]
    draw_rect via2 -20.1 [expr {$vss1+0.2}] -19.9 [expr {$vss1+0.4}]

    # N drops: from the chosen switch's drain strap straight down to its RN head
    foreach c {2 1 0} {
        set x $xn($c)
        draw_rect metal2 [expr {$x-0.16}] [expr {$yrt-0.31}] [expr {$x+0.16}] [expr {$y0+0.3}]
        bank_head $x [expr {$yrt-0.15}]
    }

    # TRIM pins at the bottom: each gate resistor's lower head and its weak pull's
    # lower head on one Metal2 rail
    set ytr2 [expr {$yrt-$hrw-1.3}]
    set ytr1 [expr {$ytr2-0.6}]
    foreach {xg xw} [list $xrg2 $xrw2 $xrg1 $xrw1 $xrg0 $xrw0] {
        draw_rect metal2 [expr {$xg+0.09}] $ytr1 [expr {$xg+0.41}] [expr {$yrt-12.86+0.31}]
        bank_head [expr {$xg+0.25}] [expr {$yrt-12.86+0.15}]
        draw_rect metal2 [expr {$xw+0.09}] $ytr1 [expr {$xw+0.41}] [expr {$yrt-$hrw+0.31}]
        bank_head [expr {$xw+0.25}] [expr {$yrt-$hrw+0.15}]
        draw_rect metal2 [expr {min($xg,$xw)+0.05}] $ytr1 [expr {max($xg,$xw)+0.45}] $ytr2
    }

    # -- ports, on metal in the top cell ------------------------------------------
    draw_port A metal7 -20.0 5.0 -16.0 9.0
    draw_port B metal7 -22.0 [expr {$yb1+0.5}] -18.0 [expr {$yb2-0.5}]
    draw_port TRIM2 metal2 [expr {$xrg2+0.1}] $ytr1 [expr {$xrg2+0.4}] $ytr2
    draw_port TRIM1 metal2 [expr {$xrg1+0.1}] $ytr1 [expr {$xrg1+0.4}] $ytr2
    draw_port TRIM0 metal2 [expr {$xrg0+0.1}] $ytr1 [expr {$xrg0+0.4}] $ytr2
    draw_port VDD metal3 -22.4 $vdd1 -21.0 $vdd2
    draw_port VSS metal3 -22.4 $vss1 -21.0 $vss2

    draw_save trim_bank
}

draw_run trim_bank
