# hbm.tcl: human-body-model zaps into the unpowered aretank (or aretank58),
# five pin combinations (a signoff command bench), at 1 kV or at the level given:
#
#   tclsh benches/hbm.tcl [--volts V]     (bench hbm: 1000; hbm_2k: 2000)
#
# with the product's arguments of benches/lib/deck.tcl (--top NAME: the top cell
# zapped, aretank or aretank58, which has the same ports; --f0 and --eps are
# taken and do not enter a zap).
#
# The JS-001 source (benches/lib/hbm_network.spice: 100 pF at the level, 1.5 kohm,
# 7.5 uH) zaps one pin of an unpowered aretank, all from an all-zero state
# (tran 0.1 ns to 500 ns with uic). Every pin but the zapped one and the
# grounded one is left floating, held only by 1 Gohm to VSS (VSS itself by
# 1 Gohm to ground when it floats). Five separate copies of aretank, one for
# each mode, run in the same transient; they share nothing but the ground
# node. The deck is made from the table of modes below and the tables of
# thin-oxide devices and pad-side MIMs in benches/lib/hbmdeck.tcl (hbm::oxides,
# hbm::mims, which the cdm bench reads too): adding a mode, a thin-oxide
# device or a MIM is one line.
#
# The clamps' series resistance, which the kit's junction model lacks and the
# C-only extraction does not give, is the estimate from the drawn clamps
# (benches/lib/clamp_rs.tcl, doc/layout_esd.md), in series with both clamps at X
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
#   mim_CAP_v        the peak |V| across each pad-side MIM (cb, c0, cu4,
#                    cu2, cu1; hbm::mims), the largest over the five modes
#   mim_bank_v       the largest of those across the bank's MIMs (c0, cu4,
#                    cu2, cu1: hbm::bank_mims)
#   mim_max_v        the largest of them all
# Every peak comes from an ngspice measure; the bench fails if one is missing
# or failed, or if ngspice reports an error (rf::ngspice, and cdm::check_log
# of benches/lib/cdmdeck.tcl, which also fails a measure's "failed!" line).
#
# Written into the run folder: hbm.sp (the deck), hbm.ngspice.log, and
# hbm_ps_wave.txt, the PS waveforms for the datasheet: time, then the pad
# (pad_rfin_to_vss), the tank node X (tank_x_to_vss) and M1's gate
# (m1_gate_to_vss), each to VSS, in volts.

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib hbmdeck.tcl]
source [file join $here lib cdmdeck.tcl]
source [file join $here lib clamp_rs.tcl]
set dir [deck::env SIGNOFF_DIR]

# the product's arguments (--top, --f0, --eps: benches/lib/deck.tcl), then
# the level: "--volts V" (the JS-001 charge, positive; the modes set the
# polarity), 1 kV by default (the locked rows; bench hbm_2k gives 2000)
set argv [deck::args $argv]
set v_hbm [hbm::level $argv 1000]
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

# ---- the thin-oxide devices and the pad-side MIMs: the tables hbm::oxides
# and hbm::mims of benches/lib/hbmdeck.tcl, which the cdm bench reads too ----
set oxides $hbm::oxides
set mims $hbm::mims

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
set mim_measures {}
if {[llength $modes] % 6} { error "hbm: the table of modes is not rows of six" }
foreach {m zap gnd pol fig about} $modes {
    if {$pol ni {+ -}} { error "hbm: mode $m has polarity '$pol', not + or -" }
    lappend net "" "* $about" {*}[hbm::copy $m $zap $gnd ${pol}$v_hbm {rcl_est} $deck::top]
    lassign [hbm::oxide_peaks $m $gnd $oxides] lines names
    lappend ctl "* $about" {*}$lines
    dict set measures $m $names
    lassign [hbm::mim_peaks $m $gnd $mims] lines names
    lappend ctl {*}$lines
    dict set mim_measures $m $names
}
foreach {name a b} $chain {
    lappend ctl {*}[hbm::peak $name ps VSS $a $b]
}
lassign [hbm::wave $wave ps $dir/hbm_ps_wave.txt] lines vecs
lappend ctl {*}$lines

set log [hbm::run $dir hbm \
    "hbm: [format %g $v_hbm] V HBM zaps into the unpowered $deck::top, five modes, at [deck::env SIGNOFF_CORNER]" \
    $here/lib/hbm_network.spice $net [hbm::saves $ctl] $tran $ctl $clamp_rs_est]

# ---- the figures ----
set chain_names {}
foreach {name a b} $chain { lappend chain_names $name }
set all $chain_names
dict for {m names} $measures { lappend all {*}$names }
dict for {m names} $mim_measures { lappend all {*}$names }
set values [hbm::read_measures $log $all $t_end]

# the waveform file: its header and at least one row of numbers
set fh [open $dir/hbm_ps_wave.txt]; set lines [split [string trim [read $fh]] "\n"]; close $fh
if {[regexp -all -inline {\S+} [lindex $lines 0]] ne [list time {*}$vecs] || [llength $lines] < 2} {
    error "hbm: $dir/hbm_ps_wave.txt is not the PS waveform table: '[lindex $lines 0]'"
}

foreach {m zap gnd pol fig about} $modes {
    puts [format "%s = %.7g" $fig [hbm::worst $values [dict get $measures $m]]]
}
# each pad-side MIM's largest |V| over the five modes, and the largest of all
set all_mims {}
set bank {}
foreach {cap a b} $mims {
    set names {}
    foreach {m zap gnd pol fig about} $modes { lappend names mim_${m}_$cap }
    lappend all_mims {*}$names
    if {$cap in $hbm::bank_mims} { lappend bank {*}$names }
    puts [format "mim_%s_v = %.7g" $cap [hbm::worst $values $names]]
}
puts [format "mim_bank_v = %.7g" [hbm::worst $values $bank]]
puts [format "mim_max_v = %.7g" [hbm::worst $values $all_mims]]
