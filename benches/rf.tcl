# rf.tcl: the small-signal bench of aretank (a signoff command bench).
#
# One ngspice run, one parse, so one mismatch draw: the protection (tank, bank,
# clamps) is joined to the pad through a bench link that `alter` sets to
# 1 mohm (protected) or 1 Tohm (the same LNA without protection), and the code
# is set by `alter` on the TRIM sources. For each code and state it runs AC
# from 0.1 to 20 GHz in 100 MHz steps (5.5 GHz alone without the link or
# with the pins open), forward and reverse, and .noise at
# 5.5 GHz (see rfmeas.tcl for the ports and formulas). The trim procedure
# (trim/trim.tcl) then finds the code with the highest S21 at 5.5 GHz (the
# exact pick). Production reads S21 code to code with a repeatability of
# eps = 0.01 dB (the bound on the difference of two averaged code readings),
# so every code within eps of the highest S21 is pickable, and the trimmed
# figures are each the worst over the pickable codes.
#
# Printed figures (name = number), at 5.5 GHz:
#   s21_db s11_db nf_db zesd_ohm penalty_db   each the worst over the pickable
#                    codes (least S21 and |Z_ESD|, largest S11, NF, penalty)
#   nf_penalty_db    NF protected less NF unprotected, the largest over them
#   penalty_mid_db   the penalty at the mid code 4
#   s11_band_db      worst S11 from 5.3 to 5.7 GHz at the code that makes it least
#   k_min delta_max  Rollett K and |Delta|, 0.1-20 GHz, every code (protected)
#   mu_min           the least Edwards-Sinsky mu, 0.1-20 GHz, every code
#                    (protected); unconditionally stable when above 1
#   code             the exact pick (highest S21; a tie goes to the lower code)
#   pickable_n       how many codes are pickable
#   pickable_lo pickable_hi   the lowest and highest pickable code
#   zpeak_code zpeak_ohm   the code of the largest |Z_ESD| and that |Z_ESD|
#   rp_ohm           the tank's parallel resistance, 1/Re Y_ESD at that code
#   gesd_ms          Re Y_ESD at the exact pick (mS)
#   x_pick           the detune of the exact pick, x = Im Y_ESD / Re Y_ESD
#                    (Y_ESD = (1 + jx)/Rp near resonance)
#   xstar            the pick's detune x*: the vertex of the parabola of S21
#                    against x through the best code and its two neighbours
#                    (the three end codes at an end of the bank)
#   xzpeak           the same vertex for |Z_ESD| against x around its peak code
#   xstar_off        xstar - xzpeak: how far the S21 search lands from the
#                    |Z| peak, in x
#   zesd_w02_ohm zesd_w05_ohm   the least |Z_ESD| over the codes within
#                    0.02 and 0.05 dB of the best S21 (looser testers)
#   zesd_open_ohm penalty_open_db   TRIM pins open (only their weak pulls)
#   im1_ma           M1's drain current (mA); the bench fails if it differs
#                    between codes or states by more than 1 nA
#
# Z_ESD is the admittance that protect adds at the pad: the input admittance
# with the link closed less the one with it open, Y = (1-S11)/(1+S11)/50.
#
# Options (for the project's own tests, not the product):
#   --both-closed    the "unprotected" state keeps the link closed too, so the
#                    penalty must read 0.00 dB in every sample.

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]

# the product's arguments (--top, --f0, --eps: benches/lib/deck.tcl)
set argv [deck::args $argv]
set f0 $deck::f0
# protected: 0.1 to 20 GHz in 100 MHz steps (f0, 5.5 or 5.8 GHz, is a point; K,
# |Delta| and the S11 band need the sweep); the other states need f0 alone
set sweep "lin 200 0.1e9 20e9"
set sweep_f0 "lin 1 $f0 $f0"
# production's repeatability (the difference of two averaged code readings):
# 0.01 dB for aretank, 0.005 dB for aretank58 (--eps)
set eps_db $deck::eps_db
# M1's drain current: the DC current of the source coil Ls.
set m1_probe "l.xdut.xlna.xls.l1#branch"

set both_closed [expr {"--both-closed" in $argv}]
set dir [deck::env SIGNOFF_DIR]
set vdd [deck::env SIGNOFF_VDD]
set temp [deck::env SIGNOFF_TEMP]

# states: p = protected (link closed), u = unprotected (link open),
#         o = protected with the TRIM pins open
set link_closed 1e-3
set link_open [expr {$both_closed ? 1e-3 : 1e12}]
set cases {}
foreach code {0 1 2 3 4 5 6 7} {
    lappend cases [list p $code $link_closed 1]
    lappend cases [list u $code $link_open 1]
}
lappend cases [list o 4 $link_closed 1e12]

set ctl {}
foreach c $cases {
    lassign $c state code rlink rtrim
    lappend ctl {*}[deck::rf_case $dir $state $code $rlink $rtrim $vdd \
        [expr {$state eq "p" ? $sweep : $sweep_f0}] $f0 1 $m1_probe]
}

deck::run $dir rf [list \
    "* aretank rf bench at $::env(SIGNOFF_CORNER) [expr {$both_closed ? {(link closed in both states)} : {}}]" \
    {*}[deck::includes] \
    {*}[deck::rf_dut $vdd $temp $link_closed] \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    {*}$ctl \
    ".endc" ".end"]

# ---- read every case ----
proc op_current {file} {
    set fh [open $file r]; set lines [split [string trim [read $fh]] "\n"]; close $fh
    set v [lindex [regexp -all -inline {\S+} [lindex $lines end]] end]
    if {[llength $lines] < 2 || ![string is double -strict $v]} { error "rf: no M1 current in $file" }
    return $v
}

foreach c $cases {
    lassign $c state code
    set rec($state$code) [rf::sparams $dir/${state}${code}_fwd.txt $dir/${state}${code}_rev.txt v(rfin) v(rfout)]
    set nf($state$code) [rf::nf_db [rf::read_inoise $dir/${state}${code}_noise.txt]]
    set im($state$code) [op_current $dir/${state}${code}_op.txt]
    set at($state$code) [rf::at $rec($state$code) $f0]
}

# M1's current must be the same in every case of the sample (one draw, no re-parse).
set i0 $im(p0)
foreach key [array names im] {
    if {abs($im($key) - $i0) > 1e-9} {
        error "rf: M1's current differs between cases in one sample: $key [format %.6g $im($key)] A against p0 [format %.6g $i0] A"
    }
}

proc s21db {key} { rf::db20 [dict get $::at($key) S21] }
proc yesd {code {state p}} {
    rf::c- [rf::yin [dict get $::at($state$code) S11]] [rf::yin [dict get $::at(u$code) S11]]
}
proc zesd {code {state p}} {
    set y [yesd $code $state]
    if {[rf::cabs $y] == 0} { return 1e12 }
    expr {1.0/[rf::cabs $y]}
}

set table [dict create]
foreach code {0 1 2 3 4 5 6 7} { dict set table $code [s21db p$code] }
set code [trim::pick $table]
set pickable [trim::pickable $table $eps_db]

proc worst {codes script {how max}} {
    set w ""
    foreach c $codes {
        set v [apply [list c $script] $c]
        if {$w eq "" || ($how eq "max" ? $v > $w : $v < $w)} { set w $v }
    }
    return $w
}
# With the link closed in both states the protection adds nothing between
# them: only the penalty (which must read 0.00 dB) means anything.
if {$both_closed} {
    puts [format "penalty_db = %.6g" [worst $pickable {expr {[s21db u$c] - [s21db p$c]}}]]
    puts [format "im1_ma = %.6g" [expr {1e3*$i0}]]
    exit 0
}

# per code: |Z_ESD|, the tank's detune x = Im Y / Re Y
foreach c {0 1 2 3 4 5 6 7} {
    lassign [yesd $c] g b
    if {$g <= 0} { error "rf: Re Y_ESD at code $c is not positive ([format %.4g $g] S)" }
    set zc($c) [zesd $c]
    set xc($c) [expr {$b / $g}]
}

# the three codes around c (the three end codes at an end of the bank)
proc around {c} {
    set lo [expr {min(max($c - 1, 0), 5)}]
    list $lo [expr {$lo + 1}] [expr {$lo + 2}]
}

set kmin ""; set dmax ""; set mumin ""; set band ""; set zpeak ""
foreach c {0 1 2 3 4 5 6 7} {
    lassign [rf::stability $rec(p$c) 0.1e9 20e9] k d mu
    if {$kmin eq "" || $k < $kmin} { set kmin $k }
    if {$dmax eq "" || $d > $dmax} { set dmax $d }
    if {$mumin eq "" || $mu < $mumin} { set mumin $mu }
    set b [rf::s11_worst_db $rec(p$c) [expr {$f0 - 0.2e9}] [expr {$f0 + 0.2e9}]]
    if {$band eq "" || $b < $band} { set band $b }
    if {$zpeak eq "" || $zc($c) > $zpeak} { set zpeak $zc($c); set zpeak_code $c }
}
set xs {}; set ys {}; set zs {}
foreach c [around $code] { lappend xs $xc($c); lappend ys [dict get $table $c] }
set xstar [trim::vertex $xs $ys]
set xs {}
foreach c [around $zpeak_code] { lappend xs $xc($c); lappend zs $zc($c) }
set xzpeak [trim::vertex $xs $zs]

set figures [list \
    s21_db [worst $pickable {s21db p$c} min] \
    s11_db [worst $pickable {rf::db20 [dict get $::at(p$c) S11]}] \
    nf_db [worst $pickable {set ::nf(p$c)}] \
    zesd_ohm [worst $pickable {set ::zc($c)} min] \
    penalty_db [worst $pickable {expr {[s21db u$c] - [s21db p$c]}}] \
    nf_penalty_db [worst $pickable {expr {$::nf(p$c) - $::nf(u$c)}}] \
    penalty_mid_db [expr {[s21db u4] - [s21db p4]}] \
    s11_band_db $band \
    k_min $kmin \
    delta_max $dmax \
    mu_min $mumin \
    code $code \
    pickable_n [llength $pickable] \
    pickable_lo [lindex $pickable 0] \
    pickable_hi [lindex $pickable end] \
    zpeak_code $zpeak_code \
    zpeak_ohm $zpeak \
    rp_ohm [expr {1.0/[lindex [yesd $zpeak_code] 0]}] \
    gesd_ms [expr {1e3*[lindex [yesd $code] 0]}] \
    x_pick $xc($code) \
    xstar $xstar \
    xzpeak $xzpeak \
    xstar_off [expr {$xstar - $xzpeak}] \
    zesd_w02_ohm [worst [trim::pickable $table 0.02] {set ::zc($c)} min] \
    zesd_w05_ohm [worst [trim::pickable $table 0.05] {set ::zc($c)} min] \
    zesd_open_ohm [zesd 4 o] \
    penalty_open_db [expr {[s21db u4] - [s21db o4]}] \
    im1_ma [expr {1e3*$i0}]]

puts "code   S21p(dB)  S21u(dB)   S11p(dB)  NFp(dB)  NFu(dB)  |Zesd|(ohm)      x  pickable"
foreach c {0 1 2 3 4 5 6 7} {
    puts [format "%4d %9.4f %9.4f %9.2f %8.3f %8.3f %9.1f %7.3f  %s" $c [s21db p$c] [s21db u$c] \
        [rf::db20 [dict get $at(p$c) S11]] $nf(p$c) $nf(u$c) $zc($c) $xc($c) \
        [expr {$c in $pickable ? "yes" : ""}]]
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
