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
# Generated netlists go to build/, never into the repository. The parsing is in the
# procs esdnet::* (tests/esd_netlist.test sources this file with
# ::esdnet_library_only set, which skips the run).

namespace eval esdnet {}

# The schematic (xschem's netlist TEXT of CELL): a dict of ports (in order),
# devices (the instance lines, each one of the kit's ESD diodes with its m) and
# nets (every port and device node). Errors on anything else.
proc esdnet::schematic {text cell} {
    set ports {}
    set seen 0
    set devices {}
    set nets {}
    foreach line [split $text "\n"] {
        if {[regexp {^\*\*\.subckt\s+(\S+)\s*(.*)$} $line -> name plist]} {
            if {$name ne $cell} { error "the netlist of $name, not $cell" }
            set ports [regexp -all -inline {\S+} $plist]
            set seen 1
        } elseif {[regexp {^[A-Za-z]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            # instance, three nodes (VDD PAD VSS of the kit's diodes), subcircuit, m
            if {![string match X* $line] || [llength $words] != 6 ||
                ![regexp {^diodev(dd|ss)_[24]kv$} [lindex $words 4]] ||
                ![regexp {^m=[1-9][0-9]*$} [lindex $words 5]]} {
                error "not one of the kit's ESD diodes with its m: $line"
            }
            lappend devices $line
            foreach n [lrange $words 1 3] { dict set nets $n 1 }
        }
    }
    if {!$seen} { error "no **.subckt $cell line" }
    if {![llength $ports]} { error "$cell has no port" }
    if {![llength $devices]} { error "no device" }
    foreach p $ports { dict set nets $p 1 }
    return [dict create ports $ports devices $devices nets [dict keys $nets]]
}

# Magic's ext2spice output TEXT: a list of {a b farads}, one a capacitor. Every
# node must be one of NETS; a device, a capacitor line not read, or no
# capacitor at all is an error.
proc esdnet::caps {text nets} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    set caps {}
    foreach line [split $text "\n"] {
        if {[string match C* $line]} {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnu]?)(?:\s+\$.*)?\s*$} \
                    $line -> a b v u]} {
                error "a capacitor line not read: $line"
            }
            foreach n [list $a $b] {
                if {$n ni $nets} { error "the net $n is no net of the schematic ($line)" }
            }
            lappend caps [list $a $b [expr {$v * ($u eq "" ? 1.0 : [dict get $scale $u])}]]
        } elseif {[regexp {^[A-BD-Za-z]} $line]} {
            error "a device where none was expected: $line"
        }
    }
    if {![llength $caps]} { error "no capacitance" }
    return $caps
}

# The netlist's text: CELL's subcircuit with the schematic's PORTS and DEVICES and
# the capacitors CAPS; SCH and GDS are named in its header.
proc esdnet::compose {cell ports devices caps sch gds} {
    set total 0.0
    foreach c $caps { set total [expr {$total + [lindex $c 2]}] }
    set o {}
    lappend o "* $cell: the project's extracted netlist, written by layout/esd_netlist.tcl"
    lappend o "* devices: the schematic's ($sch), matched to the layout by the kit's LVS deck"
    lappend o "* wiring: Magic's capacitance extraction of $gds, [llength $caps] capacitors,\
 [format %.2f [expr {$total * 1e15}]] fF in all"
    lappend o ".subckt $cell [join $ports { }]"
    lappend o {*}$devices
    set i 0
    # in the order of their nodes' names (Magic's order changes from run to run)
    foreach c [lsort -index 1 [lsort -index 0 $caps]] {
        lassign $c a b v
        lappend o "Cw$i $a $b [format %.6e $v]"
        incr i
    }
    lappend o ".ends $cell"
    return [join $o "\n"]
}

if {[info exists ::esdnet_library_only]} return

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

set fh [open $sch]; set text [read $fh]; close $fh
if {[catch {esdnet::schematic $text $cell} s]} { fail "$sch: $s" }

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
set fh [open ${cell}_flat.spice]; set ext [read $fh]; close $fh
if {[catch {esdnet::caps $ext [dict get $s nets]} caps]} { fail "Magic's extraction of $cell: $caps" }

set fh [open $target.tmp w]
puts $fh [esdnet::compose $cell [dict get $s ports] [dict get $s devices] $caps [file tail $sch] [file tail $gds]]
close $fh
file rename -force $target.tmp $target
puts "esd_netlist: wrote $target ([llength [dict get $s devices]] devices, [llength $caps] capacitors)"
quit -noprompt
