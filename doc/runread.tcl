# runread.tcl: reading a sign-off run folder and writing a table between a
# file's markers, shared by doc/results.tcl and doc/corners.tcl.
#
# runread::slurp PATH         the text of a file; exits 1 if it is missing
# runread::values RUN         the rows of RUN/spec/values.csv (written by
#                             `signoff run`), each {row where value unit netlist}
# runread::report RUN         {verdict V version V date YYYY-MM-DD} from
#                             RUN/report.json (date: the file's time, UTC)
# runread::replace FILE MARK TEXT
#                             FILE with TEXT between the lines
#                             "<!-- MARK: begin -->" and "<!-- MARK: end -->";
#                             exits 1 if the markers are missing
# Each error names the script that called (the caller's argv0).

namespace eval runread {
    variable who [file rootname [file tail $::argv0]]
}

proc runread::fail {msg} {
    variable who
    puts stderr "$who: $msg"
    exit 1
}

proc runread::slurp {path} {
    if {![file exists $path]} { fail "$path is missing" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

proc runread::values {run} {
    set out {}
    foreach line [lrange [split [string trim [slurp $run/spec/values.csv]] "\n"] 1 end] {
        lappend out [lrange [split $line ,] 0 4]
    }
    return $out
}

proc runread::report {run} {
    set text [slurp $run/report.json]
    if {![regexp {"verdict":\s*"([A-Z]+)"} $text -> verdict] || ![regexp {"version":\s*"([^"]+)"} $text -> version]} {
        fail "$run/report.json has no verdict or version"
    }
    list verdict $verdict version $version \
        date [clock format [file mtime $run/report.json] -format %Y-%m-%d -gmt 1]
}

proc runread::replace {file mark body} {
    set text [slurp $file]
    if {![regexp -indices "<!-- $mark: begin -->\n" $text b] || ![regexp -indices "<!-- $mark: end -->" $text e]} {
        fail "$file has no $mark markers"
    }
    set text "[string range $text 0 [lindex $b 1]]$body[string range $text [lindex $e 0] end]"
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
}
