# rf.tcl: the small-signal bench of aretank and aretank58 (a signoff command
# bench; the product's arguments --top, --f0 and --eps of benches/lib/deck.tcl:
# f0 is 5.5 GHz for aretank, 5.8 GHz for aretank58).
#
# One ngspice run, one parse, so one mismatch draw: the protection (tank, bank,
# clamps) is joined to the pad through a bench link that `alter` sets to
# 1 mohm (protected) or 1 Tohm (the same LNA without protection), and the code
# is set by `alter` on the TRIM sources. For each code and state it runs AC
# from 0.1 to 20 GHz in 100 MHz steps (f0 alone without the link or
# with the pins open), forward and reverse, and .noise at
# f0 (see rfmeas.tcl for the ports and formulas). The trim procedure
# (trim/trim.tcl) then finds the code with the highest S21 at f0 (the
# exact pick). Production reads S21 code to code with a repeatability of
# eps (the bound on the difference of two averaged code readings: 0.01 dB for
# aretank, 0.005 dB for aretank58), so every code within eps of the highest
# S21 is pickable, and the trimmed figures are each the worst over the
# pickable codes.
#
# Printed figures (name = number), at f0:
#   s21_db s11_db nf_db zesd_ohm penalty_db   each the worst over the pickable
#                    codes (least S21 and |Z_ESD|, largest S11, NF, penalty)
#   nf_penalty_db    NF protected less NF unprotected, the largest over them
#   penalty_mid_db   the penalty at the mid code 4
#   s11_band_db      worst S11 from f0 - 0.2 to f0 + 0.2 GHz at the code that
#                    makes it least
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
#                    xstar, xzpeak and xstar_off are printed only where their
#                    parabolas open down: at an end of the bank S21 (or
#                    |Z_ESD|) may still rise through the three end codes (the
#                    vertex lies beyond the bank), and the bench then prints a
#                    note in their place, so that a row on them reads "not
#                    measured" there
#   zesd_w01_ohm zesd_w02_ohm zesd_w05_ohm   the least |Z_ESD| over the codes
#                    within 0.01, 0.02 and 0.05 dB of the best S21 (testers
#                    that read to those)
#   zesd_open_ohm penalty_open_db   TRIM pins open (only their weak pulls)
#   im1_ma           M1's drain current (mA); the bench fails if it differs
#                    between codes or states by more than 1 nA
#   vdc_v pad_dc_v   port 1's DC EMF (--vdc) and the pad's DC voltage at
#                    the exact pick
#
# Two trim cases. The figures above are the field case: the code re-trimmed
# at power-up at the operating conditions, the pick made in this run. The
# production case: production trims once, at the test conditions (27 C,
# 1.2 V, RFIN at 0 V DC; datasheet section 9), with the part's own process,
# MIM and mismatch draw (the corner's header), and the part then runs at the
# corner's temperature and supply (and at --vdc) on that code. A second,
# small ngspice run (deck::prod_search: S21 at f0 of each code, 8
# single-point AC runs each way, its temperature set by a .temp line after
# the header and checked in ngspice's log) gives the production set, the
# codes within eps of its highest S21; each figure is then the worst over
# that set of this run's per-code data:
#   prod_s21_db prod_nf_db prod_s11_db prod_zesd_ohm prod_penalty_db
#   prod_code        the production run's exact pick
#   prod_pickable_n prod_pickable_lo prod_pickable_hi   the production set's
#                    size and ends
#   prod_xstar_off   the production search's vertex (its S21 against this
#                    run's detunes x, around prod_code) less xzpeak: where
#                    the production pick lands from the |Z| peak as the
#                    part runs (the tank's x moves by about 0.01 from -40 to
#                    85 C, so the test run's own x would differ little);
#                    printed, as xstar, only where the parabola opens down
#   prod_temp_c      the temperature that ngspice reported for every
#                    analysis of the production run (the bench fails unless
#                    it is 27)
#   prod_check_db    at a corner that is itself at the test conditions (27 C,
#                    1.2 V, --vdc 0) alone: the largest difference of a code's
#                    S21 between the two runs; the bench fails above 1e-4 dB
#                    (the two runs must hold the same mismatch draw)
#
# Z_ESD is the admittance that protect adds at the pad: the input admittance
# with the link closed less the one with it open, Y = (1-S11)/(1+S11)/50.
#
# Options:
#   --vdc V          port 1's EMF at V volts DC (default 0): the pad, DC-grounded
#                    through Lt and the 1 kohm bleed at X, sits near V. The
#                    field case picks in this run; the production case is read
#                    at 0 V (the test conditions) and judged here, with V on.
# For the project's own tests, not the product:
#   --both-closed    the "unprotected" state keeps the link closed too, so the
#                    penalty must read 0.00 dB in every sample (no production
#                    run).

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
# M1's drain current: the DC current of the source coil Ls; and the pad's DC
set m1_probe "l.xdut.xlna.xls.l1#branch"
set op_probe "$m1_probe v(rfin)"

set both_closed 0
set vdc 0
set seen {}
while {[llength $argv]} {
    set argv [lassign $argv opt]
    if {$opt in $seen} { error "rf: $opt given twice" }
    lappend seen $opt
    switch -- $opt {
        --both-closed { set both_closed 1 }
        --vdc {
            if {![llength $argv]} { error "rf: --vdc needs a value" }
            set argv [lassign $argv vdc]
            if {![string is double -strict $vdc] || [regexp -nocase {nan|inf} $vdc] || abs($vdc) > 1.0} {
                error "rf: --vdc '$vdc' is no DC level from -1 to 1 V"
            }
        }
        default { error "rf: unknown option '$opt' (--vdc V, --both-closed; --top, --f0, --eps)" }
    }
}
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
        [expr {$state eq "p" ? $sweep : $sweep_f0}] $f0 1 $op_probe]
}

deck::run $dir rf [list \
    "* $deck::top rf bench at $::env(SIGNOFF_CORNER), RFIN at $vdc V DC [expr {$both_closed ? {(link closed in both states)} : {}}]" \
    {*}[deck::includes] \
    {*}[deck::rf_dut $vdd $temp $link_closed $vdc] \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    {*}$ctl \
    ".endc" ".end"]

# ---- read every case ----
# a vector of an op's wrdata file (its header: the scale, then the vectors)
proc op_value {file name} {
    set fh [open $file r]; set lines [split [string trim [read $fh]] "\n"]; close $fh
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    set row [regexp -all -inline {\S+} [lindex $lines end]]
    set k [lsearch -exact $head $name]
    if {[llength $lines] != 2 || $k < 1 || [llength $row] != [llength $head]} { error "rf: no $name in $file" }
    set v [lindex $row $k]
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "rf: no $name in $file ('$v')" }
    return $v
}

foreach c $cases {
    lassign $c state code
    set rec($state$code) [rf::sparams $dir/${state}${code}_fwd.txt $dir/${state}${code}_rev.txt v(rfin) v(rfout)]
    set nf($state$code) [rf::nf_db [rf::read_inoise $dir/${state}${code}_noise.txt]]
    set im($state$code) [op_value $dir/${state}${code}_op.txt $m1_probe]
    set vpad($state$code) [op_value $dir/${state}${code}_op.txt v(rfin)]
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
# the vertex against x of a figure (a dict code -> value) around a code, or ""
# where the three points do not open down (the figure still rising through
# the end codes of the bank: its vertex lies beyond the bank)
proc vertex_around {code values what} {
    set xs {}; set ys {}
    foreach c [around $code] { lappend xs $::xc($c); lappend ys [dict get $values $c] }
    if {[catch {trim::vertex $xs $ys} v]} {
        if {![string match "*do not open down*" $v]} { error $v $::errorInfo }
        puts "note: $what at codes [around $code] does not open down against x: no vertex"
        return ""
    }
    return $v
}
set xstar [vertex_around $code $table S21]
set xzpeak [vertex_around $zpeak_code [array get zc] |Z_ESD|]

# ---- the production case: the set read at the test conditions, judged here ----
lassign [deck::prod_search $dir $temp] prod_code prod_table prod_temp
set prod [trim::pickable $prod_table $eps_db]
set prod_xstar [vertex_around $prod_code $prod_table "the production run's S21"]
# at a corner that is itself at the test conditions the two runs are one
# circuit at one point: the same mismatch draw gives the same S21 code by code
set prod_check ""
if {abs($temp - $deck::test_temp) < 1e-9 && abs($vdd - $deck::test_vdd) < 1e-9 && abs($vdc - $deck::test_vdc) < 1e-12} {
    set prod_check 0.0
    foreach c {0 1 2 3 4 5 6 7} {
        set d [expr {abs([dict get $prod_table $c] - [dict get $table $c])}]
        if {$d > $prod_check} { set prod_check $d }
    }
    if {$prod_check > 1e-4} {
        error "rf: at the test conditions the production run's S21 differs from this run's by [format %.3g $prod_check] dB: not the same circuit or mismatch draw"
    }
}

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
    zesd_w01_ohm [worst [trim::pickable $table 0.01] {set ::zc($c)} min] \
    zesd_w02_ohm [worst [trim::pickable $table 0.02] {set ::zc($c)} min] \
    zesd_w05_ohm [worst [trim::pickable $table 0.05] {set ::zc($c)} min] \
    zesd_open_ohm [zesd 4 o] \
    penalty_open_db [expr {[s21db u4] - [s21db o4]}] \
    im1_ma [expr {1e3*$i0}] \
    vdc_v $vdc \
    pad_dc_v $vpad(p$code) \
    prod_s21_db [worst $prod {s21db p$c} min] \
    prod_s11_db [worst $prod {rf::db20 [dict get $::at(p$c) S11]}] \
    prod_nf_db [worst $prod {set ::nf(p$c)}] \
    prod_zesd_ohm [worst $prod {set ::zc($c)} min] \
    prod_penalty_db [worst $prod {expr {[s21db u$c] - [s21db p$c]}}] \
    prod_code $prod_code \
    prod_pickable_n [llength $prod] \
    prod_pickable_lo [lindex $prod 0] \
    prod_pickable_hi [lindex $prod end] \
    prod_temp_c $prod_temp]
if {$prod_check ne ""} { lappend figures prod_check_db $prod_check }
if {$xstar ne ""} { lappend figures xstar $xstar }
if {$xzpeak ne ""} { lappend figures xzpeak $xzpeak }
if {$xstar ne "" && $xzpeak ne ""} { lappend figures xstar_off [expr {$xstar - $xzpeak}] }
if {$prod_xstar ne "" && $xzpeak ne ""} { lappend figures prod_xstar_off [expr {$prod_xstar - $xzpeak}] }

puts "code   S21p(dB)  S21u(dB)   S11p(dB)  NFp(dB)  NFu(dB)  |Zesd|(ohm)      x  pickable  S21test(dB) production"
foreach c {0 1 2 3 4 5 6 7} {
    puts [format "%4d %9.4f %9.4f %9.2f %8.3f %8.3f %9.1f %7.3f  %-8s  %11.4f %s" $c [s21db p$c] [s21db u$c] \
        [rf::db20 [dict get $at(p$c) S11]] $nf(p$c) $nf(u$c) $zc($c) $xc($c) \
        [expr {$c in $pickable ? "yes" : ""}] [dict get $prod_table $c] [expr {$c in $prod ? "yes" : ""}]]
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
