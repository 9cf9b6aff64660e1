Design review of aretank
========================

The plan was reviewed before design work, by reading and arithmetic, against the
specification and the locked limits; later readings added cases (F11–F13 from a second
reading, checked on the first circuit; R1–R6 from a review of the first circuit's
netlists and runs; F14–F19 from a review of the changed plan; F20–F24 from a review of
the stage-3 plan; R7–R9 from a review of stage 2; R10–R12 from a review of stage 3;
F25–F27 from a review of the stage-4 and stage-5 plan; R13–R15 from a review of
stage 4; F28–F31 from a review of the stage-5 and stage-6 plan; R16–R19 from a review of
stage 5; F32–F35 from a review of the stage-6 plan). Each finding below is a
failing case that could be shown. Figures in the last column name their run:

- "signoff run": ``signoff run signoff/aretank.toml`` of 2026-12-22 at commit 9a75b95 (the drawn
  cells' extracted netlists, five corners, 20 mismatch samples at tt; the model bench at
  the five corners), run by ``make test`` on a clean clone; the README's first results
  table comes from it.
- "own run": ``signoff run signoff/aretank_own.toml`` in the same ``make test`` (five
  corners, each with the MIM scale swept over 21 points from −10 to +10 %).
- "cell runs": ``signoff run signoff/CELL.toml`` for the four drawn cells, same
  ``make test``.
- "crossings": ``make crossings`` of 2026-12-22 (the same circuit; rows on the
  extracted netlists, block benches on the schematic), doc/runs/crossings.md.
- "function runs": the three runs in doc/runs/function_gain.md (schematic, first cut of
  stage 2, tt).
- Block benches: ``signoff sim signoff/aretank.toml BENCH --corner tt``.
- "``signoff sim``" with a corner list: the named bench alone at those corners on the
  extracted netlists, 2026-12-22, on the circuit of this tree.
- "``--only faults``": ``signoff run signoff/aretank.toml --only faults`` of 2026-12-22.
- "stage-5 run": ``signoff run signoff/aretank.toml`` and ``signoff run
  signoff/aretank_own.toml`` of 2026-12-23 on the circuit of the pad's arm (commit
  0d3229f: pad_diodes as 6 down-diodes and 9 up-diodes, C0 16.7 µm, Lg 2.0 nH,
  Ls 0.22 nH), every cell drawn and extracted, five corners, 20 mismatch samples
  at tt, the MIM swept over 21 points at each corner; each with its planted
  faults; ``make test`` through .ci/run on clean clones of commits 7d501cb and
  b95e12e (2026-12-23, the same circuit) gave the same figures and verdicts (aretank
  SIGNOFF PASS, aretank_own OPEN on mim_xstar alone, every cell PASS). The items
  R13–R15 and F28–F31 name it; the figures of earlier items come from the runs
  named above, and their rows hold in it too.

- "stage-6 runs": ``signoff sim`` of single benches on 2026-12-23 on the circuit of
  this tree (the levels with their parameters, the pad arm's Rarm 0.22 ohm, the
  variant aretank58), each named with its bench and corners where an item cites it;
  "stage-6 signoff run" names ``signoff run`` of signoff/aretank.toml,
  aretank_own.toml and aretank58.toml in ``make test`` through .ci/run on a clean
  clone (README, Results). The items R16–R19 and F32–F35 name them.

Status: *covered* means that the named row or run exists and holds now; *open* means
that a row or run shows the case and it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - F1
     - The switched bank's loss was left out of the tank's Q: with 4 ps of Ron·Cu and
       30 % of C switched, Rp falls to about 256 ohm at code 7, ff_hot, MIM low:
       \|Z_ESD\| under 260 ohm and penalty over 0.8 dB.
     - serious
     - Rp budgeted as coil and bank in parallel; bank switches of 36 um (Ron·Cu about
       0.75 ps), switch off-state C counted in the trim span.
     - *Covered*: rows zesd 352–508 ohm and penalty 0.358–0.368 dB at every corner, signoff run;
       row mim_rp 554–615 ohm (the tank's Rp at the \|Z\| peak code), own run; row bank_q of
       trim_bank (Q_C at code 7, ff_hot, the drawn cell) 95, cell runs.
   * - F2
     - The highest-S21 code is not the tank's resonance: the search tunes the whole
       input, and with a few pF at X it walks to the last code, where \|Z_ESD\| falls
       to about 240 ohm.
     - serious
     - Cx, a MIM from X to VSS, with the clamps gives X well over 5 pF (protect_codes,
       tt: 14.0 pF with the drawn clamps), so the pick stays near resonance; switch
       gates float at RF through 20 kohm or more.
     - *Covered*: row zesd at every corner, over the pickable codes; the rf bench
       prints the \|Z\|-peak code, its \|Z\|, Re Y_ESD and the pick's detune x*.
   * - F3
     - Two LNA instances with independent mismatch draws, a one-finger mirror device
       and a re-parse between codes make the mismatch penalty row measure the draw,
       not the tank.
     - serious
     - One instance, the protection joined through a bench link set by ``alter``;
       codes by ``alter`` on the TRIM sources; Mb of three fingers (M1:Mb = 36:3),
       interdigitated with M1 in the drawn cell.
     - *Covered*: row link_closed_zero (link closed in both states: 0.00 dB in all 5
       samples); the rf bench stops if M1's current differs between cases of one
       sample; row penalty_mismatch 0.365–0.371 dB over 20 samples, signoff run.
   * - F4
     - The clamps' junctions turn linear above the model's IMAX, and a small power
       clamp drops 2 V: the pad goes over 4 V in a 1 kV PS zap.
     - serious
     - Clamps of 300 devices of 2 fingers (each under IMAX; the drawn clamps too),
       power clamp 3000 um.
     - *Covered*: row hbm 3.01–3.40 V at the input gate with the clamps' series resistance
       estimate (R3), signoff run; rows clamp_drop of esd_clamps (1.135 V worst) and
       clamp_on of power_clamp (1.033 V worst) at 0.67 A on the drawn cells, cell runs.
   * - F5
     - Only the PS mode was simulated; in ND mode the chain stands across M1's gate
       to drain.
     - serious
     - hbm bench runs NS, ND, PD and VDD–VSS too, printing each worst thin-oxide
       voltage.
     - *Covered*: rows hbm_oxide_ns 2.35 V, hbm_oxide_nd 2.91 V, hbm_oxide_pd 2.19 V,
       hbm_oxide_vddvss 1.35 V, worst over the corners, signoff run.
   * - F6
     - An open TRIM pin lets a switch gate drift to mid-rail; a half-on unit loads the
       tank and costs 1.3 dB.
     - moderate
     - Weak pulls to code 4 on the TRIM pins, switch gates through 20 kohm or more.
     - *Covered*: row penalty_open_pins 0.355–0.392 dB (at most 0.8); \|Z_ESD\| with the
       pins open printed, 300–538 ohm, signoff run.
   * - F7
     - A bonded RFOUT has no ESD path.
     - moderate
     - RFOUT is an on-chip port into the next stage, not bonded.
     - *Covered*: stated in the README's ports and as a condition of use in the
       datasheet (doc/datasheet.md, sections 2 and 12).
   * - F8
     - The function bench at RF time steps over the whole 10 us ramp takes minutes a
       corner.
     - moderate
     - 1 ns steps over the ramp, RF steps over the tone window only.
     - *Covered*: CI prints each bench's time (tests/cputime.tcl): function
       688 s for its five runs, signoff run.
   * - F9
     - With Co and Cb open at 0.1 GHz there is no loss, and Rollett \|Δ\| reaches
       0.98–0.999.
     - moderate
     - X bleed resistor about 1 kohm to VSS; Ro 1.5 kohm from RFOUT to VSS.
     - *Covered*: rows stability_delta 0.980–0.988 (its peak is at the sweep's top, R4)
       and stability_k at least 3.22, every code and corner, signoff run.
   * - F10
     - A model bank of ideal C(code) misses the switch loss, about 0.3 dB of the
       0.5 dB agreement.
     - moderate
     - Model units carry Ron (on) or off-state C (off), fitted from a trim_bank run
       over the eight codes, and the bank's C to VSS at each side with each switch's
       change (model/aretank.va, benches/lib/modelfit.tcl).
     - *Covered*: rows model and model_zesd_err at every corner (F22), signoff run.
   * - F11
     - S21 sees the tank only to second order, so a tester whose readings differ by a
       few hundredths of a dB may pick a code far from the \|Z\| peak, where \|Z_ESD\| is
       under 260 ohm, while every row read at the exact pick passes (first circuit:
       152.6 ohm at ff_cold with 0.05 dB).
     - serious
     - Production reads S21 code to code in one insertion with eps = 0.01 dB between
       two averaged readings (README, "The trim pick"); the rf bench takes every code
       within eps as pickable and its trimmed figures as the worst over them; Lt
       1.25 nH and larger switches (Rp 554–615 ohm at the \|Z\|-peak code, own row
       mim_rp); the pad's susceptance aimed.
     - *Covered*: rows s21, s11, nf, zesd, penalty over the pickable codes at every
       corner (zesd 352–508 ohm), signoff run, and in 20 mismatch samples (own rows
       zesd_mismatch 380–426 ohm, s21_mismatch, nf_mismatch, s11_mismatch); the bench
       prints the pick, the \|Z\|-peak code and the worst \|Z\| at 0.02 and 0.05 dB
       (zesd_w05_ohm 268 ohm at tt: a 0.05 dB tester would not hold the row).
   * - F12
     - The corners try three MIM values; a part whose resonance falls between codes,
       or whose MIM does not follow its MOS corner, has a detune the corners never
       show (first circuit: 208.7 ohm at ss_cold with the MIM 7.5 % low).
     - serious
     - Half a code in the detune budget; the bank's span centred on the drawn cell
       (C0 16.7 um square); a MIM sweep as rows of the project's own configuration.
     - *Covered*: bench rf_mim, own rows mim_zesd at least 277 ohm, mim_s21 at least 13.81 dB,
       mim_penalty at most 0.379 dB, each the worst over five corners times 21 MIM points,
       points in parallel, own run.
   * - F13
     - No configuration held the extracted core to the RF rows, and DRC and LVS were
       not gated: a release could carry schematic figures.
     - serious
     - The four cells drawn in layout/CELL.tcl (helpers in layout/draw.tcl), each with its layout key in
       signoff/parts/design.toml (included by aretank.toml), so every row runs on the
       extracted netlists; a kind-analog configuration a cell.
     - *Covered*: every row of the signoff run is on the extracted netlists (the
       README's netlist column); cell runs: lna_core, trim_bank, esd_clamps and
       power_clamp each SIGNOFF PASS (zero DRC errors, an LVS match, one row). The
       layout's planted fault (a missing via column in the clamps) is caught by the
       LVS of esd_clamps.
   * - F14
     - With eps as one reading's error a code 0.015 dB below the best can win; over
       2 eps the worst \|Z\| is 255–259 ohm at Rp 500–518 ohm.
     - serious
     - eps bounds the difference of two averaged code readings at production
       coverage (each reading's sigma at most 0.0024 dB), so the window is eps.
     - *Covered*: trim::pickable with known answers (tests/trim.test: window edge,
       zero window, bad window); the rf bench's window is eps = 0.01 dB on S21
       differences; stated in the README.
   * - F15
     - B_L tracks MIM through Cex and Cb (∓1.2 mS over ±10 %), more than its ±0.5 mS
       budget; the pick then moves ±0.62 in x over the MIM sweep.
     - serious
     - A shunt MIM Csh at the pad (12 um square) whose own susceptance rises with the
       MIM as the series branch's falls; Lg and Ls re-tuned on the extracted core:
       B_L −1.33 to −1.09 mS over MIM ±10 % at tt (runs of the LNA alone).
     - *Covered* for the MIM: own row mim_xstar at tt holds -0.20 to 0.15. *Open* over
       the corners: B_L drifts with temperature and process (about 1.6 mS), row
       mim_xstar -0.77 to 1.38 (29 of 105 points outside ±0.5), in signoff/pending with four recorded attempts
       (doc/failures.md).
   * - F16
     - Rp ≥ 500 ohm contradicted Q_C ≥ 60 and Lt 1.0 nH.
     - serious
     - Lt 1.25 nH; switches for Q_C ≥ 85 at code 7 where it is used.
     - *Covered*: own row mim_rp 554–615 ohm at every corner and MIM point; row bank_q
       95 (ff_hot, drawn cell), printed Q_C at code 7 at the other corners
       (65 at ss_hot, where code 7 is not used); hbm 3.01–3.40 V with Lt 1.25 nH (at
       most 3.5 V on the schematic, 3.16 V there, first cut of stage 2).
   * - F17
     - "The pickable set one code inside both ends" can't hold: the window spans 4–5
       codes and the \|Z\| peak travels 4.7 codes.
     - moderate
     - The \|Z\|-peak code lies between 1 and 6 at every corner and MIM value; the
       window may clip at the ends.
     - *Covered*: own row mim_zpeak_code 1–6 over five corners times 21 MIM points,
       own run.
   * - F18
     - CPU: a serial MIM sweep, faults rerunning rows, and four DRC/LVS
       configurations were not in the budget.
     - moderate
     - rf_mim's points in parallel (a row's ``at``); faults aimed at one row; the
       clamps' extracted netlists merged (layout/merge.tcl); the rf bench sweeps only
       the protected state.
     - *Covered*: CI prints each bench's time and each configuration's wall time
       (tests/cputime.tcl); the whole ``make test`` took 15 min 48 s on 8 cores, the
       model bench 48 s of CPU for its five runs and its fault 44 s.
   * - F19
     - The HBM budget row still said 0.9 V for the power clamp at ss_hot; the first
       circuit gave 0.92–1.38 V.
     - moderate
     - The measured chain carried per corner; the clamps' series resistance added.
     - *Covered*: row hbm 3.01–3.40 V with the hbm bench's printed chain (V(coil),
       V(Dp) with the series resistance, V(clamp)) at every corner, signoff run.
   * - R1
     - The pick was one code below the \|Z\| peak at every corner, and the ss corners
       picked code 0, the end of the bank.
     - serious
     - Bank centred, the pad's susceptance aimed.
     - *Covered* at tt: the pick lands on the peak (own row mim_xstar at tt -0.20 to 0.15;
       code and zpeak_code printed). Over the corners see F15.
   * - R2
     - NF penalty 0.55 dB at ff_hot against the 0.5 dB stretch.
     - moderate
     - Rp raised (Lt 1.25 nH, larger switches).
     - *Covered*: stretch row nf_penalty 0.310–0.433 dB, signoff run.
   * - R3
     - PSP's junction has no series resistance, so the HBM figure carried none for
       the drawn clamps.
     - moderate
     - The drawn clamps' well, diffusion and strap resistance estimated from the
       drawing (doc/layout_esd.md: 0.52–0.57 ohm with the kit's only well figure as an
       upper bound; 0.13–0.15 ohm with the kit's ESD diode scaling) and added to the
       hbm bench as a labelled estimate, 0.57 ohm in series with the clamps.
     - *Covered*: row hbm 3.01–3.40 V and the hbm_oxide rows with the estimate, signoff
       run.
   * - R4
     - Rollett \|Δ\| peaks at 0.97–0.99.
     - none
     - Not a fault: the peak is at 20 GHz, the top of the sweep, at codes 0, 3 and 7 at tt, ss_cold and ff_hot (\|Δ\| 0.973–0.988; read from the signoff run's rf data): both ports reflect there, S21 is −31 to −35 dB, and K is 3.2–11 (the least K of the sweep, at code 0, is at 20 GHz too); \|Δ\| < 1 and K > 1 hold with margin.
     - Row stability_delta 0.980–0.988, signoff run.
   * - R5
     - clamp_ramp at ss_cold printed 0.036 uA, which signoff took for a unit slip.
     - moderate
     - as_printed for iclamp_peak_ua on the function bench's entry (its leakage at
       −40 C is a true figure); the bench now reads the whole clamp cell's current.
     - *Covered*: row clamp_ramp 1.4–22.4 uA at every corner, signoff run.
   * - R6
     - The function bench's tone gain read 0.21 dB under the rf bench's S21 at tt.
     - moderate
     - Found: 0.15 dB is the supply feed (0.5 ohm with the 20 pF decap under the
       cascode's gate), 0.02 dB compression at −30 dBm, 0.02 dB the time step, about
       0.06 dB not explained. The bench keeps the specification's supply; the
       datasheet states that VDD must be an RF ground at 5.5 GHz at the IP's pins
       (doc/datasheet.md, section 12).
     - Function runs (doc/runs/function_gain.md): −40 dBm 15.458 dB, 128 points a
       cycle 15.460 dB, 1 mohm supply feed 15.590 dB, against 15.441 dB and a search
       S21 of 15.651 dB.
   * - F20
     - The model's fault as first sketched, a trim switch ten times too narrow in
       xschem/trim_bank.sch, can't move a figure: trim_bank is drawn, so every bench
       simulates its extraction and the slip fails only LVS; and s21_err_db can't
       catch a slip that both sides see.
     - serious
     - The fault is a slip in an undrawn SPICE level that a model block run reads:
       Cb entered 6 um square instead of 60 um in spice/lna.spice
       (tests/faults/lna_cb_size_slip.patch), caught by the own row model_s21 (the
       model's own S21 at its own pick, at least 11 dB) on the model bench.
     - *Covered*: ``signoff run signoff/aretank.toml --only faults`` (2026-12-22):
       "caught by spec:model_s21: −2.09 dB at ss_hot; 5 values from −2.09 to −0.46,
       5 outside"; the same entry in the signoff run.
   * - F21
     - A no-tank reference made by joining X to the pad puts Cx with the clamps
       (X holds 14 pF, of which Cx 5.8 pF) and overstates the technique by about
       4.6 dB.
     - serious
     - The model keeps the clamps, Cx, the bleed and the wire as separate elements;
       its view prot = 2 puts the clamps alone on the pad through their
       series-resistance estimate (0.57 ohm, benches/lib/clamp_rs.tcl), with no tank,
       Cx or bleed.
     - *Covered*: stretch rows model_notank (16.8–17.5 dB over the corners) and
       model_clamps_c (8.13–8.42 pF), model bench, ``signoff sim`` at the five
       corners; signoff run.
   * - F22
     - Every element read at 5.5 GHz and S21 seeing the tank to second order: an
       agreement row on S21 at 5.5 GHz alone can't see a bank wrong by 2× in
       \|Z\| or a cascode pole read as G + jωC.
     - serious
     - Own rows model_zesd_err (the model's \|Z_ESD\| against protect alone at all
       eight codes, at most 10 %) and model_band (S21 at 5.0, 5.5 and 6.0 GHz over
       the pickable codes, at most 0.5 dB); the \|Z\|-peak codes compared
       (model_zpeak_code_err); the bank's shunts fitted per switch (doc/failures.md).
     - *Covered*: model_zesd_err at most 0.71 %, model_band at most 0.091 dB,
       zpeak_code_err 0, s21_err_wide_db (4.5 to 6.5 GHz, printed) at most 0.197 dB,
       at the five corners, model bench, ``signoff sim``; signoff run.
   * - F23
     - A core read with its source at 0 V and a common-source Y misses Ls's drop,
       g_mb, C_sb and the drain wire: beyond the 0.2 dB aim.
     - moderate
     - The core's full 4 × 4 admittance at G, S, D and its bias node, read with the
       core held at the lna level's own operating point (its mirror, coils and
       IREF; the bench checks that the core then draws IREF at its bias node); every
       element of the SPICE levels in the model, checked against the levels'
       netlists by the bench.
     - *Covered*: row model (s21_err_db) at most 0.00024 dB, s11_err_db at most
       0.094 dB, at the five corners, model bench, ``signoff sim``; signoff run.
   * - F24
     - OpenVAF traps: an unmarked instance parameter stops ngspice, a node between
       two capacitors is singular, a wide tanh leaves an open unit partly on, the top
       cell's IREF had no port, ``make test`` did not build the model, an absolute
       pre_osdi path breaks in a fault's copy.
     - minor
     - Parameters on a ``.model`` card written for each run, prot marked
       ``(* type="instance" *)``; a DC path at every inner node; V_s = 0.05 V; an
       IREF port; ``make model`` in ``make`` and ``make test``, OpenVAF checked by
       .ci/run; the bench copies the built model into its run folder and loads it by
       a relative path, and fails if it is missing or older than its source.
     - *Covered*: the model bench at the five corners and in the fault's copy
       (F20).
   * - R7
     - spice/aretank.spice held a 0 V source (Vpc) between VDD and the power clamp,
       an ideal source between the IP's blocks.
     - moderate
     - The power clamp's VDD terminal is a port of aretank_core (VDDPC), which the
       product cell aretank ties to VDD; the function bench reads the clamp cell's
       current through an ammeter of its own; the model bench refuses any ideal
       source in the SPICE levels.
     - *Covered*: function at tt and ff_hot unchanged (gain 15.0323 and 15.127 dB,
       p 6.93763 and 7.92415 mW, iclamp 1.97932 and 22.443 uA, codes 3 and 7,
       ``signoff sim``); rows power, clamp_ramp, function, signoff run.
   * - R8
     - benches/hbm.sp was 519 lines, most of them one max-of-list written out for
       each of five modes.
     - minor
     - benches/hbm.tcl makes the five modes from one table of modes and one table
       of thin-oxide devices (benches/lib/hbmdeck.tcl: a device is one line); every peak
       comes from a measure that ran.
     - *Covered*: all 31 figures equal the old deck's to 7 digits on the same
       netlist at tt and ss_cold (within 1.3e-5 with R7's netlist); tests/hbmdeck.test;
       the fault tank_coil_unit_slip still caught (15.6 V at ss_hot, ``--only
       faults``); rows hbm and hbm_oxide_*, signoff run.
   * - R9
     - The drawn core was one 1348-line script; trim_bank's rhigh markers were GDS
       records written by hand; the layout pictures came from the project's own
       rasteriser and pixel font.
     - minor
     - One file a cell (layout/CELL.tcl) with the shared helpers in layout/draw.tcl;
       the markers added by layout/rhigh_marks.py (klayout.db) after Magic's run;
       the pictures drawn by klayout.lay.LayoutView with the kit's sg13g2.lyp
       (``make layout-pictures``).
     - *Covered*: the four GDS files identical to the earlier drawing under
       KLayout's LayoutDiff (cells, instances, every layer); the four cell
       configurations SIGNOFF PASS; the layout fault still caught by LVS;
       tests/rhigh_marks.test.
   * - R10
     - The tank hides the clamps from a charged-device discharge as it hides them
       at 5.5 GHz: Lt blocks a 100–250 ps edge and nothing on the pad side
       conducted. A lumped CDM at ±250 V drove the pad to about ±45 V and M1's gate
       to tens of volts; at 2 kV HBM the gate reached 5.19 V (PS) and 4.42 V (ND).
     - serious
     - Two drawn cells of the kit's ESD diodes: pad_diodes at the pad (a
       down-diode and a three-diode string to VSS) and gate_clamp at M1's gate (a
       down-diode and a two-diode string to VSS) with a diode from the drain to
       VDD; the pad's shunt Dsh is junction C of the same diodes. The cdm bench
       (a field-induced source of 6.8 pF, 40 ohm, 5 nH) and hbm_2k.
     - *Covered*: own run: cdm_oxide at most 2.20 V (+250 V), 3.29 V (−250 V),
       2.39 V (+500 V) and 3.45 V (−500 V) over the five corners, M1's gate at
       most 3.32 V, the source's calibration 8.09 A and 118 ps; hbm2k_oxide at
       most 2.41 V (PS, ss_hot) in every mode; the 1 kV rows hbm and hbm_oxide_*,
       signoff run. Not covered: Cb's voltage at the negative levels, 15.5–18.4 V
       against the MIM's DC breakdown of 15 V minimum (stretch rows
       cdm_mim_cb_m250 and _m500; datasheet section 6.3), which the kit does not
       rate for a nanosecond pulse. Since stage 5 that is covered too: R13 (the
       pad's anti-parallel arm; the MIM rows bind).
   * - F25
     - Negative CDM with a gate clamp whose upper leg goes to VDD: VDD is held only
       by the decap at CDM speed and rises 2.5–3.4 V, and the gate follows it.
     - serious
     - Every fast path returns to VSS: gate_clamp's string and pad_diodes' string
       (since stage 5, its up-diodes) go to VSS and wait for no power clamp; the drain's diode to VDD only limits
       Ld's flyback (doc/failures.md).
     - *Covered*: own run: cdm_oxide_m250 and _m500 at most 3.29 and 3.45 V with
       VDD rising to 1.70 and 1.75 V (cdm_vdd_m250, _m500, five corners); a gate
       clamp to M1's source (6.5 V gate to VSS) and the drain's flyback without DD
       (5.6 V across M2's oxide) are in doc/failures.md.
   * - F26
     - Pad capacitance costs Rp beyond its own loss (X's series resistance is
       magnified while the inner tank runs detuned): with 0.18–0.37 pF at the pad
       Rp fell under mim_rp's 500 ohm at the worst MIM point.
     - serious
     - pad_diodes kept to two units a leg (drawn: 171.5 fF at the pad), C0 smaller by
       the pad's C; the LNA's own shunt at the pad (Dsh) lies on the LNA's side of
       the rf bench's link and does not enter Y_ESD. Since stage 5 pad_diodes is
       that shunt, on the LNA's side, and C0 is 16.7 µm (F29).
     - *Covered*: own run: mim_rp at least 553.2 ohm and mim_zesd at least
       273.7 ohm over five corners × 21 MIM points with every cell drawn; model_rp,
       signoff run. bank_q of trim_bank (Q_C at code 7, ff_hot) 87.0 with switches
       of 41.4 µm after C0 fell to 12.9 µm, cell runs.
   * - F27
     - spice/coil.spice writes 5.5 GHz into R, so a 5.8 GHz variant's coils would
       read Q 15.8 and hide about 5 % of Rp.
     - moderate
     - None yet: it binds only the 5.8 GHz variant (stage 5), which takes the
       frequency of the coils' Q as a parameter; at 5.5 GHz the coil is right.
     - *Open until the variant*: no 5.8 GHz coil exists in this tree, so nothing
       runs wrong today.
   * - R11
     - The model's parameter card existed only inside a model-bench run folder, so
       a receive-chain designer could not use the model without running the bench.
     - moderate
     - ``make model-card`` (not in CI) runs the model bench at each corner and
       copies each corner's card into build/model/; the datasheet's model section
       says how to load the model and a card in a plain ngspice deck.
     - *Covered*: ``make model-card`` run once (five cards; a plain deck with the tt
       card gave the bench's S21 at code 3); datasheet section 10.
   * - R12
     - doc/corners.tcl repeated results.tcl's file reader and version regexp.
     - minor
     - doc/runread.tcl reads a run folder (values.csv, report.json) and writes
       between a file's markers, for both.
     - *Covered*: both scripts wrote the same tables as before on a test run
       folder; ``make results`` on the clean-clone run (section 14 of the
       datasheet).
   * - R13
     - Negative CDM passed its oxide rows through the down-diodes' reverse
       breakdown, which the kit does not rate: at −500 V the pad held 13.8 V on
       the breakdown's plateau for 0.5 ns, and Cb saw 15.5–18.4 V at every corner
       from −250 V on, over the MIM's 15 V minimum.
     - serious
     - The input match's shunt arm became pad_diodes, drawn as the CDM primary in
       both polarities: 6 down-diodes and 9 single up-diodes to VSS (wells on
       VSS), anti-parallel, at the match's C (about 0.72 pF with wiring); the old
       three-element string left the pad. The MIM rows bind at 15 V; a
       reverse-conduction row holds the kit's ESD junctions' conduction while
       reverse-biased to 5 % of the pin's peak.
     - *Covered*: stage-5 run (own): cdm_irev_LEVEL at most 2.7e-8 % at every level
       and corner; cdm_mim_cb_LEVEL at most 9.98 V and cdm_mim_bank_LEVEL at most
       7.20 V; the pad 7.72–7.99 V at ±500 V; the worst oxide 3.03 V (−500 V,
       ss_cold). The planted fault pad_diodes_up_left_out (the up-diodes left out)
       is caught by cdm_irev_m250 (55.8 % at tt, the pad at 14.0 V, while the
       oxide row, 3.33 V, passes).
   * - R14
     - The match's shunt arm (and gate_clamp) sit in the rf bench's reference
       LNA, so their loss is not in the penalty.
     - minor
     - Kept in the reference, since each is the match's C, which an LNA without
       protection would have as a MIM; the model bench prints the share of the
       gain their loss takes from their block-run admittances
       (esd_loss_share_db, with the arm's and gate_clamp's parts), and the
       datasheet says so (section 4, after the tables; section 10).
     - *Covered*: stage-5 run: row model_esd_loss_share (stretch) 0.061–0.088 dB
       over the corners, the arm's part 0.021–0.031 dB and gate_clamp's
       0.041–0.059 dB; 0.088 dB at ff_hot, where the penalty is worst (0.390 dB).
   * - R15
     - benches/ held bench entry points and their helper libraries side by side.
     - minor
     - The helpers (deck, rfmeas, hbmdeck, cdmdeck, clamp_rs, linmeas, modelfit)
       and the testers' source networks moved to benches/lib/; no behaviour
       change; the README's "Layout of the project" says which is which.
     - *Covered*: ``signoff sim`` of rf, function, model, hbm, hbm_2k, hbm_cal,
       cdm_cal and cdm_m500 at tt gave the same figures before and after the move
       (commit 5ef718f); the tests run from the new paths in ``make test``.
   * - F28
     - A pad string of about 0.75 ohm does not fit the tank's C: about 0.93 pF
       with wells and wiring, and with C0 deleted no code reaches 5.5 GHz.
     - serious
     - No string at the pad: the negative path joined the pad's existing junction
       C, the match's shunt arm (R13's fix). The old string's C left the tank's
       side, and C0 grew back from 12.9 to 16.7 µm square (trim_bank re-drawn).
     - *Covered*: stage-5 run (own): the cdm rows at ±250 and ±500 V at every
       corner (R13); mim_zpeak_code 1–6 over five corners × 21 MIM points; mim_rp
       at least 564.7 ohm. trim_bank: DRC 0, LVS match, bank_q met (cell runs).
   * - F29
     - Pad C costs Rp beyond its own loss (F26's X terms and the wells): an added
       pad string would take mim_rp under 500 ohm at ss_hot.
     - serious
     - No C added at the pad on the tank's side: the arm replaces the match's
       shunt C on the LNA's side of the rf bench's link, at about the C the match
       had; pad_diodes no longer sits on the tank's side (its 171.5 fF left).
       Margin: mim_rp at least 564.7 ohm against 500 (stage 4: 553.2).
     - *Covered*: stage-5 run: mim_rp at least 564.7 ohm (own, 105 points),
       model_rp 575.4–616.9 ohm, penalty at most 0.390 dB (ff_hot), mim_penalty
       at most 0.390 dB; the arm's own loss is R14's share (0.021–0.031 dB).
   * - F30
     - The reverse-current row as first written counted the junctions' charging
       current (ngspice's id includes capcur) and left out the dsub junctions and
       gate_clamp's diodes.
     - serious
     - The cdm bench walks the netlists for every kit ESD cell (pad_diodes and
       gate_clamp: 12 junctions, main and dsub), takes id less capcur while each
       is reverse-biased, sums them, and prints the charging current's peak and
       each group's beside it; a junction vector not saved for every time point
       fails the bench.
     - *Covered*: tests/cdmdeck.test: a known deck of the kit's diodes in ngspice
       (20.0 mA of breakdown counted to 0.1 % of its ammeter; 40 mA of charging
       and 50 mA of forward current not counted), the walk's cases; stage-5 run:
       cdm_irev_LEVEL at every corner with ichg_peak_a 0.12–0.21 A printed beside.
   * - F31
     - The 5.8 GHz variant's \|Z_ESD\| window has under 10 ohm of margin at the
       pickable set's edge (B_e about 3.2 mS).
     - serious
     - The variant states its Rp floor, B_ε and B_e from \|Z\| = 1/√(1/Rp² + B_e²)
       before its rows are claimed (datasheet section 15.4), and takes the
       levers of F32 and F33.
     - *Covered*: the variant's mim_zesd (aretank58.toml, 105 points): stage-6
       runs (rf_mim of aretank58) at least 296.6 ohm at ε = 0.005 dB (ff_hot, MIM
       nominal), Rp floor 531.9 ohm, B_e 2.91 mS there; at 5.5 GHz mim_zesd
       holds at least 266.6 ohm.
   * - R16
     - The cdm, hbm and hbm_2k benches left out the drawn arm's wiring resistance
       (0.14–0.22 ohm a half, estimated from the drawing) while they carried the
       clamps' rcl: the printed pad and Cb peaks were 1.2–1.8 V optimistic.
     - moderate
     - spice/lna.spice carries Rarm, 0.22 ohm (the high-end sheet and via figures'
       estimate of signoff/pad_diodes.toml, written beside the element), in series
       with pad_diodes: every bench on the lna level carries it (cdm, hbm, hbm_2k,
       rf, function, the model bench's transistors), the model has it as an
       element, and the drop bench puts it in series with each half. No row
       missed: the drop bars stand as they were.
     - *Covered*: stage-6 runs at tt: cdm_p500 pad 9.315 V and Cb 11.60 V (were
       7.97 and 9.74 V), cdm_m500 9.150 and 10.10 V (7.76, 8.17 V), worst oxide
       2.80 and 3.04 V; drop at tt, ss_hot, ff_cold: DN at most 10.559 V, DU at most
       10.218 V against 10.6 and 10.3 V; every CDM and HBM row of both products at
       the five corners in the stage-6 signoff run.
   * - R17
     - Every trimmed row took the pick at the operating conditions, as if the part
       were trimmed at −40 or 85 °C; production trims once at one test condition.
     - moderate
     - The rf bench reads a second, small run at the test conditions (27 °C, 1.2 V,
       RFIN at 0 V DC; its temperature checked in ngspice's log) with the corner's
       process, MIM and mismatch draw; its pickable set gives the prod_* figures,
       judged at the corner. The field rows stay binding beside them; the datasheet
       (section 9) says which is which.
     - *Covered*: rows prod_s21, prod_nf, prod_s11, prod_zesd, prod_penalty (five
       corners) and mim_prod_zesd, mim_prod_s21, mim_prod_penalty (105 MIM points)
       of aretank_own.toml and of aretank58.toml. Stage-6 runs (rf and rf_mim,
       aretank): mim_prod_zesd at least 316.1 ohm against the field's 266.6 ohm.
   * - R19
     - RFIN's DC range (±0.3 V) came from the up-diodes' turn-on alone: with DC on
       the pad during a trim the arm's C and the pick move (ff_hot, +0.3 V: 203 ohm).
     - moderate
     - The rf bench takes --vdc; benches rf_dc_* run both trim cases at DC levels.
       The datasheet gives the range over which every row holds (−0.3 to +0.1 V)
       beside the no-conduction range (±0.3 V) and asks for RFIN DC-grounded or
       AC-coupled.
     - *Covered*: rows rf_dc_* at ss_cold, ss_hot and ff_hot: +0.1, −0.15 and −0.3 V
       gate; +0.15, +0.2 and +0.3 V are printed (stretch). Stage-6 runs (aretank,
       ff_hot, field case): 298.7 ohm at +0.1 V, 244.5 at +0.2 V, 203.4 at +0.3 V;
       the production case at least 511 ohm up to +0.3 V.
   * - F34
     - The Verilog-A model compiled 5.5 GHz into every coil's R: the variant's model
       coils would carry 5.2 % too little R, inside the model rows' tolerances.
     - serious
     - fq is a parameter of the model's card (model/coil.vams holds the coils'
       equation for the model), written by the model bench from the fq that the top
       cell gives its coils, resolved through the levels like every other value.
     - *Covered*: tests/coil.test (coil.spice's R against the compiled model's Lt
       and Ld at fq 5.8 GHz within 1e-6; a model at 5.5 GHz caught as 5.17 % off);
       the variant's model rows (aretank58.toml: model, model_band, model_zesd_err,
       model_rp ...); stage-6 run of the variant's model bench at tt: model
       6.5e-5 dB, model_rp 565.4 ohm.
   * - R18
     - The 5.5 GHz product's \|Z_ESD\| margin over the MIM sweep fell to 6.6 ohm
       (266.6 ohm at ss_cold, MIM nominal); at the variant's lower Rp the same B_e
       would give about 260 ohm.
     - serious for the variant
     - The variant's window budgeted from the formula (section 15.4) with the
       levers of F33; its B_L aimed at −1.06 mS at tt (Lg 1.81 nH, Ls 0.24 nH,
       lna_alone58), mid-way between the two corners that bind (ff_hot, ss_cold).
     - *Covered*: stage-6 runs (rf_mim of aretank58): 296.6 ohm at ε = 0.005 dB;
       the first cut (B_L −0.69 mS) gave 283.8 ohm; row mim_zesd of
       aretank58.toml in the stage-6 signoff run.
   * - F32
     - With Lt scaled every code keeps its detune x while \|Z\| at each code falls
       5.3 %: stage 5's worst point would give 252.5 ohm at 5.8 GHz; B_ε is not the
       matched-input 1.9 mS.
     - serious
     - The window is budgeted by protect alone over the codes, corners and MIM
       points (protect_codes58) and by the rf bench's per-code S21 (B_ε fitted:
       1.43–1.63 mS at 0.005 dB, 2.02–2.31 mS at 0.01 dB); the variant's floor is
       stated with its Rp floor (531.9 ohm) and B_e.
     - *Covered*: datasheet section 15.4 (stage-6 runs: rf_mim, protect_codes58
       and lna_alone58 of aretank58 over the 105 points; the two block runs give
       the rf bench's least \|Z_ESD\| to 0.2 ohm); rows mim_zesd and
       mim_prod_zesd of aretank58.toml.
   * - F33
     - Of the plan's levers only ε moves the binding row; tying ε to both products
       would put four times the test time on the 5.5 GHz product.
     - serious
     - ε is a per-product argument (--eps of every bench): aretank58 0.005 dB
       (108 rounds at σ1 0.01 dB, datasheet section 9.8; a field re-trim must read
       to the same ε, a condition of use), aretank keeps 0.01 dB. \|Z_ESD\| at
       0.01, 0.02 and 0.05 dB printed beside the row.
     - *Covered*: stage-6 runs (rf_mim of aretank58): 296.6 ohm at 0.005 dB,
       267.5 at 0.01, 238.9 at 0.02, 179.1 at 0.05 (rows mim_zesd_w01, _w02, _w05,
       printed); the production case 339.0 ohm (mim_prod_zesd); the B_L aim
       bought 283.8 → 296.6 ohm and is spent; a bank of the variant's own was not
       needed.
   * - F35
     - The variant's x* row opens unmet: the same core and arm give the same B_L
       spread, and the pick is pinned at the bank's end at the MIM extremes.
     - moderate
     - Carried as at 5.5 GHz: stage 5's four attempts and the variant's own
       trials (B_L aim, Ld 2.27 and 2.41 nH) are in doc/failures.md, cited beside
       the row; it stands in signoff/pending with its figure.
     - *Open*: aretank58:spec:mim_xstar in signoff/pending: 50 of 105 points
       outside ±0.5, −0.99 (ff_hot) to +2.41 (ff_cold, MIM −10 %) (stage-6 runs);
       \|Z_ESD\| holds at every pickable code (mim_zesd).
   * - R20
     - Source and chain-input mismatch move with the code; uncalibrated, they can move
       the pick to a code under 260 ohm.
     - serious
     - Conditions of use, datasheet 9.1.
     - *Covered*: stated in the datasheet (sections 9, 9.1); no bench reads it.
