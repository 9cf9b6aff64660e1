# Known answers for the CDM bench's own pieces (benches/lib/cdmdeck.tcl): its
# arguments, the device under test's lines, the reading of a written
# waveform, the calibration pulse's peak and 10-90 % rise (against a
# triangle, and against the closed form of the source's series RLC run in
# ngspice), and the failures it must give on a missing or garbled input.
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

cleanupTests
