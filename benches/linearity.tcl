# linearity.tcl: input-referred 1 dB compression and third-order intercept of
# aretank at 5.5 GHz (or aretank58 at 5.8 GHz), trimmed (a signoff command
# bench; no row uses it: `make linearity` runs it at tt and ss_hot, recorded in
# doc/runs/linearity.md). The product's arguments --top, --f0, --eps of
# benches/lib/deck.tcl give the top cell and its centre f0 (below, f1 = f0;
# the figures in cycles are those of 5.5 GHz).
#
# 1. The trim search of the function bench (benches/lib/deck.tcl: S21 at f0
#    of each code at full DC supply, trim/trim.tcl keeps the highest).
# 2. One transient of the whole circuit powered as in the function bench
#    (supply through 0.5 ohm, IREF drawn from it, the TRIM pins at the picked
#    code) but from its operating point, not a ramp: after 11 cycles of
#    f1 without a tone (2 ns), a 50-ohm source steps its power:
#    a. two tones, f1 = f0 and f2 = f0 + 10 MHz, of equal
#       available power each, at -50, -45 and -40 dBm a tone; each step
#       ramps in 8 cycles of f1, settles 47 more and is measured over the next
#       100 ns (at 5.5 GHz 550 cycles of f1, 551 of f2, 549 of 2f1-f2 and 552
#       of 2f2-f1, so that each is a whole number; f0 must be a whole number
#       of 10 MHz, and the bench fails otherwise);
#    b. one tone at f1, from -40 dBm to -12 dBm, in 1 dB steps from -22
#       to -16 dBm; each step ramps in 8 cycles, settles 24 more and is
#       measured over the next 22 (4 ns).
#    The tones are a behavioural source: EMF = a1(t) sin(2 pi f1 t) +
#    a2(t) sin(2 pi f2 t), the amplitudes a1, a2 piecewise linear. The time
#    step is held to 1/32 of a cycle of f1 (--points N: 1/N; trapezoidal
#    rule, as in the function bench), and V(RFOUT) is resampled on that grid
#    (linearize). The bench linearity_64 runs it at 1/64 to check the step.
#    The powers: at tt the IM3 product's slope is 3.01 from -50 to -45 dBm a
#    tone, 3.05 from -45 to -40 and 3.15 from -40 to -35 (the drain swing
#    nears the supply), so the fit stops at -40; the single tone falls 1 dB
#    near -19 dBm (runs of 2026-12-22, doc/runs/linearity.md).
#    The two-tone steps come first, so that the loud single tones cannot
#    leave the bias moving under them.
# 3. Each tone's amplitude at RFOUT over its window (benches/lib/linmeas.tcl: a
#    discrete Fourier sum over whole cycles), as power into the 50-ohm load.
#
# Printed figures (name = number):
#   gain_ss_db      transducer gain of the single tone at -40 dBm (Pout - Pavail)
#   p1db_in_dbm     available input power at which that gain has fallen 1 dB,
#                   linear between the two steps around it
#   p1db_out_dbm    the output power there (p1db_in + gain_ss - 1)
#   iip3_dbm        input third-order intercept, per tone: where the lines
#                   fitted (least squares) to the fundamental's and the IM3
#                   product's output powers from -50 to -40 dBm a tone meet;
#                   the fundamental is the lower of f1 and f2 at RFOUT, IM3 the
#                   higher of 2f1-f2 and 2f2-f1 (the worse of each)
#   oip3_dbm        the fundamental's line at iip3
#   iip3_point_dbm  the same intercept from the lowest power alone, with the
#                   slopes taken as 1 and 3: Pin + (Pfund - Pim3)/2
#   slope_fund slope_im3   the two fitted slopes (the bench fails unless they
#                   are 1 +- 0.1 and 3 +- 0.3)
#   iip3_pin_lo_dbm iip3_pin_hi_dbm   the powers a tone of the fit
#   settle_drift_db the largest difference of the single tone's output power
#                   between the two halves of its window (second less first),
#                   over the steps: a step not yet settled shows here
#   code search_s21_db   the picked code and its S21 in the search

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib linmeas.tcl]

set dir [deck::env SIGNOFF_DIR]
set vdd [deck::env SIGNOFF_VDD]
set temp [deck::env SIGNOFF_TEMP]

# the product's arguments (--top, --f0, --eps: benches/lib/deck.tcl)
set argv [deck::args $argv]
set f1 $deck::f0
set f2 [expr {$f1 + 10e6}]
set points 32
set pins_two {-50 -45 -40}
set pins_one {-40 -30 -26 -24 -22 -21 -20 -19 -18 -17 -16 -14 -12}
# steps, in cycles of f1: {ramp settle window}
# the two-tone window: 100 ns, a whole number of cycles of f1, f2 and both
# third-order products when f1 is a whole number of 10 MHz
set n100 [expr {$f1*100e-9}]
if {abs($n100 - round($n100)) > 1e-6} { error "linearity: f0 [format %g $f1] Hz is no whole number of 10 MHz" }
set step_two [list 8 47 [expr {round($n100)}]]
set step_one {8 24 22}
set cycles_dc 11
if {[llength $argv] % 2} { error "linearity: an option without a value in '$argv'" }
foreach {opt val} $argv {
    switch -- $opt {
        --points { set points $val }
        default { error "linearity: unknown option '$opt'" }
    }
}
if {![string is integer -strict $points] || $points < 16} { error "linearity: bad --points '$points'" }

# ---- 1. the trim search ----
lassign [deck::trim_search $dir $vdd $temp] code table

# ---- 2. the transient ----
set period [expr {1.0/$f1}]
set dt [expr {$period/$points}]
# the amplitude PWLs (time in cycles of f1) and the windows {kind pin t0 tw}
set t [expr {$cycles_dc}]
set a1 [list 0 0 $t 0]; set a2 [list 0 0 $t 0]
set windows {}
foreach kind {two one} {
    lassign [set step_$kind] ramp settle window
    foreach pin [set pins_$kind] {
        set e [lin::emf $pin]
        set t [expr {$t + $ramp}]
        lappend a1 $t $e; lappend a2 $t [expr {$kind eq "two" ? $e : 0}]
        set t [expr {$t + $settle}]
        lappend windows [list $kind $pin $t $window]
        set t [expr {$t + $window}]
        lappend a1 $t $e; lappend a2 $t [expr {$kind eq "two" ? $e : 0}]
    }
}
set t_end [expr {$t*$period}]
proc pwl {pairs} {
    set out {}
    foreach {c v} $pairs { lappend out [format "%.9e %.6e" [expr {$c*$::period}] $v] }
    return "PWL([join $out { }])"
}
proc dc {level} { format "dc %g" $level }

set log [deck::run $dir linearity [list \
    "* $deck::top linearity at [format %g [expr {$f1/1e9}]] GHz at $::env(SIGNOFF_CORNER), code $code: two tones, then one, stepped in power" \
    {*}[deck::includes] \
    {*}[deck::powered $vdd $code dc] \
    "Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 $deck::top" \
    "* the tones' peak EMF, stepped (nodes a1, a2 hold them as voltages)" \
    "Va1 a1 0 [pwl $a1]" \
    "Va2 a2 0 [pwl $a2]" \
    "Brf rfemf 0 V = v(a1)*sin(2*pi*$f1*time) + v(a2)*sin(2*pi*$f2*time)" \
    "Rrf rfemf rfin 50" \
    "Rload rfout 0 50" \
    ".save v(rfout)" ".option method=trap" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    [format "tran %.15g %.15g 0 %.15g" $dt $t_end $dt] \
    "linearize v(rfout)" \
    "wrdata $dir/linearity_wave.txt v(rfout)" \
    ".endc" ".end"]]

# ---- 3. the tones ----
lassign [lin::read_wave $dir/linearity_wave.txt] step values
if {abs($step - $dt) > 1e-6*$dt} { error "linearity: the wave's step [format %.6g $step] s is not 1/$points of a cycle" }
# a tone's power at RFOUT over a window (start and length in cycles of f1)
proc level {t0 tw f} {
    set c [lin::tone $::step $::values [expr {$t0*$::period}] [expr {$tw*$::period}] $f]
    lin::dbm [expr {hypot([lindex $c 0], [lindex $c 1])}]
}
set pf {}; set p3 {}; set gains {}; set drift ""
puts "two tones: pin_dbm (a tone)  pout_f1_dbm  pout_f2_dbm  pout_2f1-f2_dbm  pout_2f2-f1_dbm"
puts "one tone:  pin_dbm  pout_dbm  gain_db"
foreach w $windows {
    lassign $w kind pin t0 tw
    if {$kind eq "two"} {
        set l [list [level $t0 $tw $f1] [level $t0 $tw $f2] \
            [level $t0 $tw [expr {2*$f1 - $f2}]] [level $t0 $tw [expr {2*$f2 - $f1}]]]
        lappend pf [expr {min([lindex $l 0], [lindex $l 1])}]
        lappend p3 [expr {max([lindex $l 2], [lindex $l 3])}]
        puts [format "two %6.1f  %9.3f %9.3f %9.3f %9.3f" $pin {*}$l]
    } else {
        set p [level $t0 $tw $f1]
        lappend gains [expr {$p - $pin}]
        # the two halves of the window: a circuit still settling reads apart
        set h [expr {$tw/2}]
        set d [expr {[level [expr {$t0 + $h}] $h $f1] - [level $t0 $h $f1]}]
        if {$drift eq "" || abs($d) > abs($drift)} { set drift $d }
        puts [format "one %6.1f  %9.3f %8.3f   halves differ by %.4f dB" $pin $p [expr {$p - $pin}] $d]
    }
}
set gain_ss [lindex $gains 0]
set p1db [lin::p1db $pins_one $gains]
lassign [lin::iip3 $pins_two $pf $p3] iip3 bf b3
lassign [lin::fit $pins_two $pf] af -
foreach {name value} [list \
        gain_ss_db $gain_ss \
        p1db_in_dbm $p1db \
        p1db_out_dbm [expr {$p1db + $gain_ss - 1.0}] \
        iip3_dbm $iip3 \
        oip3_dbm [expr {$af + $bf*$iip3}] \
        iip3_point_dbm [lin::iip3_point [lindex $pins_two 0] [lindex $pf 0] [lindex $p3 0]] \
        slope_fund $bf \
        slope_im3 $b3 \
        iip3_pin_lo_dbm [lindex $pins_two 0] \
        iip3_pin_hi_dbm [lindex $pins_two end] \
        settle_drift_db $drift \
        code $code \
        search_s21_db [dict get $table $code]] {
    puts [format "%s = %.6g" $name $value]
}
