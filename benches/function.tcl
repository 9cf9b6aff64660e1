# function.tcl: the whole aretank (or aretank58) powered up, trimmed and
# amplifying (a signoff command bench), at the product's centre f0 (the
# product's arguments --top, --f0, --eps of benches/lib/deck.tcl: 5.5 GHz for
# aretank, 5.8 GHz for aretank58).
#
# 1. The trim search, as production runs it: at full supply (DC), S21 at
#    f0 for each code from a 50-ohm port into a 50-ohm load, and the
#    trim procedure (trim/trim.tcl) keeps the highest.
# 2. One transient of the whole circuit: VDD ramps from 0 to vdd in 10 us
#    through 0.5 ohm, IREF (0.5 mA drawn from that supply) and the TRIM pins
#    (the picked code) follow the ramp; after 2 us of settling a -30 dBm
#    tone at f0 arrives from a 50-ohm source for 5 + 100 cycles.
#    Time steps are 1 ns until the tone starts; the tone is a PWL of 64
#    points a cycle, whose corners hold the steps at RF over its window alone.
#    This transient integrates by the trapezoidal rule: gear's numerical
#    damping read 0.4 dB low at 32 points a cycle (run at tt, against a
#    0.3 ps step limit).
#
# Printed figures:
#   gain_db         transducer gain of the tone: 20 log10(2 |Vout| / |Vemf|),
#                   |Vout| from the Fourier component at f0 of V(RFOUT)
#                   over the last 100 cycles
#   p_mw            supply power (VDD pin voltage times its current, IREF
#                   included) averaged over the 1 us before the tone
#   iclamp_peak_ua  peak current of the power clamp cell (its NMOS, inverter
#                   and RC) from the start of the ramp to the tone, read through
#                   the bench's 0 V ammeter Vpc between VDD and the clamp's own
#                   VDD port (VDDPC of aretank_core, which the product cell
#                   aretank ties to VDD)
#   code            the code that the search picked
#
# Options (for the project's own runs that check the bench, not the product):
#   --pin-dbm P      the tone's available power, dBm (default -30)
#   --points N       PWL points a cycle of the tone (default 64)

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]

set dir [deck::env SIGNOFF_DIR]
set vdd [deck::env SIGNOFF_VDD]
set temp [deck::env SIGNOFF_TEMP]

# the product's arguments (--top, --f0, --eps: benches/lib/deck.tcl)
set argv [deck::args $argv]
set f0 $deck::f0
set t_ramp 10e-6
set t_tone 12e-6
set cycles_settle 5
set cycles_meas 100
set points_per_cycle 64
set pin_dbm -30
if {[llength $argv] % 2} { error "function: an option without a value in '$argv'" }
set seen {}
foreach {opt val} $argv {
    if {$opt in $seen} { error "function: $opt given twice" }
    lappend seen $opt
    switch -- $opt {
        --pin-dbm { set pin_dbm $val }
        --points { set points_per_cycle $val }
        default { error "function: unknown option '$opt'" }
    }
}
if {![string is double -strict $pin_dbm] || ![string is integer -strict $points_per_cycle] || $points_per_cycle < 16} {
    error "function: bad option values (--pin-dbm $pin_dbm --points $points_per_cycle)"
}
# available power from 50 ohm: -30 dBm gives an EMF amplitude of
# sqrt(8 * 50 ohm * 1 uW) = 20 mV
set p_avail_w [expr {1e-3 * pow(10.0, $pin_dbm/10.0)}]
set emf [expr {sqrt(8.0*50.0*$p_avail_w)}]
# the power clamp cell's current, through the bench's ammeter in its VDD lead
set clamp_probe "i(vpc)"

# ---- 1. the trim search at full supply ----
lassign [deck::trim_search $dir $vdd $temp] code table

# ---- 2. the transient ----
set period [expr {1.0/$f0}]
set t_meas [expr {$t_tone + $cycles_settle*$period}]
set t_end [expr {$t_meas + $cycles_meas*$period}]
set pwl [list 0 0 [format %.6e $t_tone] 0]
set n [expr {($cycles_settle + $cycles_meas)*$points_per_cycle}]
for {set i 1} {$i <= $n} {incr i} {
    set t [expr {$t_tone + $i*$period/$points_per_cycle}]
    lappend pwl [format %.9e $t] [format %.6e [expr {$emf*sin(2*acos(-1)*$i/$points_per_cycle)}]]
}
set pwl_lines {}
for {set i 0} {$i < [llength $pwl]} {incr i 8} {
    lappend pwl_lines "+ [lrange $pwl $i [expr {$i+7}]]"
}
# every source ramps from 0 to its level in 10 us
proc ramp {level} { format "PWL(0 0 %g %g)" $::t_ramp $level }

set log [deck::run $dir function [list \
    "* $deck::top power-up, trim and tone at [format %g [expr {$f0/1e9}]] GHz at $::env(SIGNOFF_CORNER), code $code" \
    {*}[deck::includes] \
    {*}[deck::powered $vdd $code ramp] \
    "* the tone: $pin_dbm dBm available from 50 ohm" \
    "Vrf rfemf 0 PWL(" {*}$pwl_lines "+ )" \
    "Rrf rfemf rfin 50" \
    "Rload rfout 0 50" \
    "* the power clamp's VDD port joined to VDD through a 0 V ammeter; the pad" \
    "* is the protection's terminal too, as in the product cell $deck::top," \
    "* whose parameters aretank_core takes" \
    "Vpc vdd vddpc 0" \
    [join [list Xdut rfin rfin rfout vdd vddpc 0 iref trim2 trim1 trim0 aretank_core {*}[deck::core_params]]] \
    ".save v(vdd) v(sup) v(rfout) v(rfin) $clamp_probe" ".option method=trap" \
    ".control" \
    [format "tran 1n %.9e 0 1n" $t_end] \
    "let isup = (v(sup) - v(vdd))/0.5" \
    "let psup = v(vdd)*isup" \
    [format "meas tran p_w avg psup from=%.9e to=%.9e" [expr {$t_tone - 1e-6}] $t_tone] \
    "let iclamp = $clamp_probe" \
    [format "meas tran iclamp_peak max iclamp from=0 to=%.9e" $t_tone] \
    [format "let wt = 2*pi*%g*(time - %.9e)" $f0 $t_tone] \
    "let vs = v(rfout)*sin(wt)" "let vc = v(rfout)*cos(wt)" \
    [format "meas tran xs integ vs from=%.9e to=%.9e" $t_meas $t_end] \
    [format "meas tran xc integ vc from=%.9e to=%.9e" $t_meas $t_end] \
    "echo \"RESULT p_w \$&p_w\"" \
    "echo \"RESULT iclamp_peak \$&iclamp_peak\"" \
    "echo \"RESULT xs \$&xs\"" \
    "echo \"RESULT xc \$&xc\"" \
    ".endc" ".end"]]

foreach name {p_w iclamp_peak xs xc} {
    if {![regexp -line "^RESULT $name (\\S+)\\s*$" $log -> v($name)] || ![string is double -strict $v($name)] || [regexp -nocase {nan|inf} $v($name)]} {
        error "function: the measure $name gave no number"
    }
}
set window [expr {$t_end - $t_meas}]
set vout [expr {2.0/$window*hypot($v(xs), $v(xc))}]
if {$vout <= 0} { error "function: no tone at RFOUT" }
puts [format "gain_db = %.6g" [expr {20.0*log10(2.0*$vout/$emf)}]]
puts [format "p_mw = %.6g" [expr {1e3*$v(p_w)}]]
puts [format "iclamp_peak_ua = %.6g" [expr {1e6*$v(iclamp_peak)}]]
puts [format "code = %d" $code]
puts [format "search_s21_db = %.6g" [dict get $table $code]]
