# cputime.tcl: the time each bench took in the last `signoff run`, from its logs.
#
# usage: tclsh tests/cputime.tcl build/signoff
#
# signoff writes, for every run of a bench (one corner or one mismatch sample),
# the command line to LOG.cmd as the run starts and the run's output to LOG as
# it goes. The time of a run is the last write of LOG less the write of
# LOG.cmd. Each run is one ngspice process on one thread (num_threads=1), so
# this elapsed time stands for its CPU time; runs of one bench go in parallel,
# so the sum below is CPU time, not the wall time of the whole run.
#
# Printed: one line a bench of each configuration, and one a planted fault
# (its reruns), with the number of runs and their summed time in seconds.
# Fails when the folder holds no run, or a run has no log.

if {[llength $argv] != 1} { puts stderr "usage: tclsh tests/cputime.tcl BUILD_SIGNOFF_DIR"; exit 2 }
set top [lindex $argv 0]
if {![file isdirectory $top]} { puts stderr "cputime: no folder $top"; exit 1 }

# Every LOG.cmd under DIR, at any depth.
proc cmds {dir} {
    set out [glob -nocomplain -types f -directory $dir *.log.cmd]
    foreach sub [glob -nocomplain -types d -directory $dir *] { lappend out {*}[cmds $sub] }
    return $out
}

set nruns 0
set bad 0
foreach conf [lsort [glob -nocomplain -types d -directory $top *]] {
    # signoff sim's own folders (NAME.sim.BENCH) are not the sign-off run
    if {[string match *.sim.* [file tail $conf]]} continue
    array unset sum
    array unset count
    foreach cmd [cmds $conf] {
        set rel [file split [string range $cmd [string length $conf]+1 end]]
        # spec/BENCH/RUN/LOG.cmd, or faults/FAULT/run/spec/BENCH/RUN/LOG.cmd
        if {[lindex $rel 0] eq "spec" && [llength $rel] == 4} {
            set key "bench [lindex $rel 1]"
        } elseif {[lindex $rel 0] eq "faults" && [lindex $rel 3] eq "spec" && [llength $rel] == 7} {
            set key "fault [lindex $rel 1] ([lindex $rel 4])"
        } else {
            continue
        }
        set log [string range $cmd 0 end-4]
        if {![file exists $log]} { puts "cputime: $log is missing"; incr bad; continue }
        # Tcl's file mtime has whole seconds: stat gives the nanoseconds
        lassign [split [exec stat -c %.9Y $log $cmd] "\n"] tl tc
        set t [expr {$tl - $tc}]
        if {![info exists sum($key)]} { set sum($key) 0.0; set count($key) 0 }
        set sum($key) [expr {$sum($key) + $t}]
        incr count($key)
        incr nruns
    }
    set total 0.0
    foreach key [lsort [array names sum]] {
        puts [format "%-14s %-44s %4d runs %8.1f s" [file tail $conf] $key $count($key) $sum($key)]
        set total [expr {$total + $sum($key)}]
    }
    if {[array size sum]} { puts [format "%-14s %-44s %13s %8.1f s" [file tail $conf] "all benches and faults" "" $total] }
}
if {$nruns == 0} { puts "cputime: no bench run under $top"; exit 1 }
exit [expr {$bad > 0}]
