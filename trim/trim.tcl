# trim.tcl: the production trim procedure of aretank.
#
# The tank's capacitor bank has eight codes (code = 4*TRIM2 + 2*TRIM1 + TRIM0).
# The procedure measures S21 at 5.5 GHz at every code and keeps the code with
# the highest S21, as a tester would. Equal S21 (to the printed resolution of
# 1e-6 dB) goes to the lower code: fewer switches closed, so the bank's switch
# loss is the least of the tied codes.
#
# trim::pick TABLE      TABLE is a dict code -> S21 in dB; returns the code.
#                       Fails unless every code 0..7 is there, once, with a number.
# trim::pickable TABLE EPS   the codes whose S21 lies within EPS dB of the
#                       highest (the best included), in code order: the codes
#                       that a tester whose two averaged code readings differ by
#                       at most EPS may pick. Production takes EPS = 0.01 dB.
# trim::vertex XS YS    the abscissa of the vertex of the parabola through three
#                       points (x, y), x distinct; fails unless it opens down.
#                       The rf bench fits S21 against the tank's detune x this
#                       way around the best code to find the pick's detune x*.
# trim::sweep MEASURE   calls {*}MEASURE CODE for the codes 0..7 in order, each
#                       returning S21 in dB, and returns {code table}.
#
# The tester's readings (RFOUT is not bonded: the tester reads the output of
# the receive chain that RFOUT drives, in dB, in one insertion; the chain's own
# gain cancels in differences between codes):
# trim::plan REF ROUNDS the order of the readings: in each round the reference
#                       code REF, then code 0, REF, code 1, REF, ..., code 7,
#                       REF: every code read between two readings of REF.
#                       ROUNDS rounds, one after the other.
# trim::relative REF ROUNDS READINGS   READINGS is the list of {code dB} pairs
#                       in the order read. Fails unless it follows the plan
#                       exactly (every reading there, of the planned code, with
#                       a number). Each code's reading less the mean of the two
#                       REF readings around it takes out the chain's gain and
#                       any drift linear in time; the mean over the rounds
#                       takes the readings' noise down by sqrt(ROUNDS). Returns
#                       the table code -> relative S21 (dB) for trim::pick.
# trim::rounds SIGMA1 EPS   the least count of rounds that holds the difference
#                       of two codes' relative values within EPS (dB) at three
#                       sigma, when one reading's repeatability is SIGMA1 (dB):
#                       a code's value (its reading less the mean of two
#                       reference readings) has variance 1.5 SIGMA1^2 a round;
#                       two codes that share no reference reading differ with
#                       3 SIGMA1^2 (two that share one, 2.5 SIGMA1^2), so
#                       3 SIGMA1 sqrt(3/N) <= EPS:  N >= 27 (SIGMA1/EPS)^2.

namespace eval trim {
    variable codes {0 1 2 3 4 5 6 7}
    variable tie_db 1e-6
}

proc trim::pick {table} {
    variable codes
    variable tie_db
    if {[catch {dict size $table}]} {
        error "trim: the sweep is not a table of code and S21"
    }
    set best ""
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "trim: the sweep has no S21 for code $code"
        }
        set s21 [dict get $table $code]
        if {![finite $s21]} {
            error "trim: code $code has no number for S21: '$s21'"
        }
        if {$best eq "" || $s21 > $bestS21 + $tie_db} {
            set best $code
            set bestS21 $s21
        }
    }
    foreach key [dict keys $table] {
        if {$key ni $codes} {
            error "trim: the sweep has a code that the bank does not: '$key'"
        }
    }
    return $best
}

proc trim::pickable {table eps} {
    variable codes
    if {![finite $eps] || $eps < 0} { error "trim: the window '$eps' is no bound in dB" }
    set best [pick $table]
    set top [dict get $table $best]
    set out {}
    foreach code $codes {
        if {$top - [dict get $table $code] <= $eps} { lappend out $code }
    }
    return $out
}

proc trim::vertex {xs ys} {
    if {[llength $xs] != 3 || [llength $ys] != 3} { error "trim: a vertex needs three points" }
    foreach v [concat $xs $ys] {
        if {![finite $v]} { error "trim: '$v' is no number" }
    }
    lassign $xs x1 x2 x3
    lassign $ys y1 y2 y3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} { error "trim: two points share an abscissa" }
    # y = a x^2 + b x + c through the three points (divided differences)
    set d1 [expr {($y2 - $y1) / double($x2 - $x1)}]
    set d2 [expr {($y3 - $y2) / double($x3 - $x2)}]
    set a [expr {($d2 - $d1) / double($x3 - $x1)}]
    if {$a >= 0} { error "trim: the three points do not open down (no maximum)" }
    set b [expr {$d1 - $a * ($x1 + $x2)}]
    return [expr {-$b / (2.0 * $a)}]
}

proc trim::finite {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}
}

proc trim::sweep {measure} {
    variable codes
    set table [dict create]
    foreach code $codes {
        dict set table $code [{*}$measure $code]
    }
    return [list [pick $table] $table]
}

proc trim::plan {ref rounds} {
    variable codes
    if {$ref ni $codes} { error "trim: the reference '$ref' is not a code of the bank" }
    if {![string is integer -strict $rounds] || $rounds < 1} { error "trim: '$rounds' is no count of rounds" }
    set out {}
    for {set r 0} {$r < $rounds} {incr r} {
        lappend out $ref
        foreach code $codes { lappend out $code $ref }
    }
    return $out
}

proc trim::relative {ref rounds readings} {
    variable codes
    set plan [plan $ref $rounds]
    if {[llength $readings] != [llength $plan]} {
        error "trim: [llength $readings] readings where the plan has [llength $plan]"
    }
    set i 0
    foreach p $plan r $readings {
        if {[llength $r] != 2} { error "trim: reading $i is not a code and a value: '$r'" }
        lassign $r code v
        if {$code ne $p} { error "trim: reading $i is of code '$code' where the plan reads code $p" }
        if {![finite $v]} { error "trim: reading $i (code $code) has no number: '$v'" }
        incr i
    }
    foreach code $codes { set sum($code) 0.0 }
    # per round: REF c0 REF c1 REF ... c7 REF, 17 readings
    set n [expr {2*[llength $codes] + 1}]
    for {set r 0} {$r < $rounds} {incr r} {
        set base [expr {$r*$n}]
        foreach code $codes k [lsearch -all $codes *] {
            set before [lindex $readings [expr {$base + 2*$k}] 1]
            set at [lindex $readings [expr {$base + 2*$k + 1}] 1]
            set after [lindex $readings [expr {$base + 2*$k + 2}] 1]
            set sum($code) [expr {$sum($code) + $at - 0.5*($before + $after)}]
        }
    }
    set table [dict create]
    foreach code $codes { dict set table $code [expr {$sum($code)/$rounds}] }
    return $table
}

proc trim::rounds {sigma1 eps} {
    if {![finite $sigma1] || $sigma1 <= 0} { error "trim: '$sigma1' is no reading repeatability in dB" }
    if {![finite $eps] || $eps <= 0} { error "trim: '$eps' is no window in dB" }
    set n [expr {int(ceil(27.0*($sigma1/$eps)**2 - 1e-9))}]
    expr {max($n, 1)}
}
