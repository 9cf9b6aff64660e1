# The variant's block benches hold its values as their own .params (a plain deck
# cannot read another cell's instance line): benches/lna_alone58.sp (fq lg ls ld
# cbw cow cpw, named NAME58) and benches/protect_codes58.sp (fq lt). Each must
# equal the value that aretank58's Xcore line gives aretank_core
# (spice/aretank58.spice, read by deck::core_params), so that the block benches
# measure the variant as it stands.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib deck.tcl]

# the NAME58=VALUE words of a deck's .param lines, as {name value ...} with the
# suffix 58 dropped; the .csparam line is not one of them
proc deck58_params {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\.param\s} $line]} continue
        foreach {-> k v} [regexp -all -inline {(\w+)58\s*=\s*(\S+)} $line] {
            lappend out [string tolower $k] $v
        }
    }
    return $out
}
proc core58 {} {
    set deck::top aretank58
    set out {}
    foreach w [deck::core_params] {
        regexp {^(\w+)=(\S+)$} $w -> k v
        lappend out $k $v
    }
    return $out
}
# a value as a number (the SPICE scale suffixes of these values: n, u, f)
proc num {v} {
    if {[regexp -nocase {^([-+0-9.e]+)(n|u|f|p)?$} $v -> m s]} {
        return [expr {$m * [dict get {"" 1 n 1e-9 u 1e-6 f 1e-15 p 1e-12} [string tolower $s]]}]
    }
    error "no number: $v"
}
proc differ {deckfile names} {
    set core [core58]
    set mine [deck58_params $deckfile]
    set bad {}
    foreach n $names {
        if {![dict exists $mine $n]} { lappend bad "$n missing from the deck"; continue }
        if {![dict exists $core $n]} { lappend bad "$n missing from aretank58"; continue }
        set a [num [dict get $mine $n]]; set b [num [dict get $core $n]]
        if {abs($a - $b) > 1e-9 * abs($b)} { lappend bad "$n [dict get $mine $n] against [dict get $core $n]" }
    }
    return $bad
}

test lna-alone58-values {lna_alone58.sp's fq lg ls ld cbw cow cpw are aretank58's} -body {
    differ [file join $here .. benches lna_alone58.sp] {fq lg ls ld cbw cow cpw}
} -result {}
test protect-codes58-values {protect_codes58.sp's fq and lt are aretank58's} -body {
    differ [file join $here .. benches protect_codes58.sp] {fq lt}
} -result {}
test params-reader {the reader takes NAME58 words of .param lines alone} -body {
    set f [makeFile ".param fq58=5.8e9 lg58 = 1.81n\n.csparam mim_scale={cap_carea/1.5e-15}\n* .param lt58=9n\nX1 a b c lt58=7n\n" p58.sp]
    deck58_params $f
} -result {fq 5.8e9 lg 1.81n}
test params-differ {a value that differs is named} -body {
    set f [makeFile ".param fq58=5.8e9 lt58=1.25e-3\n" p58b.sp]
    differ $f {fq lt}
} -match glob -result {{lt 1.25e-3 against *}}

cleanupTests
