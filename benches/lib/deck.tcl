# deck.tcl: the pieces of aretank's command benches' decks, shared by rf.tcl,
# curves.tcl (small-signal), function.tcl and linearity.tcl (transient),
# hbm.tcl and model.tcl.
# Needs rfmeas.tcl and trim/trim.tcl, which it sources.
#
# deck::args ARGV       takes the product's arguments out of a bench's ARGV and
#                       returns the rest: --top NAME (the top cell, aretank or
#                       aretank58: spice/NAME.spice, default aretank), --f0 HZ
#                       (the centre frequency, default 5.5e9) and --eps DB (the
#                       tester's repeatability on a code-to-code S21 difference,
#                       default 0.01), into deck::top, deck::f0 and deck::eps_db;
#                       fails on a top cell with no file, a frequency or window
#                       that is no positive number, or an option given twice
# deck::core_params ?FILE?
#                       the parameters that the top cell gives aretank_core:
#                       the "name=value" words of the Xcore instance line of
#                       subckt $deck::top in FILE (default spice/$deck::top.spice),
#                       less rcl (the benches pass their own); empty for aretank,
#                       whose core takes its defaults. Fails where that subckt
#                       or its Xcore line is missing, is there twice, or
#                       instantiates another cell than aretank_core. The benches
#                       that instantiate aretank_core (with its PROT and VDDPC
#                       ports) give it these
# deck::env NAME        a variable that signoff sets ($SIGNOFF_DIR, ...); fails
#                       when it is unset (the bench runs under signoff only)
# deck::includes        the kit's header, the cells' netlists (extracted where
#                       a cell has its layout) and spice/$deck::top.spice
# deck::rf_dut VDD TEMP LINK ?VDC?
#                       the small-signal circuit: the two 50-ohm ports of
#                       rfmeas.tcl at RFIN and RFOUT (port 1's EMF at VDC volts
#                       DC, default 0), the bench link Rlink
#                       (LINK ohm) from the pad to the protection's terminal, an
#                       ideal supply, IREF (0.5 mA drawn from it), each TRIM pin
#                       driven through Rtrim (1 ohm; 1 Tohm leaves it to its weak
#                       pull), and aretank_core with the top cell's parameters
# deck::rf_case DIR STATE CODE RLINK RTRIM VDD SWEEP FNOISE ?NOISE? ?PROBE?
#                       control lines of one case of rf_dut: the link and the
#                       code set by alter, an op whose PROBE is written to
#                       DIR/STATECODE_op.txt (when PROBE is given), then
#                       rfmeas.tcl's forward, reverse and noise runs into
#                       DIR/STATECODE_*.txt (FNOISE a frequency or a sweep)
# deck::trim_search DIR VDD TEMP
#                       the production trim at full DC supply: S21 at deck::f0
#                       of each code of the top cell from a 50-ohm port into a 50-ohm load, one
#                       ngspice run (DIR/search.sp), and trim/trim.tcl's pick;
#                       returns {code table} (table: code -> S21 in dB)
# deck::prod_search DIR TEMP_CORNER
#                       the production trim's reading at the test conditions
#                       (deck::test_temp 27 C, deck::test_vdd 1.2 V, RFIN at
#                       deck::test_vdc 0 V DC) with the corner's process, MIM and
#                       mismatch sample (its header): rf_dut with the link
#                       closed, its temperature set by a ".temp" line after the
#                       header (which holds the corner's), S21 at deck::f0 of
#                       each code, one ngspice run (DIR/prod.sp, 8 single-point
#                       AC runs each way). Fails unless every analysis of the run
#                       reports ngspice's "TEMP = 27" (deck::run_temps): the run
#                       is proved to be at the test temperature. Returns {code
#                       table temp}: the exact pick, code -> S21 in dB, and the
#                       temperature that ngspice reported
# deck::run_temps LOG   the temperatures of every analysis in an ngspice log
#                       ("Doing analysis at TEMP = ..."), in order
# deck::powered VDD CODE SOURCE
#                       the sources of the powered circuit for a transient:
#                       the supply through 0.5 ohm (node sup to vdd), IREF
#                       drawn from it, the TRIM pins at CODE; SOURCE is a
#                       command prefix that gives a source's value for a level
#                       (a DC value, or the function bench's ramp). The bench
#                       adds "Xdut rfin rfout vdd 0 iref trim2 trim1 trim0
#                       aretank" and its RF source and load.
# deck::pin_level VDD CODE N
#                       the voltage of pin TRIM<N> for CODE (code = 4 TRIM2 +
#                       2 TRIM1 + TRIM0): VDD where that bit is 1, else 0
# deck::netlist_kind   "extracted" when every leaf cell in $SIGNOFF_NETLIST
#                       comes from its layout (signoff heads each cell there
#                       with "* CELL, extracted by ..."), else "schematic", for
#                       the labels of tables and plots
# deck::run DIR NAME LINES
#                       writes the lines to DIR/NAME.sp, runs ngspice on it
#                       (rfmeas.tcl's rf::ngspice, log DIR/NAME.ngspice.log)
#                       and returns the log

namespace eval deck {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable f0 5.5e9
    variable eps_db 0.01
    variable top aretank
    # production's test conditions (datasheet section 9): the trim is read
    # once, at 27 C and 1.2 V, with RFIN at 0 V DC
    variable test_temp 27
    variable test_vdd 1.2
    variable test_vdc 0
}
source [file join $deck::here rfmeas.tcl]
source [file join $deck::root trim trim.tcl]

proc deck::args {argv} {
    variable root
    set rest {}
    set seen {}
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {$opt ni {--top --f0 --eps}} { lappend rest $opt; continue }
        if {$opt in $seen} { error "deck: $opt given twice" }
        lappend seen $opt
        if {![llength $argv]} { error "deck: $opt needs a value" }
        set argv [lassign $argv v]
        switch -- $opt {
            --top {
                if {![regexp {^\w+$} $v] || ![file readable $root/spice/$v.spice]} {
                    error "deck: no top cell '$v' (spice/$v.spice)"
                }
                set deck::top $v
            }
            --f0 - --eps {
                if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v <= 0} {
                    error "deck: $opt '$v' is no positive number"
                }
                if {$opt eq "--f0"} { set deck::f0 $v } else { set deck::eps_db $v }
            }
        }
    }
    return $rest
}

proc deck::core_params {{file ""}} {
    variable root
    variable top
    if {$file eq ""} { set file $root/spice/$top.spice }
    if {![file readable $file]} { error "deck: no top-cell file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set cur ""; set found {}; set subckts 0
    foreach line [rf::netlist_lines $text "deck: $file"] {
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} { set cur [string tolower [lindex $w 1]]; if {$cur eq [string tolower $top]} { incr subckts }; continue }
        if {$first eq ".ends"} { set cur ""; continue }
        if {$cur eq [string tolower $top] && $first eq "xcore"} { lappend found $w }
    }
    if {$subckts != 1} { error "deck: $file defines subckt $top $subckts times, not once" }
    if {[llength $found] != 1} { error "deck: $file: subckt $top has [llength $found] instances Xcore, not one" }
    set w [lindex $found 0]
    set i 1
    while {$i < [llength $w] && [string first = [lindex $w $i]] < 0} { incr i }
    set cell [lindex $w [expr {$i - 1}]]
    if {$cell ne "aretank_core"} { error "deck: $file: $top's Xcore is $cell, not aretank_core" }
    set out {}
    foreach t [lrange $w $i end] {
        if {![regexp {^(\w+)=(\S+)$} $t -> k v]} { error "deck: $file: '$t' is no parameter on $top's Xcore" }
        if {[string tolower $k] ne "rcl"} { lappend out "[string tolower $k]=$v" }
    }
    return $out
}

proc deck::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "[file rootname [file tail $::argv0]]: $name is not set (run under signoff)"
    }
    return $::env($name)
}

proc deck::includes {} {
    variable root
    variable top
    list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" ".include $root/spice/$top.spice"
}

proc deck::rf_dut {vdd temp link {vdc 0}} {
    list [rf::ports rfin rfout $temp $vdc] \
        "* the bench link from the pad to the protection" \
        "Rlink rfin prot $link" \
        "Vdd vdd 0 dc $vdd" \
        "* IREF: 0.5 mA sunk into the pin, drawn from the supply" \
        "Iref vdd iref dc 0.5m" \
        "Vtrim2 t2 0 dc 0" "Rtrim2 t2 trim2 1" \
        "Vtrim1 t1 0 dc 0" "Rtrim1 t1 trim1 1" \
        "Vtrim0 t0 0 dc 0" "Rtrim0 t0 trim0 1" \
        [join [list Xdut rfin prot rfout vdd vdd 0 iref trim2 trim1 trim0 aretank_core {*}[core_params]]]
}

proc deck::rf_case {dir state code rlink rtrim vdd sweep fnoise {noise 1} {probe ""}} {
    set l [list "* state $state code $code" "alter rlink = $rlink"]
    foreach n {2 1 0} {
        lappend l "alter vtrim$n dc = [pin_level $vdd $code $n]" "alter rtrim$n = $rtrim"
    }
    if {$probe ne ""} { lappend l "op" "wrdata $dir/${state}${code}_op.txt $probe" }
    lappend l [rf::control_case $dir/${state}${code} vport1 vport2 rfin rfout $sweep $fnoise $noise]
    return $l
}

# control lines of a search: each code set on the TRIM sources (pins at VDD or
# 0), then the forward and reverse runs at f0 into DIR/PREFIXCODE_*.txt
proc deck::code_sweep {dir prefix vdd} {
    variable f0
    set ctl {}
    foreach code {0 1 2 3 4 5 6 7} {
        foreach n {2 1 0} {
            lappend ctl "alter vtrim$n dc = [pin_level $vdd $code $n]"
        }
        lappend ctl [rf::control_case $dir/$prefix$code vport1 vport2 rfin rfout "lin 1 $f0 $f0" $f0 0]
    }
    return $ctl
}

proc deck::trim_search {dir vdd temp} {
    variable top
    set ctl [code_sweep $dir search $vdd]
    run $dir search [list \
        "* aretank trim search at [env SIGNOFF_CORNER]" \
        {*}[includes] \
        [rf::ports rfin rfout $temp] \
        "Vdd vdd 0 dc $vdd" "Iref vdd iref dc 0.5m" \
        "Vtrim2 trim2 0 dc 0" "Vtrim1 trim1 0 dc 0" "Vtrim0 trim0 0 dc 0" \
        "Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 $top" \
        ".control" "set wr_singlescale" "set wr_vecnames" {*}$ctl ".endc" ".end"]
    trim::sweep [list deck::search_s21 $dir]
}

proc deck::prod_search {dir temp_corner} {
    variable test_temp
    variable test_vdd
    variable test_vdc
    set ctl [code_sweep $dir prod $test_vdd]
    set log [run $dir prod [list \
        "* aretank production trim at the test conditions ($test_temp C, $test_vdd V, RFIN at $test_vdc V DC), process of [env SIGNOFF_CORNER]" \
        {*}[includes] \
        "* the test temperature: this line follows the header's .temp ($temp_corner C, the corner's)" \
        ".temp $test_temp" \
        {*}[rf_dut $test_vdd $test_temp 1e-3 $test_vdc] \
        ".control" "set wr_singlescale" "set wr_vecnames" {*}$ctl ".endc" ".end"]]
    set temps [run_temps $log]
    if {[llength $temps] < 16} { error "deck: the production run reported [llength $temps] analyses, not 16 or more" }
    foreach t $temps {
        if {abs($t - $test_temp) > 1e-9} { error "deck: the production run ran at $t C, not at $test_temp C" }
    }
    lassign [trim::sweep [list deck::prefix_s21 $dir prod]] code table
    list $code $table [lindex $temps 0]
}

proc deck::run_temps {log} {
    set out {}
    foreach {- t} [regexp -all -inline -line {^\s*Doing analysis at TEMP\s*=\s*(\S+)} $log] {
        if {![string is double -strict $t]} { error "deck: ngspice reported the temperature '$t'" }
        lappend out $t
    }
    return $out
}

proc deck::search_s21 {dir code} { prefix_s21 $dir search $code }

# S21 in dB at f0 of the run files DIR/PREFIXCODE_fwd.txt and _rev.txt
proc deck::prefix_s21 {dir prefix code} {
    variable f0
    set r [rf::at [rf::sparams $dir/$prefix${code}_fwd.txt $dir/$prefix${code}_rev.txt v(rfin) v(rfout)] $f0]
    rf::db20 [dict get $r S21]
}

proc deck::powered {vdd code source} {
    set l [list "* supply through 0.5 ohm" "Vsup sup 0 [{*}$source $vdd]" "Rsup sup vdd 0.5" \
        "* IREF drawn from the supply" "Iref vdd iref [{*}$source 0.5e-3]"]
    foreach n {2 1 0} {
        lappend l "Vtrim$n trim$n 0 [{*}$source [pin_level $vdd $code $n]]"
    }
    return $l
}

proc deck::pin_level {vdd code n} {
    expr {(($code >> $n) & 1) ? $vdd : 0}
}

proc deck::netlist_kind {} {
    set file [env SIGNOFF_NETLIST]
    if {![file readable $file]} { error "deck: no netlist $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    foreach cell {lna_core trim_bank esd_clamps power_clamp pad_diodes gate_clamp} {
        if {![regexp -line "^\\* $cell, extracted by " $text]} { return schematic }
    }
    return extracted
}

proc deck::run {dir name lines} {
    set fh [open $dir/$name.sp w]; puts $fh [join $lines "\n"]; close $fh
    rf::ngspice $dir/$name.sp $dir/$name.ngspice.log
}
