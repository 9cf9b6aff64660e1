# power_clamp.tcl: the drawing of power_clamp, the RC-triggered supply clamp, in
# Magic. Ports VDD VSS. Devices come from the kit's generators (sg13g2::* through
# magic::gencell); every wire, via, strap and bus below is painted by hand with the
# helpers of draw.tcl. The current rule for straps, buses and via counts (0.7 A) is
# the one stated in esd_clamps.tcl.
#   OUT=build/layout/power_clamp magic -dnull -noconsole -rcfile $MAGICRC layout/power_clamp.tcl
# (`make build/layout/power_clamp.gds`) writes OUT/power_clamp.gds.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- helpers ---------------------------------------------------------------------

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
proc pc_array {name dev ncol nrow x0 y0} {
    set pitch 2.04
    set hp 1.02
    set dy 5.92       ;# device pitch in a column (generator)
    set ring 3.09     ;# ring row centre beyond the end device's centre
    draw_columns $dev $name 5 0.13 $nrow $ncol $pitch $x0 $y0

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
        draw_rect metal1 [expr {$xr - 0.15}] [expr {$yb - 0.08}] [expr {$xr + 0.15}] [expr {$yt + 0.08}]
        draw_rect metal2 [expr {$xr - 0.45}] [expr {$yb - 0.08}] [expr {$xr + 0.45}] [expr {$yt + 0.08}]
        draw_rect via1 [expr {$xr - 0.1}] [expr {$yb + 0.1}] [expr {$xr + 0.1}] [expr {$yt - 0.1}]
        foreach yc $rows {
            draw_rect metal2 [expr {$xr - 0.61}] [expr {$yc - 2.43}] [expr {$xr + 0.61}] [expr {$yc + 2.43}]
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
            draw_rect metal2 [expr {$xc - 0.17}] [expr {$yc - 2.43}] [expr {$xc + 0.17}] [expr {$yc + 2.43}]
        }
        # Gate joints in the inner gaps: Metal1, Via1, Via2 up to the gate line.
        for {set i 0} {$i < $nrow - 1} {incr i} {
            set yc [lindex $rows $i]
            draw_rect metal1 [expr {$xc - 0.385}] [expr {$yc + 2.64}] [expr {$xc + 0.385}] [expr {$yc + 3.28}]
            draw_rect via1 [expr {$xc - 0.3}] [expr {$yc + 2.70}] [expr {$xc + 0.3}] [expr {$yc + 3.22}]
            draw_rect via2 [expr {$xc - 0.3}] [expr {$yc + 2.70}] [expr {$xc + 0.3}] [expr {$yc + 3.22}]
        }
        # The outer gate contacts (bottom row, top row) reach the joints through the
        # fingers' poly; a Metal1 bar joins each pair.
        set y1 [lindex $rows 0]
        set y2 [lindex $rows end]
        draw_rect metal1 [expr {$xc - 0.385}] [expr {$y1 - 2.80}] [expr {$xc + 0.385}] [expr {$y1 - 2.64}]
        draw_rect metal1 [expr {$xc - 0.385}] [expr {$y2 + 2.64}] [expr {$xc + 0.385}] [expr {$y2 + 2.80}]
    }
    # Metal3: straps and gate lines across the array; Via2 to the drain lines and
    # to the rail plates.
    foreach s $dstraps {
        lassign $s s1 s2
        draw_rect metal3 $xa1 $s1 $xa2 $s2
        foreach xc $xcols {
            draw_rect via2 [expr {$xc - 0.12}] [expr {$s1 + 0.06}] [expr {$xc + 0.12}] [expr {$s2 - 0.06}]
        }
    }
    foreach s $rstraps {
        lassign $s s1 s2
        draw_rect metal3 $xa1 $s1 $xa2 $s2
        for {set r 0} {$r <= $ncol} {incr r} {
            set xr [expr {$x0 + $r * $pitch}]
            draw_rect via2 [expr {$xr - 0.55}] [expr {$s1 + 0.06}] [expr {$xr + 0.55}] [expr {$s2 - 0.06}]
        }
    }
    foreach g $glines {
        lassign $g g1 g2
        draw_rect metal3 $xa1 $g1 $xa2 $g2
    }
    return [dict create xa1 $xa1 xa2 $xa2 ya1 [lindex $dstraps 0 0] ya2 [lindex $rstraps end 1] \
        dstraps $dstraps rstraps $rstraps glines $glines xcols $xcols yb $yb yt $yt]
}

# A stack from Metal3 up to TopMetal1 over a Metal3 strap crossing a TopMetal1
# strap: Metal4 and Metal5 pads, Via3 and Via4 over the crossing, TopVia1 kept
# 0.42 um inside the TopMetal1 strap's sides (TV1.d).
proc pc_stack {x1 y1 x2 y2} {
    draw_rect metal4 $x1 $y1 $x2 $y2
    draw_rect metal5 $x1 $y1 $x2 $y2
    draw_rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    draw_rect via4 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    draw_rect via5 [expr {$x1 + 0.32}] $y1 [expr {$x2 - 0.32}] $y2
}

# A via pad from Metal2 to Metal4 (Via2, Via3 over a square of side a).
proc pc_via24 {xc yc a} {
    set h [expr {$a / 2.0}]
    draw_rect metal2 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    draw_rect metal3 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    draw_rect metal4 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    draw_rect via2 [expr {$xc - $h + 0.06}] [expr {$yc - $h + 0.06}] [expr {$xc + $h - 0.06}] [expr {$yc + $h - 0.06}]
    draw_rect via3 [expr {$xc - $h + 0.06}] [expr {$yc - $h + 0.06}] [expr {$xc + $h - 0.06}] [expr {$yc + $h - 0.06}]
}

# The kit's rhigh generator in Magic writes the resistor without nSD (7/0) and
# EXTBlock (111/0), which the kit's rules need on rhigh (Rhi.b: nSD identical to
# pSD; EXTBlock over the resistor) and without which the resistor is not read
# back as rhigh. The generated cell is written to GDS, the two layers are added
# there as copies of its pSD (KLayout through $PYTHON_EXE), and the result is read
# back read-only, so that Magic writes it out unchanged. Returns the cell's name.
proc pc_rhigh_cell {parent name w l} {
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
    draw_start power_clamp
    set bus 24.0       ;# bus height: TopMetal1 + TopMetal2, 0.74 A
    set y_vss2 $bus
    set yb0 [expr {$y_vss2 + 4.0}]        ;# ring rows of the arrays start 4 um up
    set band 46.0                          ;# fits the 37.7 um MIM with room
    set y_vdd1 [expr {$y_vss2 + $band}]
    set y_vdd2 [expr {$y_vdd1 + $bus}]

    # ---- MCL and its TopMetal1/TopMetal2 straps ----
    set mcl [pc_array mcl sg13_lv_nmos 50 6 0.66 $yb0]
    set xa1 [dict get $mcl xa1]
    set xa2 [dict get $mcl xa2]
    # Metal4 and Metal5 on every MCL strap (Via3, Via4 along it): a strap carries
    # up to 5.7 mA between two taps (2.2 mA a column), 13 mA allowed on the three
    # layers of 2.27 um.
    foreach s [concat [dict get $mcl dstraps] [dict get $mcl rstraps]] {
        lassign $s s1 s2
        draw_rect metal4 $xa1 $s1 $xa2 $s2
        draw_rect metal5 $xa1 $s1 $xa2 $s2
        draw_rect via3 [expr {$xa1 + 0.06}] [expr {$s1 + 0.06}] [expr {$xa2 - 0.06}] [expr {$s2 - 0.06}]
        draw_rect via4 [expr {$xa1 + 0.06}] [expr {$s1 + 0.06}] [expr {$xa2 - 0.06}] [expr {$s2 - 0.06}]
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
        draw_rect metal6 $tx1 $y1 $tx2 $y2
        draw_rect metal7 $tx1 $y1 $tx2 $y2
        # TopVia1 at the strap rows of the strap's net, TopVia2 between them (not
        # stacked on TopVia1).
        set yfree $y1
        foreach s $straps {
            lassign $s s1 s2
            draw_rect via5 [expr {$tx1 + 0.32}] $s1 [expr {$tx2 - 0.32}] $s2
            if {$s1 - 0.3 - $yfree >= 1.9} { draw_rect via6 $tx1 $yfree $tx2 [expr {$s1 - 0.3}] }
            set yfree [expr {$s2 + 0.3}]
        }
        if {$y2 - $yfree >= 1.9} { draw_rect via6 $tx1 $yfree $tx2 $y2 }
    }

    # ---- GATE collector (Metal4) right of MCL ----
    set gx1 [expr {$xa2 + 1.5}]           ;# clear of MCL's Metal4 straps
    set gx2 [expr {$gx1 + 1.2}]           ;# 1.2 um: 2.4 mA, the gate's charging current
    # ---- the inverter, beside the clamp gate it drives ----
    set xi0 [expr {$gx2 + 3.5}]           ;# n-well of MPI clear of MCL's n+ (NW.d)
    set mni [pc_array mni sg13_lv_nmos 4 2 $xi0 $yb0]
    set ypt [dict get $mcl yt]                           ;# MPI's top ring row = MCL's
    set mpi [pc_array mpi sg13_lv_pmos 10 2 $xi0 [expr {$ypt - 2 * 3.09 - 5.92}]]
    set rx1 [expr {[dict get $mpi xa2] + 2.5}]   ;# RC collector (Metal4) right of it
    set rx2 [expr {$rx1 + 1.2}]
    draw_rect metal4 $gx1 [expr {$yb0 - 0.5}] $gx2 [expr {$ypt + 0.5}]
    # MCL gate lines out to the GATE collector.
    foreach g [dict get $mcl glines] {
        lassign $g g1 g2
        draw_rect metal3 $xa2 $g1 $gx2 $g2
        draw_rect via3 [expr {$gx1 + 0.06}] [expr {$g1 + 0.06}] [expr {$gx2 - 0.06}] [expr {$g2 - 0.06}]
    }
    # Inverter drains (GATE) out to it, inverter gate lines (RC) to the RC collector.
    foreach inv [list $mni $mpi] {
        foreach s [dict get $inv dstraps] {
            lassign $s s1 s2
            draw_rect metal3 $gx1 $s1 [dict get $inv xa1] $s2
            draw_rect via3 [expr {$gx1 + 0.06}] [expr {$s1 + 0.06}] [expr {$gx2 - 0.06}] [expr {$s2 - 0.06}]
        }
        foreach g [dict get $inv glines] {
            lassign $g g1 g2
            draw_rect metal3 [dict get $inv xa2] $g1 $rx2 $g2
            draw_rect via3 [expr {$rx1 + 0.06}] [expr {$g1 + 0.06}] [expr {$rx2 - 0.06}] [expr {$g2 - 0.06}]
        }
    }
    # The inverter's rails: one TopMetal1 strap over each array, stacked down to
    # its rail straps (a few mA while the clamp gate slews).
    set xm [expr {([dict get $mpi xa1] + [dict get $mpi xa2]) / 2.0}]
    draw_rect metal6 [expr {$xm - 3.0}] [dict get $mpi ya1] [expr {$xm + 3.0}] $y_vdd1
    foreach s [dict get $mpi rstraps] {
        lassign $s s1 s2
        pc_stack [expr {$xm - 3.0}] $s1 [expr {$xm + 3.0}] $s2
    }
    set xn [expr {([dict get $mni xa1] + [dict get $mni xa2]) / 2.0}]
    draw_rect metal6 [expr {$xn - 3.0}] $y_vss2 [expr {$xn + 3.0}] [dict get $mni ya2]
    foreach s [dict get $mni rstraps] {
        lassign $s s1 s2
        pc_stack [expr {$xn - 3.0}] $s1 [expr {$xn + 3.0}] $s2
    }

    # ---- the MIM: bottom plate VSS (Metal5 down under the VSS bus, TopVia1 there),
    # top plate RC (a TopMetal1 tab out to a stack on the RC collector) ----
    set cx0 [expr {$rx2 + 4.0}]
    set cy0 [expr {$yb0 + ($ypt - $yb0 - 37.7) / 2.0}]
    box values [draw_snap $cx0]um [draw_snap $cy0]um [draw_snap $cx0]um [draw_snap $cy0]um
    magic::gencell sg13g2::cap_cmim crc w 36.5 l 36.5 lmax 40 wmax 40 doports 0
    set cx2 [expr {$cx0 + 37.7}]
    draw_rect metal5 [expr {$cx0 + 8.0}] 2.0 [expr {$cx2 - 8.0}] [expr {$cy0 + 0.5}]
    draw_rect via5 [expr {$cx0 + 8.0}] 2.0 [expr {$cx2 - 8.0}] [expr {$y_vss2 - 2.0}]
    set ty [expr {$cy0 + 37.7 / 2.0}]
    draw_rect metal6 [expr {$rx1 - 1.0}] [expr {$ty - 1.5}] [expr {$cx0 + 3.0}] [expr {$ty + 1.5}]
    draw_rect metal4 $rx1 [expr {$ty - 1.5}] [expr {$rx2 + 0.8}] [expr {$ty + 1.5}]
    draw_rect metal5 [expr {$rx1 - 0.5}] [expr {$ty - 1.5}] [expr {$rx2 + 1.3}] [expr {$ty + 1.5}]
    draw_rect via4 [expr {$rx1 + 0.06}] [expr {$ty - 1.44}] [expr {$rx2 + 0.74}] [expr {$ty + 1.44}]
    draw_rect via5 [expr {$rx1 - 0.5}] [expr {$ty - 1.08}] [expr {$rx2 + 1.3}] [expr {$ty + 1.08}]

    # ---- the RC resistor under the VDD bus: RC end over the RC collector ----
    set rname [pc_rhigh_cell power_clamp esd_rhigh 0.5 85]
    set yr [expr {($y_vdd1 + $y_vdd2) / 2.0}]
    set xr_rc [expr {($rx1 + $rx2) / 2.0}]
    box values [draw_snap [expr {$xr_rc - 85.86 - 2.0}]]um [draw_snap $yr]um [draw_snap [expr {$xr_rc - 85.86 - 2.0}]]um [draw_snap $yr]um
    getcell $rname 90
    set bb [box values]
    set rx_lo [lindex $bb 0]
    set rx_hi [lindex $bb 2]
    set ry [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    puts "power_clamp: rhigh placed at $bb"
    draw_rect metal4 $rx1 [expr {$yb0 - 0.5}] $rx2 [expr {$ry + 1.0}]
    # Metal2 from each end contact out to a Via2/Via3 pad.
    draw_rect metal2 [expr {$rx_hi - 0.4}] [expr {$ry - 0.18}] [expr {$rx_hi + 1.0}] [expr {$ry + 0.18}]
    pc_via24 [expr {$rx_hi + 1.0}] $ry 1.2
    draw_rect metal2 [expr {$rx_lo - 1.0}] [expr {$ry - 0.18}] [expr {$rx_lo + 0.4}] [expr {$ry + 0.18}]
    pc_via24 [expr {$rx_lo - 1.0}] $ry 1.2
    pc_stack [expr {$rx_lo - 4.0}] [expr {$ry - 1.6}] [expr {$rx_lo - 1.0 + 0.6}] [expr {$ry + 1.6}]

    # ---- buses and ports ----
    set bx2 [expr {$cx2 + 2.0}]
    draw_bus 0 0 $bx2 $y_vss2
    draw_bus 0 $y_vdd1 $bx2 $y_vdd2
    draw_port VDD metal7 0 $y_vdd1 $bx2 $y_vdd2
    draw_port VSS metal7 0 0 $bx2 $y_vss2
    draw_save power_clamp
}

draw_run power_clamp
