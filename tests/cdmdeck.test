# Known answers for the CDM bench's own pieces (benches/lib/cdmdeck.tcl): its
# arguments, the device under test's lines, the reading of a written
# waveform, the calibration pulse's peak and 10-90 % rise (against a
# triangle, and against the closed form of the source's series RLC run in
# ngspice), the walk of the netlists that finds the kit's ESD junctions, their
# conduction while reverse-biased (against hand sums, and against ammeters in
# an ngspice run of the kit's diodes: tests/cases/cdm_irev_known.spice), and
# the failures it must give on a missing or garbled input.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib rfmeas.tcl]
source [file join $here .. benches lib hbmdeck.tcl]
source [file join $here .. benches lib cdmdeck.tcl]
set rf::echo_log 0
set cases [file join $here cases]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- arguments ----
test args-volts {a signed level, either sign} -body {
    list [cdm::args {--volts -250}] [cdm::args {--volts 500}]
} -result {{zap -250} {zap 500}}
test args-cal {--cal alone is the calibration at 500 V} -body {
    cdm::args --cal
} -result {cal 500}
test args-none {no argument fails} -body {
    cdm::args {}
} -returnCodes error -match glob -result {*--volts V or --cal*}
test args-cal-and-volts {--cal with a level fails} -body {
    cdm::args {--cal --volts 250}
} -returnCodes error -match glob -result {*no other argument*}
test args-no-value {--volts without a value fails} -body {
    cdm::args --volts
} -returnCodes error -match glob -result {*needs a value*}
test args-not-number {a level that is no number fails} -body {
    cdm::args {--volts 250V}
} -returnCodes error -match glob -result {*not a voltage*}
test args-zero {a zero level fails} -body {
    cdm::args {--volts 0}
} -returnCodes error -match glob -result {*not a voltage*}
test args-unknown {an unknown option fails} -body {
    cdm::args {--kv 2}
} -returnCodes error -match glob -result {*unknown argument*}
test args-twice {a level given twice fails} -body {
    cdm::args {--volts 250 --volts -250}
} -returnCodes error -match glob -result {*twice*}
test hbm-level-default {hbm: no argument gives the default, --volts the level} -body {
    list [hbm::level {} 1000] [hbm::level {--volts 2000} 1000]
} -result {1000 2000}
test hbm-level-negative {hbm: a negative level fails (the modes set the polarity)} -body {
    hbm::level {--volts -2000} 1000
} -returnCodes error -match glob -result {*negative*}

# ---- the device under test ----
test dut-lines {aretank_core with VDDPC through the ammeter Vpc, pins but RFIN and VSS on 1 Gohm to VSS} -body {
    lrange [cdm::dut cdm rcl_est] 3 end
} -result {{Xcdm rfin_cdm rfout_cdm vdd_cdm 0 iref_cdm trim2_cdm trim1_cdm trim0_cdm vddpc_cdm cdm_dut rcl={rcl_est}} {Vpc vdd_cdm vddpc_cdm 0} {Rcdm_rfout rfout_cdm 0 1G} {Rcdm_vdd vdd_cdm 0 1G} {Rcdm_iref iref_cdm 0 1G} {Rcdm_trim2 trim2_cdm 0 1G} {Rcdm_trim1 trim1_cdm 0 1G} {Rcdm_trim0 trim0_cdm 0 1G}}
test dut-paths {an inner path of the copy is the one hbm's tables name} -body {
    list [hbm::node xcore.xlna.g cdm VSS] [lindex [cdm::dut cdm r] 1]
} -result {xcdm.xcore.xlna.g {Xcore RFIN RFIN RFOUT VDD VDDPC VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}}}
test dut-params {the top cell's parameters of aretank_core (aretank58's) follow rcl on the Xcore line} -body {
    lindex [cdm::dut cdm r {fq=5.8e9 lt=1.124n}] 1
} -result {Xcore RFIN RFIN RFOUT VDD VDDPC VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} fq=5.8e9 lt=1.124n}
test dut-params-bad {a word that is no parameter, or a second rcl, fails} -body {
    list [catch {cdm::dut cdm r {fq=5.8e9 1.1n}}] [catch {cdm::dut cdm r {rcl=1}}]
} -result {1 1}

# ---- the written waveform ----
test wave-good {a table of time and one column} -body {
    cdm::read_wave $cases/cdm_wave_good.txt itarget
} -result {time {0 1e-12 2e-12} itarget {0 1.5 3}}
test wave-missing {a missing file fails} -body {
    cdm::read_wave $cases/no_such_wave.txt itarget
} -returnCodes error -match glob -result {*no waveform*}
test wave-nan {a nan fails} -body {
    cdm::read_wave $cases/cdm_wave_nan.txt itarget
} -returnCodes error -match glob -result {*no number*}
test wave-short-row {a row short of a number fails} -body {
    cdm::read_wave $cases/cdm_wave_short_row.txt itarget
} -returnCodes error -match glob -result {*a row of 1 numbers*}
test wave-backwards {a time that does not rise fails} -body {
    cdm::read_wave $cases/cdm_wave_backwards.txt itarget
} -returnCodes error -match glob -result {*does not rise*}
test wave-column {another column than the one asked for fails} -body {
    cdm::read_wave $cases/cdm_wave_other_column.txt itarget
} -returnCodes error -match glob -result {*columns*}
test end-short {a run that ended before its planned end fails} -body {
    cdm::check_end {0 1e-9 1.5e-9} 2e-9
} -returnCodes error -match glob -result {*ended at 1.5e-9*}
test end-full {a run that reached its end passes} -body {
    cdm::check_end {0 1e-9 2e-9} 2e-9
} -result {}

# ---- the pulse: peak and 10-90 % rise ----
test pulse-triangle {0 to 10 A in 100 ps and down: 10 A, 10 % at 10 ps, 90 % at 90 ps, rise 80 ps} -body {
    lassign [cdm::pulse {0 100e-12 200e-12 300e-12} {0 10 5 0}] ipk t10 t90 rise
    expr {[near $ipk 10 1e-12] && [near $t10 10e-12 1e-18] && [near $t90 90e-12 1e-18] && [near $rise 80e-12 1e-18]}
} -result 1
test pulse-uneven {between unequal steps: 10 % (1) at 0.5, 90 % (9) at 2.75, rise 2.25} -body {
    cdm::pulse {0 1 2 3 4} {0 2 6 10 4}
} -result {10 0.5 2.75 2.25}
test pulse-late-peak {the peak is the largest sample, not the first local one: 10, 90 % (9) at 4.8, not before 3} -body {
    lassign [cdm::pulse {0 1 2 3 4 5 6} {0 3 2 4 5 10 1}] ipk t10 t90
    expr {$ipk == 10 && [near $t10 [expr {1/3.}] 1e-12] && [near $t90 4.8 1e-12]}
} -result 1
test pulse-negative {a pulse of the other sign (a swapped ammeter) fails} -body {
    cdm::pulse {0 100e-12 200e-12 300e-12} {0 -10 -5 0}
} -returnCodes error -match glob -result {*no positive peak*}
test pulse-cut {a pulse whose peak is the last sample fails} -body {
    cdm::pulse {0 100e-12 200e-12} {0 5 10}
} -returnCodes error -match glob -result {*last sample*}
test pulse-starts-high {a pulse that starts above 10 % of its peak fails} -body {
    cdm::pulse {0 100e-12 200e-12 300e-12} {2 10 5 0}
} -returnCodes error -match glob -result {*starts above*}
test pulse-garbled {times and values of unequal length fail} -body {
    cdm::pulse {0 1 2} {0 1}
} -returnCodes error -match glob -result {*a pulse of*}

# ---- the calibration deck against the closed form ----
# The source into 1 ohm is a series RLC from C charged to V0: R = 41 ohm,
# L = 5 nH, C = 6.8 pF, i(t) = V0/(w L) exp(-a t) sin(w t), a = R/(2L),
# w = sqrt(1/(L C) - a^2). At 500 V its peak is 8.09 A at about 201 ps.
proc rlc {t} {
    set R 41.0; set L 5e-9; set C 6.8e-12; set V0 500.0
    set a [expr {$R/(2*$L)}]; set w [expr {sqrt(1/($L*$C) - $a*$a)}]
    expr {$V0/($w*$L)*exp(-$a*$t)*sin($w*$t)}
}
set ts {}; set is {}
for {set k 0} {$k <= 20000} {incr k} {
    set t [expr {$k*0.1e-12}]; lappend ts $t; lappend is [rlc $t]
}
set exact [cdm::pulse $ts $is]
set dir [makeDirectory cdmdeck]
set deck [cdm::cal_lines [file join $here .. benches lib cdm_network.spice] 500 "tran 1p 2n 0 1p uic" $dir/cal_wave.txt]
set fh [open $dir/cal.sp w]; puts $fh [join $deck "\n"]; close $fh
rf::ngspice $dir/cal.sp $dir/cal.log
set w [cdm::read_wave $dir/cal_wave.txt itarget]
set run [cdm::pulse [dict get $w time] [dict get $w itarget]]

test cal-exact {the closed form: 8.09 A, rise about 118 ps} -body {
    lassign $exact ipk t10 t90 rise
    expr {[near $ipk 8.087 0.01] && [near $rise 118e-12 2e-12]}
} -result 1
test cal-peak {the calibration deck's peak is the closed form's within 0.5 %} -body {
    expr {abs([lindex $run 0]/[lindex $exact 0] - 1) < 0.005}
} -result 1
test cal-rise {the calibration deck's rise is the closed form's within 1 ps} -body {
    near [lindex $run 3] [lindex $exact 3] 1e-12
} -result 1
test cal-end {the calibration run reaches 2 ns} -body {
    cdm::check_end [dict get $w time] 2e-9
} -result {}

# ---- a stopped run fails (the bench runs ngspice through deck::run, that is
# rf::ngspice, and prints nothing after an error) ----
proc stopped {name lines} {
    set fh [open $::dir/$name.sp w]
    puts $fh [join [list "* $name" "V1 a 0 PWL(0 0 1n 1)" "R1 a 0 1k" ".control" "tran 10p 1n" {*}$lines ".endc" ".end"] "\n"]
    close $fh
    rf::ngspice $::dir/$name.sp $::dir/$name.log
}
test stop-timestep {a run whose log holds ngspice's 'Timestep too small' fails (the line as ngspice prints it, echoed)} -body {
    stopped timestep [list "meas tran pk max v(a)" "echo \"doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-20\""]
} -returnCodes error -match glob -result {*Timestep too small*}
test stop-measure {a run with a failed measure fails} -body {
    cdm::check_log [stopped measure [list "meas tran x when v(a)=100" "meas tran pk max v(a)"]]
} -returnCodes error -match glob -result {*Error: measure*}
test log-clean {a log with no error line passes, and is returned} -body {
    cdm::check_log "pk = 1 at= 1e-9\nNote: Simulation executed from .control section"
} -result "pk = 1 at= 1e-9\nNote: Simulation executed from .control section"
test log-failed {a line that ends in failed! fails} -body {
    cdm::check_log " meas tran x when v(a)=100 failed!\n"
} -returnCodes error -match glob -result {*failed!*}
test log-word {a line that starts with the word Error or fatal fails; the word inside another does not} -body {
    list [catch {cdm::check_log "Error: x"}] [catch {cdm::check_log "  fatal error"}] \
        [catch {cdm::check_log "errorless line"}] [catch {cdm::check_log "no terror here"}]
} -result {1 1 0 0}

# ---- the walk of the netlists: the kit's ESD cells under a top cell ----
test walk-cells {a file's subcircuits, in lower case, with their pins and instances (M = 6 read as m=6)} -body {
    set s [cdm::read_netlists $cases/cdm_walk_cells.spice]
    list [dict keys $s] [dict get $s leaf pins] [lindex [dict get $s leaf instances] 0]
} -result {{branch leaf} {in out vss} {xd1 {out in vss} diodevdd_2kv {m 6}}}
test walk-top {every kit ESD cell under top, through an include, a continuation line and two instances of one cell, with its m and its owner} -body {
    cdm::esd_instances [cdm::read_netlists $cases/cdm_walk_top.spice] top xdut
} -result {{xdut.xpad diodevss_4kv 4 top} {xdut.xb1.xl.xd1 diodevdd_2kv 6 leaf_xb1_xl} {xdut.xb2.xl.xd1 diodevdd_2kv 6 leaf_xb2_xl}}
test walk-junctions {two junctions a cell, main first, grouped by owner and kind (down, up, dsub), named as ngspice names them} -body {
    cdm::junctions $cases/cdm_walk_top.spice top xdut
} -result {{top_down d.xdut.xpad.diodevss_4kv 4} {top_dsub d.xdut.xpad.dsub_4kv 4} {leaf_xb1_xl_up d.xdut.xb1.xl.xd1.diodevdd_2kv 6} {leaf_xb1_xl_dsub d.xdut.xb1.xl.xd1.dsub_2kv 6} {leaf_xb2_xl_up d.xdut.xb2.xl.xd1.diodevdd_2kv 6} {leaf_xb2_xl_dsub d.xdut.xb2.xl.xd1.dsub_2kv 6}}
test walk-bare {a kit ESD diode model on a D line outside the kit's cells fails} -body {
    cdm::junctions $cases/cdm_walk_bare.spice top xdut
} -returnCodes error -match glob -result {*diodevss_mod) outside the kit's cells*}
test walk-pins {a kit ESD cell with two nodes fails} -body {
    cdm::junctions $cases/cdm_walk_pins.spice top xdut
} -returnCodes error -match glob -result {*xdut.xd1: diodevss_2kv with 2 nodes, not 3*}
test walk-none {a top cell with no kit ESD diode under it fails (no zero)} -body {
    cdm::junctions $cases/cdm_walk_none.spice top xdut
} -returnCodes error -match glob -result {*no kit ESD diode under top*}
test walk-open {a subcircuit left open fails} -body {
    cdm::junctions $cases/cdm_walk_open.spice top xdut
} -returnCodes error -match glob -result {*subcircuit top is not closed*}
test walk-garbled {a line that is no netlist line fails} -body {
    cdm::junctions $cases/cdm_walk_garbled.spice top xdut
} -returnCodes error -match glob -result {*cdm_walk_garbled.spice:4: not a netlist line*}
test walk-missing {a netlist that can't be read fails} -body {
    cdm::junctions $cases/no_such_netlist.spice top xdut
} -returnCodes error -match glob -result {*no netlist*no_such_netlist.spice*}
test walk-variant {the walk of spice/aretank58.spice (which includes aretank.spice) finds the same kit ESD cells as that of spice/aretank.spice, under aretank_core} -body {
    set stub $cases/cdm_walk_stub_cells.spice
    set a [cdm::junctions [list $stub $here/../spice/aretank.spice] aretank_core xcdm.xcore]
    set b [cdm::junctions [list $stub $here/../spice/aretank58.spice] aretank_core xcdm.xcore]
    list [expr {$a eq $b}] [llength $b] [lsort -unique [lmap j $b {lindex $j 0}]]
} -result {1 6 {gate_clamp_down gate_clamp_dsub pad_diodes_down pad_diodes_dsub pad_diodes_up}}
test walk-no-top {a top cell that no netlist defines fails} -body {
    cdm::junctions $cases/cdm_walk_cells.spice top xdut
} -returnCodes error -match glob -result {*no subcircuit top*}

# ---- the reverse conduction, against hand sums ----
# j1 (group g1): reverse-biased, conducting 20 mA then 10 mA in reverse (its
# id less its capcur); j2 (g2): forward 50 mA at t = 1, then reverse-biased
# and only charging (id = capcur) at t = 2; j3 (g2): a reverse current while
# forward-biased, which no junction conducts, is not counted either.
proc wave3 {j1 j2 j3} {
    set w [dict create time {0 1 2}]
    foreach v {d.j1 d.j2 d.j3} cols [list $j1 $j2 $j3] {
        foreach p {id capcur vd} c $cols { dict set w "@$v\[$p\]" $c }
    }
    return $w
}
set js {{g1 d.j1 1} {g2 d.j2 1} {g2 d.j3 1}}
set w3 [wave3 {{0 -0.03 -0.01} {0 -0.01 0} {0 -12 -11}} {{0 0.05 -0.02} {0 0 -0.02} {0 0.9 -3}} {{0 -0.001 0} {0 0 0} {0 0.5 0.5}}]
test rev-sums {peak 20 mA at t = 1 (j1 alone), charging 20 mA at t = 2, 12 V, g1 20 mA, g2 nothing} -body {
    set r [cdm::reverse $w3 $js]
    list [expr {abs([dict get $r irev_peak_a] - 0.02) < 1e-12}] [dict get $r irev_peak_s] \
        [expr {abs([dict get $r ichg_peak_a] - 0.02) < 1e-12}] [dict get $r vrev_max_v] \
        [expr {abs([dict get $r groups g1] - 0.02) < 1e-12}] [dict get $r groups g2]
} -result {1 1 1 12 1 0.0}
test rev-no-vector {a junction with no column in the waveform fails} -body {
    cdm::reverse [dict remove $w3 {@d.j2[capcur]}] $js
} -returnCodes error -match glob -result {*no vector @d.j2\[capcur\]*}
test rev-short {a column shorter than the times fails} -body {
    cdm::reverse [dict replace $w3 {@d.j3[vd]} {0 0.5}] $js
} -returnCodes error -match glob -result {*has 2 values for 3 times*}
test rev-none {no junction fails} -body {
    cdm::reverse $w3 {}
} -returnCodes error -match glob -result {*no junction*}
test saved-short {a junction's vector of one point (not saved) fails} -body {
    cdm::check_saved "cdm_len_time = 2.033e+03\ncdm_len_0 = 2.033e+03\ncdm_len_1 = 1.0e+00" {a b}
} -returnCodes error -match glob -result {*b holds 1 points, not the run's 2033*}
test saved-missing {a length not printed fails} -body {
    cdm::check_saved "cdm_len_time = 2.033e+03\ncdm_len_0 = 2.033e+03" {a b}
} -returnCodes error -match glob -result {*printed 0 lengths of cdm_len_1*}
test saved-full {every vector as long as time passes} -body {
    cdm::check_saved "cdm_len_time = 2.033e+03\ncdm_len_0 = 2.033e+03\ncdm_len_1 = 2033" {a b}
} -result {}

# ---- the reverse conduction of the kit's diodes, run in ngspice ----
# tests/cases/cdm_irev_known.spice as instance xk, its junctions found by the
# walk, saved and written by cdm::junction_lines with the ammeters Vb and Vc,
# under the bench's options (reltol=1e-4, method=gear) and transient. A run
# that fails (no kit, an ngspice error) fails every test of this part.
proc known_deck {name junctions saves} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_esd.lib]
    if {![file readable $lib]} { error "no $lib" }
    lassign [cdm::junction_lines $junctions $::dir/${name}_junctions.txt] jcols jlines
    set fh [open $::dir/$name.sp w]
    puts $fh [join [list "* $name: the known answer of the reverse conduction" \
        ".include $lib" ".include $::cases/cdm_irev_known.spice" \
        ".option reltol=1e-4 method=gear" "Xk 0 known" \
        ".save i(v.xk.xbrk.vb) i(v.xk.vc) [join $saves]" \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p 2n 0 1p uic" {*}$jlines \
        "let ib = i(v.xk.xbrk.vb)" "let ic = i(v.xk.vc)" "wrdata $::dir/${name}_amm.txt ib ic" \
        ".endc" ".end"] "\n"]
    close $fh
    list [rf::ngspice $::dir/$name.sp $::dir/$name.log] $jcols
}
proc slice {wave t0 t1} {
    set out [dict create]
    set keep {}
    foreach t [dict get $wave time] { lappend keep [expr {$t >= $t0 && $t <= $t1}] }
    dict for {c vals} $wave {
        set v {}
        foreach x $vals k $keep { if {$k} { lappend v $x } }
        dict set out $c $v
    }
    return $out
}
proc peak {vals} {
    set p 0.0
    foreach x $vals { if {abs($x) > $p} { set p [expr {abs($x)}] } }
    return $p
}
set known_err ""
if {[catch {
    set kj [cdm::junctions $cases/cdm_irev_known.spice known xk]
    lassign [known_deck known $kj [lindex [cdm::junction_lines $kj $dir/x.txt] 0]] klog kcols
    cdm::check_saved $klog $kcols
    set kw [cdm::read_wave $dir/known_junctions.txt $kcols]
    cdm::check_end [dict get $kw time] 2e-9
    set ka [cdm::read_wave $dir/known_amm.txt {ib ic}]
    set kr [cdm::reverse $kw $kj]
} msg]} { set known_err $msg }
proc known {} { if {$::known_err ne ""} { error "the known run failed: $::known_err" } }

test known-walk {the walk finds brk's down-diode and known's up- and down-diode, each with its dsub} -body {
    known
    lmap j $kj { lindex $j 0 }
} -result {brk_down brk_dsub known_up known_dsub known_down known_dsub}
test known-breakdown {the 20 mA of breakdown is counted: the peak within 0.5 %, all of it brk's down-diodes, after the junction charged (past 1.1 ns)} -body {
    known
    list [near [dict get $kr irev_peak_a] 0.020 1e-4] [near [dict get $kr groups brk_down] 0.020 1e-4] \
        [expr {[dict get $kr irev_peak_s] > 1.1e-9}]
} -result {1 1 1}
test known-m {id is that of all m units: brk's reverse conduction equals its ammeter's peak, within 0.1 %} -body {
    known
    expr {abs([dict get $kr groups brk_down]/[peak [dict get $ka ib]] - 1) < 1e-3}
} -result 1
test known-charging {XC's charging current (about 40 mA, the ammeter Vc's peak within 2 %) is not counted: under 1 nA of reverse conduction before brk's ramp} -body {
    known
    set r [cdm::reverse [slice $kw 0 0.9e-9] $kj]
    set ic [peak [dict get [slice $ka 0 0.9e-9] ic]]
    list [expr {$ic > 0.035 && $ic < 0.045}] [expr {abs([dict get $r ichg_peak_a]/$ic - 1) < 0.02}] \
        [expr {[dict get $r irev_peak_a] < 1e-9}] [expr {[dict get $kr groups known_up] < 1e-9}]
} -result {1 1 1 1}
test known-forward {XF's 50 mA forward current is not counted: its id reaches 50 mA, its group stays under 1 nA} -body {
    known
    list [near [peak [dict get $kw {@d.xk.xf.diodevss_2kv[id]}]] 0.05 1e-4] [expr {[dict get $kr groups known_down] < 1e-9}]
} -result {1 1}
test known-unsaved {a junction's vectors left out of .save fail the run's check} -body {
    known
    lassign [known_deck unsaved $kj [lrange [lindex [cdm::junction_lines $kj $dir/x.txt] 0] 0 end-3]] log cols
    cdm::check_saved $log $cols
} -returnCodes error -match glob -result {*@d.xk.xf.dsub_2kv\[id\] holds 1 points, not the run's*}
test known-nodevice {a junction of a device that the circuit does not hold fails the run} -body {
    known
    set j [linsert $kj end {known_up d.xk.xnone.diodevdd_2kv 1}]
    lassign [known_deck nodevice $j [lindex [cdm::junction_lines $j $dir/x.txt] 0]] log cols
    cdm::check_saved $log $cols
} -returnCodes error -match glob -result {*xnone*}

cleanupTests
