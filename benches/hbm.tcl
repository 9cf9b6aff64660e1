# hbm.tcl: 1 kV human-body-model zaps into the unpowered aretank, five pin
# combinations (a signoff command bench).
#
# The JS-001 source (benches/hbm_network.spice: 100 pF at 1 kV, 1.5 kohm,
# 7.5 uH) zaps one pin of an unpowered aretank, all from an all-zero state
# (tran 0.1 ns to 500 ns with uic). Every pin but the zapped one and the
# grounded one is left floating, held only by 1 Gohm to VSS (VSS itself by
# 1 Gohm to ground when it floats). Five separate copies of aretank, one for
# each mode, run in the same transient; they share nothing but the ground
# node. The deck is made from the two tables below (benches/hbmdeck.tcl):
# adding a mode or a thin-oxide device is one line.
#
# The clamps' series resistance, which the kit's junction model lacks and the
# C-only extraction does not give, is the estimate from the drawn clamps
# (benches/clamp_rs.tcl, doc/layout_esd.md), in series with both clamps at X
# (spice/protect.spice, parameter rcl). It is a labelled estimate, not an
# extraction.
#
# Printed figures (name = number, volts):
#   vgate_peak_v     PS: peak of M1's gate to VSS (the locked row hbm), with
#                    the chain: vpad_peak_v (RFIN to VSS), vcoil_peak_v
#                    (across Lt, RFIN to X), vdp_peak_v (X to VDD, the
#                    up-diode), vclamp_peak_v (VDD to VSS, the power clamp)
#   toxide_ps_max_v  PS: the worst thin-oxide voltage
#   ox_MODE_DEV_gT   each mode's peak |V| from DEV's gate to its terminal T
#                    (the PS ones for the datasheet)
#   vox_ns_v vox_nd_v vox_pd_v vox_vddvss_v   the worst thin-oxide voltage
#                    of each other mode
# Every peak comes from an ngspice measure; the bench fails if one is missing
# or failed, or if ngspice reports an error.
#
# Written into the run folder: hbm.sp (the deck), hbm.ngspice.log, and
# hbm_ps_wave.txt, the PS waveforms for the datasheet: time, then the pad
# (pad_rfin_to_vss), the tank node X (tank_x_to_vss) and M1's gate
# (m1_gate_to_vss), each to VSS, in volts.

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here hbmdeck.tcl]
source [file join $here clamp_rs.tcl]
set dir [deck::env SIGNOFF_DIR]

set v_hbm 1000
# the transient: 0.1 ns steps to 500 ns, over three time constants of the
# source (100 pF times 1.5 kohm, 150 ns); t_end is its end in seconds
set tran "tran 0.1n 500n uic"
set t_end 500e-9

# ---- the modes: name, zapped pin, grounded pin, polarity, the figure of its
# worst thin-oxide voltage, and its words in the deck ----
set modes {
    ps  RFIN  VSS  +  toxide_ps_max_v  "PS: positive into RFIN, VSS grounded (the locked row)"
    ns  RFIN  VSS  -  vox_ns_v         "NS: negative into RFIN, VSS grounded"
    nd  RFIN  VDD  -  vox_nd_v         "ND: negative into RFIN, VDD grounded, VSS floating"
    pd  RFIN  VDD  +  vox_pd_v         "PD: positive into RFIN, VDD grounded, VSS floating"
    vv  VDD   VSS  +  vox_vddvss_v     "VDD-VSS: positive into VDD, VSS grounded, RFIN floating"
}

# ---- the thin-oxide devices: name, gate, {terminal node ...} it faces ----
# Terminals: d drain, s source, c M1's drain (the cascode node), b bulk (the
# substrate, VSS); the inverter's p and n are its PMOS's source and n-well
# (VDD) and its NMOS's source and bulk (VSS), d their joined drains.
set oxides {
    m1   xcore.xlna.g          {s xcore.xlna.s  c xcore.xlna.xcore.c  b VSS}
    m2   VDD                   {d xcore.xlna.d  s xcore.xlna.xcore.c  b VSS}
    mb   IREF                  {s VSS}
    sw2  xcore.xprot.xbank.g2  {d xcore.xprot.xbank.n2  s xcore.xprot.x  b VSS}
    sw1  xcore.xprot.xbank.g1  {d xcore.xprot.xbank.n1  s xcore.xprot.x  b VSS}
    sw0  xcore.xprot.xbank.g0  {d xcore.xprot.xbank.n0  s xcore.xprot.x  b VSS}
    mcl  xcore.xpc.gate        {d VDD  s VSS}
    inv  xcore.xpc.rc          {d xcore.xpc.gate  p VDD  n VSS}
}

# ---- PS's chain from the pad to the gate: figure, from node, to node ----
set chain {
    vgate_peak_v   xcore.xlna.g   VSS
    vpad_peak_v    RFIN           VSS
    vcoil_peak_v   RFIN           xcore.xprot.x
    vdp_peak_v     xcore.xprot.x  VDD
    vclamp_peak_v  VDD            VSS
}
# ---- PS's waveforms: vector name, node (each to VSS) ----
set wave {
    pad_rfin_to_vss  RFIN
    tank_x_to_vss    xcore.xprot.x
    m1_gate_to_vss   xcore.xlna.g
}

# ---- the deck ----
set net {}
set ctl {}
set measures {}
if {[llength $modes] % 6} { error "hbm: the table of modes is not rows of six" }
foreach {m zap gnd pol fig about} $modes {
    if {$pol ni {+ -}} { error "hbm: mode $m has polarity '$pol', not + or -" }
    lappend net "" "* $about" {*}[hbm::copy $m $zap $gnd ${pol}$v_hbm {rcl_est}]
    lassign [hbm::oxide_peaks $m $gnd $oxides] lines names
    lappend ctl "* $about" {*}$lines
    dict set measures $m $names
}
foreach {name a b} $chain {
    lappend ctl {*}[hbm::peak $name ps VSS $a $b]
}
set vecs {}
foreach {name ref} $wave {
    lappend ctl "let $name = [hbm::vdiff [hbm::node $ref ps VSS] [hbm::node VSS ps VSS]]"
    lappend vecs $name
}
lappend ctl "wrdata $dir/hbm_ps_wave.txt [join $vecs]"
# save only the node voltages that the control lines read
set saves {}
foreach {- n} [regexp -all -inline {v\(([^)]+)\)} [join $ctl "\n"]] {
    if {"v($n)" ni $saves} { lappend saves "v($n)" }
}

set log [deck::run $dir hbm [list \
    "* hbm: 1 kV HBM zaps into the unpowered aretank, five modes, at [deck::env SIGNOFF_CORNER]" \
    {*}[deck::includes] \
    ".param rcl_est = $clamp_rs_est" \
    ".include $here/hbm_network.spice" \
    {*}$net "" ".save [join $saves]" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    $tran {*}$ctl ".endc" ".end"]]

# ---- the figures ----
set chain_names {}
foreach {name a b} $chain { lappend chain_names $name }
set all $chain_names
dict for {m names} $measures { lappend all {*}$names }
set values [hbm::read_measures $log $all $t_end]

# the waveform file: its header and at least one row of numbers
set fh [open $dir/hbm_ps_wave.txt]; set lines [split [string trim [read $fh]] "\n"]; close $fh
if {[regexp -all -inline {\S+} [lindex $lines 0]] ne [list time {*}$vecs] || [llength $lines] < 2} {
    error "hbm: $dir/hbm_ps_wave.txt is not the PS waveform table: '[lindex $lines 0]'"
}

foreach {m zap gnd pol fig about} $modes {
    puts [format "%s = %.7g" $fig [hbm::worst $values [dict get $measures $m]]]
}
