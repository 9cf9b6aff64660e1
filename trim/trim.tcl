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
# trim::sweep MEASURE   calls {*}MEASURE CODE for the codes 0..7 in order, each
#                       returning S21 in dB, and returns {code table}.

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
