# Known answers for the HBM bench's deck lines and measure reading
# (benches/lib/hbmdeck.tcl), and the failures it must give on a wrong table or a
# missing, failed or garbled measure.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib rfmeas.tcl]
source [file join $here .. benches lib hbmdeck.tcl]
set rf::echo_log 0
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- nodes and voltages ----
test node-pin {a floating pin is its own node in the mode's copy} -body {
    list [hbm::node RFIN ps VSS] [hbm::node VSS nd VDD] [hbm::node VDD nd VDD]
} -result {rfin_ps vss_nd 0}
test node-path {an inner path is inside the mode's copy} -body {
    hbm::node xcore.xlna.g ns VSS
} -result xns.xcore.xlna.g
test node-bad {a name that is neither a pin nor a path fails} -body {
    hbm::node vdd ps VSS
} -returnCodes error -match glob -result {*neither a pin*}
test node-bad-ground {a grounded pin that is no pin fails} -body {
    hbm::node RFIN ps GND
} -returnCodes error -match glob -result {*not a pin*}
test vdiff-order {the voltage from a to b is v(a)-v(b), ground dropped} -body {
    list [hbm::vdiff a b] [hbm::vdiff a 0] [hbm::vdiff 0 b]
} -result {v(a)-v(b) v(a) -v(b)}
test vdiff-self {a voltage from a node to itself fails} -body {
    hbm::vdiff 0 0
} -returnCodes error -match glob -result {*to itself*}

# ---- a mode's netlist ----
test copy-nd {ND: VDD grounded, every other pin held to the floating VSS, VSS to ground} -body {
    hbm::copy nd RFIN VDD -1000 rcl_est
} -result {{Xnd rfin_nd rfout_nd 0 vss_nd iref_nd trim2_nd trim1_nd trim0_nd aretank rcl={rcl_est}} {Xznd rfin_nd 0 hbm_src v0=-1000} {Rnd_rfout rfout_nd vss_nd 1G} {Rnd_vss vss_nd 0 1G} {Rnd_iref iref_nd vss_nd 1G} {Rnd_trim2 trim2_nd vss_nd 1G} {Rnd_trim1 trim1_nd vss_nd 1G} {Rnd_trim0 trim0_nd vss_nd 1G}}
test copy-top {the copy of the top cell named (aretank58, the same ports)} -body {
    lindex [hbm::copy ps RFIN VSS 1000 rcl_est aretank58] 0
} -result {Xps rfin_ps rfout_ps vdd_ps 0 iref_ps trim2_ps trim1_ps trim0_ps aretank58 rcl={rcl_est}}
test copy-top-bad {a top cell that is no name fails} -body {
    hbm::copy ps RFIN VSS 1000 rcl_est {aretank 58}
} -returnCodes error -match glob -result {*bad top cell*}
test copy-zap-ground {zapping the grounded pin fails} -body {
    hbm::copy ps VSS VSS 1000 rcl_est
} -returnCodes error -match glob -result {*not a pin other than*}
test copy-no-voltage {a mode without a zap voltage fails} -body {
    hbm::copy ps RFIN VSS 0 rcl_est
} -returnCodes error -match glob -result {*no zap voltage*}
test oxide-names {one measure a gate and faced node, named ox_MODE_DEV_gT} -body {
    lindex [hbm::oxide_peaks ps VSS {m1 xcore.xlna.g {s xcore.xlna.s b VSS} mb IREF {s VSS}}] 1
} -result {ox_ps_m1_gs ox_ps_m1_gb ox_ps_mb_gs}
test oxide-garbled {a device row without {terminal node} pairs fails} -body {
    hbm::oxide_peaks ps VSS {m1 xcore.xlna.g {s}}
} -returnCodes error -match glob -result {*faces no*}

# ---- peaks from ngspice ----
# A copy "xt" of a test cell whose inner node xin.g goes +2 V then -3 V from
# the cell's VSS pin, which the mode grounds: |V| peaks at 3 V, V at 2 V,
# -V at 3 V. A swapped sign or a lost abs reads the other figure.
set dir [makeDirectory hbmdeck]
proc run {name ctl} {
    set deck [join [list "* hbmdeck test" \
        ".subckt inner VSS" "Vg g VSS PWL(0 0 1n 2 2n -3 3n 0)" "Rg g VSS 1k" ".ends" \
        ".subckt cell RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0" "Xin VSS inner" \
        "Rv VDD VSS 1k" ".ends" \
        "Xt rfin_t rfout_t vdd_t 0 iref_t trim2_t trim1_t trim0_t cell" \
        "Vd vdd_t 0 PWL(0 0 1n 1 3n 0)" \
        ".control" "tran 10p 3n" {*}$ctl ".endc" ".end"] "\n"]
    set fh [open $::dir/$name.sp w]; puts $fh $deck; close $fh
    rf::ngspice $::dir/$name.sp $::dir/$name.log
}
set ctl [concat \
    [hbm::peak pk_abs t VSS xin.g VSS 1] \
    [hbm::peak pk_pos t VSS xin.g VSS] \
    [hbm::peak pk_neg t VSS VSS xin.g] \
    [lindex [hbm::oxide_peaks t VSS {dv xin.g {d VDD}}] 0] \
    [lindex [hbm::mim_peaks t VSS {cx VDD xin.g cz xin.g VSS}] 0]]
set log [run peaks $ctl]
set m [hbm::read_measures $log {pk_abs pk_pos pk_neg ox_t_dv_gd mim_t_cx mim_t_cz} 3e-9]

test peak-abs {the peak of |V| is 3 V} -body {
    near [dict get $m pk_abs] 3.0 1e-6
} -result 1
test peak-signed {the signed peak is 2 V, and -3 V's peak from the other side 3 V} -body {
    expr {[near [dict get $m pk_pos] 2.0 1e-6] && [near [dict get $m pk_neg] 3.0 1e-6]}
} -result 1
test peak-oxide {a gate against another pin: |V(g) - V(VDD)| peaks at 3.5 V (at 2 ns: -3 V less 0.5 V)} -body {
    near [dict get $m ox_t_dv_gd] 3.5 1e-6
} -result 1
test worst {the worst of the peaks is the largest} -body {
    hbm::worst $m {pk_pos pk_abs ox_t_dv_gd}
} -result [dict get $m ox_t_dv_gd]
test mim-names {one measure a MIM, named mim_MODE_CAP} -body {
    lindex [hbm::mim_peaks ps VSS {csh RFIN VSS cb RFIN xcore.xlna.a}] 1
} -result {mim_ps_csh mim_ps_cb}
test mim-peaks {the peak |V| across a MIM either way round: 3.5 V from VDD to the node, 3 V from the node to VSS} -body {
    expr {[near [dict get $m mim_t_cx] 3.5 1e-6] && [near [dict get $m mim_t_cz] 3.0 1e-6]}
} -result 1
test mim-garbled {a MIM row without its second plate fails} -body {
    hbm::mim_peaks ps VSS {csh RFIN VSS cb RFIN}
} -returnCodes error -match glob -result {*rows of three*}
test mim-twice {a MIM named twice fails} -body {
    hbm::mim_peaks ps VSS {csh RFIN VSS csh RFIN xcore.xlna.a}
} -returnCodes error -match glob -result {*twice*}
test worst-orders {the worst of unequal values, in both orders} -body {
    set d {a 1.5 b 3.25}
    list [hbm::worst $d {a b}] [hbm::worst $d {b a}]
} -result {3.25 3.25}
test worst-missing {the worst over a name without a value fails} -body {
    hbm::worst {a 1} {a b}
} -returnCodes error -match glob -result {*no value b*}
test worst-none {the worst of nothing fails} -body {
    hbm::worst $m {}
} -returnCodes error -match glob -result {*of nothing*}

# ---- missing, failed and garbled measures ----
test read-missing {a measure that the log does not hold fails} -body {
    hbm::read_measures $log {pk_abs pk_other} 3e-9
} -returnCodes error -match glob -result {*pk_other printed 0 results*}
test read-empty-window {a measure over a window past the run prints 0 at 0, and fails} -body {
    set l [run window [list "let w = abs(v(vdd_t))" "meas tran pk_late max w from=10n to=20n"]]
    hbm::read_measures $l {pk_late} 3e-9
} -returnCodes error -match glob -result {*peaked at 0*}
test read-failed {a measure of no vector fails the run} -body {
    run failed [list "meas tran pk_none max nosuch"]
} -returnCodes error -match glob -result {*ngspice reported*}
test read-garbled {a value that is not a number fails} -body {
    hbm::read_measures "pk_abs = nan at= 1e-9\n" {pk_abs} 3e-9
} -returnCodes error -match glob -result {*no number*}
test read-twice {a measure printed twice fails} -body {
    hbm::read_measures "pk_abs = 1 at= 1e-9\npk_abs = 2 at= 2e-9\n" {pk_abs} 3e-9
} -returnCodes error -match glob -result {*2 results*}

cleanupTests
