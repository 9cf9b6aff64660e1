# Design failures

Each failure met while designing aretank, with its cause and its fix. Figures
name the bench and corner that showed them (schematic, `signoff sim`).

## Input clamps (esd_clamps)

- **A 90-finger gate-tied hv MOS clamp dropped 10-12 V at 0.67 A** (PS zap,
  hbm at tt; pad 12.7 V, 14.7 V at ss_hot). Cause: the kit's PSP junction
  model turns linear above IMAX = 2.45 mA for the whole instance, not for each
  finger; its slope grows with finger width, not finger count. Fix: 300
  copies (m = 300, which multiplies IMAX with the rest) of 2 fingers of 10 um,
  each for the up- and down-diode: 1.19 V and 1.15 V at 0.67 A (dc sweep, tt),
  vgate_peak_v 2.71 V (hbm, tt). The kit's ESD diodes (diodevdd_4kv,
  diodevss_4kv, 16 each) gave 2.67 V and were set aside: the specification
  names gate-tied hv MOS clamps.

## Power clamp (power_clamp)

- **The clamp drew 83 uA on the 10 us supply ramp at ff_hot** (pclamp_ramp).
  Cause: a 20 um inverter NMOS against a 200 um PMOS; near VDD = 0.2 V both
  are subthreshold while the RC node lags VDD by 60 mV, and the clamp gate
  rose. Fix: inverter NMOS 80 um: 21 uA.
- **2500 um of clamp dropped 1.06 V at ss_hot** against the 1.0 V budget
  (hbm). Fix: 3000 um: 0.995 V.

## Isolation tank (trim_bank, protect)

- **The first C0 tuned the tank too low**: code 4 resonated at 5.35 GHz at tt,
  and after a first cut ff_hot crossed 5.5 GHz near code 6.2, leaving 0.6 of a
  code below code 7. Cause: the corners were not centred on the code range.
  Fix: C0 20.7 um square: about 1.1 codes of margin at each end (protect_codes
  at all five corners).
- **The LSB is 2.2-2.4% of f0, not the 1.7% budgeted**: the measured spread
  from ss to ff (code 1.1 to 5.8) needs seven steps of that size once the
  switches' off-state C is counted. Kept; half a step of detune costs about 4%
  of |Z_ESD|.
- **protect_codes printed nothing at first**: vectors made in .control were
  lost at each new analysis ("no such variable"), since each op or ac opens a
  new plot. Fix: loop state kept in control-language variables (set/foreach).
- **`>` inside `let` is an output redirection in ngspice**: the open-pin code
  failed with "No such file or directory". Fix: `gt`.

## LNA (lna_core, lna)

- **N = 48/3 = 16 gave 7.1 mA, not 8.0 mA** (lna_alone, tt). Cause: M1 runs at
  0.50 V Vds against 0.66 V on the diode-connected Mb, and Ls's resistance
  raises M1's source. Fix: M1 of 56 fingers (ratio 56/3).
- **|Delta| was 0.987 at 0.1 GHz** (lna_alone): with Co and Cb open there is
  no loss at low frequency. Fix: Ro, 1.5 kohm of rppd from OUT to VSS: 0.92,
  for about 0.15 dB of S21; it also sets OUT's DC level.
- **S21 of 13.4 dB with the output matched** in the first cut (Ld 1.5 nH, Cex
  15 um square). Fix: Ld 2.5 nH, Cex 10 um square: 16.3 dB (lna_alone, tt).

## Benches and measurements

- **The noise source was not at 290 K**: a resistor instance's `temp=16.85`
  in ngspice did not set its noise temperature (a noiseless network read
  0.39 dB, as from about 317 K). Fix: `dtemp` worked out from the corner's
  temperature (rfmeas.tcl); tests/rfmeas.test checks 3.01 dB on a 3 dB
  attenuator at 290 K and 3.49 dB at 85 C.
- **The function bench's tone read 0.4 dB under the small-signal S21** at 32
  points a cycle with gear integration (function, tt). Cause: gear's numerical
  damping at RF. Fix: the tone window integrates by the trapezoidal rule at 64
  points a cycle; a 0.3 ps step limit converged to 12.78 dB against 13.01 dB
  of the AC S21 on the same circuit, so about 0.2 dB between the transient and
  the AC figure remains, not explained yet.
- **The first IIP3 fit read an IM3 slope of 4.05** (linearity, tt, two tones
  at -35, -30 and -25 dBm a tone; the bench stopped on its slope check).
  Cause: the single tone compresses 1 dB at -19 dBm (the drain's swing nears
  the supply), and the two tones' envelope peaks 6 dB above each tone, so
  IM3 grows faster than cubic from -35 dBm (slope 3.15 from -40 to -35).
  Fix: the fit runs from -50 to -40 dBm a tone (slope 3.03 at tt, 2.99 at
  ss_hot); the slope check stays.
- **A noise sweep wrote no spectrum** ("no such vector inoise_spectrum"):
  after a .noise over more than one frequency ngspice leaves the integrated
  noise's plot current. Fix: `setplot previous` before wrdata
  (rf::control_case; tests/rfmeas.test sweeps a 3 dB attenuator).

## CDM and 2 kV HBM (pad_diodes, gate_clamp; cdm and hbm_2k benches)

Figures from `signoff sim` of the cdm benches (benches/cdm.tcl) at the five
corners, on the extracted stage-3 cells with pad_diodes and gate_clamp as
schematics (not drawn yet).

- **The worst thin oxide at -500 V CDM is 4.17-4.47 V** (row cdm_oxide_m500,
  bar 4.0 V; 4.27 V at tt, 4.47 V at ss_cold). It is a trim switch's gate to
  bulk (sw2, at ff_hot sw0's gate to source), not M1. Cause: the pad rises to
  20.9 V; the pogo's 7.9 A is taken by the pad's down-diode DN in the kit
  model's reverse breakdown (bv 11.3 V: 3.1 A at tt), the three-element
  string (2.2 A) and Cb-Lg into gate_clamp (0.7 A); Lt's current then builds
  to 3.0 A (at 450 ps) and drives X to 5.6 V through the clamps' up-diode,
  VDD (1.8 V) and the power clamp (3.0 A). A switch's source (X) and drain
  (its unit's inner node) sit at 5-6 V over its bulk (VSS), and its gate,
  fed through at least 20 kohm from a floating TRIM pin, follows them by
  coupling. Three attempts, each in a scratch copy (pad_diodes' netlist
  changed, cdm_m500 at tt and ss_cold), none kept: (1) string elements of 3
  units in place of 2: 4.11 and 4.32 V, pad 19.6 V; (2) 4 units: 3.99 and
  4.20 V, pad 18.6 V; (3) a string of two elements of 2 units: 4.30 and
  4.51 V, pad 20.9 V (the pad is held by DN's breakdown, not by the string).
  The cells' unit counts are kept (the ±250 V rows hold: 3.61 V at worst,
  ss_cold, -250 V; doubling the string would add pad C against Rp for
  0.27 V). Fixed by the re-match on the drawn cells: the pad's shunt became
  Dsh, 15 units of diodevss_2kv (0.66 pF with their combs), which conducts
  in the kit model's reverse breakdown beside DN and holds the pad lower: cdm_m500 at the five corners on the
  drawn cells gives 3.32-3.45 V (ss_cold the worst), pad 13.6-13.9 V.
- **The pad's down-diode conducts in reverse breakdown at -250 and -500 V**
  (kit model diodevss_mod, bv 11.28 V): 1.1 A at -250 V (pad 15.1 V) and
  3.1 A at -500 V (pad 20.9 V), tt, from a copy of the cdm deck with the
  diode's current saved. The ±250 V figures depend on that model of
  breakdown, which the kit gives without a rating for reverse current. Fixed
  by pad_diodes' up-diodes (9 diodevdd_2kv from the pad to VSS, wells on VSS,
  anti-parallel with 6 down-diodes), which take a negative discharge forward:
  the cdm bench's irev_pct (the kit's ESD junctions' conduction while
  reverse-biased, as a share of the pin's peak current; rows cdm_irev_*, at
  most 5 %) is at most 2.7e-8 % at ±250 and ±500 V over the five corners, the
  pad at most 7.99 V (signoff run of aretank_own.toml, 2026-12-23, every cell
  drawn and extracted). Left out (the planted fault pad_diodes_up_left_out,
  planted in a copy whose pad_diodes netlist is remade from the patched
  schematic), the down-diodes conduct in reverse again: irev_pct 55.8 at
  -250 V, tt, the pad at 14.0 V.
- **Cb sees more than the pad** at negative CDM: 19.1-20.3 V at -250 V and
  27.6-29.0 V at -500 V over the corners, against the MIM's breakdown of
  15 V minimum, 23 V typical (DC; the kit's process specification, section
  2.12), while the pad peaks at 15.1 and 20.9 V. Cause: the pad's edge passes
  through the 5.4 pF of Cb to Lg's end A, and Cb-Lg then rings against
  gate_clamp, which holds G near VSS: A swings to -8.3 V (-250 V) and
  -11.1 V (-500 V) while the pad is still high. The bank's MIMs see
  12.8-13.1 V at -250 V (under 15 V) and 17.2-17.4 V at -500 V; at +500 V Cb
  21.6-22.7 V and the bank 15.3-15.5 V; at 2 kV HBM at most 6.04 V. Printed
  as stretch rows (cdm_mim_cb_*, cdm_mim_bank_*, hbm2k_mim_*) against 15 V;
  not fixed then (a clamp at A as well as at G, or a smaller Cb, would bound
  it; not tried). Fixed by pad_diodes' anti-parallel arm, which holds the pad
  within about 8 V in either polarity: Cb at most 9.98 V and the bank at most
  7.20 V at ±250 and ±500 V over the five corners (same run as the note
  above); rows cdm_mim_cb_* and cdm_mim_bank_* now bind at 15 V.

## Trim pick and MIM between the corners

- **|Z_ESD| at the exact pick fell to 208.7 ohm when the MIM did not follow
  the MOS corner** (first circuit, a MIM sweep of the rf bench: ss_cold MOS with MIM
  -7.5 %; 245.1 ohm at ss_hot), while row zesd held at the five corners.
  Cause: the pick landed one code below the |Z| peak at every corner (the
  switches' loss and the pull of the LNA input), between codes the detune
  added up to half a step, and at ss with typical MIM the pick was code 0, the
  bank's end. Fix: Lt 1.25 nH and larger switches (Rp 566-613 ohm over the
  corners and the MIM sweep), the bank re-centred (C0 17.7 um square: the |Z|
  peak at codes 1-5 over every corner and MIM point), and the pad's
  susceptance aimed (below). Row mim_zesd of signoff/aretank_own.toml: at
  least 286 ohm at every pickable code, five corners times 21 MIM points.
- **Codes within 0.05 dB of the best S21 reached |Z_ESD| of 152.6 ohm**
  (first circuit, ff_cold). Cause: S21 moves with the tank's susceptance only
  to second order. Fix: production reads with eps = 0.01 dB between two
  averaged code readings, the rf bench takes every code within eps as
  pickable and its trimmed figures as the worst over them; with Rp near
  590 ohm the window is about +-1 in x. The rf bench still prints the worst
  |Z| at 0.02 and 0.05 dB (zesd_w05_ohm 227 ohm at tt: a looser tester would
  not hold the row).
- **The first bank for 1.25 nH centred the wrong way** (protect_codes, tt):
  C0 18.8 um put 5.5 GHz at code 1.2. Cause: more C0 lowers f0, so fewer codes
  are needed, not more. Fix: C0 17.7 um: code 3.3 at tt, 1.3 at ss, 5.6 at ff.
- **The pick's detune x* spreads beyond +-0.5 of the |Z| peak over the corners**
  (row mim_xstar, signoff/aretank_own.toml). Cause: the LNA's own
  susceptance at the pad, B_L, drifts with temperature (about -11 uS/K; runs
  of the LNA alone with one device at a time heated by trise: M1 alone
  -1.24 mS from 27 to -40 C, the cascode M2 alone +1.08 mS, the mirror Mb
  alone +0.64 mS: M1's Cgd through the cascode's Miller ratio and M1's gm)
  and with process, and the pick moves by about B_L times Rp. Attempts:
  1. A pad shunt MIM (Csh) that cancels the MIM tracking of Cex and Cb, with
     Lg and Ls re-tuned and B_L aimed at the middle of its spread (224 um
     input pair): MIM-flat at tt (B_L -0.75 to -0.50 mS over MIM +-10 %), but
     x* from -0.95 (ss_cold) to +0.96 (ff_hot), B_L spread 2.7 mS.
  2. A larger Cex (14 um square) with the same M1, so that less of the input
     C is M1's: the temperature spread grew (1.77 mS from -40 to 85 C at tt,
     against 1.45), and S21 fell 1.4 dB.
  3. A wider cascode (336 and 448 um, Ld re-tuned for the output): the spread
     stayed 1.3-1.6 mS from -40 to 85 C.
  4. A 144 um input pair (M1, M2) with Cex 13 um square and Csh 13 um square,
     B_L aimed at -1.0 mS: spread 1.6 mS over the corners, x* from -0.68
     (ss_cold, MIM -10 %) to +0.68 (ff_hot, MIM -10 %), 22 of 105 points
     outside +-0.5; |Z_ESD| at every pickable code >= 286 ohm (mim_zesd).
  On the drawn core (below) the coils were set again on the extracted lna_core
  and B_L aimed at -1.32 mS at tt: x* from -0.77 (ss_cold) to +1.38 (ff_hot,
  MIM -10 %, where the best S21 lies past code 7 and x* is extrapolated), 29
  of 105 points outside +-0.5, |Z_ESD| at every pickable code >= 277 ohm.
  Kept at 4; the row stays in signoff/pending with its best figure. A bias
  current rising with temperature would cancel the drift (+10 % of current
  moves B_L by +0.32 mS, so about +45 % from -40 to 85 C), but IREF is a fixed
  input of the IP and the supply power would rise with it.

## Drawing the core (layout/CELL.tcl)

- **LVS refused every drawn cell whose schematic held estimated wire loads**
  ("the schematic holds ideal elements, which can't be drawn": the cparasitic
  lines of lna_core and trim_bank). Cause: a drawn cell's own wiring comes with
  its extraction. Fix: the wire loads left the leaf schematics; the wires from
  the core to the coils and pins, which no drawn cell holds, are estimated in
  spice/lna.spice.
- **A rebuild painted over the previous drawing** and shorted S, BIAS and VSS
  in lna_core. Cause: Magic's `load CELL -force` reads a .mag left in the run
  folder by the previous build. Fix: the run (layout/draw.tcl) deletes the
  folder's .mag and .ext files before it draws.
- **lna_core: the cascode node C came out as 24 nets** until the drain columns
  were joined by one Metal3 line between the M1 and M2 rows; **dummies with
  their gate on VSS were not dropped by LVS**: the dummies' gates, drains and
  sources all go to S now. Magic gives one S dummy the whole S diffusion area
  (as = 24.4 pF of junction, ps = 200 um) on top of the fingers' own, so the
  extracted S node carries about 27 fF too much (tt, AC at 5.5 GHz: 143.6 fF
  against 116.3 fF with it removed); kept, as it errs on the side of less gain.
- **trim_bank: the generator's bent rhigh extracted with one end open**
  (negative w). Fix: straight segments joined in series on Metal1. **Magic's
  GDS lacks nSD and EXTBlock on rhigh** (the kit's known trap): both cells with
  rhigh add them as copies of pSD through KLayout (trim_bank after Magic's run,
  layout/rhigh_marks.py; power_clamp inside it, layout/power_clamp.tcl).
- **The drawn bank's code 0 sat 61 fF above the schematic's** and its step fell
  from 30 to 25.6 fF (trim_bank_q, tt). Cause: 25 fF of A-to-B wiring C and
  about 9 fF a unit from each switch node to B, across the switches' off C.
  Fix: C0 16.7 um square (from 17.7) re-centres the |Z| peak; the generator's
  Metal2 over the switch strips was removed (15.7 to 9 fF a unit).
- **Q_C at code 7 is 65 at ss_hot on the drawn bank** against the budget's 85
  (which the budget states at ff_hot, MIM low, where code 7 is used: 96 and
  up there). Kept: at the slow corners the |Z| peak sits at the low codes and
  the tank's Rp there (row mim_rp) is >= 500 ohm.
- **esd_clamps DRC**: a Metal1 rail plate 0.21 um from a drain strip (M1.e,
  0.22), gate-pad Metal2 0.19 um from the generator's drain Metal2 (M2.b),
  TopVia2 stacked on TopVia1 (TV2.a/b), and 7 rail straps at 96 mA each on
  6 um of TopMetal1 (90 mA). Fixes: plates on Metal2, pads moved, TopVia2
  between the TopVia1 rows, strap pitch 7.64 um (8 rail straps).
- **One rf run took 7.5 minutes on the extracted core** (3 s on the
  schematic). Cause: the clamps and the power clamp extract as 1858
  single-finger devices, and each run re-extracts under `signoff sim`. Fix:
  layout/merge.tcl merges the alike parallel devices of those two cells into
  instances with m (`make extract`; their netlists keep all of Magic's
  capacitance), and the rf bench sweeps 0.1-20 GHz only in the protected
  state: 19 s a run.
- **The function bench lost its power-clamp probe on the extracted netlist**
  (@n...xmcl...[ids]: devices are renumbered). First fix: a 0 V source in the
  clamp cell's VDD lead inside aretank_core, an ideal source in the IP's
  netlist. Fix: the clamp cell's VDD terminal is a port of aretank_core (VDDPC,
  tied to VDD in the product cell aretank), and the function bench joins it to
  VDD through a 0 V ammeter of its own.
- **The planted clamp-gate fault errored instead of failing a row** once the
  power clamp was drawn: it patched the schematic, and signoff refused the
  unchanged extraction as no extraction of the patched cell. Fix: the circuit
  fault now sits in the hand-written top level (the power clamp's VSS pin on
  VDD), and the layout has a fault of its own (a missing via column, caught
  by LVS).
- **The extracted lna_core moved the pad's susceptance by about -1.6 mS** and the
  pick by +1 in x (rf, tt: code 5 against a |Z| peak at code 4, zesd 248 ohm).
  Cause: the core's wiring C (G 10 fF, G-S 10 fF) and the extra junction C at S.
  Fix: Lg 2.09 nH, Ls 0.48 nH and Csh 12 um square, set on the extracted core
  with the other cells' schematics (runs of the LNA alone), then checked by the
  own rows at every corner and MIM point.
- **The model's bank fit gave C0 a negative conductance** (model bench, tt,
  first run): the fit took each unit as a series branch (Cu with Ron or Coff)
  and the bank's C to VSS at each side as the same at every code, but that C
  at the pad side ran from 56 fF at code 0 to 8 fF at code 7 (each open
  switch's drain junction, at VDD through its bias resistor, hangs off the
  unit's inner node, and a closed switch shorts it to the tank node). Fix: the
  shunts at both sides are fitted over the eight codes like the series part
  (a value with every switch open and each switch's change when closed); the
  model weights each change by that switch's state. The fit's largest residual
  over the codes is printed (bank_fit_pct, 2.8 % at tt, on the shunt at the
  pad side where it is smallest).
- **pad_diodes, gate_clamp: Magic's generator for the kit's ESD diodes could not
  serve.** `magic::gencell sg13g2::diodevss_2kv` stopped with a Tcl error (the
  kit's diodevss_2kv.tcl ends in `set units {*}$curunits`), and the cells it
  draws lack the Recog.esd marker (99/30) by which the kit's LVS deck finds the
  diode, and differ from the kit's cell in pSD (a layer count against the kit's
  sg13g2_pr.gds). Fix: both cells place the kit's own GDS cells, read with
  `gds readonly true` (draw_esd_unit in layout/draw.tcl); LVS then matches.
- **No netlist to simulate the ESD cells on**: signoff's extraction stops with
  "Magic can't extract the diodevdd_2kv, diodevss_2kv" (Magic's rules have no
  such device). Fix: layout/esd_netlist.tcl (`make extract`) writes the
  project's own: the schematic's diodes with Magic's wiring capacitance. Its
  first extraction script gave capacitances 128 times too large (305 pF from X
  to VDD on esd_clamps against 2.39 pF from signoff's): `extract no all`
  before `extract do capacitance` and `do coupling` was the cause; Magic's
  default steps with `extract no resistance` give signoff's figures.
- **pad_diodes DRC: TopVia2 stacked on TopVia1** (TV2.a/b, 102 cuts in the PAD
  column), as esd_clamps met. Fix: TopVia2 only between the rows and at the
  columns' ends, 0.3 um from TopVia1.
- **pad_diodes: a PAD bus across the cell gave the pad 11 fF more to VSS**
  (Magic, 57 fF PAD to VSS). Fix: the PAD column ends in a landing of its own
  width (7.2 x 8 um): 46 fF, of which the kit cells' own Metal1/Metal2 combs
  give 30 fF (10.7 fF PAD to VSS in each diodevss_2kv, 4.5 fF anode to
  substrate in each diodevdd_2kv, Magic on a unit alone).
- **gate_clamp DRC: 5526 Via3 cuts in two grids** (V3.a/b, M4.c1) where the
  rings' Via1/Via2 pads sat inside the VSS column's Via3 area; and **M1.f**:
  the Metal1 sheet tying DN's n-well rings to VDD, over 5 um wide, came 0.58 um
  from DN's inner ring (0.6). Fixes: Via3 in that column only over each row's
  pins; the rings tied by Metal1 bands along their ring rows (1.35 and 3.7 um
  high) in place of the sheet.

## CDM protection (pad_diodes, gate_clamp)

First cuts checked with a hand-written lumped CDM deck (the cdm bench's source:
6.8 pF body, 40 ohm, 5 nH; all pins but RFIN unpowered) on the extracted
stage-3 core with the new cells as schematics, at tt; the deck was a design aid
and is not kept, the cdm bench (benches/cdm.tcl) replaced it.
- **Gate-tied hv MOS junctions as the pad's diodes carried too little current.**
  A 2-finger 20 um sg13_hv_nmos (the esd_clamps' unit) gave 17 mA at 3 V
  forward in the PSP model (its junction is linearised above IMAX, about 2 mA
  an instance), against 334 mA for one diodevss_2kv of 30 fF: a CDM peak of
  several amperes would have needed thousands of units and picofarads at the
  pad. Fix: the kit's ESD diodes (diodevss_2kv, diodevdd_2kv), whose model
  carries a series resistance (8.3 ohm a unit) and scales with the unit count.
- **A gate clamp from G to M1's source** (to stand in for Cex, which is G-S)
  held Vgs but not the gate against the substrate: 6.5 V gate to VSS at
  -250 V, since S rides on Ls at CDM speed. Fix: the gate clamp returns to VSS
  (a down-diode and a two-diode string), as the plan has it.
- **The drain flew up when M1 turned off**: at -250 V the gate's swing turns
  M1 on, Ld's current builds from the rising VDD, and when the gate swings
  back Ld drives D to 7.0 V, 5.6 V across M2's gate oxide (VDD to D). Fix: one
  diodevdd_2kv from D to VDD in gate_clamp (DD): D 2.8 V, M2's oxide off the
  worst list.
- **A gate string of 4 units an element let M1's gate reach 3.7 V** at -250 V
  (3.9 V from gate to source). Fix: 8 units an element (about 1 ohm): 3.0 V.
  It costs about 0.25 pF at the gate, which Cex gives back.

## The pad and gate diodes in place (pad_diodes, gate_clamp)

- **The rf bench stopped with "trim: the three points do not open down (no
  maximum)"** once pad_diodes stood at the pad (rf, tt). Cause: their 0.1 pF
  joins the tank's C outside the bank, and the |Z| peak left the bank below
  code 0 (protect_codes, tt: f0 5.45 GHz at code 0, 4.85 GHz at code 7).
  Fix: C0 smaller by about the diodes' C (below).
- **C0 cut by the diodes' C alone (14.6 um square) failed bank_q** (trim_bank,
  ff_hot: Q_C 83.6 at code 7 against 85). Cause: the switches' loss is the
  same and the bank's C smaller, so Q_C = Im Y / Re Y fell with C. Fix: C0
  14.9 um square: Q_C 85.1; the |Z| peak at code 1 (ss_hot) to 5 (ff_cold),
  3 at tt, with margin at both ends of the window 1..6.
- **The gate clamp's C at M1's gate took 2.5 dB of gain and moved the pad's
  susceptance to -11.7 mS** (lna_alone, tt: S21 13.0 dB, S11 -9.7 dB, S22
  -6.0 dB; 15.6, -29.5 and -11.9 dB without it). Cause: 0.25 pF from G to VSS
  beside Cgs + Cex, and the gate clamp's diode DD (about 30 fF) at the drain.
  First fix tried: Lg, Csh and Ld re-tuned with Cex kept: the match needed a
  0.6 pF MIM Csh (20 um square), and B_L moved by -4.7 to +1.6 mS over the
  kit's corners and by +-3 mS over MIM +-10 % (lna_alone). Cause: behind the
  clamp's C the gate's real part is about 15 ohm, so the match (Csh, then Lg)
  has a Q near 1.2, and at that Q every MIM of the input (Csh, Cb, Cex) and
  of the output (Co, through M1's Cgd) moves B_L the same way; no MIM cancels
  another. Fix: Cex removed (the clamp's C takes its place; the gain came
  back, 16.1 dB at tt), Csh made of junction C, 16 of the kit's diodevss_2kv,
  which do not follow the MIM and grow with temperature against the LNA's
  own drift, Lg 2.53 nH, Ls 0.5 nH, and Ld 2.75 nH, near the drain's
  resonance, where the output MIM's feedback on B_L stands still (2.6 nH
  matches the output best, S22 -15 dB, but moved B_L by 1 mS over MIM +-10 %).
  B_L at tt -1.2 mS, within -2.8 to -0.2 mS over the corners and MIM +-10 %
  (lna_alone). rf_mim at the five corners times 21 MIM points: |Z_ESD| at
  every pickable code >= 306 ohm, Rp >= 557 ohm, the |Z| peak at codes 1 to 5.
  (lna_alone); the rf_mim rows hold (below).
- **NF rose about 0.3 dB with the gate clamp** (rf, ss_hot: 2.82 dB against
  2.55 dB before it; tt 2.31 against 2.02). Cause: behind the clamp's C the
  input match transforms the source down to about 27 ohm where Lg's loss
  (5.8 ohm at Q 15) sits, about twice the share it had; an ideal 255 fF in
  place of the clamp gives within 0.05 dB of the same NF (lna_alone), so the
  clamp's own loss is not the cause. Tried: RB 20 kohm (from 5; the gate is
  now a high-impedance node, where RB's noise counts more) with Lg 2.58 nH
  re-centring B_L took back 0.06 to 0.11 dB (rf: ss_hot 2.76 dB, ff_hot
  2.65 dB, tt 2.24 dB), still over 2.6 dB, but spread B_L further: rf_mim
  gave |Z_ESD| >= 290 ohm (against 306), the penalty 0.449 dB at ss_hot with
  the MIM 10 % low (against 0.435) and x* to +1.13; not taken. A match at a
  higher conductance gains about 0.1 dB for twice the MIM tracking of B_L,
  not taken either. Kept: within the 4.0 dB limit; the stage-3 aim of 2.6 dB
  is missed at ss_hot (2.82 dB) and ff_hot (2.76 dB).
  clamp's own loss is not the cause. A match at a higher conductance gains
  about 0.1 dB of NF for twice the MIM tracking of B_L. Kept: within the
  4.0 dB limit; the stage-3 aim of 2.6 dB is missed at ss_hot and ff_hot.
- **lna_alone stopped on the extracted core** ("no such device or model name
  n.xs.xcore.xm1..."): it read M1's vdsat by device name, which the drawn
  cell's extraction does not keep. Fix: the bench reads M1's Vds only.

## Benches and measurements (stage 4)

- **rf::ngspice let ngspice's "Error:" lines through** (benches/lib/rfmeas.tcl, used
  by every command bench's deck::run): its pattern's `\b`, which a Tcl regular
  expression reads as a backspace, not a word boundary, never matched, so a line
  such as "Error: measure x find(AT) : out of interval" left the run standing.
  No run of the benches printed such a line (their ngspice logs in the run
  folders of stage 4 hold none). Fix: `\y`; tests/rfmeas.test runs a deck with
  a measure outside its run and must fail.
## The drawn pad and gate diodes (the RF rows re-closed)

- **The |Z| peak left the bank at code 0 on the drawn ESD cells** (rf, tt:
  zpeak_code 0, pick 0, S21 13.01 dB; protect_codes, tt: f0 5.525 GHz at
  code 0). Cause: the drawn pad_diodes put 171.5 fF at the pad, 70 fF more
  than the schematic cell that C0 14.9 um was set for. Fix: C0 12.9 um square
  (xschem/trim_bank.sch, layout/trim_bank.tcl): the |Z| peak at code 3 at tt
  and at codes 2 to 5 at the five corners over MIM +-10 % (rf_mim).
- **C0 12.9 um fails bank_q** (trim_bank, ff_hot: Q_C 75.3 at code 7 against
  the bar 85). Cause: Q_C is the bank's own C over its switches' loss at
  code 7; the switches are the same and the 83 fF taken out of C0 was
  lossless, while the pad's 171.5 fF that the tank now holds sits outside the
  bank and is not counted; no C0 centres the tank and keeps 85 (14.9 um
  gives 85.1 with the peak at code 0). Fix: the switches widened from 18
  fingers of 2 um (w 36 um) to 18 of 2.3 um (41.4 um; the device grows along
  x inside the unit pitch, the floor plan unchanged), Ron about 16 ohm
  against 18: Q_C at code 7 87.0 at ff_hot (108.7 ff_cold, 82.7 tt, 59.5
  ss_hot; trim_bank, DRC 0, LVS match). The cost, about 2.5 fF more off C a unit:
  code 0 up 7 fF and the step 24.5 fF against 25.6 (tt). C0 kept at 12.9 um:
  the |Z| peak at codes 3, 2, 1, 5, 5 (tt, ss_cold, ss_hot, ff_cold, ff_hot;
  rf; 3, 2, 2, 5, 5 before) and 1 to 5 over MIM +-10 % (rf_mim); Rp at the
  peak code 562 to 591 ohm (rf; 554 to 579 before), >= 553 ohm over the
  sweep (mim_rp); 12.8 um sends ff_cold's peak to code 6.
- **mim_zesd at 256.2 ohm once the switches were widened** (rf_mim, ss_cold
  with the MIM 2 % high; 266.2 ohm at 1 % high before; limit 260). Cause: at
  ss_cold five codes are pickable and |Z_ESD| at the highest of them falls
  about 12 ohm for each 1 % of MIM until that code leaves the pickable set;
  with code 0 higher and the step lower (code 7's C is unchanged) it stays
  pickable about 1 % of MIM longer, so one sweep point more lands on the
  falling edge. At the same MIM point |Z_ESD| is the same
  (267.5 ohm against 266.2 at 1.515e-15 F/um2); C0 12.8 and 13.0 um give
  253.4 and 259.2 ohm, the edge's value at other points of the 1 % grid.
  The row's locked twin at the corners holds (zesd: 282.2 ohm at ss_cold, rf).
  Not fixed: the edge's depth comes from the pick's 0.01 dB window at
  ss_cold, not from the bank; with the 36 um switches it lay between the
  1.515e-15 and 1.53e-15 points, below the 266.2 ohm that the grid read.
  C0 13.1 and 13.2 um (rf_mim at the five corners) gave 251.2 and 254.1 ohm
  at ss_cold, the same edge at other points: five values of C0 in all, none
  above 260. Fixed with Dsh as 15 junction units and their combs' 160 fF (in
  place of 20 units of junction alone, the same 0.66 pF at 0 V but less of it
  drifting with temperature): the sweep at the five corners gives mim_zesd
  >= 273.7 ohm (signoff run of aretank_own.toml, C0 12.9 um).
- **The match set for the schematic gate clamp missed the drawn one** (rf, tt,
  once the bank was centred: S21 12.99 dB, xstar_off -1.15; lna_alone, tt:
  B_L +0.83 mS, S22 -6.2 dB). Cause: the drawn gate clamp has 323 fF at G
  against 255 fF, and its wiring adds 11 fF from D to VDD and 6.8 fF from D
  to VSS, so both the gate and the drain resonances moved. Fix: re-matched
  (below).
- **The first re-match, Ls 0.38 nH, Dsh 18 units, Ld 2.45 nH, Lg 2.27 nH, gave
  a penalty of 0.48 dB at ff_hot and sent the pick to code 7 at ff_cold** (rf,
  five corners: xstar_off +2.49 at ff_cold, -0.89 at ss_hot; S21 13.97 dB at
  ss_hot). Cause: Ld 2.45 nH matches the output better but puts the drain
  below its resonance, where the drain feeds back most onto the pad's
  susceptance through M1's Cgd, so B_L, and with it the pick, moved most over
  the corners; and the lighter L-match shunt left the pad's conductance
  lower, where the tank's loss costs more gain. Fix: Dsh 20
  units, Lg 2.09 nH, Ls 0.28 nH (it gives back the gain that Ld costs), Ld
  2.6 nH, nearer the drain resonance: penalty <= 0.42 dB, S21 >= 13.97 dB at
  the five corners (rf) and over MIM +-10 % (rf_mim), xstar_off -0.72 to
  +1.81 at the corners (rf).
- **NF misses the 2.6 dB aim at the hot corners** (rf: 2.89 dB at ss_hot,
  2.80 dB at ff_hot; 2.40 dB at tt). Cause: the LNA alone gives 2.51 dB at
  ss_hot and 2.41 dB at ff_hot behind the gate clamp's C (lna_alone: the
  source is transformed down to where Lg's loss sits), and the tank adds
  0.39 dB (rf, nf_penalty_db). Of the match's elements only Dsh moves NF
  much (each unit's series R), and fewer units leave the match's real part
  low, S11 and the penalty worse. Kept: within the 4.0 dB limit.
- **The pick's detune drifts over temperature more than the window allows**
  (rf_mim, five corners over MIM +-10 %: xstar_off from -0.96 at ff_hot to
  +1.81 at ff_cold; mim_xstar missed, as before). Cause: B_L is 2.4 mS
  lower at ss_cold than at ff_hot (lna_alone: -2.55 and -0.16 mS; -2.92 mS at
  ff_cold): Dsh's junction C shrinks when cold and M1's gm rises. Kept:
  |Z_ESD| at every pickable code holds (mim_zesd >= 266.2 ohm, at ss_cold
  with the MIM 1 % high; 274.7 ohm at ff_hot, where the pick falls low).
- **The model misses rows model and model_band on the drawn ESD cells** (model,
  tt: s21_err_db 1.10 dB before the re-match, 1.35 dB after it, against 0.5;
  s11_err_db 12.6 dB after it, where the transistors' S11 is -24 dB). Cause,
  likely: the model holds gate_clamp as two one-port admittances, G to VSS and
  D to VDD (parameters gcg_*, gcd_*), while the drawn cell's wiring also puts
  4.4 fF from G to D, beside M1's Cgd, whose Miller feedback the model then
  lacks. Not fixed yet: the model needs gate_clamp's G-D transadmittance
  from its block run.
- **The planted coil slip (Lt 12.5 nH) was no longer caught by row hbm** once
  pad_diodes stood at the pad (`signoff run` of aretank.toml, faults: "no item
  of spec:hbm went from pass to fail"): the string takes the PS zap ahead of the
  coil, so the coil's tenfold resistance no longer lifts M1's gate. The slip
  still wrecks the tank: |Z_ESD| 51.8 ohm at ss_hot (rf on a patched copy).
  Held first by row zesd: at three corners the rf bench stopped instead
  ("trim: the three points do not open down", the detuned tank's S21 has no
  maximum over the codes), and signoff counts no catch from a stopped run.
  Fix: the fault is held by the model's own row model_zesd (the model reads
  Lt from the level): 51.7 to 60.3 ohm at the five corners on the patched
  copy, every corner run.

## The shunt arm drawn (pad_diodes, three rows of six slots)

The first drawing held 7 diodevss_2kv and 10 diodevdd_2kv (three rows of six
slots, one slot left empty); the second holds 6 + 9 (the bottom row half filled).

- **The pad's wiring C came out at 281.1 fF to VSS, against an aim well under
  150 fF** (7 + 10; Magic, `make extract`: PAD to VSS 281.1 fF, PAD to VDD
  21.9 fF, VDD to VSS 115.4 fF). Cause: the kit cells' own Metal1/Metal2 combs,
  which Magic counts as wiring: 10.7 fF from the centre finger to VSS in each
  diodevss_2kv and, with the well pin on VSS, 9.9 + 4.5 = 14.4 fF in each
  diodevdd_2kv (Magic on one cell of each alone): 219 fF for the 17 units before
  any wire is drawn. The columns and buses add 62 fF, nearly all of it the PAD
  columns' TopMetal1 + TopMetal2 (Magic with PAD's TopMetal cut from the stack
  below: 35.5 fF to the VSS columns' TopMetal, 24.1 fF to the VSS metal under
  it). Tried: PAD's TopMetal 3.0 um wide in place of the column's 3.8 um (2.8 um
  is what the current rule asks for 3.43 A): 281.1 against 285.5 fF, kept; gaps
  of 1.3 to 4.4 um between the units in place of 0.8 um: 284.0 to 292.6 fF
  (each column's Metal2..Metal5 widens with the gap), not kept; the TopMetal of
  both nets narrowed to 3.0 and 2.8 um with 8.1 um between PAD's and VSS's:
  276.8 fF, not kept, since the drop is Magic's side halo (sidehalo 8 in the
  kit's extraction rules), which leaves out the 26 fF that its own side-wall
  figures give at 8.1 um, while the VSS Metal5 left bare took 51.5 fF from
  PAD's TopMetal against 24.1 (with 1.3 um gaps). Not fixed in the drawing:
  under 150 fF would need fewer units or a kit cell with less comb.
- **The 7 + 10 drawing put 0.82 pF on the pad, more than the input match's
  shunt C allows** (about 0.66 pF with wiring): 536 fF of junction at 0 V and
  the drawn 281.1 fF of PAD to VSS wiring; the match then needed Ls 0.16 to
  0.18 nH (K 1.2) or S11 near -15 dB (lna_alone, tt, as xschem/pad_diodes.sch
  notes). Cause: the count was set before the drawing gave its wiring C, 281 fF
  (the combs' 219 fF and the columns' and buses' 62 fF, above), on top of the 17
  units' junction C. Fix: 6 + 9 (xschem/pad_diodes.sch), redrawn with the
  fewest PAD row fields that 15 units allow (8: three rows of six slots, the
  bottom row with three DU units) and PAD columns 1 and 2's TopMetal 2.4 um wide
  (as the current rule asks for 2.67 A): Magic, `make extract`: PAD to VSS
  248.4 fF, PAD to VDD 18.8 fF, VDD to VSS 87.9 fF; with the 6 + 9 units'
  473 fF of junction at 0 V (198 + 275 fF, xschem/pad_diodes.sch), 0.72 pF from
  PAD to VSS. Of the 248.4 fF, 171 fF are the 15 units' combs as placed
  (Magic on the units with no wire drawn). Tried, each drawn in a
  scratch copy and extracted the same way: three rows of five slots (9 PAD
  fields) 263.6 fF; four rows of four 249.9 fF, its PAD column 0 at five DU
  units; all PAD TopMetal 3.0 um wide 250.0 fF. The lna level takes the cell
  as extracted.
- **The drawn wiring adds about 1 V at 8 A, which the extracted netlist lacks**
  (an estimate from the drawing, signoff/pad_diodes.toml). 7 + 10: 0.96 V in
  series with DN and 1.01 V with DU at the typical sheet and via figures, 1.49
  and 1.48 V at the high-end ones, the buses fed at their far end; about
  0.12 ohm a half beside the diodes' own 0.81 and 0.83 ohm. 6 + 9 (the same
  ladder, redone, the worst of the four choices of bus ends): 1.10 and 1.20 V
  typical, 1.76 V high-end for each half; each DN unit carries 1.33 A in place
  of 1.14 A, and PAD columns 1 and 2's TopMetal is narrower. Cause: a row
  field's Via2..Via4 are as many as the kit cells' pins hold (360 cuts a PAD
  field, 3.84 x 21.6 um, 9 ohm a cut), the PAD columns' TopMetal is kept narrow
  for the C above, and the buses run the cell's width. Not fixed: the rows
  pad_dn_drop and pad_du_drop carry it as a margin on the schematic's worst
  (1.5 V for 7 + 10; 1.8 V for 6 + 9: bars 10.6 and 10.3 V over 8.799 and
  8.458 V); the netlist that the benches simulate holds capacitance only, so the
  cdm benches on the extracted core see the schematic's drop.

## The match and the tank around the arm (stage 5)

Runs named "stand-in" used the schematic's devices of pad_diodes with its wiring
scaled from the drawn 7 + 10 cell, before the 6 + 9 cell was drawn.

- **The |Z| peak moved up the bank once pad_diodes left the protection side.**
  Cause: the old pad_diodes (171.5 fF, drawn) sat on the tank's side of the
  rf bench's link, and C0 12.9 um had been cut by its C; the arm now sits on the
  LNA's side. Fix: C0 16.7 um square (xschem/trim_bank.sch,
  layout/trim_bank.tcl): the |Z| peak at code 3 at tt, 1 at ss_hot (MIM high)
  and 6 at ff_cold (MIM low) (rf and rf_mim, stand-in); trim_bank's DRC 0, LVS
  match and bank_q met (signoff run of signoff/trim_bank.toml).
- **With the arm in Dsh's place the pick fell to code 0** (rf, tt, stand-in with
  0.73 pF: code 0, xstar_off -1.64, Lg 2.09 nH, Ls 0.28 nH; lna_alone, tt: B_L
  +1.76 mS). Cause: the arm's C, junction and wiring, about 0.07 pF over the
  0.66 pF of Dsh that the match was set for, and its wiring C (from the kit
  cells' combs) larger than the estimate. Fix: Lg 2.0 nH and Ls 0.22 nH (B_L
  -0.85 mS, G_L 21.1 mS, lna_alone, tt): xstar_off -0.15 at tt, -0.41 at
  ss_hot, +1.85 at ff_cold (rf, stand-in).
- **The drawn 7 + 10 arm put 0.82 pF at the pad** (Magic: 281 fF of wiring
  beside about 0.54 pF of junction): with it the match needed Lg 1.85 to
  1.9 nH and Ls 0.16 to 0.18 nH for B_L near -1 mS (lna_alone, tt: K 1.20 to
  1.27, S11 -16 to -19.5 dB, NF 2.28 to 2.31 dB against 2.11 dB), and a
  match left at Lg 1.9 nH, Ls 0.2 nH sent ff_hot's pick to |Z_ESD| 249.8 ohm,
  under the 260 ohm limit (rf, ff_hot, xstar_off -1.21). Fix: 6 + 9 units
  (about 0.72 pF), which keeps Lg 2.0 nH and Ls 0.22 nH (lna_alone, tt, 6 + 9
  stand-in: B_L -1.01 mS, G_L 21.1 mS, S11 -29 dB, NF 2.11 dB, K 1.39); at
  -500 V the pad rose from 7.15 to 7.76 V and Cb from 7.3 to 8.2 V (cdm_m500,
  tt, stand-in).
- **A smaller gate_clamp did not lower NF.** With the pad held near 8 V the
  gate side needs less clamp: DN of one unit and a string of two elements of 2
  units (wiring estimated: G to VSS 50 fF) held the rows (worst oxide 3.38 V
  at -500 V, ss_cold, cdm; 1.61 V at 2 kV HBM). But the match it needs (Lg 2.3
  to 2.6 nH, Ls 0.08 to 0.22 nH) gave NF 2.75 to 2.84 dB at ss_hot, against
  2.61 dB with the drawn six-unit clamp (lna_alone, three matches tried). Cause:
  the gate's C is part of the match that transforms the source to the gate;
  with less of it Lg grows and Ls shrinks, and Lg's loss and the noise match
  cost more than the clamp's C did. Kept: the drawn gate_clamp.
- **NF misses the 2.6 dB aim at the hot corners** (rf, signoff run of aretank on
  the drawn 6 + 9 arm: 2.92 dB at ss_hot, 2.84 dB at ff_hot, 2.43 dB at tt;
  stage 4: 2.89 dB at ss_hot). Cause: the LNA alone gives 2.55 dB at ss_hot
  (lna_alone, 6 + 9 stand-in, RB 10 kohm) and the tank adds 0.37 dB
  (nf_penalty_db, ss_hot), the price of Rp near 600 ohm beside the 50-ohm
  source. Tried: the stage-4 match (Lg 2.09 nH, Ls 0.28 nH) with the arm:
  2.90 dB at ss_hot, but S21 14.00 dB and the pick at the bank's end (one
  pickable code; rf, 7 + 10 stand-in); the smaller gate clamp (above); RB
  10 kohm in place of 5 kohm: 0.05 dB less at ss_hot (lna_alone, kept). Not
  fixed: within the 4.0 dB limit; the core's current and M1's size set the
  rest.
- **The pick's detune x* spreads further with the arm** (row mim_xstar; signoff
  run of aretank_own.toml, 2026-12-23: 50 of 105 points outside +-0.5, from
  -0.79 at ff_hot to +2.14 at ff_cold with the MIM 10 % low; 27 of 105 in
  stage 4). Cause: at mid MIM x* runs from -0.70 (ff_hot) to +0.83 (ss_cold),
  1.5 in x, wider than the 1.0 window whatever B_L is aimed at: the arm's
  junction C, now all of the match's shunt C (0.72 pF against Dsh's 0.66 pF),
  shrinks when cold as Dsh's did, while M1's gm rises; where the low MIM sends
  the tank's peak to code 6 the pick stays at code 7, the bank's end, and x*
  grows to 2. Not fixed: B_L aimed at -1 mS at tt (xstar_off +0.01, rf); aiming
  it higher sent ff_hot's pick to |Z_ESD| 249.8 ohm (above); |Z_ESD| at every
  pickable code holds >= 266.6 ohm (mim_zesd), the row stays in
  signoff/pending with its best figure, with the four attempts above.
- **s11_band misses its -10 dB at one crossing corner** (make crossings,
  2026-12-23: -9.88 dB at x_ss_cold_pfast, ss MOS with bcs passives at
  -40 C; -10.98 dB at worst at the five corners, ff_cold, signoff run; the
  stretch row gates nothing). Cause: the match set for the arm (Ls 0.22 nH in
  place of 0.28 nH, G_L about 21 mS at tt) runs at a higher Q, so S11 at the
  band's edges rose about 1 dB at every crossing corner (-10.88 dB there in
  stage 4). Not fixed: the locked s11 row holds with margin (-17.0 dB at worst,
  ss_cold); a lower-Q match costs the B_L aim and the gain (the stage-4 match
  above).

## The 5.8 GHz variant's match and window (aretank58, stage 6)

- **The scaled first cut put the pick low at ff_hot** (rf_mim of aretank58,
  2026-12-23, eps 0.005 dB: least |Z_ESD| 283.8 ohm at ff_hot, MIM -1 %, the
  pickable codes 0-3; 260.8 ohm at 0.01 dB). Cause: Ls was scaled up by 1.2
  for the 18-ohm real part that the arm's 26 mS asks at 5.8 GHz, and each
  0.02 nH of Ls moves B_L by about +0.55 mS (lna_alone58, tt): B_L came to
  -0.69 mS at tt, above the aim, so the S21 search walked to the low codes
  where B_L is highest (ff_hot). Fix: Lg 1.81 nH, Ls 0.24 nH, B_L -1.06 mS at
  tt with G_L 22.5 mS (lna_alone58): 296.6 ohm at 0.005 dB and 267.5 ohm at
  0.01 dB (rf_mim), the aim mid-way between ff_hot and ss_cold, the two ends
  that bind.
- **The variant's x* misses its +-0.5 window as the 5.5 GHz product's does**
  (rf_mim of aretank58, 2026-12-23: 50 of 105 points outside, from -0.99 at
  ff_hot, MIM +2 %, to +2.41 at ff_cold, MIM -10 %; at mid MIM -0.94 at ff_hot
  to +0.54 at ss_cold). Cause: the same core and arm, so the same B_L spread
  over temperature (lna_alone58 at mid MIM: -2.53 mS at ss_cold, +0.27 mS at
  ff_hot, 2.8 mS, against a window of about 1.8 mS at Rp 560 ohm), and where the
  low MIM sends the tank's peak to code 6 the pick stays at code 7, the bank's
  end. Not fixed: B_L's aim centres the spread (above); the output network
  (Ld 2.27 or 2.41 nH, B_L re-aimed for each) changes the least |Z_ESD| by -13
  to +6 ohm and not the spread's cause; the |Z_ESD| row over the same points
  holds at 296.6 ohm.
- **The block decks' MIM sweep was refused** (signoff sim of protect_codes58
  with at cap_carea: "the deck never uses {cap_carea}"). Cause: signoff sets
  the kit's cap_carea in the header, which a deck reaches only through the
  cells, and it holds a deck to name the parameter that it sweeps. Fix: each
  block deck prints the MIM scale it ran at (mim_scale, a .csparam of
  cap_carea over 1.5 fF/um^2), which shows the sweep reached the circuit.
