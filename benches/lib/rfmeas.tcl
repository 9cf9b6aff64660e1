# rfmeas.tcl: the two-port measurements of aretank's benches.
#
# The bench drives the device from two 50-ohm ports, each an ideal source in
# series with 50 ohm. Port 1's resistor makes its thermal noise at T0 = 290 K
# (dtemp from the corner's temperature), port 2's resistor is noiseless, so
# that .noise gives the IEEE noise figure of the two-port alone.
#
#   forward run  (V1 ac 1, V2 ac 0):  S11 = 2*V(p1) - 1   S21 = 2*V(p2)
#   reverse run  (V1 ac 0, V2 ac 1):  S22 = 2*V(p2) - 1   S12 = 2*V(p1)
#   noise run    (input V1, output V(p2)):  F = inoise^2 / (4 k T0 Rs)
#
# (With a source EMF of 1 V behind 50 ohm, a matched port reads 0.5 V: the
# incident wave is 0.5, so S = 2 V - 1 at the driven port and 2 V elsewhere.)
#
# Rollett:  Delta = S11*S22 - S12*S21
#           K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12*S21|)
# Edwards-Sinsky (one number):
#           mu = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|)
#           the distance from the centre of the Smith chart of the load
#           reflection to the nearest load that makes |Gamma_in| = 1;
#           unconditionally stable when mu > 1. Its twin mu' (source plane)
#           swaps ports 1 and 2; mu > 1 and mu' > 1 hold together.
# Input admittance: Y = (1 - S11) / (1 + S11) / Z0.

namespace eval rf {
    variable k_boltzmann 1.380649e-23
    variable t0 290.0
    variable z0 50.0
    variable k_unilateral 1e9   ;# K of a two-port with S12*S21 = 0, and mu
                                ;# when its denominator is 0 too
    variable echo_log 1         ;# print ngspice's log on stdout (the command bench needs it)
}

# ---- complex numbers as {re im} ----
proc rf::c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc rf::c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc rf::c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc rf::c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "rfmeas: division by a complex zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc rf::cscale {a x} { list [expr {[lindex $a 0]*$x}] [expr {[lindex $a 1]*$x}] }
proc rf::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc rf::db20 {a} {
    set m [cabs $a]
    if {$m <= 0} { error "rfmeas: dB of zero" }
    expr {20.0*log10($m)}
}

# ---- reading ngspice's wrdata files (set wr_singlescale, set wr_vecnames) ----
# Returns a dict: freq -> list of freqs, and for each vector name the list of
# complex values. Fails on a missing file, a short or garbled row, or no rows.
proc rf::read_wrdata {file} {
    if {![file readable $file]} { error "rfmeas: no result file $file" }
    set fh [open $file r]
    set lines [split [string trim [read $fh]] "\n"]
    close $fh
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency"} { error "rfmeas: $file has no frequency column: '$header'" }
    set names [lrange $header 1 end]
    if {[llength $names] == 0 || [llength $names] % 2} { error "rfmeas: $file is not a table of complex vectors" }
    set vectors {}
    foreach {re im} $names {
        if {$re ne $im} { error "rfmeas: $file has an unpaired column '$re'" }
        lappend vectors [string tolower $re]
    }
    set table [dict create freq {}]
    foreach v $vectors { dict set table $v {} }
    set rows 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 1 + 2*[llength $vectors]} { error "rfmeas: $file has a row of [llength $words] numbers: '$line'" }
        foreach w $words {
            if {![string is double -strict $w] || [regexp -nocase {nan|inf} $w]} { error "rfmeas: $file has no number in '$line'" }
        }
        dict lappend table freq [lindex $words 0]
        set i 1
        foreach v $vectors {
            dict lappend table $v [list [lindex $words $i] [lindex $words [expr {$i+1}]]]
            incr i 2
        }
        incr rows
    }
    if {$rows == 0} { error "rfmeas: $file has no rows" }
    return $table
}

# The S-parameters from a forward and a reverse run; p1 and p2 name the port
# nodes' vectors, as written in the files (e.g. v(rfin), v(rfout)).
# Returns a list of dicts {f S11 S21 S12 S22}, one a frequency.
proc rf::sparams {fwdfile revfile p1 p2} {
    set fwd [read_wrdata $fwdfile]
    set rev [read_wrdata $revfile]
    set p1 [string tolower $p1]; set p2 [string tolower $p2]
    foreach t [list $fwd $rev] f [list $fwdfile $revfile] {
        foreach v [list $p1 $p2] {
            if {![dict exists $t $v]} { error "rfmeas: $f has no vector $v" }
        }
    }
    if {[dict get $fwd freq] ne [dict get $rev freq]} { error "rfmeas: $fwdfile and $revfile differ in frequency" }
    set out {}
    foreach f [dict get $fwd freq] v1f [dict get $fwd $p1] v2f [dict get $fwd $p2] v1r [dict get $rev $p1] v2r [dict get $rev $p2] {
        lappend out [dict create f $f \
            S11 [c- [cscale $v1f 2] {1 0}] S21 [cscale $v2f 2] \
            S22 [c- [cscale $v2r 2] {1 0}] S12 [cscale $v1r 2]]
    }
    return $out
}

# The record at frequency f (hertz); fails unless the sweep has it within 1 Hz.
proc rf::at {records f} {
    foreach r $records {
        if {abs([dict get $r f] - $f) <= 1.0} { return $r }
    }
    error "rfmeas: the sweep has no point at $f Hz"
}

proc rf::delta {r} {
    c- [c* [dict get $r S11] [dict get $r S22]] [c* [dict get $r S12] [dict get $r S21]]
}

proc rf::rollett_k {r} {
    variable k_unilateral
    set d [cabs [delta $r]]
    set den [expr {2.0*[cabs [c* [dict get $r S12] [dict get $r S21]]]}]
    if {$den == 0} { return $k_unilateral }
    set s11 [cabs [dict get $r S11]]; set s22 [cabs [dict get $r S22]]
    expr {(1.0 - $s11*$s11 - $s22*$s22 + $d*$d)/$den}
}

proc rf::cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }

# Edwards-Sinsky mu at one record (see the header; not mu', ports swapped).
proc rf::mu {r} {
    variable k_unilateral
    set s11 [dict get $r S11]
    set a [cabs [c- [dict get $r S22] [c* [delta $r] [cconj $s11]]]]
    set den [expr {$a + [cabs [c* [dict get $r S12] [dict get $r S21]]]}]
    if {$den == 0} { return $k_unilateral }
    set m [cabs $s11]
    expr {(1.0 - $m*$m)/$den}
}

# Least K, largest |Delta| and least mu over the records from fmin to fmax,
# as the list {kmin dmax mumin}.
proc rf::stability {records fmin fmax} {
    set kmin ""; set dmax ""; set mumin ""; set n 0
    foreach r $records {
        set f [dict get $r f]
        if {$f < $fmin - 1.0 || $f > $fmax + 1.0} continue
        set k [rollett_k $r]; set d [cabs [delta $r]]; set m [mu $r]
        if {$kmin eq "" || $k < $kmin} { set kmin $k }
        if {$dmax eq "" || $d > $dmax} { set dmax $d }
        if {$mumin eq "" || $m < $mumin} { set mumin $m }
        incr n
    }
    if {$n == 0} { error "rfmeas: no point from $fmin to $fmax Hz" }
    list $kmin $dmax $mumin
}

# Worst (largest) |S11| in dB from fmin to fmax.
proc rf::s11_worst_db {records fmin fmax} {
    set worst ""
    foreach r $records {
        set f [dict get $r f]
        if {$f < $fmin - 1.0 || $f > $fmax + 1.0} continue
        set v [db20 [dict get $r S11]]
        if {$worst eq "" || $v > $worst} { set worst $v }
    }
    if {$worst eq ""} { error "rfmeas: no point from $fmin to $fmax Hz" }
    return $worst
}

proc rf::yin {s11} {
    variable z0
    cscale [c/ [c- {1 0} $s11] [c+ {1 0} $s11]] [expr {1.0/$z0}]
}

# Noise figure in dB from the input-referred noise density (V/sqrt(Hz)) at the
# source EMF, for a source resistance rs whose noise is taken at T0.
proc rf::nf_db {inoise {rs 50.0}} {
    variable k_boltzmann
    variable t0
    if {![string is double -strict $inoise] || $inoise <= 0} { error "rfmeas: no input noise density: '$inoise'" }
    expr {10.0*log10($inoise*$inoise/(4.0*$k_boltzmann*$t0*$rs))}
}

# The input-referred noise density from a one-point wrdata file of
# inoise_spectrum.
proc rf::read_inoise {file} {
    if {![file readable $file]} { error "rfmeas: no noise file $file" }
    set fh [open $file r]; set text [string trim [read $fh]]; close $fh
    set lines [split $text "\n"]
    set words [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $lines] < 2 || [lindex $lines 0 0] ne "frequency" || [llength $words] != 2} {
        error "rfmeas: $file is not a noise spectrum: '$text'"
    }
    set v [lindex $words 1]
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v <= 0} { error "rfmeas: $file has no noise density: '$v'" }
    return $v
}

# The noise figure in dB at each frequency of a wrdata file of
# inoise_spectrum (a noise sweep): a list of {f nf_db}, in the file's order.
proc rf::read_nf_table {file {rs 50.0}} {
    if {![file readable $file]} { error "rfmeas: no noise file $file" }
    set fh [open $file r]; set lines [split [string trim [read $fh]] "\n"]; close $fh
    if {[lindex $lines 0 0] ne "frequency" || [lindex $lines 0 1] ne "inoise_spectrum"} {
        error "rfmeas: $file is not a noise spectrum: '[lindex $lines 0]'"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} { error "rfmeas: $file has a row of [llength $words] numbers: '$line'" }
        lassign $words f v
        if {![string is double -strict $f] || [regexp -nocase {nan|inf} $f]} { error "rfmeas: $file has no frequency in '$line'" }
        lappend out [list $f [nf_db $v $rs]]
    }
    if {![llength $out]} { error "rfmeas: $file has no rows" }
    return $out
}

# ngspice control lines for one two-port case: forward and reverse AC runs and
# the noise run, each written to PREFIX_fwd.txt, PREFIX_rev.txt, PREFIX_noise.txt.
# v1, v2: the port sources; p1, p2: the port nodes; sweep: "lin N f1 f2";
# fnoise: one frequency, or a sweep "lin N f1 f2" for the noise run.
proc rf::control_case {prefix v1 v2 p1 p2 sweep fnoise {noise 1}} {
    set l {}
    lappend l "alter $v1 ac = 1" "alter $v2 ac = 0" "ac $sweep" "wrdata ${prefix}_fwd.txt v($p1) v($p2)"
    lappend l "alter $v1 ac = 0" "alter $v2 ac = 1" "ac $sweep" "wrdata ${prefix}_rev.txt v($p1) v($p2)"
    lappend l "alter $v1 ac = 1" "alter $v2 ac = 0"
    if {$noise} {
        if {[llength $fnoise] == 1} {
            lappend l "noise v($p2) $v1 lin 1 $fnoise $fnoise"
        } else {
            # a sweep leaves the integrated noise's plot current: step back
            # to the spectrum's
            lappend l "noise v($p2) $v1 $fnoise" "setplot previous"
        }
        lappend l "wrdata ${prefix}_noise.txt inoise_spectrum"
    }
    join $l "\n"
}

# The ngspice lines of the two ports; T is the corner's temperature in Celsius,
# vdc port 1's EMF at DC (volts; default 0: the source puts no DC on the pad).
proc rf::ports {p1 p2 temp {vdc 0}} {
    variable t0
    if {![string is double -strict $vdc] || [regexp -nocase {nan|inf} $vdc]} { error "rfmeas: port 1's DC '$vdc' is no number" }
    set dtemp [expr {$t0 - 273.15 - $temp}]
    join [list \
        "* port 1: 50 ohm, its thermal noise at T0 = 290 K whatever the corner" \
        "Vport1 port1_emf 0 dc $vdc ac 1" \
        "Rport1 port1_emf $p1 50 dtemp=$dtemp" \
        "* port 2: 50 ohm, noiseless (the load's noise is no part of the two-port's NF)" \
        "Vport2 port2_emf 0 dc 0 ac 0" \
        "Rport2 port2_emf $p2 50 noisy=0"] "\n"
}

# Runs ngspice on a deck in a folder; its log goes to stdout too, so that the
# caller sees every line. Fails on a non-zero exit or an error line.
proc rf::ngspice {deck log} {
    set rc [catch {exec ngspice -b $deck >& $log} msg]
    set fh [open $log r]; set text [read $fh]; close $fh
    variable echo_log
    if {$echo_log} { puts $text }
    if {$rc} { error "rfmeas: ngspice failed on $deck: $msg" }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such vector|is not a valid .* line} $line]} {
            error "rfmeas: ngspice reported '$line' on $deck"
        }
    }
    return $text
}

# The lines of a hand-written SPICE file's text, as ngspice reads them: blank and
# comment (*) lines dropped, an inline comment ($ or ; after a blank) dropped, a
# continuation line (+) joined to the line before it (comment lines between
# them dropped first), "name = value" taken as "name=value". WHAT names the
# file in an error (a continuation line with no line before it).
proc rf::netlist_lines {text what} {
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[$;].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$what: a continuation line with no line before it: '$line'" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set out {}
    foreach line $lines {
        regsub -all {\s*=\s*} $line "=" line
        lappend out [string trim $line]
    }
    return $out
}
