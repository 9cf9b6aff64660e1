# hbmdeck.tcl: the lines of the HBM bench's deck (benches/hbm.tcl), made from
# its tables, and the reading of its measures.
#
# Each HBM mode is a copy of aretank of its own, named x<mode>, in one
# transient. A node is named in the tables either as a pin of aretank
# (upper case: RFIN, VDD, VSS, ...) or as a path inside the copy (lower case:
# xcore.xlna.g). In mode m a pin is the node <pin>_m (rfin_ps), or ground
# (0) if the mode grounds it; a path is x<m>.<path> (xps.xcore.xlna.g).

namespace eval hbm {
    # the ports of aretank, in order (spice/aretank.spice)
    variable pins {RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0}
    # what holds a floating pin: 1 Gohm to VSS (VSS itself to ground)
    variable r_float 1G

    # ---- the thin-oxide devices: name, gate, {terminal node ...} it faces;
    # every thin gate of aretank, read by the hbm and cdm benches ----
    # Terminals: d drain, s source, c M1's drain (the cascode node), b bulk (the
    # substrate, VSS); the inverter's p and n are its PMOS's source and n-well
    # (VDD) and its NMOS's source and bulk (VSS), d their joined drains. The
    # clamps (esd_clamps) are thick-oxide hv MOS; pad_diodes and gate_clamp are
    # junction diodes: none of them is here.
    variable oxides {
        m1   xcore.xlna.g          {s xcore.xlna.s  c xcore.xlna.xcore.c  b VSS}
        m2   VDD                   {d xcore.xlna.d  s xcore.xlna.xcore.c  b VSS}
        mb   IREF                  {s VSS}
        sw2  xcore.xprot.xbank.g2  {d xcore.xprot.xbank.n2  s xcore.xprot.x  b VSS}
        sw1  xcore.xprot.xbank.g1  {d xcore.xprot.xbank.n1  s xcore.xprot.x  b VSS}
        sw0  xcore.xprot.xbank.g0  {d xcore.xprot.xbank.n0  s xcore.xprot.x  b VSS}
        mcl  xcore.xpc.gate        {d VDD  s VSS}
        inv  xcore.xpc.rc          {d xcore.xpc.gate  p VDD  n VSS}
    }

    # ---- the MIMs on the pad's side of the tank, which see the pad's edge:
    # name, one plate, the other plate ----
    # (the pad's shunt arm, pad_diodes, is junction C, not MIM: its voltage is the pad's
    # own, printed as vpad_peak_v) cb: Cb, pad to Lg's end A; c0:
    # the bank's C0, pad to the tank node X; cu4, cu2, cu1: the bank's units
    # (4, 2 and 1 of them in parallel), pad to their switch's drain n2, n1, n0
    # (trim_bank: its port A is the pad, B is X).
    variable mims {
        cb   RFIN  xcore.xlna.a
        c0   RFIN  xcore.xprot.x
        cu4  RFIN  xcore.xprot.xbank.n2
        cu2  RFIN  xcore.xprot.xbank.n1
        cu1  RFIN  xcore.xprot.xbank.n0
    }
    # the bank's MIMs among them (the benches print their largest |V| as
    # mim_bank_v)
    variable bank_mims {c0 cu4 cu2 cu1}
}

# The node of a pin or an inner path in the copy of mode m, whose grounded
# pin is gnd.
proc hbm::node {ref m gnd} {
    variable pins
    if {![regexp {^[a-z][a-z0-9]*$} $m]} { error "hbm: bad mode name '$m'" }
    if {$gnd ni $pins} { error "hbm: '$gnd' is not a pin of aretank" }
    if {$ref in $pins} {
        return [expr {$ref eq $gnd ? "0" : "[string tolower $ref]_$m"}]
    }
    if {![regexp {^x[a-z0-9_]*(\.[a-z0-9_]+)+$} $ref]} {
        error "hbm: '$ref' is neither a pin of aretank nor a path inside it"
    }
    return "x$m.$ref"
}

# The ngspice expression of the voltage from node a to node b.
proc hbm::vdiff {a b} {
    if {$a eq $b} { error "hbm: a voltage from $a to itself" }
    if {$b eq "0"} { return "v($a)" }
    if {$a eq "0"} { return "-v($b)" }
    return "v($a)-v($b)"
}

# The netlist of mode m: the copy of the top cell (top, aretank unless given:
# aretank58 has the same ports), the HBM source (benches/
# hbm_network.spice) at volts v0 into the zapped pin, and 1 Gohm from every
# other pin but the grounded one to VSS (from VSS to ground when it floats).
proc hbm::copy {m zap gnd v0 rcl {top aretank}} {
    variable pins
    variable r_float
    if {$zap ni $pins || $zap eq $gnd} { error "hbm: mode $m zaps '$zap', not a pin other than the grounded $gnd" }
    if {![string is double -strict $v0] || $v0 == 0} { error "hbm: mode $m has no zap voltage ('$v0')" }
    set nodes {}
    foreach p $pins { lappend nodes [node $p $m $gnd] }
    if {![regexp {^\w+$} $top]} { error "hbm: bad top cell '$top'" }
    set l [list "X$m [join $nodes] $top rcl={$rcl}" "Xz$m [node $zap $m $gnd] 0 hbm_src v0=[format %g $v0]"]
    set vss [node VSS $m $gnd]
    foreach p $pins {
        if {$p eq $zap || $p eq $gnd} continue
        set to [expr {$p eq "VSS" ? "0" : $vss}]
        lappend l "R${m}_[string tolower $p] [node $p $m $gnd] $to $r_float"
    }
    return $l
}

# Control lines measuring the peak of the voltage from node a to node b
# (pins or paths) in mode m as the measure name; abs: the peak of |V|.
proc hbm::peak {name m gnd a b {abs 0}} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "hbm: bad measure name '$name'" }
    set e [vdiff [node $a $m $gnd] [node $b $m $gnd]]
    if {$abs} { set e "abs($e)" }
    list "let w_$name = $e" "meas tran $name max w_$name"
}

# Control lines for the thin-oxide peaks of mode m, from the table of devices
# (name, gate, {terminal node ...}): one measure ox_<m>_<device>_g<terminal>
# a pair, the peak of |V| from the gate to that node. Returns {lines names}.
proc hbm::oxide_peaks {m gnd devices} {
    set lines {}; set names {}
    if {[llength $devices] == 0 || [llength $devices] % 3} { error "hbm: the thin-oxide table is not rows of three" }
    foreach {dev gate faced} $devices {
        if {[llength $faced] == 0 || [llength $faced] % 2} { error "hbm: device $dev faces no {terminal node} pairs" }
        foreach {t ref} $faced {
            set name ox_${m}_${dev}_g$t
            if {$name in $names} { error "hbm: $name twice in the thin-oxide table" }
            lappend lines {*}[peak $name $m $gnd $gate $ref 1]
            lappend names $name
        }
    }
    list $lines $names
}

# Control lines for the peak |V| across each MIM of the table (name, plate,
# plate) in mode m: one measure mim_<m>_<name> a MIM. Returns {lines names}.
proc hbm::mim_peaks {m gnd mims} {
    set lines {}; set names {}
    if {[llength $mims] == 0 || [llength $mims] % 3} { error "hbm: the MIM table is not rows of three" }
    foreach {cap a b} $mims {
        set name mim_${m}_$cap
        if {$name in $names} { error "hbm: $name twice in the MIM table" }
        lappend lines {*}[peak $name $m $gnd $a $b 1]
        lappend names $name
    }
    list $lines $names
}

# The value of each named peak measure in an ngspice log, as a dict. A
# measure that ran prints "name = number at= time"; one that is missing,
# printed twice, failed or is not a number fails. So does a peak at time 0 or
# after t_end, the end of the run: ngspice prints "0 at= 0" for a window
# that held no point, and a zap from an all-zero state peaks after time 0.
proc hbm::read_measures {log names t_end} {
    set out [dict create]
    foreach name $names {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "hbm: bad measure name '$name'" }
        set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s+at=\\s*(\\S+)\\s*$" $log]
        if {[llength $hits] != 3} {
            error "hbm: the measure $name printed [expr {[llength $hits]/3}] results, not one"
        }
        lassign [lrange $hits 1 2] v t
        foreach x [list $v $t] {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "hbm: the measure $name gave no number ('$x')"
            }
        }
        if {$t <= 0 || $t > $t_end*(1 + 1e-9)} {
            error "hbm: the measure $name peaked at $t s, not within the run (0 to $t_end s]"
        }
        dict set out $name $v
    }
    return $out
}

# The level of a zap from a bench's arguments: "--volts V" (a number, not
# zero; a sign where the bench takes one) or nothing, which gives the default.
# Anything else fails.
proc hbm::level {argv default {signed 0}} {
    set v $default
    set rest $argv
    set seen 0
    while {[llength $rest]} {
        set rest [lassign $rest opt]
        if {$opt ne "--volts"} { error "hbm: unknown argument '$opt' (--volts V)" }
        if {[incr seen] > 1} { error "hbm: --volts given twice" }
        if {![llength $rest]} { error "hbm: --volts needs a value" }
        set rest [lassign $rest v]
    }
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v == 0} {
        error "hbm: the level '$v' is not a voltage"
    }
    if {!$signed && $v < 0} { error "hbm: the level $v is negative (the bench sets the polarity itself)" }
    return $v
}

# The largest of the named values of a dict.
proc hbm::worst {values names} {
    if {![llength $names]} { error "hbm: the worst of nothing" }
    set w ""
    foreach n $names {
        if {![dict exists $values $n]} { error "hbm: no value $n" }
        set v [dict get $values $n]
        if {$w eq "" || $v > $w} { set w $v }
    }
    return $w
}

# Control lines that write the waveforms of mode m (VSS grounded) into file:
# wave is {vector node ...}, each node's voltage to VSS. Returns {lines vectors}.
proc hbm::wave {wave m file} {
    set lines {}; set vecs {}
    foreach {name ref} $wave {
        lappend lines "let $name = [vdiff [node $ref $m VSS] [node VSS $m VSS]]"
        lappend vecs $name
    }
    lappend lines "wrdata $file [join $vecs]"
    list $lines $vecs
}

# The .save list of the node voltages that control lines read (each once).
proc hbm::saves {ctl} {
    set saves {}
    foreach {- n} [regexp -all -inline {v\(([^)]+)\)} [join $ctl "\n"]] {
        if {"v($n)" ni $saves} { lappend saves "v($n)" }
    }
    return $saves
}

# Runs the deck DIR/NAME.sp of an ESD bench (title; the source's network file;
# the netlist lines; the .save list; the transient and control lines) with the
# clamps' series-resistance estimate rcl_est, and returns ngspice's log, which
# cdm::check_log has passed.
proc hbm::run {dir name title network net saves tran ctl rcl_est} {
    cdm::check_log [deck::run $dir $name [list "* $title" {*}[deck::includes] \
        ".param rcl_est = $rcl_est" ".include $network" \
        {*}$net "" ".save [join $saves]" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        $tran {*}$ctl ".endc" ".end"]]
}

