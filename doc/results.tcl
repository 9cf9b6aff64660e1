# results.tcl: writes the results tables of README.md and of the datasheet
# (doc/datasheet.md) from the last sign-off runs.
#
# usage: tclsh doc/results.tcl FILE CONFIG RUN_DIR [CONFIG RUN_DIR ...]   (make results)
#
# For each configuration (its [[spec]] rows, with those of the files it
# includes, in order) reads the run's spec/table.md and spec/values.csv
# (written by `signoff run`) and its report.json (verdict and signoff's
# version), and writes one table; all of them replace what lies between the
# lines "<!-- results: begin -->" and "<!-- results: end -->" of FILE.
# Column "from": "extracted" where every run of the row simulated the drawn
# cells' extracted netlists, "schematic" where one ran on the schematic, and
# "model" for a row of the model bench (the Verilog-A model, its parameters
# from block runs of the extracted cells, against the extracted transistors).
# Fails if a run is missing, or a row of a configuration is not in its run.

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh doc/results.tcl README.md CONFIG RUN_DIR \[CONFIG RUN_DIR ...\]"; exit 2
}
set readme [lindex $argv 0]

source [file join [file dirname [info script]] runread.tcl]

# [[spec]] names, abouts and figures, in order, from a configuration and what it includes
proc specs {conf} {
    set text [runread::slurp $conf]
    set out {}
    if {[regexp -line {^include = (.*)$} $text -> inc]} {
        foreach f [regexp -all -inline {"[^"]+"} $inc] { lappend out {*}[specs [string trim $f \"]] }
    }
    set block ""
    foreach line [concat [split $text "\n"] {{[end]}}] {
        if {[string index $line 0] eq "\["} {
            if {$block ne ""} {
                if {![regexp -line {^name = "([^"]+)"} $block -> name] || ![regexp -line {^about = "([^"]+)"} $block -> about]
                    || ![regexp -line {^figure = "([^"]+)"} $block -> figure]} {
                    puts stderr "results: a \[\[spec\]\] of $conf has no name, about or figure"; exit 1
                }
                lappend out $name $about $figure
            }
            set block [expr {$line eq {[[spec]]} ? "\n" : ""}]
        } elseif {$block ne ""} {
            append block $line "\n"
        }
    }
    return $out
}

set md {}
foreach {conf run} [lrange $argv 1 end] {
    array unset tab; array unset tt; array unset net
    # table.md: | Row (about) | Limit | Worst | Unit | Where | Least | Greatest | Status |
    foreach line [split [runread::slurp $run/spec/table.md] "\n"] {
        set cells {}
        foreach c [split [string map {{\|} \x03} $line] |] { lappend cells [string trim [string map {\x03 |} $c]] }
        if {[llength $cells] == 10} { set tab([lindex $cells 1]) [lrange $cells 2 8] }
    }
    # values.csv: row,where,value,unit,netlist
    foreach line [runread::values $run] {
        lassign $line row where value unit netlist
        if {$where eq "tt"} { set tt($row) $value }
        set n [expr {$netlist eq "schematic" ? "schematic" : "extracted"}]
        if {![info exists net($row)] || $n eq "schematic"} { set net($row) $n }
    }
    set report [runread::report $run]
    set verdict [dict get $report verdict]; set version [dict get $report version]
    lappend md "### [file rootname [file tail $conf]]" "" \
        "From \`signoff run $conf\` (signoff $version), run on [dict get $report date], verdict $verdict." "" \
        "| row | about | limit | tt | worst | where | from | status |" \
        "|---|---|---|---|---|---|---|---|"
    foreach {name about figure} [specs $conf] {
        set key [string map {| \\|} $about]
        if {![info exists tab($about)]} { puts stderr "results: row $name is not in $run/spec/table.md"; exit 1 }
        lassign $tab($about) limit worst unit where least greatest status
        set t [expr {[info exists tt($name)] ? "[format %.5g $tt($name)] $unit" : ""}]
        # a row with no limit has no worst: its range is printed
        if {$limit eq "no limit" && $least ne ""} {
            set w "$least to $greatest $unit"; set where ""
        } else {
            set w [expr {$worst ne "" ? "$worst $unit" : ""}]
        }
        set n [expr {[info exists net($name)] ? $net($name) : ""}]
        if {$n ne "" && [string match model.* $figure]} { set n model }
        lappend md "| $name | $key | $limit | [string trim $t] | [string trim $w] | $where | $n | $status |"
    }
    lappend md ""
}

set intro "The tables are written by doc/results.tcl (\`make results\`) from the last runs named\
 under each. \"tt\" is the typical corner; \"worst\" is over the corners, and over the 20\
 mismatch samples or the MIM points where a row has them; \"from\" says whether the\
 figure comes from the drawn cells' extracted netlists, from the schematic, or from the\
 Verilog-A model (its parameters from block runs of the extracted cells, held against the\
 extracted transistors)."
runread::replace $readme results "$intro\n\n[join $md \n]"
