# Known answers for the coils' R: one coil's R is the same in spice/coil.spice and
# in the Verilog-A model (model/aretank.va, its coils' equation model/coil.vams),
# R = 2*pi*fq*L/15, at the variant's values (L 1.124 nH, fq 5.8 GHz), within 1e-6
# relative; and a model compiled with 5.5 GHz in its coils (the old macro W0)
# while the card says 5.8 GHz is caught: its R is 5.2 % short.
#
# The model is compiled here from its sources (OpenVAF, into a temporary folder),
# so the test holds the source, not a stale build. Its R is read at DC, where a
# coil is its R alone: Lt from the pad (RFIN through the link glink) to the tank
# node X (held to VSS by the bleed's rb_g), Ld from VDD to the drain D (held to
# VSS by the core's ydd_g); both the link and the holds 1 nohm on the card.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root benches lib rfmeas.tcl]
set rf::echo_log 0
set dir [makeDirectory coil]
set pi [expr {acos(-1.0)}]

proc coil_r {l fq} { expr {2.0*$::pi*$fq*$l/15.0} }

# the values that an ngspice run prints as "name = value" (set numdgt=15)
proc printed {log names} {
    set out {}
    foreach n $names {
        if {![regexp -line "^\\s*$n\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "coil.test: the run printed no number for $n"
        }
        lappend out $v
    }
    return $out
}

# ngspice on spice/coil.spice: R at DC, and Q = Im Z / Re Z at fq
proc spice_coil {l fq} {
    set deck [join [list "* coil.spice alone" ".include $::root/spice/coil.spice" \
        "X1 a 0 coil l=$l fq=$fq" "Vin a 0 dc 1 ac 1" \
        ".control" "set numdgt=15" "op" "let r = -1/i(vin)" "print r" \
        "ac lin 1 $fq $fq" "let z = -1/i(vin)" "let q = imag(z)/real(z)" "print q" ".endc" ".end"] "\n"]
    set fh [open $::dir/spice_coil.sp w]; puts $fh $deck; close $fh
    printed [rf::ngspice $::dir/spice_coil.sp $::dir/spice_coil.log] {r q}
}

# OpenVAF on a copy of the model's sources in DIR (model/aretank.va and
# model/coil.vams, or the latter as given by COILTEXT)
proc compile_model {sub {coiltext ""}} {
    set d [file join $::dir $sub]
    file mkdir $d
    file copy -force $::root/model/aretank.va $d/aretank.va
    if {$coiltext eq ""} {
        file copy -force $::root/model/coil.vams $d/coil.vams
    } else {
        set fh [open $d/coil.vams w]; puts -nonewline $fh $coiltext; close $fh
    }
    if {[catch {exec openvaf $d/aretank.va -o $d/aretank.osdi 2>@1} msg]} { error "coil.test: OpenVAF failed: $msg" }
    if {![file exists $d/aretank.osdi]} { error "coil.test: OpenVAF wrote no $d/aretank.osdi" }
    return $d
}

# the compiled model's Lt and Ld at DC, the card's fq, lt_l and ld_l as given
proc model_coils {d fq lt ld} {
    set deck [join [list "* Lt and Ld of the compiled model at DC" \
        ".model mc aretank fq=$fq lt_l=$lt ld_l=$ld glink=1e9 rb_g=1e9 ydd_g=1e9 rbias_g=1e-6" \
        "Vin rfin 0 dc 1" "Vdd vdd 0 dc 0" "Viref iref 0 dc 0" \
        "Vt2 t2 0 dc 0" "Vt1 t1 0 dc 0" "Vt0 t0 0 dc 0" "Rout rfout 0 1k" \
        "N1 rfin rfout vdd 0 iref t2 t1 t0 mc" \
        ".control" "pre_osdi aretank.osdi" "set numdgt=15" \
        "op" "let rlt = -1/i(vin) - 2e-9" "print rlt" \
        "alter vin dc = 0" "alter vdd dc = 1" \
        "op" "let rld = -1/i(vdd) - 1e-9" "print rld" ".endc" ".end"] "\n"]
    set fh [open $d/coils.sp w]; puts $fh $deck; close $fh
    set pwd0 [pwd]; cd $d
    set rc [catch {rf::ngspice $d/coils.sp $d/coils.log} log]
    cd $pwd0
    if {$rc} { error $log }
    printed $log {rlt rld}
}

# the check: two R of one coil agree within 1e-6 relative, or the slip is named
proc same_r {what a b} {
    set rel [expr {abs($a - $b)/abs($b)}]
    if {$rel > 1e-6} { error [format "coil.test: %s is %.4g ohm against %.4g ohm, %.2f %% off" $what $a $b [expr {100.0*$rel}]] }
    return 1
}

set l58 1.124e-9
set fq58 5.8e9
set ld58 2.34e-9

test spice-coil-r {coil.spice at l = 1.124 nH, fq = 5.8 GHz: R = 2*pi*fq*L/15 at DC, Q = 15 at fq} -body {
    lassign [spice_coil $l58 $fq58] r q
    list [same_r "coil.spice's R" $r [coil_r $l58 $fq58]] [expr {abs($q - 15.0) <= 1e-6*15.0}]
} -result {1 1}
test model-coil-r {the compiled model's Lt and Ld with fq = 5.8 GHz on the card: R = 2*pi*fq*L/15, and Lt's R is coil.spice's} -body {
    set d [compile_model full]
    lassign [model_coils $d $fq58 $l58 $ld58] rlt rld
    lassign [spice_coil $l58 $fq58] rs
    list [same_r "the model's Lt" $rlt [coil_r $l58 $fq58]] [same_r "the model's Ld" $rld [coil_r $ld58 $fq58]] \
        [same_r "the model's Lt against coil.spice" $rlt $rs]
} -result {1 1 1}
test model-coil-r-55 {the same model with fq = 5.5 GHz on the card: the 5.5 GHz product's Lt, 2.88 ohm} -body {
    lassign [model_coils [file join $dir full] 5.5e9 1.25e-9 2.6e-9] rlt
    list [same_r "the model's Lt" $rlt [coil_r 1.25e-9 5.5e9]] [format %.3f $rlt]
} -result {1 2.880}
test model-coil-slip {a model whose coils compile 5.5 GHz, its card at 5.8 GHz: the R slip is caught (5.17 %)} -body {
    set fh [open $root/model/coil.vams]; set text [read $fh]; close $fh
    set n [regsub {(`define COIL_R\(l, fq\) \(2\.0\*`M_PI\*)\(fq\)} $text {\15.5e9} slipped]
    if {$n != 1} { error "coil.test: model/coil.vams has no COIL_R of the form this test slips" }
    set d [compile_model slip $slipped]
    lassign [model_coils $d $fq58 $l58 $ld58] rlt
    lassign [spice_coil $l58 $fq58] rs
    same_r "the model's Lt against coil.spice" $rlt $rs
} -returnCodes error -match glob -result {*Lt against coil.spice is 2.59 ohm against 2.731 ohm, 5.17 % off}

# every coil of the model takes the shared equation with the card's fq, and no
# frequency is compiled in elsewhere: no pi in the module itself (2*pi*f is the
# shared equation's) and no GHz literal but fq's default
test model-coils-shared {each of the model's four coil branches is `COIL(branch, L, fq), none written by hand, no pi and no GHz literal but fq's default} -body {
    set fh [open $root/model/aretank.va]; set text [read $fh]; close $fh
    regsub -all {//[^\n]*} $text "" code
    set branches [lsort [regexp -all -inline {\mb_\w+} [join [regexp -all -inline {branch\s*\([^)]*\)\s*b_\w+} $code]]]]
    set coils {}
    foreach {all br l} [regexp -all -inline {`COIL\(\s*(b_\w+)\s*,\s*(\w+)\s*,\s*fq\s*\)} $code] { lappend coils $br }
    set byhand [regexp -all {V\(\s*b_\w+\s*\)\s*<\+} $code]
    set lits {}
    foreach line [split $code "\n"] {
        if {([regexp {M_PI} $line] || [regexp {\m[0-9]+\.[0-9]+e9\M} $line]) && ![regexp {parameter real fq = 5\.5e9 } $line]} {
            lappend lits [string trim $line]
        }
    }
    list [llength $branches] [expr {[lsort $coils] eq $branches}] $byhand [regexp {`include "coil.vams"} $code] $lits
} -result {4 1 0 1 {}}

cleanupTests
