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

# Each cell's drawing, one proc a cell: draw_<cell>.
foreach part [lsort [glob -nocomplain [file join $here draft *.tcl]]] { source $part }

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
