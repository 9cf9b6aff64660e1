# esd_netlist.tcl: writes the project's own extracted netlist of a cell built of the
# kit's ESD diodes (pad_diodes, gate_clamp), for the benches to simulate in place
# of the schematic.
#
#   CELL=pad_diodes OUT=build/esd magic -dnull -noconsole -rcfile $MAGICRC layout/esd_netlist.tcl
# (`make extract` does this) reads build/layout/CELL.gds and build/xschem/CELL.spice
# and writes OUT/CELL.spice.
#
# Magic extracts no device from the kit's ESD diode cells (its extraction rules have
# none), so the netlist is made of two parts:
# - the devices: the schematic's instances of the kit's diode subcircuits, each with
#   its m (the number of units drawn), on the schematic's nets. The layout's
#   devices are matched to the schematic by the kit's KLayout LVS deck (signoff's
#   lvs check of the cell); this script copies no device that LVS has not matched.
# - the wiring: Magic's capacitance extraction (node to substrate and coupling) of
#   the flattened layout, the kit cells' own metal included, with the nets named by
#   the layout's port labels and the inner nets' labels (N1, N2). Magic adds no
#   junction capacitance for the diodes' diffusions: that is in the kit's model.
# Any net of the extraction that the schematic does not name, a schematic with no
# device, or an extraction with no capacitance stops the script without a netlist.
# Generated netlists go to build/, never into the repository.

proc fail {msg} {
    puts stderr "esd_netlist: $msg"
    quit -noprompt
}

foreach v {CELL OUT} {
    if {![info exists ::env($v)]} { fail "set $v" }
}
set cell $::env(CELL)
set root [pwd]
set gds [file join $root build layout $cell.gds]
set sch [file join $root build xschem $cell.spice]
set out [file normalize $::env(OUT)]
foreach f [list $gds $sch] {
    if {![file readable $f]} { fail "no $f" }
}
file mkdir [file join $out $cell.work]
set target [file join $out $cell.spice]
file delete -force $target

# ---- the schematic: its ports, nets and device lines ----
set fh [open $sch]; set lines [split [read $fh] "\n"]; close $fh
set ports {}
set devices {}
set nets {}
foreach line $lines {
    if {[regexp {^\*\*\.subckt\s+(\S+)\s+(.*)$} $line -> name plist]} {
        if {$name ne $cell} { fail "$sch is the netlist of $name, not $cell" }
        set ports [regexp -all -inline {\S+} $plist]
    } elseif {[regexp {^X} $line]} {
        set words [regexp -all -inline {\S+} $line]
        # instance, three nodes (VDD PAD VSS of the kit's diodes), the subcircuit, m
        if {[llength $words] != 6 || ![regexp {^diodev(dd|ss)_[24]kv$} [lindex $words 4]] ||
            ![regexp {^m=[0-9]+$} [lindex $words 5]]} {
            fail "$sch: not one of the kit's ESD diodes with its m: $line"
        }
        lappend devices $line
        foreach n [lrange $words 1 3] { dict set nets $n 1 }
    }
}
if {![llength $ports]} { fail "$sch has no **.subckt $cell line" }
if {![llength $devices]} { fail "$sch has no device" }
foreach p $ports { dict set nets $p 1 }

# ---- Magic's extraction of the wiring ----
cd [file join $out $cell.work]
foreach f [glob -nocomplain *] { file delete $f }
drc off
gds read $gds
if {[cellname list exists $cell] eq 0} { fail "$gds holds no cell $cell" }
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ${cell}_flat.spice
if {![file readable ${cell}_flat.spice]} { fail "Magic wrote no ${cell}_flat.spice" }
set fh [open ${cell}_flat.spice]; set ext [split [read $fh] "\n"]; close $fh

set caps {}
set ctotal 0.0
set scale {f 1e-15 p 1e-12 a 1e-18 n 1e-9}
foreach line $ext {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpan]?)(\s.*)?$} $line -> a b v u]} {
        foreach n [list $a $b] {
            if {![dict exists $nets $n]} { fail "Magic's net $n is no net of the schematic ($line)" }
        }
        set c [expr {$v * ($u eq "" ? 1.0 : [dict get $scale $u])}]
        set ctotal [expr {$ctotal + $c}]
        lappend caps [list $a $b $c]
    } elseif {[regexp {^[XMDRQ]} $line]} {
        fail "Magic extracted a device where none was expected: $line"
    }
}
if {![llength $caps]} { fail "Magic's extraction of $cell holds no capacitance" }

# ---- the netlist ----
set o {}
lappend o "* $cell: the project's extracted netlist, written by layout/esd_netlist.tcl"
lappend o "* devices: the schematic's ([file tail $sch]), matched to the layout by the kit's LVS deck"
lappend o "* wiring: Magic's capacitance extraction of [file tail $gds], [llength $caps] capacitors,\
 [format %.2f [expr {$ctotal * 1e15}]] fF in all"
lappend o ".subckt $cell [join $ports { }]"
foreach d $devices { lappend o $d }
set i 0
foreach c $caps {
    lassign $c a b v
    lappend o "Cw$i $a $b [format %.6e $v]"
    incr i
}
lappend o ".ends $cell"
set fh [open $target.tmp w]; puts $fh [join $o "\n"]; close $fh
file rename -force $target.tmp $target
puts "esd_netlist: wrote $target ([llength $devices] devices, [llength $caps] capacitors,\
 [format %.2f [expr {$ctotal * 1e15}]] fF)"
quit -noprompt
