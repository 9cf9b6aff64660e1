# draw.tcl: the drawing helpers that the four drawn cells of aretank share, and the
# run that draws one cell in Magic and writes its GDS. Each cell has its own file
# (layout/lna_core.tcl, trim_bank.tcl, esd_clamps.tcl, power_clamp.tcl), which
# sources this one, defines draw_CELL and ends with `draw_run CELL`.
#
# Run (the Makefile's `make layout` does this, one Magic per cell):
#   OUT=build/layout/esd_clamps magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/esd_clamps.tcl
# It writes OUT/CELL.gds (GDS and extraction output are built, never committed).
#
# Devices come from the IHP SG13G2 kit's generators (sg13g2::* through
# magic::gencell); no router and no generator of the project's own: every wire,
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
