# corners.tcl: writes a table of some rows' figures at each corner, from a
# sign-off run's spec/values.csv, into FILE between the lines
# "<!-- MARK: begin -->" and "<!-- MARK: end -->" (make results: the
# datasheet's table of the model's agreement).
#
# usage: tclsh doc/corners.tcl FILE MARK RUN_DIR ROW ...
#
# One line a corner (tt, ss_cold, ss_hot, ff_cold, ff_hot, as in the limits
# file), one column a row, each cell the row's figure at that corner with its
# unit ("–" where the row runs at fewer corners, such as power at tt alone).
# Fails if the run is missing, a row has no figure at any corner, or the
# markers are not in FILE.

if {[llength $argv] < 4} { puts stderr "usage: tclsh doc/corners.tcl FILE MARK RUN_DIR ROW ..."; exit 2 }
lassign $argv file mark run
set rows [lrange $argv 3 end]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

source [file join [file dirname [info script]] runread.tcl]
foreach line [runread::values $run] {
    lassign $line row where value unit
    if {$row in $rows && $where in $corners} { set v($row,$where) [list $value $unit] }
}
set report [runread::report $run]
foreach r $rows {
    set any 0
    foreach c $corners { if {[info exists v($r,$c)]} { set any 1 } }
    if {!$any} { puts stderr "corners: row $r has no figure in $run"; exit 1 }
}
set md [list "From \`signoff run\` of [file tail $run] (signoff [dict get $report version]), run on\
 [dict get $report date]; written by doc/corners.tcl (\`make results\`)." "" \
    "| corner | [join $rows { | }] |" "|---[string repeat {|---} [llength $rows]]|"]
foreach c $corners {
    set cells {}
    foreach r $rows {
        if {![info exists v($r,$c)]} { lappend cells "–"; continue }
        lassign $v($r,$c) value unit
        lappend cells [string trim "[format %.4g $value] $unit"]
    }
    lappend md "| $c | [join $cells { | }] |"
}
runread::replace $file $mark "[join $md \n]\n"
