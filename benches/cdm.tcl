# cdm.tcl: a lumped field-induced charged-device-model discharge into RFIN of
# the unpowered aretank or aretank58 (a signoff command bench), or its
# calibration.
#
#   tclsh benches/cdm.tcl --volts V     the chip charged to V (signed) against
#                                       the field plate, discharged through RFIN
#   tclsh benches/cdm.tcl --cal         the same source at 500 V into 1 ohm
#
# with the product's arguments of benches/lib/deck.tcl (--top NAME: aretank_core
# is given that top cell's parameters, deck::core_params, and the walk of the
# kit's ESD junctions reads spice/NAME.spice and what it includes; --f0 and
# --eps are taken and do not enter a discharge).
#
# The source (benches/lib/cdm_network.spice): C_body 6.8 pF from the chip's body
# (the IP's VSS, the sim's ground) to the field plate, charged to V, and the
# pogo pin, 40 ohm and 5 nH, from the plate onto RFIN, closed at t = 0; a
# JS-002-class pulse for a small device, checked by the calibration (at least
# 6 A and at most 250 ps of 10-90 % rise at 500 V into a 1-ohm target). The
# transient runs from an all-zero chip (uic) to 2 ns at steps of at most
# 1 ps, with the [spice] options' method=gear. The chip is unpowered: VDD is
# held only by the IP's decap and power clamp (and 1 Gohm to VSS, as every
# other pin but RFIN: RFOUT, IREF, TRIM2..0). The clamps' series resistance
# at X is the hbm bench's estimate (benches/lib/clamp_rs.tcl). A positive V pulls
# the pad below VSS; a negative V pushes it above.
#
# Printed figures of a discharge (name = number, volts and amperes; every
# voltage a peak of |V| over the 2 ns):
#   toxide_max_v     the worst thin-oxide voltage, over every thin gate of the
#                    table hbm::oxides (benches/lib/hbmdeck.tcl) and each of its
#                    faced terminals
#   ox_cdm_DEV_gT    each gate's peak to its terminal T
#   vpad_peak_v      RFIN to VSS
#   vx_peak_v        the tank node X to VSS
#   vdd_peak_v       VDD to VSS
#   vgate_peak_v     M1's gate to VSS
#   ipc_peak_a       the power clamp cell's current (aretank_core's VDDPC
#                    port, through the bench's 0 V ammeter Vpc from VDD)
#   ipin_peak_a      the pogo's current into RFIN
#   mim_CAP_v        across each pad-side MIM of hbm::mims (cb, c0, cu4,
#                    cu2, cu1), mim_bank_v, the largest across the bank's
#                    (c0 and the units: hbm::bank_mims), and mim_max_v, the
#                    largest of them all
# The kit's ESD junctions: the main diode and the dsub junction of every
# instance of the kit's diodevdd_*/diodevss_* cells under aretank_core
# (pad_diodes', gate_clamp's and any other cell's), found by walking the
# netlists that the deck includes (cdm::junctions); ngspice's id of each
# holds its charging current capcur, which is taken out (cdm::reverse):
#   esd_junctions    how many junctions the walk found (two a cell instance)
#   irev_peak_a      the peak over the run of the summed conduction of the
#                    junctions while reverse-biased: -(id - capcur) where vd < 0
#                    and that current flows cathode to anode, else nothing
#                    (breakdown or leakage; a junction's forward current and
#                    its charging current are not counted)
#   irev_peak_ps     its time
#   irev_pct         100 x irev_peak_a / ipin_peak_a: that conduction as a
#                    share of the pin's peak current
#   ichg_peak_a      the peak over the run of the summed |capcur| of the
#                    junctions (printed beside it, not counted in it)
#   vrev_max_v       the largest reverse junction voltage (-vd) of any of them
#   irev_GROUP_a     the peak of each group's summed reverse conduction; a
#                    group is a cell that holds kit ESD cells (its name, or
#                    its name and path where it is instantiated more than
#                    once) and a kind: down (the diodevss_* diodes, VSS to
#                    PAD), up (the diodevdd_* diodes, PAD to the well) or dsub
#                    (the wells' junctions to the substrate), e.g.
#                    irev_pad_diodes_down_a, irev_gate_clamp_dsub_a
# Of the calibration: ipeak_a, the peak current into the 1-ohm target, and
# trise_ps, its 10-90 % rise (cdm::pulse, linear between time points).
#
# Every peak comes from an ngspice measure read by hbm::read_measures, the
# junctions' from their written waveform, the calibration's from its
# written waveform; the bench fails, and prints no figure, where ngspice
# reports an error, stops with 'timestep too small' or aborts
# (rf::ngspice), where its log holds an error line or a failed measure
# (cdm::check_log), where a measure is missing, where a written waveform
# ends before 2 ns or holds a line that is not a row of numbers, where a
# netlist of the walk can't be read or holds a line that the walk does not
# read, where the walk finds no kit ESD diode or a kit ESD diode outside
# the kit's cells, or where a junction's vector was not saved for every
# time point (cdm::check_saved).
#
# Written into the run folder: cdm.sp or cdm_cal.sp (the deck), its
# .ngspice.log, and cdm_wave.txt (time, then pad_to_vss, vdd_to_vss and
# m1_gate_to_vss, volts) and cdm_junctions.txt (time, then each junction's
# id, capcur and vd; cdm_junctions_groups.txt names each junction's group and
# vector, one a line, in the columns' order) or cdm_cal_wave.txt (time,
# itarget in amperes).

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib hbmdeck.tcl]
source [file join $here lib cdmdeck.tcl]
source [file join $here lib clamp_rs.tcl]
set dir [deck::env SIGNOFF_DIR]
set corner [deck::env SIGNOFF_CORNER]

lassign [cdm::args [deck::args $argv]] what volts
# 2 ns at steps of at most 1 ps: the pulse and its ringing die within about
# 1 ns (C_body times the pogo's R is 0.27 ns)
set tran "tran 1p 2n 0 1p uic"
set t_end 2e-9

if {$what eq "cal"} {
    cdm::check_log [deck::run $dir cdm_cal [cdm::cal_lines $here/lib/cdm_network.spice $volts $tran $dir/cdm_cal_wave.txt]]
    set w [cdm::read_wave $dir/cdm_cal_wave.txt itarget]
    cdm::check_end [dict get $w time] $t_end
    lassign [cdm::pulse [dict get $w time] [dict get $w itarget]] ipk t10 t90 rise
    puts [format "t10_ps = %.5g" [expr {$t10*1e12}]]
    puts [format "t90_ps = %.5g" [expr {$t90*1e12}]]
    puts [format "ipeak_a = %.5g" $ipk]
    puts [format "trise_ps = %.5g" [expr {$rise*1e12}]]
    exit 0
}

set m cdm
set net [cdm::dut $m rcl_est [deck::core_params]]
lappend net "* the pogo's current into RFIN, through the bench's ammeter" \
    "Vpin pin [hbm::node RFIN $m VSS] 0" \
    "Xsrc pin 0 cdm_src v0=[format %g $volts]"

set ctl {}
lassign [hbm::oxide_peaks $m VSS $hbm::oxides] lines ox_names
lappend ctl {*}$lines
lassign [hbm::mim_peaks $m VSS $hbm::mims] lines mim_names
lappend ctl {*}$lines
set chain {
    vpad_peak_v   RFIN           VSS
    vx_peak_v     xcore.xprot.x  VSS
    vdd_peak_v    VDD            VSS
    vgate_peak_v  xcore.xlna.g   VSS
}
set chain_names {}
foreach {name a b} $chain {
    lappend ctl {*}[hbm::peak $name $m VSS $a $b 1]
    lappend chain_names $name
}
lappend ctl "let w_ipc_peak_a = abs(i(vpc))" "meas tran ipc_peak_a max w_ipc_peak_a" \
    "let w_ipin_peak_a = abs(i(vpin))" "meas tran ipin_peak_a max w_ipin_peak_a"
set wave {
    pad_to_vss      RFIN
    vdd_to_vss      VDD
    m1_gate_to_vss  xcore.xlna.g
}
lassign [hbm::wave $wave $m $dir/cdm_wave.txt] lines vecs
lappend ctl {*}$lines
set saves [hbm::saves $ctl]
lappend saves i(vpc) i(vpin)
# the kit's ESD junctions, found by walking the netlists that the deck
# includes (the cells' and spice/*.spice, not the kit's header), from
# aretank_core down: each one's id, capcur and vd written with time
set walked {}
foreach line [lrange [deck::includes] 1 end] {
    if {![regexp {^\.include (\S+)$} $line -> f]} { error "cdm: not an include: '$line'" }
    lappend walked $f
}
set junctions [cdm::junctions $walked aretank_core x$m.xcore]
lassign [cdm::junction_lines $junctions $dir/cdm_junctions.txt] jcols jlines
# the columns' groups beside the waveform, for the datasheet's plot (doc/plots.py)
set fh [open $dir/cdm_junctions_groups.txt w]
foreach j $junctions { puts $fh [lrange $j 0 1] }
close $fh
lappend ctl {*}$jlines
lappend saves {*}$jcols

set log [hbm::run $dir cdm \
    "cdm: a lumped field-induced CDM discharge at [format %g $volts] V into RFIN of the unpowered $deck::top, at $corner" \
    $here/lib/cdm_network.spice $net $saves $tran $ctl $clamp_rs_est]

set w [cdm::read_wave $dir/cdm_wave.txt $vecs]
cdm::check_end [dict get $w time] $t_end
set values [hbm::read_measures $log [concat $ox_names $mim_names $chain_names ipc_peak_a ipin_peak_a] $t_end]
cdm::check_saved $log $jcols
set jw [cdm::read_wave $dir/cdm_junctions.txt $jcols]
cdm::check_end [dict get $jw time] $t_end
set rev [cdm::reverse $jw $junctions]
set ipin [dict get $values ipin_peak_a]
if {!($ipin > 0)} { error "cdm: the pin's peak current is $ipin A" }

puts [format "toxide_max_v = %.7g" [hbm::worst $values $ox_names]]
foreach n $ox_names { puts [format "%s = %.7g" $n [dict get $values $n]] }
foreach n [concat $chain_names ipc_peak_a ipin_peak_a] { puts [format "%s = %.7g" $n [dict get $values $n]] }
set bank {}
foreach {cap a b} $hbm::mims {
    puts [format "mim_%s_v = %.7g" $cap [dict get $values mim_${m}_$cap]]
    if {$cap in $hbm::bank_mims} { lappend bank mim_${m}_$cap }
}
puts [format "mim_bank_v = %.7g" [hbm::worst $values $bank]]
puts [format "mim_max_v = %.7g" [hbm::worst $values $mim_names]]
puts [format "esd_junctions = %d" [llength $junctions]]
puts [format "irev_peak_a = %.7g" [dict get $rev irev_peak_a]]
puts [format "irev_peak_ps = %.5g" [expr {1e12*[dict get $rev irev_peak_s]}]]
puts [format "irev_pct = %.7g" [expr {100.0*[dict get $rev irev_peak_a]/$ipin}]]
puts [format "ichg_peak_a = %.7g" [dict get $rev ichg_peak_a]]
puts [format "vrev_max_v = %.7g" [dict get $rev vrev_max_v]]
dict for {g v} [dict get $rev groups] { puts [format "irev_%s_a = %.7g" $g $v] }
