# Known answers for the large-signal measurements of benches/lib/linmeas.tcl, and
# the failures it must give on missing or garbled input.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib linmeas.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
set pi [expr {acos(-1.0)}]

# A test wave: 1 GHz and 1.1 GHz in a 10 ns window (10 and 11 cycles), 64
# samples a nanosecond. v = 0.2 + 0.3 cos(w1 t + 0.5) + 0.01 sin(w2 t).
set dt [expr {1e-9/64}]
set wave {}
for {set i 0} {$i < 1280} {incr i} {
    set t [expr {$i*$dt}]
    lappend wave [expr {0.2 + 0.3*cos(2*$pi*1e9*$t + 0.5) + 0.01*sin(2*$pi*1.1e9*$t)}]
}
test tone-amplitude {the 1 GHz tone reads 0.3 at phase +0.5 rad (re 0.3 cos 0.5, im 0.3 sin 0.5)} -body {
    lassign [lin::tone $dt $wave 0 10e-9 1e9] re im
    list [near $re [expr {0.3*cos(0.5)}] 1e-9] [near $im [expr {0.3*sin(0.5)}] 1e-9]
} -result {1 1}
test tone-small {the 1.1 GHz tone reads 0.01 beside it (sin: phase -pi/2), in the second window too} -body {
    lassign [lin::tone $dt $wave 10e-9 10e-9 1.1e9] re im
    list [near $re 0 1e-9] [near $im -0.01 1e-9]
} -result {1 1}
test tone-absent {a frequency that the wave lacks (1.2 GHz, 12 cycles) reads 0, the DC too} -body {
    lassign [lin::tone $dt $wave 0 10e-9 1.2e9] re im
    expr {hypot($re, $im) < 1e-12}
} -result 1
test tone-cycles {a window that does not hold whole cycles fails} -body {
    lin::tone $dt $wave 0 10e-9 1.05e9
} -returnCodes error -match glob -result {*not a whole number*}
test tone-outside {a window past the wave's end fails} -body {
    lin::tone $dt $wave 15e-9 10e-9 1e9
} -returnCodes error -match glob -result {*outside the wave*}

test dbm-zero {0.316228 V peak on 50 ohm is 0 dBm (not 3.01 with V^2/R)} -body {
    near [lin::dbm [expr {sqrt(0.1)}]] 0.0 1e-9
} -result 1
test emf-matched {the EMF of P dBm available, halved on a matched load, delivers P dBm} -body {
    list [near [lin::emf 0] [expr {sqrt(0.4)}] 1e-12] [near [lin::dbm [expr {[lin::emf -23.0]/2}]] -23.0 1e-9]
} -result {1 1}
test dbm-zero-amplitude {no tone (0 V) has no power in dB} -body {
    lin::dbm 0
} -returnCodes error -match glob -result {*no tone amplitude*}

# An ideal amplifier y = g (x - c x^3) behind a matched input (x = EMF/2),
# with g = 5 and c = 10 per volt squared, through the bench's own steps.
# One tone of amplitude A at x: fundamental g (A - 3/4 c A^3); 1 dB down at
# A^2 = (1 - 10^-0.05) / (3/4 c); available power E^2/400 W = A^2/100 W:
#   P1dB = 10 log10(0.144999 / c / 0.1) = -8.3864 dBm.
# Two tones of A each: IM3 at 2f1-f2 is g 3/4 c A^3, the fundamental g A
# (small signal): they meet at A^2 = 4/(3c), IIP3 = 10 log10(4/(3c)/0.1) =
# 1.2494 dBm, 9.64 dB above P1dB. The fit is taken from -60 to -45 dBm, where
# the fundamental's own compression (9/4 c A^2) moves IIP3 by under 0.003 dB
# (from -40 to -25 dBm it would read 1.17 dBm).
proc amp {x} { expr {5.0*($x - 10.0*$x*$x*$x)} }
proc run_amp {pin two} {
    global dt pi
    set a [expr {[lin::emf $pin]/2.0}]
    set out {}
    for {set i 0} {$i < 640} {incr i} {
        set t [expr {$i*$dt}]
        set x [expr {$a*cos(2*$pi*1e9*$t) + ($two ? $a*cos(2*$pi*1.1e9*$t) : 0)}]
        lappend out [amp $x]
    }
    return $out
}
proc mag {c} { expr {hypot([lindex $c 0], [lindex $c 1])} }
set pins {}; set gains {}
for {set p -40.0} {$p <= 0.01} {set p [expr {$p + 0.5}]} {
    set w [run_amp $p 0]
    lappend pins $p
    lappend gains [expr {[lin::dbm [mag [lin::tone $dt $w 0 10e-9 1e9]]] - $p}]
}
test amp-gain {its small-signal transducer gain is 20 log10(5) = 13.98 dB} -body {
    near [lindex $gains 0] [expr {20*log10(5)}] 0.001
} -result 1
test amp-p1db {its input P1dB is -8.386 dBm} -body {
    near [lin::p1db $pins $gains] [expr {10*log10(1.44999/10.0)}] 0.02
} -result 1
set pf {}; set p3 {}; set ps {-60 -55 -50 -45}
foreach p $ps {
    set w [run_amp $p 1]
    lappend pf [lin::dbm [mag [lin::tone $dt $w 0 10e-9 1e9]]]
    lappend p3 [lin::dbm [mag [lin::tone $dt $w 0 10e-9 0.9e9]]]
}
test amp-iip3 {its IIP3 is 1.249 dBm, the slopes 1 and 3} -body {
    lassign [lin::iip3 $ps $pf $p3] iip3 bf b3
    list [near $iip3 [expr {10*log10(4.0/30.0/0.1)}] 0.01] [near $bf 1.0 0.01] [near $b3 3.0 0.01]
} -result {1 1 1}
test amp-iip3-point {from -60 dBm alone, Pin + (Pfund - Pim3)/2 = 1.249 dBm too} -body {
    near [lin::iip3_point -60 [lindex $pf 0] [lindex $p3 0]] [expr {10*log10(4.0/30.0/0.1)}] 0.01
} -result 1
test iip3-point-known {-50 dBm in, fundamental -35, IM3 -124: -50 + 89/2 = -5.5 dBm} -body {
    lin::iip3_point -50 -35 -124
} -result -5.5
test amp-iip3-compressed {powers around its P1dB are not small-signal: the slopes fail} -body {
    set pf {}; set p3 {}
    foreach p {-12 -9 -6 -3} {
        set w [run_amp $p 1]
        lappend pf [lin::dbm [mag [lin::tone $dt $w 0 10e-9 1e9]]]
        lappend p3 [lin::dbm [mag [lin::tone $dt $w 0 10e-9 0.9e9]]]
    }
    lin::iip3 {-12 -9 -6 -3} $pf $p3
} -returnCodes error -match glob -result {*not in the small-signal region*}

test p1db-never {a gain that never falls by 1 dB fails} -body {
    lin::p1db {-30 -20 -10} {15.0 14.8 14.2}
} -returnCodes error -match glob -result {*never falls 1 dB*}
test p1db-interp {the 1 dB point between two steps: 15 at -20, 13.5 at -10 -> -20 + 10/1.5 = -13.33} -body {
    near [lin::p1db {-30 -20 -10} {15.0 15.0 13.5}] [expr {-20 + 10/1.5}] 1e-9
} -result 1
test p1db-order {powers that do not rise fail} -body {
    lin::p1db {-30 -10 -20} {15.0 14.0 13.0}
} -returnCodes error -match glob -result {*do not rise*}
test fit-line {a line through (0,1), (1,3), (2,5): a = 1, b = 2} -body {
    lin::fit {0 1 2} {1 3 5}
} -result {1.0 2.0}

set dir [makeDirectory linmeas_bad]
proc write {name text} { set fh [open $::dir/$name w]; puts -nonewline $fh $text; close $fh; return $::dir/$name }
test wave-read {a uniform wave reads back its step and values} -body {
    lassign [lin::read_wave [write w0.txt " time v(rfout)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n"]] step vs
    list [near $step 1e-12 1e-18] $vs
} -result {1 {0.1 0.2 0.3}}
test wave-missing {a missing wave file fails} -body {
    lin::read_wave $dir/none.txt
} -returnCodes error -match glob -result {*no wave file*}
test wave-garbled {a row with a word for a voltage fails} -body {
    lin::read_wave [write w1.txt " time v(rfout)\n 0 0.1\n 1e-12 high\n 2e-12 0.3\n"]
} -returnCodes error -match glob -result {*no time and voltage*}
test wave-uneven {a wave off a uniform grid fails} -body {
    lin::read_wave [write w2.txt " time v(rfout)\n 0 0.1\n 1.5e-12 0.2\n 2e-12 0.3\n"]
} -returnCodes error -match glob -result {*not on a uniform grid*}
test wave-header {a file of two voltages is not a wave of one} -body {
    lin::read_wave [write w3.txt " time v(a) v(b)\n 0 0.1 0.2\n"]
} -returnCodes error -match glob -result {*not a wave of time and one voltage*}

cleanupTests
