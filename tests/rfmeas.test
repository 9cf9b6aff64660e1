# Known answers for the two-port measurements of benches/lib/rfmeas.tcl, and the
# failures it must give on missing or garbled results.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib rfmeas.tcl]
set rf::echo_log 0

# Runs the bench's own ports and control lines around a test network at
# temperature temp (Celsius); returns {records nf_db} at 5.5 GHz.
# With fnoise a sweep ("lin N f1 f2"), the second item is rf::read_nf_table's
# list of {f nf_db}.
proc measure {case temp {fnoise 5.5e9}} {
    set dir [makeDirectory rfmeas_[file rootname $case]_$temp[llength $fnoise]]
    set fh [open [file join $::here cases $case]]; set net [read $fh]; close $fh
    set deck [join [list "* rfmeas test: $case at $temp C" [rf::ports p1 p2 $temp] $net \
        ".temp $temp" ".control" "set wr_singlescale" "set wr_vecnames" \
        [rf::control_case $dir/t vport1 vport2 p1 p2 "lin 3 5e9 6e9" $fnoise] ".endc" ".end"] "\n"]
    set fh [open $dir/t.sp w]; puts $fh $deck; close $fh
    rf::ngspice $dir/t.sp $dir/t.log
    list [rf::sparams $dir/t_fwd.txt $dir/t_rev.txt v(p1) v(p2)] \
        [expr {[llength $fnoise] == 1 ? [rf::nf_db [rf::read_inoise $dir/t_noise.txt]] : [rf::read_nf_table $dir/t_noise.txt]}]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

lassign [measure attenuator.cir 16.85] att att_nf
set r [rf::at $att 5.5e9]

test att-s21 {the attenuator's S21 is -3.01 dB} -body {
    near [rf::db20 [dict get $r S21]] -3.0103 0.01
} -result 1
test att-s12 {and its S12 too} -body {
    near [rf::db20 [dict get $r S12]] -3.0103 0.01
} -result 1
test att-match {its ports are matched: |S11|, |S22| below -40 dB} -body {
    expr {[rf::db20 [dict get $r S11]] < -40 && [rf::db20 [dict get $r S22]] < -40}
} -result 1
test att-nf {at 290 K its noise figure equals its loss, 3.01 dB} -body {
    near $att_nf 3.0103 0.01
} -result 1
test att-k {a lossy passive two-port is unconditionally stable: K > 1, |Delta| < 1} -body {
    lassign [rf::stability $att 5e9 6e9] k d
    expr {$k > 1 && $d < 1}
} -result 1
test att-k-value {its K is (1 + |Delta|^2) / (2 |S21|^2) = (1 + 1/4) / 1 = 1.25} -body {
    lassign [rf::stability $att 5e9 6e9] k d
    expr {[near $k 1.25 0.001] && [near $d 0.5 0.001]}
} -result 1

test att-mu {its mu is (1 - 0) / (|0 - Delta*0| + |S12*S21|) = 1 / (1/2) = 2} -body {
    lassign [rf::stability $att 5e9 6e9] k d mu
    list [near $mu 2.0 0.002] [near [rf::mu $r] 2.0 0.002]
} -result {1 1}

lassign [measure attenuator.cir 16.85 "lin 5 4.5e9 6.5e9"] - att_nfs
test att-nf-sweep {a noise sweep: five points from 4.5 to 6.5 GHz, each 3.01 dB} -body {
    set ok [expr {[llength $att_nfs] == 5 && [near [lindex $att_nfs 0 0] 4.5e9 1] && [near [lindex $att_nfs end 0] 6.5e9 1]}]
    foreach p $att_nfs { if {![near [lindex $p 1] 3.0103 0.01]} { set ok 0 } }
    set ok
} -result 1

lassign [measure attenuator.cir 85] hot hot_nf
test att-nf-hot {at 85 C the source still counts at 290 K: F = 1 + 358.15/290 (3.49 dB)} -body {
    near $hot_nf [expr {10*log10(1 + 358.15/290.0)}] 0.01
} -result 1

lassign [measure amplifier.cir 16.85] amp amp_nf
set a [rf::at $amp 5.5e9]
test amp-s21 {the one-way amplifier's S21 is -5 (13.98 dB, phase 180 degrees)} -body {
    lassign [dict get $a S21] re im
    expr {[near $re -5.0 0.001] && [near $im 0 0.001]}
} -result 1
test amp-s12 {its S12 is 0: a swapped port would read 13.98 dB here} -body {
    expr {[rf::cabs [dict get $a S12]] < 1e-6}
} -result 1
test amp-k {with S12 = 0 the bench reports K as 1e9 and Delta as 0} -body {
    lassign [rf::stability $amp 5e9 6e9] k d
    expr {$k == 1e9 && $d < 1e-6}
} -result 1
test amp-mu {with S12 = 0 and S11 = S22 = 0 the denominator of mu is 0: printed as 1e9} -body {
    lassign [rf::stability $amp 5e9 6e9] k d mu
    expr {$mu == 1e9}
} -result 1
test amp-nf {its NF at 290 K: Ra doubles the input noise, Rb adds 1/25 of the source's share at the output: F = 2.04 (3.096 dB)} -body {
    near $amp_nf [expr {10*log10(2.04)}] 0.01
} -result 1

test yin-open {Y of an open (S11 = 1) is 0; of a short (S11 = -1) it fails} -body {
    list [rf::yin {1 0}] [catch {rf::yin {-1 0}}]
} -result {{0.0 0.0} 1}
test yin-100 {S11 = 1/3: Y = (1-1/3)/(1+1/3)/50 = 10 mS (100 ohm)} -body {
    near [lindex [rf::yin {0.3333333333 0}] 0] 0.01 1e-9
} -result 1
test db-known {20 log10 |3+4j| = 13.979 dB} -body {
    near [rf::db20 {3 4}] 13.9794 1e-4
} -result 1

# Hand-computed two-ports with unequal ports (the values are the records).
# A: S11 = 0.6j, S22 = 0.5, S21 = 2, S12 = 0.05j.
#    Delta = 0.6j*0.5 - 0.05j*2 = 0.2j;  Delta*conj(S11) = 0.2j*(-0.6j) = 0.12
#    mu  = (1 - 0.36) / (|0.5 - 0.12| + 0.1) = 0.64 / 0.48 = 4/3
#    mu' = (1 - 0.25) / (|0.6j - 0.2j*0.5| + 0.1) = 0.75 / 0.6 = 1.25 (ports swapped)
#    with Delta's sign flipped (0.4j): 0.64 / (0.26 + 0.1) = 1.778;
#    without the conjugate (Delta*S11 = -0.12): 0.64 / (0.62 + 0.1) = 0.889
# B: S11 = 0.6j, S22 = 0.5, S21 = 6, S12 = 0.05j: Delta = 0.3j - 0.3j = 0
#    mu = 0.64 / (0.5 + 0.3) = 0.8 (not unconditionally stable; mu' = 0.75/0.9)
#    K = (1 - 0.36 - 0.25 + 0) / (2*0.3) = 0.65
set twoA [dict create f 5.5e9 S11 {0 0.6} S22 {0.5 0} S21 {2 0} S12 {0 0.05}]
set twoB [dict create f 5.5e9 S11 {0 0.6} S22 {0.5 0} S21 {6 0} S12 {0 0.05}]
test mu-hand {two-port A: mu = 4/3 (not mu' = 1.25, nor 1.778 or 0.889 with a sign or conjugate slip)} -body {
    near [rf::mu $twoA] [expr {4.0/3.0}] 1e-9
} -result 1
test mu-hand-swapped {A with its ports swapped gives mu' = 1.25} -body {
    set sw [dict create f 5.5e9 S11 {0.5 0} S22 {0 0.6} S21 {0 0.05} S12 {2 0}]
    near [rf::mu $sw] 1.25 1e-9
} -result 1
test mu-hand-unstable {two-port B: mu = 0.8, K = 0.65; stability gives the least over records} -body {
    lassign [rf::stability [list $twoA $twoB] 5e9 6e9] k d mu
    list [near $mu 0.8 1e-9] [near $k 0.65 1e-9] [near $d 0.2 1e-9]
} -result {1 1 1}
test mu-no-point {stability over a range that holds no record fails} -body {
    rf::stability [list $twoA] 1e9 2e9
} -returnCodes error -match glob -result {*no point from*}
test mu-garbled {a record whose S11 is not a number fails} -body {
    rf::mu [dict create f 5.5e9 S11 {x 0} S22 {0.5 0} S21 {2 0} S12 {0 0.05}]
} -returnCodes error -match glob -result {*non-numeric*}
test mu-missing {a record without S22 fails} -body {
    rf::mu [dict create f 5.5e9 S11 {0 0.6} S21 {2 0} S12 {0 0.05}]
} -returnCodes error -match glob -result {*S22*}

set dir [makeDirectory rfmeas_bad]
proc write {name text} { set fh [open $::dir/$name w]; puts -nonewline $fh $text; close $fh; return $::dir/$name }
test missing-file {a missing result file fails} -body {
    rf::read_wrdata $dir/none.txt
} -returnCodes error -match glob -result {*no result file*}
test garbled-row {a row with a word for a number fails} -body {
    rf::read_wrdata [write g1.txt " frequency v(p1) v(p1)\n 5.5e9 0.5 zero\n"]
} -returnCodes error -match glob -result {*no number*}
test short-row {a short row fails} -body {
    rf::read_wrdata [write g2.txt " frequency v(p1) v(p1)\n 5.5e9 0.5\n"]
} -returnCodes error -match glob -result {*row of 2 numbers*}
test empty-table {a header with no rows fails} -body {
    rf::read_wrdata [write g3.txt " frequency v(p1) v(p1)\n"]
} -returnCodes error -match glob -result {*no rows*}
test nan-noise {a noise file holding nan fails} -body {
    rf::read_inoise [write g4.txt " frequency inoise_spectrum\n 5.5e9 nan\n"]
} -returnCodes error -match glob -result {*no noise density*}
test nf-table-garbled {a noise sweep with a word for a density fails} -body {
    rf::read_nf_table [write g5.txt " frequency inoise_spectrum\n 5e9 1e-9\n 6e9 none\n"]
} -returnCodes error -match glob -result {*no input noise density*}
test nf-table-header {a file of other vectors is no noise sweep} -body {
    rf::read_nf_table [write g6.txt " frequency v(p1) v(p1)\n 5e9 0.5 0\n"]
} -returnCodes error -match glob -result {*not a noise spectrum*}
test nf-table-empty {a noise sweep with no rows fails} -body {
    rf::read_nf_table [write g7.txt " frequency inoise_spectrum\n"]
} -returnCodes error -match glob -result {*no rows*}
test no-point {asking for a frequency that the sweep lacks fails} -body {
    rf::at $att 5.4e9
} -returnCodes error -match glob -result {*no point at*}

test ngspice-error-line {an "Error:" line in ngspice's log fails the run, though ngspice exits 0} -body {
    set dir [makeDirectory rfmeas_errline]
    rf::ngspice [file join $here cases ngspice_error.cir] $dir/e.log
} -returnCodes error -match glob -result {*reported 'Error: measure*out of interval*}

cleanupTests
