# cdmdeck.tcl: the pieces of the CDM bench (benches/cdm.tcl) that are not
# the hbm bench's (benches/lib/hbmdeck.tcl gives the node names, the peak
# measures, the tables of thin oxides and pad-side MIMs, and their reading):
# the bench's arguments, the device under test with its power-clamp ammeter,
# and the reading of a written waveform and of the calibration pulse.

namespace eval cdm {
    # the calibration's charge, volt (the row's level)
    variable v_cal 500
}

# The bench's arguments: "--volts V" (V signed, not zero: the chip's charge
# against the field plate) gives {zap V}; "--cal" alone gives {cal 500}.
# Nothing, or anything else, fails.
proc cdm::args {argv} {
    variable v_cal
    if {$argv eq "--cal"} { return [list cal $v_cal] }
    if {"--cal" in $argv} { error "cdm: --cal takes no other argument" }
    if {![llength $argv]} { error "cdm: give --volts V or --cal" }
    list zap [hbm::level $argv "" 1]
}

# The netlist lines of the device under test in "mode" m (hbmdeck's naming:
# pins <pin>_m, VSS the sim's ground, paths xm.PATH): aretank_core wrapped
# as aretank with its power clamp's VDD terminal (VDDPC) as a port of its
# own, joined to VDD through the bench's 0 V ammeter Vpc, and every pin but
# RFIN and VSS held only by 1 Gohm to VSS (VDD's only other hold is the IP's
# own decap and power clamp). rcl: the clamps' series resistance parameter.
proc cdm::dut {m rcl} {
    set vss [hbm::node VSS $m VSS]
    if {$vss ne "0"} { error "cdm: VSS is not the sim's ground" }
    set nodes {}
    foreach p $hbm::pins { lappend nodes [hbm::node $p $m VSS] }
    set l [list \
        ".subckt cdm_dut RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 VDDPC rcl=1e-3" \
        "Xcore RFIN RFIN RFOUT VDD VDDPC VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}" \
        ".ends cdm_dut" \
        "X$m [join $nodes] vddpc_$m cdm_dut rcl={$rcl}" \
        "Vpc [hbm::node VDD $m VSS] vddpc_$m 0"]
    foreach p $hbm::pins {
        if {$p in {RFIN VSS}} continue
        lappend l "R${m}_[string tolower $p] [hbm::node $p $m VSS] 0 $hbm::r_float"
    }
    return $l
}

# The deck of the calibration: the CDM source (benches/lib/cdm_network.spice)
# at volts into a 1-ohm target from the pogo's tip to the body, the current
# into the target (itarget, positive for the pulse of a positive charge)
# written with time to wave, under the analysis tran (a "tran ... uic" line).
proc cdm::cal_lines {network volts tran wave} {
    list "* cdm_cal: the CDM source at [format %g $volts] V into a 1-ohm target" \
        ".include $network" \
        "Xsrc pin 0 cdm_src v0=[format %g $volts]" \
        "* the target: 1 ohm from the pogo's tip to the body, and its ammeter" \
        "Rtarget pin tgt 1" "Vamm tgt 0 0" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        $tran "let itarget = -i(vamm)" "wrdata $wave itarget" ".endc" ".end"
}

# A table written by ngspice's wrdata (wr_singlescale, wr_vecnames): its
# header must be "time" then the named columns, every row as many numbers,
# the time rising. Returns a dict: column name -> list of values.
proc cdm::read_wave {path columns} {
    if {![file readable $path]} { error "cdm: no waveform $path" }
    set fh [open $path]; set lines [split [string trim [read $fh]] "\n"]; close $fh
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    set want [list time {*}$columns]
    if {$head ne $want} { error "cdm: $path has columns '$head', not '$want'" }
    set out [dict create]
    foreach c $want { dict set out $c {} }
    set last ""
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $want]} { error "cdm: $path: a row of [llength $row] numbers, not [llength $want]: '$line'" }
        foreach c $want x $row {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "cdm: $path: no number in '$line'" }
            dict lappend out $c $x
        }
        set t [lindex $row 0]
        if {$last ne "" && $t <= $last} { error "cdm: $path: the time does not rise at '$line'" }
        set last $t
    }
    if {[llength [dict get $out time]] < 3} { error "cdm: $path holds fewer than three rows" }
    return $out
}

# A second reading of an ngspice log, beside rf::ngspice's: a line that
# starts with "Error" or "Fatal" (such as "Error: measure x when(WHEN) : out
# of interval"), which rf::ngspice fails on as well, or ends in "failed!" (a
# measure that failed), which it does not read, fails the bench. Returns the
# log.
proc cdm::check_log {log} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|failed!\s*$} $line]} {
            error "cdm: ngspice reported '[string trim $line]'"
        }
    }
    return $log
}

# The end of a run's waveform must be its planned end t_end: a run that
# ngspice stopped early leaves a shorter table, and no peak is read from it.
proc cdm::check_end {times t_end} {
    set t [lindex $times end]
    if {$t < $t_end*(1 - 1e-6)} { error "cdm: the run ended at $t s, not at $t_end s" }
}

# The calibration pulse: times and the current into the target (positive
# for the pulse). Returns {ipeak t10 t90 rise}: the peak, the first times
# the current reaches 10 % and 90 % of it (linear between samples), and the
# 10-90 % rise t90 - t10. A pulse that is not positive, that starts above
# 10 % of its peak, or whose peak is its last sample (the run ended before
# the pulse did) fails.
proc cdm::pulse {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} { error "cdm: a pulse of [llength $times] times and [llength $values] values" }
    set ipk [lindex $values 0]; set k 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > $ipk} { set ipk [lindex $values $i]; set k $i }
    }
    if {$ipk <= 0} { error "cdm: the pulse has no positive peak (largest $ipk)" }
    if {$k == [llength $values] - 1} { error "cdm: the pulse peaks at its last sample" }
    if {[lindex $values 0] >= 0.1*$ipk} { error "cdm: the pulse starts above 10 % of its peak" }
    set out [list $ipk]
    foreach f {0.1 0.9} {
        set level [expr {$f*$ipk}]
        for {set i 1} {$i <= $k} {incr i} {
            if {[lindex $values $i] >= $level} break
        }
        set t0 [lindex $times [expr {$i-1}]]; set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i-1}]]; set v1 [lindex $values $i]
        lappend out [expr {$t0 + ($t1 - $t0)*($level - $v0)/double($v1 - $v0)}]
    }
    lappend out [expr {[lindex $out 2] - [lindex $out 1]}]
}
