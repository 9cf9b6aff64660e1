# curves.tcl: the datasheet's small-signal curves of aretank or aretank58 (a
# signoff command bench; no row uses it: `make plots` runs it and doc/plots.py
# draws what it writes), at the product's centre f0 (the product's arguments
# --top, --f0, --eps of benches/lib/deck.tcl; aretank_core takes the top cell's
# parameters, deck::rf_dut).
#
# The rf bench's circuit and cases (benches/lib/deck.tcl, rfmeas.tcl), in one
# ngspice run, so one parse: for each code, protected (bench link closed),
# AC forward and reverse from 3 to 8 GHz in 100 MHz steps and .noise from
# f0 - 1 to f0 + 1 GHz in 100 MHz steps; unprotected (link open), f0 alone, for
# Z_ESD (the admittance that the protection adds at the pad, as in rf.tcl).
# The trimmed code is the exact pick of the production trim (trim/trim.tcl:
# the highest S21 at f0, a tie to the lower code), as the rf bench
# prints it under "code"; the curves are at that code alone, not the worst
# over the pickable codes.
#
# Writes into the run folder ($SIGNOFF_DIR), each table headed by comment
# lines naming the bench, the corner and the netlist:
#   curves_sparams.txt   f_ghz s21_db s11_db       (trimmed code)
#   curves_nf.txt        f_ghz nf_db               (trimmed code)
#   curves_zesd.txt      code zesd_ohm s21_db      (f0, every code)
# Printed figures (name = number), at f0 and the trimmed code:
#   code s21_db s11_db nf_db zesd_ohm

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]

set dir [deck::env SIGNOFF_DIR]
set vdd [deck::env SIGNOFF_VDD]
set temp [deck::env SIGNOFF_TEMP]
set corner [deck::env SIGNOFF_CORNER]
# the product's arguments (--top, --f0, --eps: benches/lib/deck.tcl)
set argv [deck::args $argv]
if {[llength $argv]} { error "curves: unknown arguments '$argv'" }
set f0 $deck::f0
set sweep "lin 51 3e9 8e9"
set nsweep [format "lin 21 %.10g %.10g" [expr {$f0 - 1e9}] [expr {$f0 + 1e9}]]

set ctl {}
foreach code {0 1 2 3 4 5 6 7} {
    lappend ctl {*}[deck::rf_case $dir p $code 1e-3 1 $vdd $sweep $nsweep]
    lappend ctl {*}[deck::rf_case $dir u $code 1e12 1 $vdd "lin 1 $f0 $f0" $f0 0]
}
deck::run $dir curves [list \
    "* $deck::top curves at $corner, [format %g [expr {$f0/1e9}]] GHz" \
    {*}[deck::includes] \
    {*}[deck::rf_dut $vdd $temp 1e-3] \
    ".control" "set wr_singlescale" "set wr_vecnames" {*}$ctl ".endc" ".end"]

set table [dict create]
foreach code {0 1 2 3 4 5 6 7} {
    foreach state {p u} {
        set rec($state$code) [rf::sparams $dir/${state}${code}_fwd.txt $dir/${state}${code}_rev.txt v(rfin) v(rfout)]
        set at($state$code) [rf::at $rec($state$code) $f0]
    }
    dict set table $code [rf::db20 [dict get $at(p$code) S21]]
    set y [rf::c- [rf::yin [dict get $at(p$code) S11]] [rf::yin [dict get $at(u$code) S11]]]
    if {[rf::cabs $y] == 0} { error "curves: the protection adds no admittance at code $code" }
    set zesd($code) [expr {1.0/[rf::cabs $y]}]
}
set code [trim::pick $table]
set nf [rf::read_nf_table $dir/p${code}_noise.txt]
if {[llength $nf] != 21} { error "curves: the noise sweep has [llength $nf] points, not 21" }
if {[llength $rec(p$code)] != 51} { error "curves: the AC sweep has [llength $rec(p$code)] points, not 51" }

set head [list \
    "# bench curves, corner $corner ($::env(SIGNOFF_PROCESS), $vdd V, $temp C), netlist [deck::netlist_kind]" \
    "# written [clock format [clock seconds] -format %Y-%m-%d -gmt 1] by benches/curves.tcl under signoff sim, in $dir" \
    "# trimmed code $code (the exact pick: highest S21 at [format %g [expr {$f0/1e9}]] GHz)"]
proc write_table {name head cols rows} {
    set fh [open $::dir/$name w]
    puts $fh [join $head "\n"]
    puts $fh "# $cols"
    foreach r $rows { puts $fh $r }
    close $fh
}
set rows {}
foreach r $rec(p$code) {
    lappend rows [format "%.4f %.5f %.5f" [expr {[dict get $r f]/1e9}] [rf::db20 [dict get $r S21]] [rf::db20 [dict get $r S11]]]
}
write_table curves_sparams.txt $head "f_ghz s21_db s11_db" $rows
set rows {}
foreach p $nf { lappend rows [format "%.4f %.5f" [expr {[lindex $p 0]/1e9}] [lindex $p 1]] }
write_table curves_nf.txt $head "f_ghz nf_db" $rows
set rows {}
foreach c {0 1 2 3 4 5 6 7} { lappend rows [format "%d %.3f %.5f" $c $zesd($c) [dict get $table $c]] }
write_table curves_zesd.txt $head "code zesd_ohm s21_db" $rows

set nf0 ""
foreach p $nf { if {abs([lindex $p 0] - $f0) <= 1.0} { set nf0 [lindex $p 1] } }
if {$nf0 eq ""} { error "curves: the noise sweep has no point at $f0 Hz" }
foreach {name value} [list code $code s21_db [dict get $table $code] \
        s11_db [rf::db20 [dict get $at(p$code) S11]] nf_db $nf0 zesd_ohm $zesd($code)] {
    puts [format "%s = %.6g" $name $value]
}
