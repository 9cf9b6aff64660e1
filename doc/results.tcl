# results.tcl: writes the results table of README.md from the last sign-off run.
#
# usage: tclsh doc/results.tcl build/signoff/aretank README.md   (make results)
#
# Reads the run's spec/table.md and spec/values.csv (written by `signoff run`)
# and its report.json (verdict and signoff's version), takes the rows in the
# order of the configuration's [[spec]] entries, and replaces what lies between
# the lines "<!-- results: begin -->" and "<!-- results: end -->" of the README.
# Fails if the run is missing, or a row of the configuration is not in it.

if {[llength $argv] != 2} { puts stderr "usage: tclsh doc/results.tcl RUN_DIR README.md"; exit 2 }
lassign $argv run readme

proc slurp {path} {
    if {![file exists $path]} { puts stderr "results: $path is missing"; exit 1 }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# [[spec]] names and abouts, in order, from the limits file and the configuration
set specs {}
foreach conf {signoff/aretank.limits.toml signoff/aretank.toml} {
    set block ""
    foreach line [concat [split [slurp $conf] "\n"] {{[end]}}] {
        if {[string index $line 0] eq "\["} {
            if {$block ne ""} {
                if {![regexp -line {^name = "([^"]+)"} $block -> name] || ![regexp -line {^about = "([^"]+)"} $block -> about]} {
                    puts stderr "results: a \[\[spec\]\] of $conf has no name or about"; exit 1
                }
                lappend specs $name $about
            }
            set block [expr {$line eq {[[spec]]} ? "\n" : ""}]
        } elseif {$block ne ""} {
            append block $line "\n"
        }
    }
}

# table.md: | Row (about) | Limit | Worst | Unit | Where | Least | Greatest | Status |
foreach line [split [slurp $run/spec/table.md] "\n"] {
    set cells {}
    foreach c [split [string map {{\|} \x03} $line] |] { lappend cells [string trim [string map {\x03 |} $c]] }
    if {[llength $cells] == 10} { set tab([lindex $cells 1]) [lrange $cells 2 8] }
}
# values.csv: row,where,value,unit,netlist
foreach line [lrange [split [string trim [slurp $run/spec/values.csv]] "\n"] 1 end] {
    lassign [split $line ,] row where value
    if {$where eq "tt"} { set tt($row) $value }
}
regexp {"verdict":\s*"([A-Z]+)"} [slurp $run/report.json] -> verdict
regexp {"version":\s*"([^"]+)"} [slurp $run/report.json] -> version

set md [list \
    "From \`signoff run signoff/aretank.toml\` (signoff $version), run on\
     [clock format [file mtime $run/report.json] -format %Y-%m-%d -gmt 1], verdict $verdict;\
     the table is written by doc/results.tcl (\`make results\`). Every figure is from the\
     schematic with estimated wire loads: no cell is drawn yet. \"tt\" is the typical corner;\
     \"worst\" is over the five corners, and over the 20 mismatch samples or the MIM points where a row has them." \
    "" \
    "| row | about | limit | tt | worst | where | status |" \
    "|---|---|---|---|---|---|---|"]
foreach {name about} $specs {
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
    lappend md "| $name | $key | $limit | [string trim $t] | [string trim $w] | $where | $status |"
}

set text [slurp $readme]
if {![regexp -indices {<!-- results: begin -->\n} $text b] || ![regexp -indices {<!-- results: end -->} $text e]} {
    puts stderr "results: $readme has no results markers"; exit 1
}
set text "[string range $text 0 [lindex $b 1]][join $md \n]\n[string range $text [lindex $e 0] end]"
set fh [open $readme w]; puts -nonewline $fh $text; close $fh
