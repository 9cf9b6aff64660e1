# draw.tcl: the drawing helpers that the drawn cells of aretank share, and the
# run that draws one cell in Magic and writes its GDS. Each cell has its own file
# (layout/lna_core.tcl, trim_bank.tcl, esd_clamps.tcl, power_clamp.tcl,
# pad_diodes.tcl, gate_clamp.tcl), which sources this one, defines draw_CELL and
# ends with `draw_run CELL`.
#
# Run (the Makefile's `make layout` does this, one Magic per cell):
#   OUT=build/layout/esd_clamps magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/esd_clamps.tcl
# It writes OUT/CELL.gds (GDS and extraction output are built, never committed).
#
# Devices come from the IHP SG13G2 kit's generators (sg13g2::* through
# magic::gencell), and the kit's fixed ESD diodes from its own GDS (below); no router and no generator of the project's own: every wire,
# via, strap and bus is painted by hand in the cell files. Magic's names:
# metal6 = TopMetal1, metal7 = TopMetal2, via5 = TopVia1, via6 = TopVia2. A painted
# via area gets its cuts from Magic's GDS rules (Via1..4: 0.005 um border; TopVia1:
# 0.1 um; TopVia2: 0.5 um), so the metal around each via area is painted by hand.

# Snap to Magic's 5 nm internal grid.
proc draw_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# Paint one rectangle, corners in um.
proc draw_rect {layer x1 y1 x2 y2} {
    box values [draw_snap $x1]um [draw_snap $y1]um [draw_snap $x2]um [draw_snap $y2]um
    paint $layer
}

# A port label on a layer at the centre of a rectangle; ports are made in call order.
proc draw_port {name layer x1 y1 x2 y2} {
    box values [draw_snap $x1]um [draw_snap $y1]um [draw_snap $x2]um [draw_snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# A name on an inner net (a label that is no port), so that extractions name the
# net as the schematic does.
proc draw_name {name layer x1 y1 x2 y2} {
    box values [draw_snap $x1]um [draw_snap $y1]um [draw_snap $x2]um [draw_snap $y2]um
    label $name c $layer
}

# Start a cell afresh: generated devices saved by an earlier run in the run folder
# would be read back in place of the ones made now.
proc draw_start {cell} {
    drc off
    foreach f [glob -nocomplain *.mag] { file delete $f }
    load $cell -force
}

# Save the cell and the generated devices under it in the run folder.
proc draw_save {cell} {
    foreach c [cellname list children $cell] {
        catch {save $c}
    }
    save $cell
}

# One column of NROW two-finger devices in a guard ring from the kit's generator
# at (X0, Y0), copied NCOL - 1 times to the east at PITCH: the rings of
# neighbouring columns coincide (the clamp arrays of esd_clamps and power_clamp).
proc draw_columns {dev name w l nrow ncol pitch x0 y0} {
    box values [draw_snap $x0]um [draw_snap $y0]um [draw_snap $x0]um [draw_snap $y0]um
    magic::gencell sg13g2::$dev ${name}_c0 w $w l $l nf 2 m $nrow guard 1 \
        viagate 0 doports 0
    select cell ${name}_c0
    for {set j 1} {$j < $ncol} {incr j} { copy e ${pitch}um }
    select clear
}

# A TopMetal1 + TopMetal2 bus joined by TopVia2 over its whole area.
proc draw_bus {x1 y1 x2 y2} {
    draw_rect metal6 $x1 $y1 $x2 $y2
    draw_rect metal7 $x1 $y1 $x2 $y2
    draw_rect via6 $x1 $y1 $x2 $y2
}

# The run: draw CELL (proc draw_CELL) in the folder named by OUT and write
# OUT/CELL.gds. Any error ends Magic without a GDS, which the Makefile reports.
proc draw_run {cell} {
    if {![info exists ::env(OUT)]} {
        puts stderr "draw.tcl: set OUT"; quit -noprompt
    }
    set out [file normalize $::env(OUT)]
    file mkdir $out
    cd $out
    # Start from nothing: Magic's `load CELL -force` would read a .mag left by an
    # earlier run and draw over it, and a GDS left there would pass for this run's.
    foreach old [glob -nocomplain -directory $out *.mag *.ext *.gds] { file delete $old }
    if {[catch {draw_$cell} err]} {
        puts stderr "draw.tcl: drawing $cell failed: $err"; quit -noprompt
    }
    load $cell
    select top cell
    gds write $out/$cell.gds
    puts "draw.tcl: wrote $out/$cell.gds"
    quit -noprompt
}

# ---- the kit's ESD diodes (pad_diodes, gate_clamp) ---------------------------------
# The kit's fixed ESD diode cells, diodevss_2kv and diodevdd_2kv, as the kit's own
# GDS holds them (libs.ref/sg13g2_pr/gds/sg13g2_pr.gds), read with `gds readonly
# true` so that Magic writes them out unchanged. Not through Magic's generator
# (magic::gencell sg13g2::diodevss_2kv): the cells it draws lack the Recog.esd
# marker (99/30) by which the kit's LVS deck finds the diode, their pSD differs
# from the kit's cell, and the kit's diodevss_2kv.tcl ends in a Tcl error
# (`set units {*}$curunits`).
#
# A unit: the ring (n-well ring of diodevss, p+ ring of diodevdd, on Metal1) is
# 9.72 x 37.05 um; two Metal2 pins stick out of it: the centre finger's (the
# model's PAD terminal) on the left, the other terminal's on the right (diodevss:
# VSS, the p+ around the finger; diodevdd: VDD, the n-well around the finger).
# The ring is the model's third terminal (diodevss: VDD; diodevdd: VSS).
# Pins as boxes in the unit's own um, ring lower-left at (0, 0):
set ::draw_esd_pins {
    diodevss_2kv {pad {-2.08 7.745 1.52 29.305} other {7.38 3.725 10.98 33.325}}
    diodevdd_2kv {pad {-2.12 7.755 1.48 29.315} other {7.34 3.735 10.94 33.335}}
}
set ::draw_esd_ring {9.72 37.05}

# Read the kit's cells (once a run).
proc draw_esd_read {cell} {
    if {[cellname list exists diodevss_2kv] ne 0 && [cellname list exists diodevdd_2kv] ne 0} return
    set gds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    if {![file readable $gds]} { error "no $gds" }
    gds readonly true
    gds read $gds
    gds readonly false
    load $cell
}

# One unit of DEV with its ring's lower-left corner at (X0, Y0), mirrored about
# its vertical axis if MIRROR (the centre finger's pin then on the right).
# Returns a dict: pad, other (the two Metal2 pins, boxes in the cell's um) and
# ring (the ring's outer box).
proc draw_esd_unit {dev x0 y0 mirror} {
    set pins [dict get $::draw_esd_pins $dev]
    lassign $::draw_esd_ring rw rh
    set out [dict create ring [list $x0 $y0 [expr {$x0 + $rw}] [expr {$y0 + $rh}]]]
    set bx1 1e9
    set bx2 -1e9
    foreach k {pad other} {
        lassign [dict get $pins $k] a1 b1 a2 b2
        if {$mirror} { lassign [list [expr {$rw - $a2}] [expr {$rw - $a1}]] a1 a2 }
        set bx1 [expr {min($bx1, $a1)}]
        set bx2 [expr {max($bx2, $a2)}]
        dict set out $k [list [expr {$x0 + $a1}] [expr {$y0 + $b1}] [expr {$x0 + $a2}] [expr {$y0 + $b2}]]
    }
    # getcell puts the instance's bounding box (the pins' extent in x) at the box.
    box values [draw_snap [expr {$x0 + $bx1}]]um [draw_snap $y0]um [draw_snap [expr {$x0 + $bx1}]]um [draw_snap $y0]um
    if {$mirror} { set inst [getcell $dev h] } else { set inst [getcell $dev] }
    select cell $inst
    lassign [box values] q1 q2 q3 q4
    select clear
    if {abs($q1 - ($x0 + $bx1)) > 0.003 || abs($q3 - ($x0 + $bx2)) > 0.003 || abs($q2 - $y0) > 0.003} {
        error "$dev placed at $q1 $q2 $q3 $q4, not at [expr {$x0 + $bx1}] $y0 [expr {$x0 + $bx2}]"
    }
    return $out
}

# A column that joins the Metal2 pins of the units on either side of a gap (and
# of the same gap in every row) and takes them up: PAIRS is a list, a row each,
# of the pin boxes that meet in the gap (one or two). In each row Metal2 fills the
# gap between the pins over the span they share; over each span {YB YT} of SPANS
# the column is Metal3, Metal4 (and Metal5 if TOP is metal5) over the pins' whole
# x extent, with Via2 over every pin and the gap's Metal2, and Via3 (Via4) over
# the whole span. Returns {x1 x2}, the column's x extent.
proc draw_esd_column {pairs spans top} {
    set x1 1e9
    set x2 -1e9
    foreach pr $pairs {
        foreach p $pr {
            lassign $p a1 b1 a2 b2
            set x1 [expr {min($x1, $a1)}]
            set x2 [expr {max($x2, $a2)}]
        }
    }
    foreach pr $pairs {
        set s1 -1e9
        set s2 1e9
        foreach p $pr {
            lassign $p a1 b1 a2 b2
            set s1 [expr {max($s1, $b1)}]
            set s2 [expr {min($s2, $b2)}]
            draw_rect via2 [expr {$a1 + 0.06}] [expr {$b1 + 0.06}] [expr {$a2 - 0.06}] [expr {$b2 - 0.06}]
        }
        if {[llength $pr] > 1} {
            draw_rect metal2 $x1 $s1 $x2 $s2
            draw_rect via2 [expr {$x1 + 0.06}] [expr {$s1 + 0.06}] [expr {$x2 - 0.06}] [expr {$s2 - 0.06}]
        }
    }
    set layers {metal3 metal4}
    set vias {via3}
    if {$top eq "metal5"} { lappend layers metal5; lappend vias via4 }
    foreach sp $spans {
        lassign $sp yb yt
        foreach l $layers { draw_rect $l $x1 $yb $x2 $yt }
        foreach v $vias { draw_rect $v [expr {$x1 + 0.06}] [expr {$yb + 0.06}] [expr {$x2 - 0.06}] [expr {$yt - 0.06}] }
    }
    return [list $x1 $x2]
}
