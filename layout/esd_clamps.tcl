# esd_clamps.tcl: the drawing of esd_clamps, the input clamps Dp and Dn at X, in
# Magic. Ports X VDD VSS. Devices come from the kit's generators (sg13g2::* through
# magic::gencell); every wire, via, strap and bus below is painted by hand with the
# helpers of draw.tcl.
#   OUT=build/layout/esd_clamps magic -dnull -noconsole -rcfile $MAGICRC layout/esd_clamps.tcl
# (`make build/layout/esd_clamps.gds`) writes OUT/esd_clamps.gds.
#
# Current rule used for every strap, bus and via count (0.7 A, the 1 kV HBM peak),
# here and in power_clamp.tcl: the kit's DC electromigration limits (
# SG13G2 process specification, section 2.15, 11 years at 105 C): Metal1 1 mA/um,
# Metal2..Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; Via1..Via4 0.4 mA,
# TopVia1 1.4 mA, TopVia2 10 mA a cut. The kit gives no figure for a short pulse, so
# the DC one is used for the 150 ns HBM pulse as well.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- helpers ---------------------------------------------------------------------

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
    draw_columns $dev $name 10 $l $nrow $ncol $pitch $x0 $y0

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
        draw_rect metal1 [expr {$xr - $pw}] [expr {$yb - 0.08}] [expr {$xr + $pw}] [expr {$yt + 0.08}]
        draw_rect metal2 [expr {$xr - $pw}] [expr {$yb - 0.08}] [expr {$xr + $pw}] [expr {$yt + 0.08}]
    }
    # Gates to the rail: a Metal1 bar from each poly contact (top and bottom of each
    # finger) out to the plate beside it.
    for {set j 0} {$j < $ncol} {incr j} {
        set xc [expr {$x0 + $hp + $j * $pitch}]
        for {set i 0} {$i < $nrow} {incr i} {
            set yc [expr {$y0 + $ring + $i * $dy}]
            foreach yo {5.14 -5.30} {
                draw_rect metal1 [expr {$xc - $sin}] [expr {$yc + $yo}] [expr {$xc - 0.26}] [expr {$yc + $yo + 0.16}]
                draw_rect metal1 [expr {$xc + 0.26}] [expr {$yc + $yo}] [expr {$xc + $sin}] [expr {$yc + $yo + 0.16}]
            }
        }
        # X line on the drains of the column: 0.7 um of Metal2 (1.4 mA) over the
        # generator's Via1 strip; it carries at most a quarter of a device's 2.2 mA.
        draw_rect metal2 [expr {$xc - 0.35}] $ys1 [expr {$xc + 0.35}] $ys2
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
            draw_rect metal3 $xa1 [expr {$ys - 1.1}] $xa2 [expr {$ys + 1.1}]
            if {$net eq "X"} {
                for {set j 0} {$j < $ncol} {incr j} {
                    set xc [expr {$x0 + $hp + $j * $pitch}]
                    draw_rect via2 [expr {$xc - 0.29}] [expr {$ys - 1.04}] [expr {$xc + 0.29}] [expr {$ys + 1.04}]
                }
            } else {
                for {set r 0} {$r <= $ncol} {incr r} {
                    set xr [expr {$x0 + $r * $pitch}]
                    draw_rect via2 [expr {$xr - $pw + 0.06}] [expr {$ys - 1.04}] [expr {$xr + $pw - 0.06}] [expr {$ys + 1.04}]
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
            draw_rect metal6 $tx1 $ys1 $tx2 $yend
        } else {
            draw_rect metal6 $tx1 $yend $tx2 $ys2
        }
        foreach s $straps {
            lassign $s ys snet
            if {$snet ne $net} continue
            draw_rect metal4 $tx1 [expr {$ys - 1.1}] $tx2 [expr {$ys + 1.1}]
            draw_rect metal5 $tx1 [expr {$ys - 1.1}] $tx2 [expr {$ys + 1.1}]
            draw_rect via3 [expr {$tx1 + 0.06}] [expr {$ys - 1.04}] [expr {$tx2 - 0.06}] [expr {$ys + 1.04}]
            draw_rect via4 [expr {$tx1 + 0.06}] [expr {$ys - 1.04}] [expr {$tx2 - 0.06}] [expr {$ys + 1.04}]
            draw_rect via5 [expr {$tx1 + 0.32}] [expr {$ys - 1.1}] [expr {$tx2 - 0.32}] [expr {$ys + 1.1}]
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
    draw_start esd_clamps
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
    draw_bus $bx1 $y_vss1 $bx2 $y_vss2
    draw_bus $bx1 $y_x1 $bx2 $y_x2
    draw_bus $bx1 $y_vdd1 $bx2 $y_vdd2
    draw_port X metal7 $bx1 $y_x1 $bx2 $y_x2
    draw_port VDD metal7 $bx1 $y_vdd1 $bx2 $y_vdd2
    draw_port VSS metal7 $bx1 $y_vss1 $bx2 $y_vss2
    draw_save esd_clamps
}

draw_run esd_clamps
