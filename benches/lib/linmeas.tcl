# linmeas.tcl: the large-signal measurements of the linearity bench
# (benches/linearity.tcl): tone amplitudes from a transient, the 1 dB
# compression point and the third-order intercept.
#
# Powers are in dBm. The source is an EMF behind 50 ohm: a tone of available
# power P has the peak EMF  E = sqrt(8 * 50 * 1 mW * 10^(P/10)); a tone of
# peak amplitude V on a 50-ohm load carries  P = 10 log10(V^2 / (2*50) / 1 mW).
# The transducer gain of a tone is Pout - Pavail.
#
# lin::read_wave FILE     an ngspice wrdata file (wr_singlescale, wr_vecnames)
#                         of time and one voltage on a uniform time grid
#                         (after linearize); returns {dt values} with values
#                         starting at t = 0. Fails on a missing or garbled file,
#                         or a grid that is not uniform or does not start at 0.
# lin::tone DT VALUES T0 TW F   the complex peak amplitude {re im} of the
#                         component at F over the window [T0, T0 + TW):
#                         (2/N) * sum v(t_i) exp(-j 2 pi F t_i), N = TW/DT.
#                         TW must hold a whole number of samples and of cycles
#                         of F, and lie inside the wave.
# lin::dbm V ?R?          the power of a tone of peak amplitude V on R (50) ohm
# lin::emf P              the peak EMF of a tone of available power P from 50 ohm
# lin::p1db PINS GAINS    the input power at which the gain has fallen 1 dB
#                         below the first (small-signal) gain, linear between
#                         the two steps around it; PINS must rise. Fails if the
#                         gain never falls by 1 dB.
# lin::fit XS YS          least-squares line y = a + b x: returns {a b}
# lin::iip3 PINS PFUND PIM3 the input third-order intercept: the input power
#                         where the lines fitted to the fundamental's and the
#                         IM3 product's output powers meet. Returns {iip3
#                         slope_fund slope_im3}; fails unless the slopes are
#                         1 +- 0.1 and 3 +- 0.3 (both in their small-signal
#                         region) or if fewer than two powers are given.
# lin::iip3_point PIN PFUND PIM3   the intercept from one power, the slopes
#                         taken as 1 and 3: PIN + (PFUND - PIM3) / 2

namespace eval lin {
    variable r0 50.0
    variable pi [expr {acos(-1.0)}]
}

proc lin::finite {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}
}

proc lin::read_wave {file} {
    if {![file readable $file]} { error "linmeas: no wave file $file" }
    set fh [open $file r]; set text [string trim [read $fh]]; close $fh
    set lines [split $text "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time" || [llength $header] != 2} {
        error "linmeas: $file is not a wave of time and one voltage: '[lindex $lines 0]'"
    }
    set ts {}; set vs {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]} {
            error "linmeas: $file has no time and voltage in '$line'"
        }
        lappend ts [lindex $words 0]; lappend vs [lindex $words 1]
    }
    if {[llength $ts] < 3} { error "linmeas: $file has fewer than 3 rows" }
    set t0 [lindex $ts 0]
    set dt [expr {([lindex $ts end] - $t0) / ([llength $ts] - 1)}]
    if {$dt <= 0} { error "linmeas: $file has no rising time" }
    if {abs($t0) > 1e-6*$dt} { error "linmeas: $file does not start at t = 0 ($t0)" }
    set i 0
    foreach t $ts {
        if {abs($t - $i*$dt) > 1e-3*$dt} { error "linmeas: $file is not on a uniform grid (row [expr {$i+1}], t = $t)" }
        incr i
    }
    list $dt $vs
}

proc lin::tone {dt values t0 tw f} {
    variable pi
    set n [expr {$tw/$dt}]
    if {abs($n - round($n)) > 1e-6*$n} { error "linmeas: the window $tw s is not a whole number of samples of $dt s" }
    set n [expr {int(round($n))}]
    set cyc [expr {$f*$tw}]
    if {abs($cyc - round($cyc)) > 1e-6*$cyc} { error "linmeas: the window holds [format %.6g $cyc] cycles of $f Hz, not a whole number" }
    set i0 [expr {$t0/$dt}]
    if {abs($i0 - round($i0)) > 1e-6*max(1.0,$i0)} { error "linmeas: the window's start $t0 s is not a sample" }
    set i0 [expr {int(round($i0))}]
    if {$i0 < 0 || $i0 + $n > [llength $values]} { error "linmeas: the window \[$t0, [expr {$t0+$tw}]) s lies outside the wave" }
    set re 0.0; set im 0.0
    set w [expr {2.0*$pi*$f*$dt}]
    set k $i0
    foreach v [lrange $values $i0 [expr {$i0 + $n - 1}]] {
        set ph [expr {$w*$k}]
        set re [expr {$re + $v*cos($ph)}]
        set im [expr {$im - $v*sin($ph)}]
        incr k
    }
    list [expr {2.0*$re/$n}] [expr {2.0*$im/$n}]
}

proc lin::dbm {v {r ""}} {
    variable r0
    if {$r eq ""} { set r $r0 }
    if {![finite $v] || $v <= 0} { error "linmeas: no tone amplitude: '$v'" }
    expr {10.0*log10($v*$v/(2.0*$r)/1e-3)}
}

proc lin::emf {p} {
    variable r0
    if {![finite $p]} { error "linmeas: no power: '$p'" }
    expr {sqrt(8.0*$r0*1e-3*pow(10.0, $p/10.0))}
}

proc lin::p1db {pins gains} {
    if {[llength $pins] != [llength $gains] || [llength $pins] < 2} { error "linmeas: p1db needs two or more powers, each with a gain" }
    set last ""
    foreach p $pins g $gains {
        if {![finite $p] || ![finite $g]} { error "linmeas: p1db: no number in '$p $g'" }
        if {$last ne "" && $p <= $last} { error "linmeas: p1db: the powers do not rise ($last then $p)" }
        set last $p
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < [llength $pins]} {incr i} {
        set pa [lindex $pins [expr {$i-1}]]; set pb [lindex $pins $i]
        set ga [lindex $gains [expr {$i-1}]]; set gb [lindex $gains $i]
        if {$gb <= $target} {
            return [expr {$pa + ($ga - $target)*($pb - $pa)/($ga - $gb)}]
        }
    }
    error "linmeas: the gain never falls 1 dB below [format %.3f [lindex $gains 0]] dB (up to [lindex $pins end] dBm)"
}

proc lin::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "linmeas: a line needs two or more points" }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        if {![finite $x] || ![finite $y]} { error "linmeas: fit: no number in '$x $y'" }
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx/$n}]; set my [expr {$sy/$n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x-$mx)*($x-$mx)}]
        set sxy [expr {$sxy + ($x-$mx)*($y-$my)}]
    }
    if {$sxx == 0} { error "linmeas: fit: the points share one abscissa" }
    set b [expr {$sxy/$sxx}]
    list [expr {$my - $b*$mx}] $b
}

proc lin::iip3 {pins pfund pim3} {
    lassign [fit $pins $pfund] af bf
    lassign [fit $pins $pim3] a3 b3
    if {abs($bf - 1.0) > 0.1 || abs($b3 - 3.0) > 0.3} {
        error "linmeas: the slopes are [format %.3f $bf] (fundamental) and [format %.3f $b3] (IM3), not 1 and 3: the powers [join $pins {, }] dBm are not in the small-signal region"
    }
    list [expr {($af - $a3)/($b3 - $bf)}] $bf $b3
}

proc lin::iip3_point {pin pfund pim3} {
    foreach v [list $pin $pfund $pim3] {
        if {![finite $v]} { error "linmeas: iip3_point: no number in '$v'" }
    }
    expr {$pin + ($pfund - $pim3)/2.0}
}
