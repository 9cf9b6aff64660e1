# Runs every tcltest file in tests/ and ends with one line "N passed, N failed".
# A case listed in tests/known_misses.txt (file name and test name) that fails
# is printed as a listed miss and does not fail the run.
package require tcltest
set here [file dirname [file normalize [info script]]]
set known {}
if {[file exists $here/known_misses.txt]} {
    set fh [open $here/known_misses.txt]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^\s*([^#\s]\S*)\s+(\S+)} $line -> f t]} { lappend known "$f $t" }
    }
    close $fh
}
set passed 0; set failed 0; set misses {}
foreach file [lsort [glob -directory $here *.test]] {
    set out [exec tclsh $file -verbose e 2>@1]
    puts $out
    set tail [file tail $file]
    if {![regexp "$tail:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $out -> total p s f]} {
        puts "all.tcl: $tail gave no tcltest summary"
        incr failed
        continue
    }
    if {$total == 0} { puts "all.tcl: $tail ran no test"; incr failed; continue }
    incr passed $p
    set named [regexp -all -inline {==== (\S+) FAILED} $out]
    if {[llength $named]/2 != $f} { puts "all.tcl: $tail reported $f failed but named [expr {[llength $named]/2}]"; incr failed }
    foreach {-> name} $named {
        if {"$tail $name" in $known} { lappend misses "$tail $name" } else { incr failed }
    }
}
foreach m $misses { puts "listed miss (known, does not fail the run): $m" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
