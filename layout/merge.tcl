# merge.tcl: writes the project's own extracted netlist of a drawn cell, with
# its identical parallel devices merged into one instance with m.
#
# usage: tclsh layout/merge.tcl IN.spice OUT.spice
#
# IN is Magic's extraction as `signoff extract` writes it (one line a finger:
# the clamps and the power clamp come out as 300 to 1200 single-finger
# devices). Devices whose nodes, model and every parameter are the same are in
# parallel and alike: they become one line with m = their count (the kit's
# subcircuits multiply every current, charge and IMAX by m). Nothing else
# changes: capacitors, resistors and the ports are copied as they are, so the
# netlist holds all of Magic's capacitance. Used for cells whose devices are
# all alike (esd_clamps, power_clamp); a cell whose mismatch matters keeps one
# instance a finger (copies made with m share one mismatch draw).
# Generated netlists go to build/, never into the repository.

if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/merge.tcl IN.spice OUT.spice"; exit 2 }
lassign $argv in out
set fh [open $in]; set lines [split [read $fh] "\n"]; close $fh
set order {}
set body {}
set head {}
set tail {}
set seen_subckt 0
set ndev 0
foreach line $lines {
    if {[string match ".subckt *" $line]} { set seen_subckt 1; lappend head $line; continue }
    if {!$seen_subckt} { lappend head $line; continue }
    if {[string match ".ends*" $line]} { lappend tail $line; continue }
    if {[string match "X*" $line]} {
        incr ndev
        # the instance name goes; the rest (nodes, model, parameters) is the key
        set key [lrange [split $line] 1 end]
        if {[lsearch -glob $key m=*] >= 0} { puts stderr "merge: $in already has m= ($line)"; exit 1 }
        if {![info exists count($key)]} { set count($key) 0; lappend order $key }
        incr count($key)
        continue
    }
    lappend body $line
}
if {!$seen_subckt || ![llength $tail]} { puts stderr "merge: $in holds no .subckt ... .ends"; exit 1 }
set outl $head
lappend outl "* devices merged by layout/merge.tcl: $ndev instances into [llength $order]"
set i 0
foreach key $order {
    lappend outl "Xm$i [join $key { }] m=$count($key)"
    incr i
}
lappend outl {*}$body {*}$tail
set fh [open $out w]; puts $fh [join $outl "\n"]; close $fh
puts "merge: $out: $ndev devices into [llength $order]"
