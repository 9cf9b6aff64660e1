# Known answers for the model's parameter extraction (benches/lib/modelfit.tcl),
# and the failures it must give on a swapped sign or port, a missing or garbled
# block-run file, and a SPICE level it can't read; the levels' parameters
# resolved through the hierarchy (tests/cases/levels_hier.spice and spice/), and
# the failures on a name that no level gives, an expression, a bare word, a
# parameter a level does not take and a level reached twice; the block runs'
# frequency set to the product's (fit::set_f0).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib rfmeas.tcl]
source [file join $here .. benches lib modelfit.tcl]
set rf::echo_log 0
set w0 $fit::w0
proc near {a b rel} { expr {abs($a - $b) <= $rel*abs($b)} }

# ngspice on the known networks at 5.5 GHz: the admittance into each from its
# source (the current into the network is -i(v))
set dir [makeDirectory modelfit]
set fh [open [file join $here cases oneports.cir]]; set net [read $fh]; close $fh
set deck [join [list "* modelfit test networks" $net ".control" "set wr_singlescale" "set wr_vecnames" \
    "ac lin 1 5.5e9 5.5e9" "wrdata $dir/fwd.txt i(va) i(vb) i(vc1) i(vc2)" \
    "alter vc1 ac = 0" "alter vc2 ac = 1" \
    "ac lin 1 5.5e9 5.5e9" "wrdata $dir/rev.txt i(vc1) i(vc2)" ".endc" ".end"] "\n"]
set fh [open $dir/t.sp w]; puts $fh $deck; close $fh
rf::ngspice $dir/t.sp $dir/t.log
lassign [fit::y_at $dir/fwd.txt {i(va) i(vb) i(vc1) i(vc2)}] ia ib ic1 ic2
lassign [fit::y_at $dir/rev.txt {i(vc1) i(vc2)}] rc1 rc2
set ya [rf::cscale $ia -1]; set yb [rf::cscale $ib -1]
set y11 [rf::cscale $ic1 -1]; set y21 [rf::cscale $ic2 -1]; set y22 [rf::cscale $rc2 -1]

test series-rc {a 2 ohm, 1 pF series RC reads back within 1 %} -body {
    lassign [fit::series_rc $ya] r c
    expr {[near $r 2.0 0.01] && [near $c 1e-12 0.01]}
} -result 1
test parallel-gc {a 1 kohm, 100 fF parallel RC reads back within 1 %} -body {
    lassign [fit::parallel_gc $yb] g c
    expr {[near $g 1e-3 0.01] && [near $c 100e-15 0.01]}
} -result 1
test series-rc-wrong-form {the parallel RC is not taken for a series one: its series R is not 1 kohm} -body {
    lassign [fit::series_rc $yb] r c
    expr {[near $r 1000.0 0.1]}
} -result 0
test twoport {the pi network: 5 ohm + 2 pF in series, 30 fF at port 1, 70 fF at port 2} -body {
    lassign [fit::twoport $y11 $y21 $y22] ys y1 y2
    lassign [fit::series_rc $ys] r c
    lassign [fit::parallel_gc $y1] g1 c1
    lassign [fit::parallel_gc $y2] g2 c2
    expr {[near $r 5.0 0.01] && [near $c 2e-12 0.01] && [near $c1 30e-15 0.01] && [near $c2 70e-15 0.01]}
} -result 1
test twoport-swapped {ports swapped, the shunts come back swapped (70 fF at port 1)} -body {
    lassign [fit::twoport $y22 $y21 $y11] ys y1 y2
    lassign [fit::parallel_gc $y1] g1 c1
    near $c1 70e-15 0.01
} -result 1
test coupled {a cell of two shunts with no coupling: the shunts come back, the coupling is zero} -body {
    set y1 [list 1e-4 [expr {$w0*30e-15}]]; set y2 [list 2e-4 [expr {$w0*70e-15}]]
    lassign [fit::coupled $y1 {-0.0 -0.0} $y2] ys a b
    list [expr {[rf::cabs $ys] == 0}] [near [lindex $a 1] [lindex $y1 1] 1e-12] [near [lindex $b 0] 2e-4 1e-12]
} -result {1 1 1}
test coupled-pi {on the pi network it splits as twoport does} -body {
    expr {[fit::coupled $y11 $y21 $y22] eq [fit::twoport $y11 $y21 $y22]}
} -result 1
test twoport-open {an element with no series path fails} -body {
    fit::twoport $y11 {-0.0 -0.0} $y22
} -returnCodes error -match glob -result {*no series path*}
test series-rc-sign {a current read with the wrong sign is caught (not capacitive)} -body {
    fit::series_rc [rf::cscale $ya -1]
} -returnCodes error -match glob -result {*not capacitive*}
test parallel-gc-sign {a negative conductance is caught} -body {
    fit::parallel_gc [rf::cscale $yb -1]
} -returnCodes error -match glob -result {*negative conductance*}

# the bank: a known base and three unequal units, in both orders of the bits
proc yon {ron cu} { rf::c/ {1 0} [list $ron [expr {-1.0/($::w0*$cu)}]] }
proc yoff {coff cu} { list 0.0 [expr {$::w0*$cu*$coff/($cu + $coff)}] }
set cu {41e-15 82e-15 164e-15}
set ron {12.0 6.0 3.0}
set coff {20e-15 40e-15 80e-15}
set base [list 2e-6 [expr {$w0*0.45e-12}]]
set dy {}
foreach r $ron c $coff u $cu { lappend dy [rf::c- [yon $r $u] [yoff $c $u]] }
proc bank_of {base dy} {
    set ys {}
    foreach code {0 1 2 3 4 5 6 7} {
        set y $base
        foreach k {0 1 2} d $dy { if {($code >> $k) & 1} { set y [rf::c+ $y $d] } }
        lappend ys $y
    }
    return $ys
}
test bank-fit {the bank's base and each unit's change come back from the eight codes} -body {
    lassign [fit::bank [bank_of $base $dy]] b d resid
    set ok [expr {$resid < 1e-12 && [near [lindex $b 1] [lindex $base 1] 1e-9]}]
    foreach x $d y $dy { set ok [expr {$ok && [near [lindex $x 0] [lindex $y 0] 1e-9] && [near [lindex $x 1] [lindex $y 1] 1e-9]}] }
    set ok
} -result 1
test bank-bit-order {bits reversed (unit 2 where unit 0 was), the fit follows the bits} -body {
    lassign [fit::bank [bank_of $base [lreverse $dy]]] b d resid
    near [lindex $d 0 0] [lindex $dy 2 0] 1e-9
} -result 1
test bank-codes {a bank of seven codes fails} -body {
    fit::bank [lrange [bank_of $base $dy] 0 6]
} -returnCodes error -match glob -result {*eight codes*}
test unit-fit {each unit's Ron and Coff come back from its change and its Cu} -body {
    set ok 1
    foreach d $dy u $cu r $ron c $coff {
        lassign [fit::unit $d $u] r1 c1
        set ok [expr {$ok && [near $r1 $r 1e-6] && [near $c1 $c 1e-6]}]
    }
    set ok
} -result 1
test unit-sign {a unit read with closed and open swapped is caught} -body {
    fit::unit [rf::cscale [lindex $dy 0] -1] [lindex $cu 0]
} -returnCodes error -match glob -result {*swapped*}
test unit-cu {a unit with the wrong Cu (half) is caught: it can't give that change} -body {
    fit::unit [lindex $dy 2] [expr {[lindex $cu 2]/2}]
} -returnCodes error -result * -match glob

# block-run files: missing, garbled, another frequency, a missing vector
test file-missing {a missing block-run file fails} -body {
    fit::y_at $dir/none.txt {i(va)}
} -returnCodes error -match glob -result {*no result file*}
test file-garbled {a garbled row fails} -body {
    set fh [open $dir/garbled.txt w]
    puts $fh " frequency       i(va)           i(va)\n 5.50000000e+09 -9.2e-03 x"
    close $fh
    fit::y_at $dir/garbled.txt {i(va)}
} -returnCodes error -match glob -result {*no number*}
test file-short {a row short of a number fails} -body {
    set fh [open $dir/short.txt w]
    puts $fh " frequency       i(va)           i(va)\n 5.50000000e+09 -9.2e-03"
    close $fh
    fit::y_at $dir/short.txt {i(va)}
} -returnCodes error -match glob -result {*row of 2 numbers*}
test file-frequency {a file at another frequency fails} -body {
    set fh [open $dir/f.txt w]
    puts $fh " frequency       i(va)           i(va)\n 5.00000000e+09 -9.2e-03 1e-3"
    close $fh
    fit::y_at $dir/f.txt {i(va)}
} -returnCodes error -match glob -result {*not one point*}
test file-vector {a file without the vector asked for fails} -body {
    fit::y_at $dir/fwd.txt {i(vz)}
} -returnCodes error -match glob -result {*no vector i(vz)*}

# the SPICE level reader
test spice-num {SPICE numbers with their suffixes} -body {
    expr {[near [fit::spice_num 60f] 60e-15 1e-12] && [near [fit::spice_num 1.25n] 1.25e-9 1e-12]
        && [near [fit::spice_num 1meg] 1e6 1e-12] && [near [fit::spice_num 1m] 1e-3 1e-12]
        && [fit::spice_num 2.5] == 2.5}
} -result 1
test spice-num-bad {a word is no number} -body {
    fit::spice_num {{rcl}}
} -returnCodes error -match glob -result {*no SPICE number*}
test levels {a level's ports, parameters, and each element's nodes and values} -body {
    set lv [fit::read_levels $here cases/levels_good.spice]
    list [dict get $lv demo ports] [dict get $lv demo params] \
        [dict get $lv demo elements XC1 nodes] [dict get $lv demo elements XC1 model] \
        [dict get $lv demo elements XL1 params l] [dict get $lv demo elements Rs params value] \
        [lsort [dict keys [dict get $lv demo elements]]]
} -result {{IN OUT VSS} {rx 2.5} {IN MID} cap_cmim 1.25n {{rx}} {Rs XC1 XL1 XW}}
test levels-source {an ideal source in a level is refused} -body {
    fit::read_levels $here cases/levels_source.spice
} -returnCodes error -match glob -result {*does not know*}
test levels-missing {a missing level file fails} -body {
    fit::read_levels $here cases/none.spice
} -returnCodes error -result * -match glob

# the parameters a Verilog-A module declares
test va-params {every parameter, over lines and past comments and an attribute, in order} -body {
    fit::va_params [file join $here cases va_params.va]
} -result {view ga ca lb rb}
test va-params-none {a file that declares no parameter fails} -body {
    fit::va_params [file join $here cases levels_good.spice]
} -returnCodes error -match glob -result {*declares no parameter*}
test va-params-missing {a missing Verilog-A file fails} -body {
    fit::va_params [file join $here cases none.va]
} -returnCodes error -match glob -result {*no Verilog-A file*}

# the levels' parameters, resolved through the hierarchy (the model bench's
# fit::level_ctx, fit::level_params, fit::instance_params, fit::resolve_line)
set hier [fit::read_levels $here cases/levels_hier.spice]
proc hier_ctx {words} {
    set c [fit::level_ctx $::hier core $words "the top"]
    fit::level_params $::hier core $c {sub}
}
test levels-continued {a continued line with a comment between and an inline comment is read whole} -body {
    dict get $hier sub elements XL line
} -result {XL A B coil l={lt} fq={fq}}
test resolve-known {core given fq and lt by the top: sub gets them, its own cw from core's default and rarm its own} -body {
    set ctx [hier_ctx {fq=5.8e9 lt=1.124n}]
    dict get $ctx sub
} -result {lt 1.124n fq 5.8e9 cw 10u rarm 0.22}
test resolve-coil {the coil's L and fq, passed down two levels, over coil's defaults} -body {
    set ctx [hier_ctx {fq=5.8e9 lt=1.124n}]
    set cp [fit::instance_params $hier sub XL [dict get $ctx sub]]
    list [dict get $cp l] [dict get $cp fq]
} -result {1.124n 5.8e9}
test resolve-defaults {nothing given: every level's own defaults as passed down} -body {
    set ctx [hier_ctx {}]
    set cp [fit::instance_params $hier sub XL [dict get $ctx sub]]
    list [dict get $cp l] [dict get $cp fq] [dict get $ctx sub cw]
} -result {1.25n 5.5e9 10u}
test resolve-line {a copied line: each {name} replaced, the rest kept} -body {
    set ctx [hier_ctx {cw=57u}]
    list [fit::resolve_line [dict get $hier sub elements XC line] [dict get $ctx sub] sub/XC] \
        [fit::resolve_line [dict get $hier sub elements Rarm line] [dict get $ctx sub] sub/Rarm]
} -result {{XC A VSS cap_cmim w=57u l=57u m=1} {Rarm A B 0.22}}
test resolve-unresolved {a name that no level gives fails, naming it} -body {
    set c [fit::level_ctx $hier orphan {} orphan]
    fit::resolve_line [dict get $hier orphan elements XC line] $c orphan/XC
} -returnCodes error -match glob -result {*orphan/XC: the parameter cx is not resolved*}
test resolve-expression {an expression is refused} -body {
    set c [fit::level_ctx $hier expr {} expr]
    fit::resolve_line [dict get $hier expr elements XC line] $c expr/XC
} -returnCodes error -match glob -result {*is an expression*}
test resolve-bare {a bare name is refused, not taken for a value} -body {
    set c [fit::level_ctx $hier bare {} bare]
    fit::resolve_line [dict get $hier bare elements XC line] $c bare/XC
} -returnCodes error -match glob -result {*'w' is no number and no \{parameter\}*}
test resolve-unknown-given {a level given a parameter it does not take fails} -body {
    fit::level_ctx $hier core {lq=1n} "the top"
} -returnCodes error -match glob -result {*gives core the parameter lq, which core does not take*}
test resolve-given-not-number {a value given from above that is no number fails} -body {
    fit::level_ctx $hier core {lt={lt}} "the top"
} -returnCodes error -match glob -result {*not resolved*}
test resolve-twice {a level reached twice fails} -body {
    fit::level_params $hier twice {} {sub}
} -returnCodes error -match glob -result {*level sub is reached twice*}

# the project's own levels: aretank_core given the variant's fq and Lt passes them
# to protect's Lt and to every coil of lna, and every line of every level resolves
test resolve-levels {spice/: fq and lt given to aretank_core reach Xlt and lna's coils; every line resolves} -body {
    set root [file normalize [file join $here ..]]
    set lv [fit::read_levels $root {spice/aretank.spice spice/protect.spice spice/lna.spice spice/coil.spice}]
    set c [fit::level_ctx $lv aretank_core {fq=5.8e9 lt=1.124n} "aretank58's Xcore"]
    set ctx [fit::level_params $lv aretank_core $c {protect protect_xnode lna}]
    set left 0
    foreach sub {aretank_core protect protect_xnode lna} {
        dict for {inst e} [dict get $lv $sub elements] {
            if {[regexp {[{}]} [fit::resolve_line [dict get $e line] [dict get $ctx $sub] $sub/$inst]]} { incr left }
        }
    }
    set lt [fit::instance_params $lv protect Xlt [dict get $ctx protect]]
    set fqs {}
    foreach inst {XLg XLs XLd} { lappend fqs [dict get [fit::instance_params $lv lna $inst [dict get $ctx lna]] fq] }
    list [dict get $lt l] [dict get $lt fq] $fqs [dict get $ctx lna rarm] $left
} -result {1.124n 5.8e9 {5.8e9 5.8e9 5.8e9} 0.22 0}

# the block runs' frequency follows the product's
test set-f0 {fit::set_f0 5.8e9 sets f0 and w0; a garbled frequency fails} -body {
    set old $fit::f0
    fit::set_f0 5.8e9
    set r [list $fit::f0 [near $fit::w0 [expr {2*acos(-1)*5.8e9}] 1e-12] [catch {fit::set_f0 -1}] [catch {fit::set_f0 abc}]]
    fit::set_f0 $old
    set r
} -result {5800000000.0 1 1 1}

cleanupTests
