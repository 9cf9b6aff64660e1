# Known answers for the parsing of layout/esd_netlist.tcl (esdnet::*): the
# schematic's ports, devices and nets, Magic's capacitors in farads, and the
# netlist written from them. Inputs in tests/cases/esd_*.spice.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set ::esdnet_library_only 1
source $root/layout/esd_netlist.tcl

proc case {name} {
    set fh [open $::root/tests/cases/$name]; set t [read $fh]; close $fh
    return $t
}
set sch [case esd_schematic.spice]
set ext [case esd_ext.spice]

test schematic_ports {the schematic's ports in its order} -body {
    dict get [esdnet::schematic $sch pad_diodes] ports
} -result {PAD VDD VSS}

test schematic_devices {the four instances, as written, with their m} -body {
    dict get [esdnet::schematic $sch pad_diodes] devices
} -result {{XDN VDD PAD VSS diodevss_2kv m=2} {XS1 N1 PAD VSS diodevdd_2kv m=2} {XS2 N2 N1 VSS diodevdd_2kv m=2} {XS3 VSS N2 VSS diodevdd_2kv m=2}}

test schematic_nets {ports and inner nets} -body {
    lsort [dict get [esdnet::schematic $sch pad_diodes] nets]
} -result {N1 N2 PAD VDD VSS}

test schematic_other_cell {the netlist of another cell fails} -body {
    esdnet::schematic $sch gate_clamp
} -returnCodes error -result {the netlist of pad_diodes, not gate_clamp}

test schematic_no_subckt {a netlist with no **.subckt line fails} -body {
    esdnet::schematic [string map {**.subckt *.nothing} $sch] pad_diodes
} -returnCodes error -result {no **.subckt pad_diodes line}

test schematic_other_device {a device that is not one of the kit's ESD diodes fails} -body {
    esdnet::schematic "$sch\nXM1 D G S B sg13_lv_nmos m=1" pad_diodes
} -returnCodes error -match glob -result {not one of the kit's ESD diodes*XM1*}

test schematic_no_m {a diode without its m fails} -body {
    esdnet::schematic [string map {{diodevss_2kv m=2} diodevss_2kv} $sch] pad_diodes
} -returnCodes error -match glob -result {not one of the kit's ESD diodes*XDN*}

test schematic_empty {an empty netlist fails} -body {
    esdnet::schematic "" pad_diodes
} -returnCodes error -result {no **.subckt pad_diodes line}

# Each value against its known one, to 1e-9 relative: f, p, a bare number.
proc near {got want} {
    set bad {}
    foreach g $got w $want {
        lassign $g ga gb gv
        lassign $w wa wb wv
        if {$ga ne $wa || $gb ne $wb || abs($gv - $wv) > 1e-9 * abs($wv)} { lappend bad $g }
    }
    if {[llength $got] != [llength $want]} { lappend bad "count [llength $got]" }
    return $bad
}

test caps_values {every capacitor, in farads, with its units read} -body {
    near [esdnet::caps $ext {PAD VDD VSS N1 N2}] \
        {{PAD N1 26.7095e-15} {N2 N1 25.6113e-15} {PAD VSS 46.0287e-15} {N2 VSS 55.2038e-15} {VDD VSS 59.8278e-15}}
} -result {}

test caps_unknown_net {a net the schematic does not name fails} -body {
    esdnet::caps "C0 PAD w_3096_1912# 1.2f" {PAD VDD VSS N1 N2}
} -returnCodes error -result {the net w_3096_1912# is no net of the schematic (C0 PAD w_3096_1912# 1.2f)}

test caps_garbled {a capacitor line without its value fails} -body {
    esdnet::caps "C0 PAD VSS\nC1 PAD N1 1f" {PAD VDD VSS N1 N2}
} -returnCodes error -result {a capacitor line not read: C0 PAD VSS}

test caps_bad_unit {a value with a unit that is no capacitance's fails} -body {
    esdnet::caps "C0 PAD VSS 1.2x" {PAD VDD VSS N1 N2}
} -returnCodes error -result {a capacitor line not read: C0 PAD VSS 1.2x}

test caps_device {a device in the extraction fails} -body {
    esdnet::caps "C0 PAD VSS 1f\nD0 PAD VSS dio" {PAD VDD VSS N1 N2}
} -returnCodes error -result {a device where none was expected: D0 PAD VSS dio}

test caps_none {an extraction with no capacitor fails} -body {
    esdnet::caps ".subckt x PAD\n.ends" {PAD}
} -returnCodes error -result {no capacitance}

test compose {the netlist: the schematic's ports and devices, the capacitors in order} -body {
    set s [esdnet::schematic $sch pad_diodes]
    set t [esdnet::compose pad_diodes [dict get $s ports] [dict get $s devices] \
        [esdnet::caps $ext [dict get $s nets]] s.spice l.gds]
    lrange [split $t "\n"] 2 end
} -result {{* wiring: Magic's capacitance extraction of l.gds, 5 capacitors, 213.38 fF in all} {.subckt pad_diodes PAD VDD VSS} {XDN VDD PAD VSS diodevss_2kv m=2} {XS1 N1 PAD VSS diodevdd_2kv m=2} {XS2 N2 N1 VSS diodevdd_2kv m=2} {XS3 VSS N2 VSS diodevdd_2kv m=2} {Cw0 N2 N1 2.561130e-14} {Cw1 PAD N1 2.670950e-14} {Cw2 N2 VSS 5.520380e-14} {Cw3 PAD VSS 4.602870e-14} {Cw4 VDD VSS 5.982780e-14} {.ends pad_diodes}}

cleanupTests
