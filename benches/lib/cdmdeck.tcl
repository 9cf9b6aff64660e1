# cdmdeck.tcl: the pieces of the CDM bench (benches/cdm.tcl) that are not
# the hbm bench's (benches/lib/hbmdeck.tcl gives the node names, the peak
# measures, the tables of thin oxides and pad-side MIMs, and their reading):
# the bench's arguments, the device under test with its power-clamp ammeter,
# the reading of a written waveform and of the calibration pulse, and the
# kit's ESD junctions: the walk of the netlists that finds them, the lines
# that save and write their currents, and their conduction while
# reverse-biased.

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
# own decap and power clamp). rcl: the clamps' series resistance parameter;
# params: the top cell's parameters of aretank_core ("name=value" words,
# deck::core_params: empty for aretank, the variant's coils and passives for
# aretank58).
proc cdm::dut {m rcl {params {}}} {
    foreach t $params {
        if {![regexp {^(\w+)=\S+$} $t -> k] || [string tolower $k] eq "rcl"} {
            error "cdm: '$t' is no parameter of aretank_core that the top cell gives"
        }
    }
    set vss [hbm::node VSS $m VSS]
    if {$vss ne "0"} { error "cdm: VSS is not the sim's ground" }
    set nodes {}
    foreach p $hbm::pins { lappend nodes [hbm::node $p $m VSS] }
    set l [list \
        ".subckt cdm_dut RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 VDDPC rcl=1e-3" \
        [join [list Xcore RFIN RFIN RFOUT VDD VDDPC VSS IREF TRIM2 TRIM1 TRIM0 aretank_core "rcl={rcl}" {*}$params]] \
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

# ---- the kit's ESD junctions: the netlist walk and the reverse conduction ----

namespace eval cdm {
    # the kit's ESD cells (sg13g2_esd.lib; pins VDD PAD VSS), each with its two
    # diodes as {DIODE KIND}: the main one, a down-diode in diodevss_* (anode
    # VSS, cathode PAD) or an up-diode in diodevdd_* (anode PAD, cathode VDD),
    # and dsub, the well's junction to the substrate (anode VSS, cathode VDD)
    variable esd_cells {
        diodevdd_2kv {{diodevdd_2kv up} {dsub_2kv dsub}}
        diodevss_2kv {{diodevss_2kv down} {dsub_2kv dsub}}
        diodevdd_4kv {{diodevdd_4kv up} {dsub_4kv dsub}}
        diodevss_4kv {{diodevss_4kv down} {dsub_4kv dsub}}
    }
    # the kit's models of those diodes: a D line on one of them outside its
    # cell would be a junction that the walk does not see
    variable esd_models {diodevdd_mod diodevss_mod dsub_2kv_mod dsub_4kv_mod}
    # the dot cards a walked netlist may hold; any other fails the walk
    variable dot_cards {.subckt .ends .include .inc .end .param .model .option .options .global .temp}
}

# The subcircuits of a set of SPICE files and of the files they .include
# (relative to the including file), as a dict: name -> {pins {PIN ...}
# instances {{NAME {NODE ...} CELL {PARAM VALUE ...}} ...}}, every name in
# lower case (ngspice's). Comment lines (*) and blank lines are dropped,
# continuation lines (+) joined to the line before them, inline comments
# ($ or ; after a blank) dropped. A file that can't be read, a line that is
# neither a comment, a dot card of cdm::dot_cards nor a device, an instance
# without a cell, a subcircuit defined twice, nested, left open or closed
# without being opened fails. A D line on a kit ESD diode model
# (cdm::esd_models) fails too: only the kit's cells are counted.
proc cdm::read_netlists {files} {
    set subckts [dict create]
    set seen {}
    foreach f $files { read_netlist_file [file normalize $f] subckts seen }
    return $subckts
}

proc cdm::read_netlist_file {file subckts_var seen_var} {
    upvar $subckts_var subckts $seen_var seen
    variable dot_cards
    variable esd_models
    if {$file in $seen} return
    lappend seen $file
    if {![file isfile $file] || ![file readable $file]} { error "cdm: no netlist $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    # join the continuation lines, keeping the first line's number; comment
    # and blank lines between them do not break a line (ngspice drops them
    # first)
    set lines {}
    set n 0
    foreach raw [split $text "\n"] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "cdm: $file:$n: a continuation line with no line before it" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $n $line]
    }
    set cur ""
    foreach item $lines {
        lassign $item n line
        regsub {\s[$;].*$} $line "" line
        set orig $line
        regsub -all {\s*=\s*} [string tolower $line] "=" line
        set tok [regexp -all -inline {(?:[^\s{]|\{[^}]*\})+} $line]
        set first [lindex $tok 0]
        if {[string index $first 0] eq "."} {
            if {$first ni $dot_cards} { error "cdm: $file:$n: an unknown card '$first'" }
            switch -- $first {
                .subckt {
                    if {$cur ne ""} { error "cdm: $file:$n: .subckt inside .subckt $cur" }
                    set cur [lindex $tok 1]
                    if {$cur eq "" || [string first = $cur] >= 0} { error "cdm: $file:$n: a .subckt without a name" }
                    if {[dict exists $subckts $cur]} { error "cdm: $file:$n: subcircuit $cur defined twice" }
                    set pins {}
                    foreach t [lrange $tok 2 end] {
                        if {[string first = $t] >= 0 || $t eq "params:"} break
                        lappend pins $t
                    }
                    dict set subckts $cur [dict create pins $pins instances {}]
                }
                .ends {
                    if {$cur eq ""} { error "cdm: $file:$n: .ends outside a subcircuit" }
                    set name [lindex $tok 1]
                    if {$name ne "" && $name ne $cur} { error "cdm: $file:$n: .ends $name closes $cur" }
                    set cur ""
                }
                .include - .inc {
                    # the file's name as written (not in lower case), relative
                    # to the including file
                    set inc [string trim [lindex [regexp -all -inline {\S+} $orig] 1] {"'}]
                    if {$inc eq ""} { error "cdm: $file:$n: an .include without a file" }
                    if {$cur ne ""} { error "cdm: $file:$n: an .include inside subcircuit $cur" }
                    read_netlist_file [file normalize [file join [file dirname $file] $inc]] subckts seen
                }
            }
            continue
        }
        if {![regexp {^[a-z]} $first]} { error "cdm: $file:$n: not a netlist line: '$line'" }
        if {[string index $first 0] eq "d"} {
            foreach t [lrange $tok 1 end] {
                if {$t in $esd_models} { error "cdm: $file:$n: a kit ESD diode ($t) outside the kit's cells: '$line'" }
            }
        }
        if {[string index $first 0] ne "x"} continue
        set nodes {}; set params {}
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
                dict set params $k $v
            } elseif {[dict size $params]} {
                error "cdm: $file:$n: a node or cell after the parameters: '$line'"
            } else {
                lappend nodes $t
            }
        }
        if {![llength $nodes]} { error "cdm: $file:$n: an instance without a cell: '$line'" }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$cur eq ""} { error "cdm: $file:$n: an instance outside any subcircuit: '$line'" }
        dict with subckts $cur {
            lappend instances [list $first $nodes $cell $params]
        }
    }
    if {$cur ne ""} { error "cdm: $file: subcircuit $cur is not closed" }
}

# The kit's ESD cell instances under subcircuit top, as instantiated at the
# path prefix (ngspice's path of top's instance, e.g. xcdm.xcore): a list of
# {PATH CELL M OWNER}, in the netlists' order: PATH the instance's path, CELL
# its kit cell, M its m (1 unless given; a number), OWNER the label of the
# cell instance that holds it: the holding subcircuit's name, or, where that
# subcircuit is instantiated more than once, its name and the holding
# instance's path below prefix, dots as underscores (leaf_xb1_xl). A
# subcircuit of the project instantiated with m, with another count of
# nodes than its pins, or inside itself fails; a kit ESD instance with other
# than three nodes fails; none found fails.
proc cdm::esd_instances {subckts top prefix} {
    if {![dict exists $subckts $top]} { error "cdm: no subcircuit $top in the netlists" }
    set found {}
    walk $subckts $top $prefix [list $top] found
    if {![llength $found]} { error "cdm: no kit ESD diode under $top" }
    # owner labels: the holding subcircuit's name, unless it holds at more
    # than one path
    set paths [dict create]
    foreach f $found {
        lassign $f path cell m owner holder
        if {![dict exists $paths $owner]} { dict set paths $owner {} }
        if {$holder ni [dict get $paths $owner]} { dict lappend paths $owner $holder }
    }
    set out {}; set labels [dict create]
    foreach f $found {
        lassign $f path cell m owner holder
        set label $owner
        if {[llength [dict get $paths $owner]] > 1} {
            set label ${owner}_[string map {. _} [string range $holder [string length $prefix.] end]]
        }
        if {[dict exists $labels $label] && [dict get $labels $label] ne $holder} {
            error "cdm: two cell instances ([dict get $labels $label], $holder) both labelled $label"
        }
        dict set labels $label $holder
        lappend out [list $path $cell $m $label]
    }
    return $out
}

proc cdm::walk {subckts name path stack found_var} {
    upvar $found_var found
    variable esd_cells
    foreach inst [dict get $subckts $name instances] {
        lassign $inst iname nodes cell params
        set ipath $path.$iname
        if {[dict exists $esd_cells $cell]} {
            if {[llength $nodes] != 3} { error "cdm: $ipath: $cell with [llength $nodes] nodes, not 3 (VDD PAD VSS)" }
            set m 1
            if {[dict exists $params m]} { set m [dict get $params m] }
            if {![string is double -strict $m] || $m <= 0} { error "cdm: $ipath: m='$m' is not a count" }
            lappend found [list $ipath $cell $m $name $path]
        } elseif {[dict exists $subckts $cell]} {
            if {$cell in $stack} { error "cdm: $ipath: $cell inside itself" }
            if {[dict exists $params m]} { error "cdm: $ipath: m on the project's subcircuit $cell" }
            set np [llength [dict get $subckts $cell pins]]
            if {[llength $nodes] != $np} { error "cdm: $ipath: [llength $nodes] nodes on $cell of $np pins" }
            walk $subckts $cell $ipath [linsert $stack end $cell] found
        }
        # else a kit device other than an ESD cell (MOS, MIM, resistor, wire
        # load): no ESD junction
    }
}

# The junctions of the kit's ESD cells under subcircuit top of the netlist
# files, at the path prefix: a list of {GROUP VECTOR M}, two an instance,
# main diode first: GROUP is OWNER_KIND (cdm::esd_instances' owner label;
# KIND down, up or dsub, cdm::esd_cells), VECTOR the diode's ngspice name
# (d.PATH.DIODE), M the instance's m (for the record: ngspice's id and
# capcur of the diode are already those of all m units).
proc cdm::junctions {files top prefix} {
    variable esd_cells
    set out {}
    foreach i [esd_instances [read_netlists $files] $top $prefix] {
        lassign $i path cell m owner
        foreach d [dict get $esd_cells $cell] {
            lassign $d diode kind
            lappend out [list ${owner}_$kind d.$path.$diode $m]
        }
    }
    return $out
}

# The vectors of each junction that the bench saves and writes: its current
# id (ngspice: anode to cathode, through all m units, the junction's
# charging current capcur included), capcur, and its junction voltage vd
# (anode to cathode, without the series resistance). Returns {columns
# lines}: the vectors, which are both the .save entries and the written
# file's columns after time; and the control lines, to follow the transient,
# that print the length of each saved vector and of time (read back by
# cdm::check_saved: ngspice answers a junction vector that was not saved
# with one value, the device's last, and one of a device that does not
# exist with none) and write the vectors with time into file (wrdata).
proc cdm::junction_lines {junctions file} {
    if {![llength $junctions]} { error "cdm: no junction to write" }
    set cols {}
    foreach j $junctions {
        lassign $j group vec
        foreach p {id capcur vd} { lappend cols "@$vec\[$p\]" }
    }
    set lines [list "let cdm_len_time = length(time)" "print cdm_len_time"]
    set k 0
    foreach c $cols {
        lappend lines "let cdm_len_$k = length($c)" "print cdm_len_$k"
        incr k
    }
    # sixteen digits: a junction's conduction is the small difference of
    # two currents (id and capcur) that may each be a tenth of an ampere
    lappend lines "set numdgt=16" "wrdata $file [join $cols]" "unset numdgt"
    list $cols $lines
}

# The log of a run with cdm::junction_lines' control lines, for columns
# cols: every column's saved vector must hold as many points as time (and
# time more than one). A length missing, printed twice or not a number fails.
proc cdm::check_saved {log cols} {
    set names [list time]
    for {set k 0} {$k < [llength $cols]} {incr k} { lappend names $k }
    set len [dict create]
    foreach n $names {
        set hits [regexp -all -inline -line "^\\s*cdm_len_$n\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $hits] != 2} { error "cdm: the run printed [expr {[llength $hits]/2}] lengths of cdm_len_$n, not one" }
        set v [lindex $hits 1]
        if {![string is double -strict $v] || $v != round($v)} { error "cdm: cdm_len_$n is no count ('$v')" }
        dict set len $n [expr {round($v)}]
    }
    set nt [dict get $len time]
    if {$nt < 2} { error "cdm: the run holds $nt time points" }
    for {set k 0} {$k < [llength $cols]} {incr k} {
        if {[dict get $len $k] != $nt} {
            error "cdm: [lindex $cols $k] holds [dict get $len $k] points, not the run's $nt (not saved, or no such device)"
        }
    }
}

# The reverse conduction of the junctions over a run, from the written
# waveform (a cdm::read_wave dict of cdm::junction_lines' columns). At each
# time a junction conducts id - capcur anode to cathode (its charging
# current taken out); while it is reverse-biased (vd < 0) and that current
# flows the reverse way (id - capcur < 0), -(id - capcur) is its reverse
# conduction; otherwise it has none. Returns a dict: irev_peak_a, the peak
# over the run of the sum over every junction; irev_peak_s, its time;
# ichg_peak_a, the peak over the run of the sum of |capcur| over every
# junction (the charging current that id holds and that is not counted);
# vrev_max_v, the largest reverse junction voltage, -vd; and groups, a dict
# GROUP -> the peak over the run of that group's summed reverse conduction.
proc cdm::reverse {wave junctions} {
    if {![llength $junctions]} { error "cdm: no junction" }
    set times [dict get $wave time]
    set cols [dict create]
    foreach j $junctions {
        lassign $j group vec
        if {[dict exists $cols $vec]} { error "cdm: junction $vec listed twice" }
        foreach p {id capcur vd} {
            set c "@$vec\[$p\]"
            if {![dict exists $wave $c]} { error "cdm: no vector $c in the junctions' waveform" }
            if {[llength [dict get $wave $c]] != [llength $times]} { error "cdm: $c has [llength [dict get $wave $c]] values for [llength $times] times" }
            dict set cols $vec $p [dict get $wave $c]
        }
    }
    set groups [dict create]
    foreach j $junctions { dict set groups [lindex $j 0] 0.0 }
    set irev 0.0; set tpk [lindex $times 0]; set ichg 0.0; set vrev 0.0
    for {set k 0} {$k < [llength $times]} {incr k} {
        set sum 0.0; set chg 0.0
        set gsum [dict create]
        foreach j $junctions {
            lassign $j group vec
            set id [lindex [dict get $cols $vec id] $k]
            set cap [lindex [dict get $cols $vec capcur] $k]
            set vd [lindex [dict get $cols $vec vd] $k]
            set r 0.0
            if {$vd < 0} {
                set c [expr {$id - $cap}]
                if {$c < 0} { set r [expr {-$c}] }
                if {-$vd > $vrev} { set vrev [expr {-$vd}] }
            }
            set sum [expr {$sum + $r}]
            dict set gsum $group [expr {([dict exists $gsum $group] ? [dict get $gsum $group] : 0.0) + $r}]
            set chg [expr {$chg + abs($cap)}]
        }
        if {$sum > $irev} { set irev $sum; set tpk [lindex $times $k] }
        if {$chg > $ichg} { set ichg $chg }
        dict for {g v} $gsum {
            if {$v > [dict get $groups $g]} { dict set groups $g $v }
        }
    }
    dict create irev_peak_a $irev irev_peak_s $tpk ichg_peak_a $ichg vrev_max_v $vrev groups $groups
}
