# Known answers for the trim procedure trim/trim.tcl.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

test best-code {the code with the highest S21 is picked} -body {
    trim::pick {0 10.1 1 10.4 2 10.9 3 11.3 4 11.2 5 10.8 6 10.2 7 9.5}
} -result 3
test best-code-last {the best may be the last code} -body {
    trim::pick {0 9.0 1 9.1 2 9.2 3 9.3 4 9.4 5 9.5 6 9.6 7 9.7}
} -result 7
test best-unordered {the table's order does not matter} -body {
    trim::pick {7 9.5 3 11.3 0 10.1 5 10.8 1 10.4 6 10.2 2 10.9 4 11.2}
} -result 3
test tie-up {a tie goes to the lower code, the lower given first} -body {
    trim::pick {0 1 1 2 2 12.5 3 3 4 4 5 12.5 6 5 7 6}
} -result 2
test tie-down {a tie goes to the lower code, the higher given first} -body {
    trim::pick {7 6 6 5 5 12.5 4 4 3 3 2 12.5 1 2 0 1}
} -result 2
test tie-within {S21 within 1e-6 dB is a tie} -body {
    trim::pick {0 1 1 2 2 12.5 3 3 4 4 5 12.5000005 6 5 7 6}
} -result 2
test no-tie {a step of 1e-5 dB is not a tie} -body {
    trim::pick {0 1 1 2 2 12.5 3 3 4 4 5 12.50001 6 5 7 6}
} -result 5
test missing-code {a sweep that lacks a code fails} -body {
    trim::pick {0 1 1 2 2 3 3 4 4 5 5 6 7 8}
} -returnCodes error -result {trim: the sweep has no S21 for code 6}
test nan-code {a code whose S21 is not a number fails} -body {
    trim::pick {0 1 1 2 2 3 3 nan 4 5 5 6 6 7 7 8}
} -returnCodes error -match glob -result {*code 3 has no number*}
test extra-code {a code that the bank lacks fails} -body {
    trim::pick {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9}
} -returnCodes error -match glob -result {*does not*}
test garbled {a sweep that is no table fails} -body {
    trim::pick {0 1 2}
} -returnCodes error -match glob -result {*not a table*}
test sweep-order {trim::sweep measures every code once and picks} -body {
    set ::seen {}
    proc fake {code} { lappend ::seen $code; expr {-abs($code - 5) + 20.0} }
    list [trim::sweep fake] $::seen
} -result {{5 {0 15.0 1 16.0 2 17.0 3 18.0 4 19.0 5 20.0 6 19.0 7 18.0}} {0 1 2 3 4 5 6 7}}
test sweep-fails {a measurement that fails stops the sweep} -body {
    proc broken {code} { if {$code == 4} { error "no S21" }; return 1.0 }
    trim::sweep broken
} -returnCodes error -result {no S21}

test pickable-window {every code within the window of the best is pickable} -body {
    trim::pickable {0 15.800 1 15.805 2 15.809 3 15.803 4 15.790 5 15.700 6 15.5 7 15.2} 0.01
} -result {0 1 2 3}
test pickable-edge {a code exactly at the window's edge is pickable} -body {
    trim::pickable {0 10.0 1 10.5 2 10.75 3 10.25 4 9 5 8 6 7 7 6} 0.25
} -result {1 2}
test pickable-zero {a zero window keeps the best code alone} -body {
    trim::pickable {0 1 1 2 2 3 3 4 4 5 5 4 6 3 7 2} 0
} -result {4}
test pickable-bad-window {a negative window fails} -body {
    trim::pickable {0 1 1 2 2 3 3 4 4 5 5 4 6 3 7 2} -0.01
} -returnCodes error -match glob -result {*no bound*}
test pickable-missing {a sweep that lacks a code fails here too} -body {
    trim::pickable {0 1 1 2 2 3 3 4 4 5 5 6 7 8} 0.01
} -returnCodes error -result {trim: the sweep has no S21 for code 6}
test vertex-known {the vertex of y = -2 (x - 0.3)^2 + 5} -body {
    set f {x {expr {-2.0*($x - 0.3)**2 + 5}}}
    format %.9f [trim::vertex {-1 0 1.5} [list [apply $f -1] [apply $f 0] [apply $f 1.5]]]
} -result 0.300000000
test vertex-order {the points' order does not matter} -body {
    set f {x {expr {-0.5*($x + 1.25)**2 + 2}}}
    format %.9f [trim::vertex {2 -3 0} [list [apply $f 2] [apply $f -3] [apply $f 0]]]
} -result -1.250000000
test vertex-up {a parabola that opens up has no maximum} -body {
    trim::vertex {0 1 2} {1 0 1}
} -returnCodes error -match glob -result {*do not open down*}
test vertex-line {three points on a line have no maximum} -body {
    trim::vertex {0 1 2} {0 1 2}
} -returnCodes error -match glob -result {*do not open down*}
test vertex-shared {two points at one abscissa fail} -body {
    trim::vertex {0 0 2} {0 1 2}
} -returnCodes error -match glob -result {*share*}

# The tester's readings: the plan, and the relative S21 from readings taken in it.
proc readings {ref rounds s21 {drift 0.0} {offset 40.0}} {
    # the chain's output in dB: its gain (offset) plus S21 of the code, and a
    # drift linear in time (dB a reading)
    set out {}; set t 0
    foreach code [trim::plan $ref $rounds] {
        lappend out [list $code [expr {$offset + [dict get $s21 $code] + $drift*$t}]]
        incr t
    }
    return $out
}
set s21 {0 15.1811 1 15.1928 2 15.1994 3 15.2031 4 15.2004 5 15.1958 6 15.1873 7 15.1762}
test plan-order {every code is read between two readings of the reference} -body {
    trim::plan 4 1
} -result {4 0 4 1 4 2 4 3 4 4 4 5 4 6 4 7 4}
test plan-rounds {two rounds, one after the other} -body {
    llength [trim::plan 4 2]
} -result 34
test plan-bad-ref {a reference that is no code fails} -body {
    trim::plan 8 1
} -returnCodes error -match glob -result {*not a code*}
test relative-known {the chain's gain cancels: S21 less S21 of the reference} -body {
    set t [trim::relative 4 3 [readings 4 3 $s21]]
    expr {abs([dict get $t 3] - (15.2031 - 15.2004)) < 1e-9 && abs([dict get $t 4]) < 1e-9}
} -result 1
test relative-drift {a drift linear in time cancels, and the pick is the highest S21} -body {
    trim::pick [trim::relative 4 2 [readings 4 2 $s21 0.01]]
} -result 3
test relative-drift-unread {the same drift read without the reference would move the pick} -body {
    # code by code with no reference: a rise of 0.01 dB a reading (two readings
    # a code in the plan) favours the late codes
    set t {}
    foreach code {0 1 2 3 4 5 6 7} { dict set t $code [expr {[dict get $s21 $code] + 0.02*$code}] }
    trim::pick $t
} -result 7
test relative-missing {a missing reading fails} -body {
    trim::relative 4 1 [lrange [readings 4 1 $s21] 0 end-1]
} -returnCodes error -match glob -result {*16 readings where the plan has 17*}
test relative-garbled {a reading that is no number fails} -body {
    set r [readings 4 1 $s21]
    trim::relative 4 1 [lreplace $r 5 5 {2 --}]
} -returnCodes error -match glob -result {*reading 5 (code 2) has no number*}
test relative-order {a reading of another code than planned fails} -body {
    set r [readings 4 1 $s21]
    trim::relative 4 1 [lreplace $r 3 3 [list 2 55.2]]
} -returnCodes error -match glob -result {*reading 3 is of code '2' where the plan reads code 1*}
test relative-shape {a reading without its code fails} -body {
    set r [readings 4 1 $s21]
    trim::relative 4 1 [lreplace $r 0 0 55.2]
} -returnCodes error -match glob -result {*not a code and a value*}

test rounds-known {0.01 dB readings need 27 rounds for a 0.01 dB window, 0.02 dB readings 108} -body {
    list [trim::rounds 0.01 0.01] [trim::rounds 0.02 0.01] [trim::rounds 0.005 0.01]
} -result {27 108 7}
test rounds-window {the window and the repeatability are not swapped: a wider window needs fewer} -body {
    list [trim::rounds 0.01 0.02] [trim::rounds 0.02 0.01]
} -result {7 108}
test rounds-holds {at that count the three-sigma difference is within the window, one round fewer not} -body {
    set n [trim::rounds 0.02 0.01]
    list [expr {3*0.02*sqrt(3.0/$n) <= 0.01}] [expr {3*0.02*sqrt(3.0/($n - 1)) <= 0.01}]
} -result {1 0}
test rounds-bad {a repeatability that is no number fails} -body {
    trim::rounds x 0.01
} -returnCodes error -match glob -result {*no reading repeatability*}

cleanupTests
