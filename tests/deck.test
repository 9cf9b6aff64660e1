# Known answers for the command benches' product arguments (benches/lib/deck.tcl):
# deck::args (--top, --f0, --eps taken out of a bench's arguments, the rest
# returned; a value given twice, a bad value or a top cell without its file
# fails), deck::core_params (the parameters that a top cell's Xcore line gives
# aretank_core: tests/cases/top_cell.spice; a cell without one Xcore of
# aretank_core fails: tests/cases/top_cell_bad.spice), deck::run_temps (the
# temperatures that ngspice reports, which the rf bench's production run is
# held to) and the port's DC level (rf::ports).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib deck.tcl]
set rf::echo_log 0
set cases [file join $here cases]

# each test starts from the defaults
proc fresh {} { set deck::top aretank; set deck::f0 5.5e9; set deck::eps_db 0.01 }

# ---- deck::args ----
test args-defaults {no product argument: aretank, 5.5 GHz, 0.01 dB, the rest returned} -body {
    fresh
    list [deck::args {--volts 500}] $deck::top $deck::f0 $deck::eps_db
} -result {{--volts 500} aretank 5.5e9 0.01}
test args-variant {the variant's arguments among a bench's own, in any order} -body {
    fresh
    list [deck::args {--vdc 0.1 --top aretank58 --eps 0.005 --both-closed --f0 5.8e9}] $deck::top $deck::f0 $deck::eps_db
} -result {{--vdc 0.1 --both-closed} aretank58 5.8e9 0.005}
test args-twice {an option given twice fails} -body {
    fresh
    deck::args {--f0 5.8e9 --f0 5.5e9}
} -returnCodes error -match glob -result {*--f0 given twice*}
test args-twice-top {--top given twice fails, even with the same value} -body {
    fresh
    deck::args {--top aretank --top aretank}
} -returnCodes error -match glob -result {*--top given twice*}
test args-bad-f0 {a frequency that is no number fails} -body {
    fresh
    deck::args {--f0 5.8GHz}
} -returnCodes error -match glob -result {*no positive number*}
test args-negative-eps {a window that is not positive fails} -body {
    fresh
    deck::args {--eps -0.01}
} -returnCodes error -match glob -result {*no positive number*}
test args-nan {nan is no number} -body {
    fresh
    deck::args {--eps nan}
} -returnCodes error -match glob -result {*no positive number*}
test args-no-value {an option without its value fails} -body {
    fresh
    deck::args {--volts 500 --top}
} -returnCodes error -match glob -result {*needs a value*}
test args-missing-top {a top cell without its file spice/NAME.spice fails} -body {
    fresh
    deck::args {--top aretank59}
} -returnCodes error -match glob -result {*no top cell 'aretank59'*}
test args-top-path {a top cell that is a path fails} -body {
    fresh
    deck::args {--top ../spice/aretank}
} -returnCodes error -match glob -result {*no top cell*}
test args-failed-keeps {a failed call leaves the defaults where it failed before setting them} -body {
    fresh
    catch {deck::args {--f0 x}}
    list $deck::top $deck::f0 $deck::eps_db
} -result {aretank 5.5e9 0.01}

# ---- deck::core_params ----
test core-params-variant {the Xcore line's parameters but rcl, continued over a comment, inline comment dropped} -body {
    fresh; set deck::top demo58
    deck::core_params $cases/top_cell.spice
} -result {fq=5.8e9 lt=1.124n lg=1.8n}
test core-params-other-cell {each cell's own line, not another's} -body {
    fresh; set deck::top demo
    deck::core_params $cases/top_cell.spice
} -result {lt=9n}
test core-params-defaults {a core on its defaults gives no parameter} -body {
    fresh; set deck::top plain
    deck::core_params $cases/top_cell.spice
} -result {}
test core-params-aretank {aretank's own file: its core takes the defaults} -body {
    fresh
    deck::core_params
} -result {}
test core-params-aretank58 {aretank58's file gives its core the variant's fq and coils} -body {
    fresh; set deck::top aretank58
    set p [deck::core_params]
    list [lsearch -inline -glob $p fq=*] [expr {[llength [lsearch -all -glob $p lt=*]] == 1}] [expr {[lsearch -glob $p rcl=*] < 0}]
} -result {fq=5.8e9 1 1}
test core-params-no-xcore {a top cell without an Xcore line fails} -body {
    fresh; set deck::top nocore
    deck::core_params $cases/top_cell_bad.spice
} -returnCodes error -match glob -result {*0 instances Xcore*}
test core-params-other-core {an Xcore of another cell than aretank_core fails} -body {
    fresh; set deck::top othercore
    deck::core_params $cases/top_cell_bad.spice
} -returnCodes error -match glob -result {*not aretank_core*}
test core-params-two {two Xcore lines (either case) fail} -body {
    fresh; set deck::top twocores
    deck::core_params $cases/top_cell_bad.spice
} -returnCodes error -match glob -result {*2 instances Xcore*}
test core-params-no-subckt {a file without the top cell's subckt fails} -body {
    fresh; set deck::top demo58
    deck::core_params $cases/top_cell_bad.spice
} -returnCodes error -match glob -result {*defines subckt demo58 0 times*}
test core-params-no-file {a missing file fails} -body {
    fresh
    deck::core_params $cases/no_such_top.spice
} -returnCodes error -match glob -result {*no top-cell file*}

# ---- the test conditions and the reported temperature ----
test test-conditions {production's test conditions: 27 C, 1.2 V, RFIN at 0 V DC} -body {
    list $deck::test_temp $deck::test_vdd $deck::test_vdc
} -result {27 1.2 0}
test run-temps {every analysis's temperature, in order} -body {
    deck::run_temps "Circuit: x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
} -result {27.000000 85.000000}
test run-temps-none {a log without an analysis gives none (the production run fails on fewer than 16)} -body {
    deck::run_temps "Circuit: x\nNote: no analysis\n"
} -result {}
test run-temps-override {ngspice takes the last .temp: a header's 85 C, then 27 C, runs at 27 C} -body {
    set d [makeDirectory deck_temp]
    set fh [open $d/header.spice w]; puts $fh ".temp 85"; close $fh
    set fh [open $d/t.sp w]
    puts $fh "* .temp after a header\n.include $d/header.spice\n.temp 27\nR1 a 0 1k tc1=0.01\nV1 a 0 dc 1\n.control\nop\nprint i(v1)\n.endc\n.end"
    close $fh
    set log [rf::ngspice $d/t.sp $d/t.log]
    list [deck::run_temps $log] [regexp {i\(v1\) = -1\.00000e-03} $log]
} -result {27.000000 1}

# ---- the port's DC level ----
test ports-dc {port 1's EMF carries the DC level; 0 by default} -body {
    list [lindex [split [rf::ports rfin rfout 27] "\n"] 1] [lindex [split [rf::ports rfin rfout 27 0.2] "\n"] 1]
} -result {{Vport1 port1_emf 0 dc 0 ac 1} {Vport1 port1_emf 0 dc 0.2 ac 1}}
test ports-dc-bad {a DC level that is no number fails} -body {
    rf::ports rfin rfout 27 0.2V
} -returnCodes error -match glob -result {*no number*}
test rf-dut-dc {rf_dut passes the DC level to port 1} -body {
    fresh
    lindex [split [lindex [deck::rf_dut 1.2 27 1e-3 -0.3] 0] "\n"] 1
} -result {Vport1 port1_emf 0 dc -0.3 ac 1}

cleanupTests
