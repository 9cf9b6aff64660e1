# model.tcl: the model bench of aretank and of its 5.8 GHz variant aretank58
# (a signoff command bench).
#
# Arguments (deck::args): --top NAME (the top cell, spice/NAME.spice; aretank
# unless given), --f0 HZ (the product's centre, 5.5e9 unless given), --eps DB
# (the tester's repeatability, the pickable set's window; 0.01 unless given).
# The 5.5 GHz product runs it bare, aretank58 with --top aretank58 --f0 5.8e9
# --eps 0.005 (signoff/parts/design58.toml).
#
# The levels' parameters: the top cell gives aretank_core its coils and
# undrawn passives (deck::core_params: the "k=v" words of its Xcore line, less
# rcl); over aretank_core's defaults they pass down to protect, protect_xnode
# and lna, over their own defaults, as ngspice passes them. Every {name} in an
# element line of the levels is resolved through that hierarchy
# (benches/lib/modelfit.tcl, fit::level_params): the coils' L and fq, the
# passive lines that the block runs copy, the plain resistors rcl and rarm. A
# name that no level gives, an expression or a bare word fails the bench. The
# coils' fq is one value for every coil (the model has one): the card's fq.
#
# At its corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (so a drawn
# cell is its extraction), it
#   1. runs the block runs that give the Verilog-A model's parameters
#      (model/aretank.va), all at f0:
#      - every passive element of the SPICE levels (spice/aretank.spice,
#        protect.spice, lna.spice), alone, with the very instance line of its
#        level, its parameters resolved: its one- or two-port admittance
#        (MIMs, rppd, wire loads); the coils are their own equation
#        (spice/coil.spice, model/coil.vams), read by value (L and fq), and the
#        plain resistors (rcl, the pad arm's Rarm) by value;
#      - trim_bank alone at each of the eight codes: its two-port admittance
#        from the pad side A to the tank node B, and its TRIM pins' DC pulls;
#      - esd_clamps alone, X driven, VDD at the supply: the admittance from X
#        to VDD and to VSS;
#      - power_clamp alone: its admittance across the supply;
#      - pad_diodes alone, its pad terminal at 0 V driven, VDD at the supply
#        (an AC ground): its admittance there. It is the lna level's shunt arm
#        (the match's shunt C) behind Rarm, on the LNA's side of the rf bench's
#        link, so the model keeps it on the pad in every view (prot = 0, 1, 2);
#      - gate_clamp alone at the lna level's bias: its admittance at G (to
#        VSS) and at D (to VDD), each port driven with the others held;
#      - lna_core inside the lna level: the operating point of the lna level
#        (its own mirror, coils, IREF, with the top cell's parameters) gives the
#        voltages of G, S, D and the bias node; the core alone held at those
#        voltages gives its 4 x 4 admittance matrix at G, S, D and BIAS;
#   2. writes the parameters on a .model card (params.inc in the run folder),
#      checks that the card's parameters are the module's (model/aretank.va
#      declares each, and each that it declares is given, but its own
#      settings prot, vs, rdc, glink and gopen), and writes three more cards
#      (lossless.inc), the same with the conductances of pad_diodes (pd_g), of
#      gate_clamp (gcg_g, gcd_g, gcx_g) or of both at zero, their
#      capacitances kept;
#   3. runs the model over the eight codes from f0 - 1.5 to f0 + 1.5 GHz in
#      10 MHz steps (4 to 7 GHz at 5.5 GHz), with the protection (prot = 1),
#      without it (prot = 0) and with the clamps alone on the pad (prot = 2),
#      and on the three lossless cards at prot = 1;
#   4. runs the transistors (aretank_core with the rf bench's ports and link
#      and the top cell's parameters) over the eight codes at f0 - 1, f0 - 0.5,
#      f0, f0 + 0.5 and f0 + 1 GHz, and with the link open (the same LNA without
#      protection, pad_diodes kept) at f0, and protect alone at each code for
#      |Z_ESD|; picks the code with trim/trim.tcl;
#   5. prints (name = number):
#      s21_err_db       |S21 model - S21 transistors| at f0 at the
#                       transistors' trimmed code (the locked row model)
#      s21_err_band_db  the same, worst over f0 - 0.5, f0 and f0 + 0.5 GHz and
#                       over the transistors' pickable codes (within eps)
#      s21_err_wide_db  the same over f0 - 1 to f0 + 1 GHz, every code (printed)
#      s11_err_db       |S11 model - S11 transistors| in dB, f0, trimmed code
#      s21_err_unprot_db  |S21 model - S21 transistors| without protection
#                       (prot = 0, the link open), f0 (printed)
#      zesd_err_pct     the worst |Z_ESD| error of the model over the eight
#                       codes at f0, in per cent of the transistors'
#      zpeak_code_err   the model's |Z|-peak code less the transistors'
#      s21_db zesd_ohm  the model's own S21 and |Z_ESD| at its own pick
#      rp_ohm           the model's Rp, 1/Re Y_ESD at its |Z|-peak code
#      penalty_notank_db  the model's S21 without protection less its S21 with
#                       the same clamps alone on the pad (no tank, Cx, bleed),
#                       the usual protection, at f0
#      clamps_c_pf      the clamps' capacitance, X to both rails, at f0
#      esd_loss_share_db  the ESD cells' loss that the penalty does not count:
#                       pad_diodes (the pad's arm) and gate_clamp are each the
#                       match's C, which an LNA without protection would have
#                       as a MIM, so the rf bench's reference LNA keeps them,
#                       and their loss with them. The model's S21 with
#                       both cells' conductances at zero (their C kept) less
#                       its S21 with them, at f0 at the transistors'
#                       trimmed code, prot = 1
#      esd_loss_arm_db, esd_loss_gclamp_db  the same with pad_diodes' alone, or
#                       gate_clamp's alone, at zero
#      penalty_model_db the model's own penalty with the tank at its pick
#      code code_model  the transistors' and the model's picks
#      bank_fit_pct     the largest residual of the bank's fit over the codes
#      fq_ghz           the card's fq, the coils' Q frequency (printed)
#   The code x frequency table of the model goes to model_sweep.txt in the run
#   folder, the transistors' to transistor_sweep.txt; nothing is shared with
#   another bench and nothing is cached.
#
# The model is compiled by the build (make: build/model/aretank.osdi); the
# bench copies it into its run folder and loads it from there (pre_osdi with
# a relative path), and fails if it is missing or older than its sources
# (model/aretank.va and the coils' model/coil.vams).

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib modelfit.tcl]
source [file join $here lib clamp_rs.tcl]
set root $deck::root
set argv [deck::args $argv]
if {[llength $argv]} { error "model: unknown arguments '$argv'" }
set top $deck::top

set dir [deck::env SIGNOFF_DIR]
set vdd [deck::env SIGNOFF_VDD]
set temp [deck::env SIGNOFF_TEMP]
set corner [deck::env SIGNOFF_CORNER]

# the block runs, the comparison and the card at the product's centre
set f0 [fit::set_f0 $deck::f0]
set w0 $fit::w0
set eps_db $deck::eps_db
# the band rows' frequencies and the wider table's, about f0
set f_band [list [expr {$f0 - 0.5e9}] $f0 [expr {$f0 + 0.5e9}]]
set f_wide [list [expr {$f0 - 1e9}] [expr {$f0 - 0.5e9}] $f0 [expr {$f0 + 0.5e9}] [expr {$f0 + 1e9}]]
set codes {0 1 2 3 4 5 6 7}
set iref 0.5e-3

# ---- the SPICE levels, and the model's element for each of their elements ----
# subckt instance nodes kind parameter. Kinds: shunt (G and C to VSS), mim
# (R and C in series to VSS), mim2 and res2 (between two signal nodes, with
# shunts), coil (L and fq by value), res (a plain resistor by value), cell (a
# leaf cell: a block run), level (a SPICE level: its own elements).
# aretank_core's PROT and VDDPC are RFIN and VDD in the product (the top cell
# ties them), as in the model. The first row is the top cell's.
set elements [list \
    $top          Xcore  {RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0} level aretank_core]
lappend elements {*}{
    aretank_core  XCrfin {RFIN VSS}               shunt pad_rfin
    aretank_core  XCvdd  {VDD VSS}                shunt pad_vdd
    aretank_core  XCiref {IREF VSS}               shunt pad_iref
    aretank_core  XCt2   {TRIM2 VSS}              shunt pad_t2
    aretank_core  XCt1   {TRIM1 VSS}              shunt pad_t1
    aretank_core  XCt0   {TRIM0 VSS}              shunt pad_t0
    aretank_core  Xprot  {PROT VDD VSS TRIM2 TRIM1 TRIM0} level protect
    aretank_core  Xlna   {RFIN RFOUT VDD VSS IREF} level lna
    aretank_core  Xpc    {VDDPC VSS}              cell pclamp
    protect       Xlt    {PAD X}                  coil lt
    protect       Xbank  {PAD X TRIM2 TRIM1 TRIM0 VDD VSS} cell bank
    protect       Xxn    {X VDD VSS}              level protect_xnode
    protect       Xcw    {PAD VSS}                shunt cwpad
    protect_xnode Rcl    {X XC}                   res rcl
    protect_xnode Xcl    {XC VDD VSS}             cell clamps
    protect_xnode Xcx    {X VSS}                  mim cx
    protect_xnode Xrb    {X VSS VSS}              shunt rb
    protect_xnode Xcw    {X VSS}                  shunt cwx
    lna           Rarm   {IN PA}                  res rarm
    lna           Xpd    {PA VDD VSS}             cell paddiodes
    lna           XCb    {IN A}                   mim2 cb
    lna           XLg    {A G}                    coil lg
    lna           XRB    {IREF G VSS}             res2 rbias
    lna           Xcore  {G S D IREF VDD VSS}     cell core
    lna           Xgc    {G D VDD VSS}            cell gclamp
    lna           XCwG   {G VSS}                  shunt cwg
    lna           XCwS   {S VSS}                  shunt cws
    lna           XCwD   {D VSS}                  shunt cwd
    lna           XCwB   {IREF VSS}               shunt cwb
    lna           XLs    {S VSS}                  coil ls
    lna           XLd    {VDD D}                  coil ld
    lna           XCo    {D OUT}                  mim2 co
    lna           XCp    {OUT VSS}                mim cp
    lna           XRo    {OUT VSS VSS}            shunt ro
    lna           XCdec  {VDD VSS}                mim cdec
}
# the levels whose every element the model holds (coil's own two elements are
# its equation); coil.spice is read for the coils' defaults
set levels [list $top aretank_core protect protect_xnode lna]
set level_files {spice/aretank.spice spice/protect.spice spice/lna.spice spice/coil.spice}
if {$top ne "aretank"} { lappend level_files spice/$top.spice }

# the leaf cell that each cell element's block run holds
set cells {bank trim_bank clamps esd_clamps pclamp power_clamp paddiodes pad_diodes core lna_core gclamp gate_clamp}

set lv [fit::read_levels $root $level_files]
# every element of the levels is in the model's table, with the same nodes and
# (a leaf cell or a level) the same subckt, and back
set used {}
foreach {sub inst nodes kind par} $elements {
    if {![dict exists $lv $sub elements $inst]} { error "model: the model has $sub/$inst, which the SPICE levels do not" }
    set e [dict get $lv $sub elements $inst]
    if {[dict get $e nodes] ne $nodes} {
        error "model: $sub/$inst is wired to [dict get $e nodes] in the SPICE levels, to $nodes in the model"
    }
    if {$kind in {cell level}} {
        set want [expr {$kind eq "cell" ? [dict get $cells $par] : $par}]
        if {[dict get $e model] ne $want} {
            error "model: $sub/$inst is [dict get $e model] in the SPICE levels, $want in the model"
        }
    }
    lappend used $sub/$inst
}
foreach sub $levels {
    if {![dict exists $lv $sub]} { error "model: the SPICE levels have no subckt $sub" }
    foreach inst [dict keys [dict get $lv $sub elements]] {
        if {"$sub/$inst" ni $used} { error "model: $sub/$inst ([dict get $lv $sub elements $inst line]) has no element in the model" }
    }
}

# ---- the levels' parameters ----
# aretank_core as the transistors' benches instantiate it (deck::rf_dut): the top
# cell's Xcore parameters over its defaults; passed down from there to protect,
# protect_xnode and lna over their own defaults. Every element line of every
# level is resolved, so that a name that no level gives fails here, whether or
# not a block run copies its line; the top cell's own line in its own defaults.
set core_ctx [fit::level_ctx $lv aretank_core [deck::core_params] "the top cell $top's Xcore"]
set ctx [fit::level_params $lv aretank_core $core_ctx {protect protect_xnode lna}]
dict set ctx $top [fit::level_ctx $lv $top {} "the top cell $top"]
foreach sub $levels {
    if {![dict exists $ctx $sub]} { error "model: level $sub is not reached from aretank_core" }
    dict for {inst e} [dict get $lv $sub elements] {
        fit::resolve_line [dict get $e line] [dict get $ctx $sub] "$sub/$inst"
    }
}
# a level instantiated alone by this bench's decks (lna for its bias, protect for
# |Z_ESD|) gets every parameter that aretank_core passes it, as resolved above:
# the product's level, not the level's defaults
proc level_words {level} {
    set out {}
    dict for {k v} [dict get $::ctx $level] { lappend out "$k=$v" }
    return $out
}
puts "model: $top at [format %.4g [expr {$f0/1e9}]] GHz, eps $eps_db dB; aretank_core given: [join [deck::core_params] { }]"

# ---- 1. block runs ----
# The passives, each alone with the very line of its level, its nodes renamed.
set passive_vecs {}
set fixtures {}
set i 0
foreach {sub inst nodes kind par} $elements {
    if {$kind ni {shunt mim mim2 res2}} continue
    set e [dict get $lv $sub elements $inst]
    set w [regexp -all -inline {\S+} [fit::resolve_line [dict get $e line] [dict get $ctx $sub] $sub/$inst]]
    set n1 "e${i}a"; set n2 "e${i}b"
    # the first node is port a, the other signal node (if any) port b, VSS the ground
    set new [list "X$par"]
    set signal 0
    foreach k $nodes {
        if {$k eq "VSS"} { lappend new 0; continue }
        lappend new [expr {$signal == 0 ? $n1 : $n2}]
        incr signal
    }
    if {$signal > 2} { error "model: $sub/$inst has more than two signal nodes ($nodes)" }
    lappend new {*}[lrange $w [expr {[llength $nodes] + 1}] end]
    lappend fixtures "* $sub/$inst" [join $new " "] "V${par}_a $n1 0 dc 0 ac 1"
    lappend passive_vecs "i(v${par}_a)"
    if {$kind in {mim2 res2}} {
        lappend fixtures "V${par}_b $n2 0 dc 0 ac 0"
        lappend passive_vecs "i(v${par}_b)"
    }
    incr i
}
# the bank's unit MIM: its size and the units of each bit, from trim_bank's
# schematic netlist (the drawn cell matches it, by its LVS): units XCU<bit><n>
# from N<bit> to A, all of one size
set sch $root/build/xschem/trim_bank.spice
if {![file readable $sch]} { error "model: no schematic netlist $sch (make netlist)" }
set fh [open $sch]; set text [read $fh]; close $fh
set unit_size ""
foreach k {0 1 2} { set nunit($k) 0 }
foreach line [split $text "\n"] {
    if {![regexp -nocase {^XCU(\d)\d*\s+N(\d)\s+A\s+cap_cmim\s+(w=\S+\s+l=\S+)} $line -> bit node size]} continue
    if {$bit != $node || $bit > 2} { error "model: $sch: unit '$line' is not on its bit's node" }
    if {$unit_size ne "" && $size ne $unit_size} { error "model: $sch: the units are not of one size ($size, $unit_size)" }
    set unit_size $size
    incr nunit($bit)
}
if {$unit_size eq ""} { error "model: $sch has no unit capacitors XCU" }
foreach k {0 1 2} {
    if {$nunit($k) != (1 << $k)} { error "model: $sch: bit $k has $nunit($k) units, not [expr {1 << $k}]" }
}
lappend fixtures "* the bank's unit MIM" "Xcuunit e_cu 0 cap_cmim $unit_size m=1" "Vcuunit_a e_cu 0 dc 0 ac 1"
lappend passive_vecs "i(vcuunit_a)"

set fwd {}; set rev {}
foreach {sub inst nodes kind par} $elements {
    if {$kind in {mim2 res2}} {
        lappend fwd "alter v${par}_a ac = 1" "alter v${par}_b ac = 0"
        lappend rev "alter v${par}_a ac = 0" "alter v${par}_b ac = 1"
    }
}
lappend fwd "alter vbka ac = 1" "alter vbkb ac = 0"
lappend rev "alter vbka ac = 0" "alter vbkb ac = 1"
set block_vecs [concat $passive_vecs {i(vbka) i(vbkb) i(vclx) i(vclv) i(vpcv) i(vpdp)}]

set ctl {}
foreach code $codes {
    foreach n {2 1 0} { lappend ctl "alter vbkt$n dc = [deck::pin_level $vdd $code $n]" }
    lappend ctl "op" "wrdata $dir/blocks_op$code.txt v(xlna.g) v(xlna.s) v(xlna.d) v(liref) i(vbkt2) i(vbkt1) i(vbkt0)"
    lappend ctl {*}$fwd "ac lin 1 $f0 $f0" "wrdata $dir/blocks_fwd$code.txt [join $block_vecs]"
    lappend ctl {*}$rev "ac lin 1 $f0 $f0" "wrdata $dir/blocks_rev$code.txt [join $block_vecs]"
}
deck::run $dir blocks [list \
    "* aretank model bench: block runs at $corner" \
    {*}[deck::includes] \
    "* the passive elements of the SPICE levels, each alone" {*}$fixtures \
    "* trim_bank alone: A (pad side) and B (tank node X) at 0 V, as in the circuit" \
    "Xbk bka bkb bkt2 bkt1 bkt0 bkv 0 trim_bank" \
    "Vbka bka 0 dc 0 ac 1" "Vbkb bkb 0 dc 0 ac 0" "Vbkv bkv 0 dc $vdd" \
    "Vbkt2 bkt2 0 dc 0" "Vbkt1 bkt1 0 dc 0" "Vbkt0 bkt0 0 dc 0" \
    "* esd_clamps alone: X at 0 V driven, VDD at the supply" \
    "Xcl clx clv 0 esd_clamps" "Vclx clx 0 dc 0 ac 1" "Vclv clv 0 dc $vdd" \
    "* power_clamp alone, across the supply" \
    "Xpcl pcv 0 power_clamp" "Vpcv pcv 0 dc $vdd ac 1" \
    "* pad_diodes alone: the pad at 0 V driven, VDD at the supply" \
    "Xpdd pdp pdv 0 pad_diodes" "Vpdp pdp 0 dc 0 ac 1" "Vpdv pdv 0 dc $vdd" \
    "* the lna level (the product's parameters) at its own bias: 50 ohm at the pad and the output, IREF from the supply" \
    [join [list Xlna lpad lout lvdd 0 liref lna {*}[level_words lna]]] "Rlpad lpad 0 50" "Rlout lout 0 50" \
    "Vlvdd lvdd 0 dc $vdd" "Ilref lvdd liref dc $iref" \
    ".control" "set wr_singlescale" "set wr_vecnames" {*}$ctl ".endc" ".end"]

# an operating-point wrdata file: the values of VECS by name
proc op_values {file vecs} {
    if {![file readable $file]} { error "model: no operating-point file $file" }
    set fh [open $file]; set lines [split [string trim [read $fh]] "\n"]; close $fh
    if {[llength $lines] != 2} { error "model: $file is not one operating point" }
    set names [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    set vals [lrange [regexp -all -inline {\S+} [lindex $lines 1]] 1 end]
    set out {}
    foreach v $vecs {
        set i [lsearch -exact $names [string tolower $v]]
        if {$i < 0} { error "model: $file has no $v" }
        set x [lindex $vals $i]
        if {![fit::finite $x]} { error "model: $file has no number for $v: '$x'" }
        lappend out $x
    }
    return $out
}

# admittance from a source's current: the current into the device is -i(v)
proc yin_of {file vec} { rf::cscale [lindex [fit::y_at $file [list $vec]] 0] -1.0 }

set par [dict create]
proc setp {name value} {
    if {![fit::finite $value]} { error "model: parameter $name has no number: '$value'" }
    dict set ::par $name $value
}

# passives
set coil_fq {}
lassign [fit::series_rc [yin_of $dir/blocks_fwd0.txt "i(vcuunit_a)"] "the bank's unit MIM"] r cu_unit
foreach {sub inst nodes kind p} $elements {
    switch -- $kind {
        shunt {
            lassign [fit::parallel_gc [yin_of $dir/blocks_fwd0.txt "i(v${p}_a)"] $sub/$inst] g c
            setp ${p}_g $g; setp ${p}_c $c
        }
        mim {
            lassign [fit::series_rc [yin_of $dir/blocks_fwd0.txt "i(v${p}_a)"] $sub/$inst] r c
            setp ${p}_r $r; setp ${p}_c $c
        }
        mim2 - res2 {
            set y11 [yin_of $dir/blocks_fwd0.txt "i(v${p}_a)"]
            set y21 [yin_of $dir/blocks_fwd0.txt "i(v${p}_b)"]
            set y22 [yin_of $dir/blocks_rev0.txt "i(v${p}_b)"]
            lassign [fit::twoport $y11 $y21 $y22 $sub/$inst] ys y1 y2
            if {$kind eq "mim2"} {
                lassign [fit::series_rc $ys $sub/$inst] r c
                setp ${p}_r $r; setp ${p}_c $c
            } else {
                lassign [fit::parallel_gc $ys $sub/$inst] g c
                setp ${p}_g $g; setp ${p}_c $c
            }
            foreach y [list $y1 $y2] k {1 2} {
                lassign $y g b
                setp ${p}_g$k $g; setp ${p}_c$k [expr {$b/$w0}]
            }
        }
        coil {
            # L and fq of this instance: its line's values resolved in its level,
            # over coil.spice's defaults
            set cp [fit::instance_params $lv $sub $inst [dict get $ctx $sub]]
            set l [fit::spice_num [dict get $cp l]]
            if {$l <= 0} { error "model: $sub/$inst has no inductance" }
            setp ${p}_l $l
            lappend coil_fq $sub/$inst [fit::spice_num [dict get $cp fq]]
        }
        res {
            # a plain resistor: its value, resolved in its level
            set v [fit::resolve_value [dict get $lv $sub elements $inst params value] [dict get $ctx $sub] $sub/$inst]
            set r [fit::spice_num $v]
            if {$r <= 0} { error "model: $sub/$inst is $r ohm, not a resistor" }
            setp $p $r
        }
    }
}

# the card's fq: every coil's Q frequency, one value (the model has one fq)
if {![llength $coil_fq]} { error "model: the levels have no coil" }
set fq [lindex $coil_fq 1]
foreach {what f} $coil_fq {
    if {abs($f - $fq) > 1e-9*$fq} {
        error "model: the coils' Q frequencies differ ($what: $f Hz, [lindex $coil_fq 0]: $fq Hz); the model has one fq"
    }
}
setp fq $fq

# trim_bank: the series admittance at each code, the shunts at A and B, the pulls
set ys {}; set ya {}; set yb {}
foreach code $codes {
    set y11 [yin_of $dir/blocks_fwd$code.txt i(vbka)]
    set y21 [yin_of $dir/blocks_fwd$code.txt i(vbkb)]
    set y22 [yin_of $dir/blocks_rev$code.txt i(vbkb)]
    lassign [fit::twoport $y11 $y21 $y22 "trim_bank at code $code"] s a b
    lappend ys $s; lappend ya $a; lappend yb $b
}
lassign [fit::bank $ys] ybase dys resid
# the units' MIM: Cu2 = 4 units, Cu1 = 2, Cu0 = 1, each unit's C from its MIM run
set yoffs {0 0}
foreach k {0 1 2} dy $dys {
    set cu [expr {(1 << $k) * $cu_unit}]
    lassign [fit::unit $dy $cu "trim unit $k"] ron coff yoff
    setp cu$k $cu; setp ron$k $ron; setp coff$k $coff
    set yoffs [rf::c+ $yoffs $yoff]
}
lassign [rf::c- $ybase $yoffs] g0 b0
setp bank_g0 $g0; setp bank_c0 [expr {$b0/$w0}]
# the bank's shunts at each side: all switches open, and each switch's change
foreach side {a b} list [list $ya $yb] {
    lassign [fit::bank $list] base dshunt r
    if {$r > $resid} { set resid $r }
    lassign $base g b
    setp bank_g$side $g; setp bank_c$side [expr {$b/$w0}]
    foreach k {0 1 2} d $dshunt {
        lassign $d g b
        setp dg$side$k $g; setp dc$side$k [expr {$b/$w0}]
    }
}
# the TRIM pins' pulls (Thevenin), from their DC currents at codes 0 and 7
set i0 [op_values $dir/blocks_op0.txt {i(vbkt2) i(vbkt1) i(vbkt0)}]
set i7 [op_values $dir/blocks_op7.txt {i(vbkt2) i(vbkt1) i(vbkt0)}]
foreach k {2 1 0} a $i0 b $i7 {
    # i(v) is the current into the source's + pin: the pin's current into the cell is -i
    set di [expr {-$b + $a}]
    if {$di <= 0} { error "model: TRIM$k draws no more current at the supply than at 0 V" }
    set r [expr {$vdd/$di}]
    set voc [expr {$a*$r}]
    setp rpull$k $r; setp fpull$k [expr {$voc/$vdd}]
}
# esd_clamps: X to VDD is what reaches the VDD source; X to VSS the rest
set ytot [yin_of $dir/blocks_fwd0.txt i(vclx)]
set yp [lindex [fit::y_at $dir/blocks_fwd0.txt i(vclv)] 0]
set yn [rf::c- $ytot $yp]
lassign [fit::parallel_gc $yp "esd_clamps X to VDD"] g c; setp clp_g $g; setp clp_c $c
lassign [fit::parallel_gc $yn "esd_clamps X to VSS"] g c; setp cln_g $g; setp cln_c $c
setp rcl_ref $clamp_rs_est
# power_clamp
lassign [fit::parallel_gc [yin_of $dir/blocks_fwd0.txt i(vpcv)] "power_clamp"] g c
setp pclamp_g $g; setp pclamp_c $c
# pad_diodes, at the pad (VDD an AC ground)
lassign [fit::parallel_gc [yin_of $dir/blocks_fwd0.txt i(vpdp)] "pad_diodes at the pad"] g c
setp pd_g $g; setp pd_c $c

# lna_core at the lna level's bias: its 4 x 4 admittance at G, S, D, BIAS;
# gate_clamp at the same bias: its G port (to VSS) and its D port (to VDD)
lassign [op_values $dir/blocks_op0.txt {v(xlna.g) v(xlna.s) v(xlna.d) v(liref)}] vg vs vd vb
set ports {g s d b}
set cctl {}
foreach j $ports {
    foreach i $ports { lappend cctl "alter vc$i ac = [expr {$i eq $j ? 1 : 0}]" }
    lappend cctl "ac lin 1 $f0 $f0" "wrdata $dir/core_$j.txt i(vcg) i(vcs) i(vcd) i(vcb)"
}
foreach i $ports { lappend cctl "alter vc$i ac = 0" }
foreach j {g d} {
    foreach i {g d} { lappend cctl "alter vgc$i ac = [expr {$i eq $j ? 1 : 0}]" }
    lappend cctl "ac lin 1 $f0 $f0" "wrdata $dir/gclamp_$j.txt i(vgcg) i(vgcd)"
}
deck::run $dir core [list \
    "* aretank model bench: lna_core at the lna level's bias, at $corner" \
    {*}[deck::includes] \
    "Xc cg cs cd cb cvd 0 lna_core" \
    "Vcg cg 0 dc $vg ac 0" "Vcs cs 0 dc $vs ac 0" "Vcd cd 0 dc $vd ac 0" "Vcb cb 0 dc $vb ac 0" \
    "Vcvd cvd 0 dc $vdd" \
    "Xgcl gcg gcd cvd 0 gate_clamp" "Vgcg gcg 0 dc $vg ac 0" "Vgcd gcd 0 dc $vd ac 0" \
    ".control" "set wr_singlescale" "set wr_vecnames" "op" \
    "wrdata $dir/core_op.txt i(vcb)" {*}$cctl ".endc" ".end"]
# the core held at the lna level's voltages must carry the mirror's current at BIAS
lassign [op_values $dir/core_op.txt {i(vcb)}] icb
if {abs(-$icb - $iref) > 0.02*$iref} {
    error "model: lna_core at the lna level's voltages draws [format %.4g [expr {-$icb}]] A at BIAS, not IREF = $iref A"
}
foreach j $ports {
    set cur [fit::y_at $dir/core_$j.txt {i(vcg) i(vcs) i(vcd) i(vcb)}]
    foreach i $ports y $cur {
        lassign [rf::cscale $y -1.0] g b
        setp y$i${j}_g $g; setp y$i${j}_c [expr {$b/$w0}]
    }
}
# gate_clamp is a two-port (G, D; VDD and VSS AC grounds): a shunt at each port
# and the drawn cell's G-D wiring C between them (a few fF, but across M1's
# Miller path: left out, it put the model's S21 1.35 dB off at tt); its
# schematic has no such wiring, and the coupling is then zero
lassign [fit::coupled [yin_of $dir/gclamp_g.txt i(vgcg)] [yin_of $dir/gclamp_g.txt i(vgcd)] \
    [yin_of $dir/gclamp_d.txt i(vgcd)] "gate_clamp"] ygd yg yd
lassign [fit::parallel_gc $yg "gate_clamp at G"] g c
setp gcg_g $g; setp gcg_c $c
lassign [fit::parallel_gc $yd "gate_clamp at D"] g c
setp gcd_g $g; setp gcd_c $c
lassign [rf::cscale $ygd 1.0] g b
setp gcx_g $g; setp gcx_c [expr {$b/$w0}]

# ---- 2. the .model cards ----
set va $root/model/aretank.va
# the card's parameters are the module's, both ways: an element that the levels
# no longer have is a parameter that no block run gives
set declared [fit::va_params $va]
set own {prot vs rdc glink gopen}
foreach k [dict keys $par] {
    if {$k ni $declared} { error "model: the block runs give $k, which $va does not declare" }
}
foreach k $declared {
    if {$k ni $own && ![dict exists $par $k]} {
        error "model: $va declares $k, which no block run gives (an element the SPICE levels do not have)"
    }
}
# aretank_m, the model (params.inc, the card that make model-card hands out);
# _a, _g and _e the same with the conductances of pad_diodes, of gate_clamp and
# of both at zero, their capacitances kept (lossless.inc, this bench's own)
proc card_of {name zero} {
    set card [list ".model $name aretank"]
    foreach k $zero {
        if {![dict exists $::par $k]} { error "model: card $name zeroes $k, which the model has not" }
    }
    foreach k [lsort [dict keys $::par]] {
        lappend card [format "+ %s=%.8g" $k [expr {$k in $zero ? 0.0 : [dict get $::par $k]}]]
    }
    return $card
}
set head "* aretank model parameters of $top ([format %.4g [expr {$f0/1e9}]] GHz, coils' fq [format %.4g [expr {$fq/1e9}]] GHz) at $corner, from the block runs of benches/model.tcl"
set fh [open $dir/params.inc w]; puts $fh [join [list $head {*}[card_of aretank_m {}]] "\n"]; close $fh
set card [list "$head, with the ESD cells' conductances at zero"]
foreach {name zero} {
    aretank_m_a {pd_g}
    aretank_m_g {gcg_g gcd_g gcx_g}
    aretank_m_e {pd_g gcg_g gcd_g gcx_g}
} { lappend card {*}[card_of $name $zero] }
set fh [open $dir/lossless.inc w]; puts $fh [join $card "\n"]; close $fh

# ---- 3. the model over the codes, f0 - 1.5 to f0 + 1.5 GHz ----
set osdi $root/build/model/aretank.osdi
if {![file exists $osdi]} { error "model: $osdi is not built (make model)" }
foreach src [list $va $root/model/coil.vams] {
    if {[file mtime $osdi] < [file mtime $src]} { error "model: $osdi is older than $src (make model)" }
}
file copy -force $osdi $dir/aretank.osdi
set mctl {}
# view, prot, card: the product (p), without protection (u), the usual
# protection (n); the product without the arm's (a), gate_clamp's (g) or both
# cells' (e) conductances
set views {p 1 aretank_m u 0 aretank_m n 2 aretank_m a 1 aretank_m_a g 1 aretank_m_g e 1 aretank_m_e}
foreach code $codes {
    foreach n {2 1 0} { lappend mctl "alter vmt$n dc = [deck::pin_level $vdd $code $n]" }
    set vecs {}
    foreach {v prot card} $views { lappend vecs v(in_$v) v(out_$v) }
    lappend mctl [format "ac lin 301 %.10g %.10g" [expr {$f0 - 1.5e9}] [expr {$f0 + 1.5e9}]] "wrdata $dir/model$code.txt [join $vecs]"
}
set inst {}
foreach {v prot card} $views {
    lappend inst "* view prot = $prot, $card" \
        "Vp1_$v e1_$v 0 dc 0 ac 1" "Rp1_$v e1_$v in_$v 50" "Rp2_$v out_$v 0 50" \
        "Iref_$v vdd iref_$v dc $iref" \
        "Nm_$v in_$v out_$v vdd 0 iref_$v t2 t1 t0 $card prot=$prot"
}
set pwd0 [pwd]; cd $dir
deck::run $dir model [list \
    "* aretank model bench: the Verilog-A model at $corner" \
    ".include $dir/params.inc" ".include $dir/lossless.inc" \
    {*}$inst \
    "Vdd vdd 0 dc $vdd" "Vmt2 t2 0 dc 0" "Vmt1 t1 0 dc 0" "Vmt0 t0 0 dc 0" \
    ".control" "pre_osdi aretank.osdi" "set wr_singlescale" "set wr_vecnames" {*}$mctl ".endc" ".end"]
cd $pwd0

# ---- 4. the transistors over the codes at five frequencies, and protect alone ----
set tctl {}
foreach code $codes {
    foreach n {2 1 0} {
        set v [deck::pin_level $vdd $code $n]
        lappend tctl "alter vtrim$n dc = $v" "alter vpt$n dc = $v"
    }
    lappend tctl [format "ac lin 5 %.10g %.10g" [expr {$f0 - 1e9}] [expr {$f0 + 1e9}]] "wrdata $dir/tr$code.txt v(rfin) v(rfout) v(pz)"
}
lappend tctl "alter rlink = 1e12" "ac lin 1 $f0 $f0" "wrdata $dir/tr_unprot.txt v(rfin) v(rfout)"
deck::run $dir transistors [list \
    "* aretank model bench: the transistors at $corner" \
    {*}[deck::includes] \
    {*}[deck::rf_dut $vdd $temp 1e-3] \
    "* protect alone (the product's parameters), from a 50-ohm port: |Z_ESD|" \
    "Vpz pz_e 0 dc 0 ac 1" "Rpz pz_e pz 50" \
    "Vpt2 pt2 0 dc 0" "Vpt1 pt1 0 dc 0" "Vpt0 pt0 0 dc 0" \
    [join [list Xpz pz vdd 0 pt2 pt1 pt0 protect {*}[level_words protect]]] \
    ".control" "set wr_singlescale" "set wr_vecnames" {*}$tctl ".endc" ".end"]

# ---- 5. figures ----
# S11 and S21 from a forward run (a 1 V EMF behind 50 ohm): S11 = 2 V1 - 1, S21 = 2 V2
proc s_of {v1 v2} { list [rf::c- [rf::cscale $v1 2] {1 0}] [rf::cscale $v2 2] }
proc row_at {t f} {
    set i 0
    foreach x [dict get $t freq] {
        if {abs($x - $f) <= 1.0} { return $i }
        incr i
    }
    error "model: no point at $f Hz"
}
foreach code $codes {
    set t [rf::read_wrdata $dir/model$code.txt]
    set mt($code) $t
    set t [rf::read_wrdata $dir/tr$code.txt]
    set tt($code) $t
}
# model S-parameters at (code, f) in a view
proc ms {code f view} {
    set t $::mt($code); set i [row_at $t $f]
    s_of [lindex [dict get $t v(in_$view)] $i] [lindex [dict get $t v(out_$view)] $i]
}
proc ts {code f} {
    set t $::tt($code); set i [row_at $t $f]
    s_of [lindex [dict get $t v(rfin)] $i] [lindex [dict get $t v(rfout)] $i]
}
proc db {c} { rf::db20 $c }
# Y_ESD: the model's, the input admittance with protection less without;
# the transistors', protect alone from its port
proc ym {code} { rf::c- [rf::yin [lindex [ms $code $::f0 p] 0]] [rf::yin [lindex [ms $code $::f0 u] 0]] }
proc yt {code} {
    set t $::tt($code); set i [row_at $t $::f0]
    rf::yin [rf::c- [rf::cscale [lindex [dict get $t v(pz)] $i] 2] {1 0}]
}

set tab_t [dict create]; set tab_m [dict create]
foreach code $codes {
    dict set tab_t $code [db [lindex [ts $code $f0] 1]]
    dict set tab_m $code [db [lindex [ms $code $f0 p] 1]]
    set zt($code) [expr {1.0/[rf::cabs [yt $code]]}]
    set zm($code) [expr {1.0/[rf::cabs [ym $code]]}]
}
set code [trim::pick $tab_t]
set pickable [trim::pickable $tab_t $eps_db]
set code_m [trim::pick $tab_m]

set err [expr {abs([dict get $tab_m $code] - [dict get $tab_t $code])}]
set band 0.0
foreach c $pickable {
    foreach f $f_band {
        set e [expr {abs([db [lindex [ms $c $f p] 1]] - [db [lindex [ts $c $f] 1]])}]
        if {$e > $band} { set band $e }
    }
}
set wide 0.0
foreach c $codes {
    foreach f $f_wide {
        set e [expr {abs([db [lindex [ms $c $f p] 1]] - [db [lindex [ts $c $f] 1]])}]
        if {$e > $wide} { set wide $e }
    }
}
set s11err [expr {abs([db [lindex [ms $code $f0 p] 0]] - [db [lindex [ts $code $f0] 0]])}]
set zerr 0.0; set zpt 0; set zpm 0
foreach c $codes {
    set e [expr {100.0*abs($zm($c) - $zt($c))/$zt($c)}]
    if {$e > $zerr} { set zerr $e }
    if {$zt($c) > $zt($zpt)} { set zpt $c }
    if {$zm($c) > $zm($zpm)} { set zpm $c }
}
set s21u [db [lindex [ms 0 $f0 u] 1]]
set s21n [db [lindex [ms 0 $f0 n] 1]]
# without protection: the model (prot = 0) against the transistors, link open
set t [rf::read_wrdata $dir/tr_unprot.txt]
set s21tu [db [lindex [s_of [lindex [dict get $t v(rfin)] [row_at $t $f0]] [lindex [dict get $t v(rfout)] [row_at $t $f0]]] 1]]
# the loss of pad_diodes and gate_clamp, which the reference LNA keeps
set s21p [dict get $tab_m $code]
foreach v {e a g} { set loss($v) [expr {[db [lindex [ms $code $f0 $v] 1]] - $s21p}] }

# the tables, for the record and the datasheet's plot
set fh [open $dir/model_sweep.txt w]
puts $fh "# aretank Verilog-A model at $corner: code, f (GHz), S21 (dB), S11 (dB), with protection (prot = 1)"
foreach c $codes {
    foreach f [dict get $mt($c) freq] {
        lassign [ms $c $f p] s11 s21
        puts $fh [format "%d %.3f %.5f %.5f" $c [expr {$f/1e9}] [db $s21] [db $s11]]
    }
}
close $fh
set fh [open $dir/transistor_sweep.txt w]
puts $fh "# aretank transistors at $corner: code, f (GHz), S21 (dB), S11 (dB), with protection"
foreach c $codes {
    foreach f [dict get $tt($c) freq] {
        lassign [ts $c $f] s11 s21
        puts $fh [format "%d %.3f %.5f %.5f" $c [expr {$f/1e9}] [db $s21] [db $s11]]
    }
}
close $fh

puts "code  S21 tr (dB)  S21 model   S11 tr   S11 model  |Z| tr (ohm)  |Z| model  pickable"
foreach c $codes {
    puts [format "%4d %11.4f %10.4f %8.2f %10.2f %13.1f %10.1f  %s" $c [dict get $tab_t $c] [dict get $tab_m $c] \
        [db [lindex [ts $c $f0] 0]] [db [lindex [ms $c $f0 p] 0]] $zt($c) $zm($c) [expr {$c in $pickable ? "yes" : ""}]]
}
set figures [list \
    s21_err_db $err \
    s21_err_band_db $band \
    s21_err_wide_db $wide \
    s11_err_db $s11err \
    s21_err_unprot_db [expr {abs($s21u - $s21tu)}] \
    zesd_err_pct $zerr \
    zpeak_code_err [expr {$zpm - $zpt}] \
    s21_db [dict get $tab_m $code_m] \
    zesd_ohm $zm($code_m) \
    rp_ohm [expr {1.0/[lindex [ym $zpm] 0]}] \
    penalty_notank_db [expr {$s21u - $s21n}] \
    clamps_c_pf [expr {1e12*([dict get $par clp_c] + [dict get $par cln_c])}] \
    esd_loss_share_db $loss(e) \
    esd_loss_arm_db $loss(a) \
    esd_loss_gclamp_db $loss(g) \
    penalty_model_db [expr {$s21u - [dict get $tab_m $code_m]}] \
    code $code \
    code_model $code_m \
    bank_fit_pct [expr {100.0*$resid}] \
    fq_ghz [expr {$fq/1e9}]]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
