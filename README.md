# aretank

aretank is a 5.5 GHz low-noise amplifier IP for the receive input of a wireless
microcontroller, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V), -40 to 85 C. Its input ESD
clamps sit behind a parallel LC tank, resonant at 5.5 GHz and trimmed by a 3-bit code on
pins, in series between the RF pad and the clamps. At RF the pad sees the clamps through
the tank's few hundred ohms, so large, robust clamps cost little gain (the specification
allows 0.8 dB); during a discharge the tank's coil carries the current to the clamps.

The IP is complete: the whole circuit at every corner and in mismatch, with the trim
pick held over a tester's window and the MIM capacitance swept between its corners; the
six leaf cells drawn (layout/CELL.tcl), each clean in DRC and LVS, so that every row
runs on their extracted netlists; the Verilog-A model (model/aretank.va) with its
parameters from block runs at each corner, held against the transistors; the production
trim procedure; and the datasheet, **[doc/datasheet.md](doc/datasheet.md)**. Beyond the
specification, the RF pin is protected against charged-device discharges (±250 and
±500 V, a lumped field-induced source) and 2 kV HBM: the kit's ESD diodes at the pad,
ahead of the tank (pad_diodes, which the tank's coil cannot hide from a 100 ps edge):
the input match's shunt arm drawn as down-diodes and up-diodes to VSS, anti-parallel,
so that a discharge of either sign meets a forward path and no junction is driven into
its breakdown, which the kit does not rate; and at M1's gate (gate_clamp), every fast
path returning to VSS. What is not met
stands in signoff/pending, which CI prints.

A second product, **aretank58**, the 5.8 GHz variant, stands on the same six drawn
cells and the same SPICE levels: its top cell (spice/aretank58.spice) gives
aretank_core its own coils (Q = 15 at 5.8 GHz; Lt 1.124 nH, so that the same bank
centres the tank) and undrawn passives as parameters, and its tester reads the trim to
ε = 0.005 dB, which holds its |Z_ESD| window (datasheet section 15). Both products
print two trim cases: the field case (re-trimmed at power-up at the operating
conditions) and the production case (trimmed once at 27 °C, 1.2 V, RFIN at 0 V DC),
and both are run with DC on RFIN (datasheet sections 9 and 12). Every bench carries
the drawn pad arm's wiring resistance as an estimate (Rarm, 0.22 ohm, spice/lna.spice).

## Block diagram

```
 VDD ───────────┬────────────────────┬─────────────────┬──────────────┐
                │                    Ld (coil)         │              │
          Dp: hv PMOS,               ├──Co──┬── RFOUT  M2 gate=VDD   power_clamp
          g=s=b=VDD                  │      Cp, Ro     │             R─C → inverter
                │                    D ─▶|─ VDD (gate_clamp: DD)      → big NMOS
                │                    M2 ───────────────┘              │
 RFIN ─┬──[Lt ∥ trim_bank]── X       │                                │
 (pad) │    C0 + Cu,2Cu,4Cu  │       M1 ── Ls ── VSS                  │
       │    TRIM2..0         Dn: hv NMOS,  ▲ gate G                   │
       │                     g=s=b=VSS     │                          │
       │                     Cx, Rb to VSS │                          │
       ├── pad_diodes, the match's shunt   ├── gate_clamp: DN from    │
       │   arm: DN x6 from VSS, DU x9 to   │   VSS, 2 diodes to VSS   │
       │   VSS (wells on VSS), anti-par.   │                          │
       └── Cb ── Lg ───────────────────────┴── RB ── Mb (1:N) ◄── IREF │
 VSS ───────────────────────────────────────────────────────────────────┘
```

| cell | file | what it is | drawn |
|---|---|---|---|
| lna_core | xschem/lna_core.sch | M1 input (36 fingers of 4 um), M2 cascode (the same), Mb mirror reference interdigitated with M1 (M1:Mb = 36:3) | layout/lna_core.tcl, 30 x 15 um |
| trim_bank | xschem/trim_bank.sch | C0 and units Cu, 2Cu, 4Cu (cap_cmim, units of one size with dummies around), each unit in series with an lv NMOS switch beside it, whose gate is fed through 20 kohm or more; weak pulls to code 4 | layout/trim_bank.tcl, 93 x 91 um |
| esd_clamps | xschem/esd_clamps.sch | gate-tied sg13_hv_pmos (up-diode to VDD) and sg13_hv_nmos (down-diode to VSS), 600 fingers each in guard rings, 24 um buses for 0.7 A | layout/esd_clamps.tcl, 135 x 220 um |
| power_clamp | xschem/power_clamp.sch | rhigh-cap_cmim RC trigger, inverter, 3000 um lv NMOS clamp | layout/power_clamp.tcl, 178 x 94 um |
| pad_diodes | xschem/pad_diodes.sch | the pad's shunt arm (the input match's shunt C) and CDM primary, ahead of the tank: the kit's ESD diodes, 6 diodevss_2kv from VSS to the pad and 9 diodevdd_2kv (wells on VSS) from the pad to VSS, anti-parallel | layout/pad_diodes.tcl, 68 x 127 um (8 702 um²; 248 fF of wiring from the pad to VSS; pad_dn_drop 10.559 V, pad_du_drop 10.218 V at 8 A with the wiring's 0.22 ohm estimate) |
| gate_clamp | xschem/gate_clamp.sch | the secondary clamps: 2 diodevss_2kv from VSS to M1's gate, a string of two elements of 6 diodevdd_2kv from the gate to VSS, one diodevdd_2kv from the cascode's drain to VDD | layout/gate_clamp.tcl, 76 x 122 um |
| coil | spice/coil.spice | lumped coil: L with R = 2π·fq·L/15 (Q = 15 at fq: 5.5 GHz for aretank, 5.8 GHz for aretank58), the same at DC | no (coils lie outside the core) |
| lna | spice/lna.spice | pad_diodes (the pad's shunt arm: the match's shunt C) and Cb, Lg, lna_core, gate_clamp, Ls, Ld, output tap Co/Cp, Ro, RB, supply decap | no |
| protect | spice/protect.spice | Lt (1.25 nH) ∥ trim_bank from the pad to X; esd_clamps, Cx and the bleed Rb at X | no |
| aretank | spice/aretank.spice | pads (estimated capacitance), protect, lna, power_clamp (its VDD a port of aretank_core, tied to VDD in aretank); aretank_core takes the coils and undrawn passives as parameters, whose defaults are the 5.5 GHz product's | no |
| aretank58 | spice/aretank58.spice | the 5.8 GHz variant's top cell: aretank_core with the variant's fq, Lt, Lg, Ls, Ld, Cb, Co and Cp, each with its reason | no |
| model | model/aretank.va, model/coil.vams | the Verilog-A model: every element of the SPICE levels, each leaf cell as the admittance of its block run; the coils' Q frequency fq on its card (one compiled model, a card per product and corner) | no |

Ports of `aretank`: RFIN (the pad, 50-ohm source), RFOUT (an on-chip port into the
next stage's 50 ohm, AC-coupled; it is not bonded and has no clamps of its own), VDD,
VSS, IREF (0.5 mA sunk, drawn from VDD), TRIM2..TRIM0 (static CMOS; code = 4·TRIM2 +
2·TRIM1 + TRIM0; an open pin is pulled weakly to the mid code 4). The IP has no logic.

## The trim pick

Production trims the tank by the code with the highest S21 at the centre, 5.5 GHz
(aretank) or 5.8 GHz (aretank58) (trim/trim.tcl).
RFOUT is not bonded, so the tester reads S21 in relative terms, code to code, in one
insertion, through the receive chain that RFOUT drives: a 5.5 GHz tone into RFIN
(datasheet section 9.1) and the chain's output read at each code, whose own gain
cancels in the differences. The repeatability taken is eps = 0.01 dB for aretank
and 0.005 dB for aretank58 (four times the rounds) on the difference of two averaged
code readings
(each reading's sigma at most 0.0024 dB), with a reference code read between the codes
to take out drift (trim::plan and trim::relative; the count of rounds from a reading's
repeatability, trim::rounds; the write-up is section 9 of the datasheet). S21
sees the tank only to second order, so every code within eps of the highest is one that
production may pick: the rf bench takes them all as pickable, and S21, S11, NF, |Z_ESD|
and the penalty are each the worst over them. It prints also the exact pick, the |Z|
peak's code, the pick's detune x* against the |Z| peak, and the worst |Z| at 0.01, 0.02
and 0.05 dB (a looser tester would not hold the |Z_ESD| row). These are the field case
(a re-trim at power-up at the operating conditions); the prod_* figures are the
production case, the set read at 27 °C, 1.2 V and RFIN at 0 V DC with the corner's
process, MIM and mismatch draw, judged at the corner.

## Results

The figures below come from `make test` through .ci/run on a clean clone of commit
5ee6711 (2026-12-23, 23 min 34 s on 8 cores, with an empty HOME), the circuit, layout
and model of this tree: every locked row on the six drawn cells' extracted netlists at
the five corners and in 20 mismatch samples, the model rows from the model bench (the
Verilog-A model with its parameters from block runs of the extracted cells, against the
extracted transistors), the project's own rows over five corners times 21 MIM points,
both trim cases, RFIN's DC levels, and the CDM and 2 kV HBM rows at the five corners;
and the same for the 5.8 GHz variant aretank58 (its own rows, 1 kV HBM and CDM). Each
drawn cell's own configuration (DRC, LVS, one or two rows, its planted layout fault)
ended SIGNOFF PASS in the same run. Only SIGNOFF PASS is signed off: aretank ended
**SIGNOFF PASS**, every locked row met and both of its planted circuit faults caught;
aretank_own ended SIGNOFF OPEN (its planted faults gate_clamp_on_a and
pad_diodes_up_left_out caught), with the trim pick's x* budget (mim_xstar) in
signoff/pending after four recorded attempts and the re-matches of stages 4 and 5
(doc/failures.md), its |Z_ESD| row over the same points met (and the production
case's); aretank58 ended SIGNOFF OPEN (its planted fault aretank58_lt_unscaled caught
by zpeak_code), with its own mim_xstar in signoff/pending for the same cause, its
|Z_ESD| rows met: at least 296.6 ohm over the 105 MIM points at ε = 0.005 dB. The
stretch rows print the field case's |Z_ESD| at RFIN +0.2 and +0.3 V (aretank) and
+0.3 V (aretank58) under 260 ohm: outside the DC range the datasheet states (section
12). Later commits change docs and comments only (and turn aretank_own's mim_xstar
attempts from out_of_reach entries into a comment). The same `make test` on a clean clone of
ed95c6b (21 min 55 s, rc 0) gave the same values.csv files and verdicts.

<!-- results: begin -->
The tables are written by doc/results.tcl (`make results`) from the last runs named under each. "tt" is the typical corner; "worst" is over the corners, and over the 20 mismatch samples or the MIM points where a row has them; "from" says whether the figure comes from the drawn cells' extracted netlists, from the schematic, or from the Verilog-A model (its parameters from block runs of the extracted cells, held against the extracted transistors).

### aretank

From `signoff run signoff/aretank.toml` (signoff 1.6c), run on 2026-12-23, verdict PASS.

| row | about | limit | tt | worst | where | from | status |
|---|---|---|---|---|---|---|---|
| s21 | S21 at 5.5 GHz, trimmed code | at least 11 | 15.873 dB | 14.406 dB | ss_hot | extracted | met |
| nf | noise figure at 5.5 GHz from .noise, trimmed code | at most 4 | 2.4587 dB | 2.9512 dB | ss_hot | extracted | met |
| s11 | S11 at 5.5 GHz, trimmed code | at most -7 | -20.165 dB | -16.833 dB | ss_cold | extracted | met |
| zesd | \|Z\| from the pad into the tank and clamps at 5.5 GHz, trimmed code | at least 260 | 409.94 ohm | 367.82 ohm | ff_hot | extracted | met |
| penalty | S21 of the same LNA without protection less S21 trimmed, 5.5 GHz | at most 0.8 | 0.35428 dB | 0.38884 dB | ff_hot | extracted | met |
| penalty_mismatch | gain penalty after trim, every mismatch sample at typical | at most 0.8 |  | 0.35538 dB | tt sample 9 | extracted | met |
| penalty_mid | gain penalty at the untrimmed mid code 4, printed beside the trimmed one | no limit | 0.34827 dB | 0.32207 to 0.38576 dB |  | extracted | measured (stretch) |
| stability_k | least Rollett K, 0.1 to 20 GHz, every trim code | at least 1 | 1.4072 | 1.3736 | ff_cold | extracted | met |
| stability_delta | largest Rollett \|delta\|, 0.1 to 20 GHz, every trim code | at most 1 | 0.98489 | 0.98786 | ss_cold | extracted | met |
| nf_penalty | NF trimmed less NF of the same LNA without protection, 5.5 GHz | at most 0.5 | 0.36442 dB | 0.3778 dB | ff_hot | extracted | met (stretch) |
| s11_band | worst S11 from 5.3 to 5.7 GHz at the one code that makes it least | at most -10 | -15.372 dB | -10.981 dB | ff_cold | extracted | met (stretch) |
| hbm | peak input-gate voltage, 1 kV HBM into the unpowered pad, positive to VSS | at most 4 | 1.3248 V | 1.423 V | ss_cold | extracted | met |
| power | supply power after power-up, from the transient | at most 12 | 7.1236 mW | 7.1236 mW | tt | extracted | met |
| clamp_ramp | peak power-clamp current during the 10 us supply ramp (no false trigger) | at most 100 | 1.9793 uA | 22.443 uA | ff_hot | extracted | met |
| function_tt | whole circuit in transient after power-up and trim: 5.5 GHz gain | at least 11 | 15.745 dB | 15.745 dB | tt | extracted | met |
| function | whole circuit in transient after power-up and trim: 5.5 GHz gain, every corner | at least 11 | 15.745 dB | 14.326 dB | ss_hot | extracted | met |
| model | \|S21 of the Verilog-A model less S21 of the transistors\| at 5.5 GHz, trimmed code | at most 0.5 | 4.882e-05 dB | 0.00022195 dB | ss_cold | model | met |
| model_notank | printed reference: gain penalty of the same clamps placed on the pad without the tank (model) | no limit | 16.943 dB | 16.394 to 17.503 dB |  | model | measured (stretch) |
| link_closed_zero | penalty with the bench link closed in both states: must read 0.00 dB in every sample | at least -0.005, at most 0.005 |  | 0 dB | tt sample 1 | extracted | met |
| hbm_cal_ipeak | HBM source into a short: peak current at 1 kV | at least 0.6, at most 0.74 | 0.63554 A | 0.63554 A | tt | extracted | met |
| hbm_cal_rise | HBM source into a short: 10-90% rise time | at least 2, at most 10 | 6.3493 ns | 6.3493 ns | tt | extracted | met |
| hbm_oxide_ps | worst thin-oxide voltage in the PS zap (every thin gate, the input gate's bar) | at most 4 | 1.3248 V | 1.423 V | ss_cold | extracted | met |
| hbm_oxide_ns | worst thin-oxide voltage, negative zap into RFIN, VSS grounded | at most 4 | 0.82552 V | 0.93036 V | ss_cold | extracted | met |
| hbm_oxide_nd | worst thin-oxide voltage, negative zap into RFIN, VDD grounded | at most 4 | 1.3747 V | 1.4327 V | ss_cold | extracted | met |
| hbm_oxide_pd | worst thin-oxide voltage, positive zap into RFIN, VDD grounded | at most 4 | 1.1058 V | 1.1636 V | ss_cold | extracted | met |
| hbm_oxide_vddvss | worst thin-oxide voltage, positive zap into VDD, VSS grounded | at most 4 | 0.93421 V | 1.3497 V | ff_hot | extracted | met |
| zesd_open_pins | \|Z_ESD\| with the TRIM pins open (weak pulls to code 4), printed | no limit | 532.09 ohm | 292.89 to 532.09 ohm |  | extracted | measured (stretch) |
| penalty_open_pins | gain penalty with the TRIM pins open (weak pulls to code 4) | at most 0.8 | 0.34864 dB | 0.38677 dB | ff_hot | extracted | met |
| zesd_mismatch | \|Z_ESD\| at the pickable codes, 20 mismatch samples | at least 260 |  | 331.11 ohm | tt sample 12 | extracted | met |
| s21_mismatch | S21 at the pickable codes, 20 mismatch samples | at least 11 |  | 15.626 dB | tt sample 12 | extracted | met |
| nf_mismatch | NF at the pickable codes, 20 mismatch samples | at most 4 |  | 2.5251 dB | tt sample 12 | extracted | met |
| s11_mismatch | S11 at the pickable codes, 20 mismatch samples | at most -7 |  | -19.803 dB | tt sample 16 | extracted | met |
| stability_mu | least Edwards-Sinsky mu, 0.1 to 20 GHz, every trim code | at least 1 | 1.0091 | 1.0068 | ss_cold | extracted | met |
| model_band | \|S21 model less S21 transistors\| at 5.0, 5.5 and 6.0 GHz, worst over the pickable codes | at most 0.5 | 0.11129 dB | 0.13424 dB | ss_hot | model | met |
| model_zesd_err | \|Z_ESD\| of the model against the transistors' protect alone, 5.5 GHz, worst over the eight codes | at most 10 | 0.66478 % | 0.70098 % | ss_hot | model | met |
| model_s21 | the model's own S21 at 5.5 GHz at its own pick | at least 11 | 15.882 dB | 14.41 dB | ss_hot | model | met |
| model_zesd | the model's own \|Z_ESD\| at 5.5 GHz at its own pick | at least 260 | 597.18 ohm | 523.11 ohm | ss_cold | model | met |
| model_rp | the model's tank Rp, 1/Re Y_ESD at its \|Z\|-peak code | at least 500 | 598.45 ohm | 575.35 ohm | ff_hot | model | met |
| model_s11_err | \|S11 model less S11 transistors\| at 5.5 GHz, trimmed code (the model's aim) | at most 1 | 0.0040375 dB | 0.16223 dB | ff_hot | model | met (stretch) |
| model_zpeak_code_err | the model's \|Z\|-peak code less the transistors', printed | no limit | 0 | 0 to 0 |  | model | measured (stretch) |
| model_clamps_c | the clamps' capacitance at 5.5 GHz, printed beside model_notank | no limit | 8.2616 pF | 8.1323 to 8.418 pF |  | model | measured (stretch) |
| model_esd_loss_share | the loss of pad_diodes and gate_clamp, which the reference LNA keeps: S21 with their conductances at zero less S21, 5.5 GHz, trimmed code (model) | no limit | 0.074212 dB | 0.061317 to 0.088258 dB |  | model | measured (stretch) |

### aretank_own

From `signoff run signoff/aretank_own.toml` (signoff 1.6c), run on 2026-12-23, verdict OPEN.

| row | about | limit | tt | worst | where | from | status |
|---|---|---|---|---|---|---|---|
| mim_zesd | \|Z_ESD\| at the pickable codes, MIM from -10 to +10 % at each corner | at least 260 |  | 266.62 ohm | ss_cold cap_carea=1.5000e-15 | extracted | met |
| mim_s21 | S21 at the pickable codes, MIM from -10 to +10 % at each corner | at least 11 |  | 14.406 dB | ss_hot cap_carea=1.6500e-15 | extracted | met |
| mim_penalty | gain penalty at the pickable codes, MIM from -10 to +10 % at each corner | at most 0.8 |  | 0.38884 dB | ff_hot cap_carea=1.3500e-15 | extracted | met |
| mim_xstar | the S21 search's detune x* less the \|Z\| peak's, MIM from -10 to +10 % at each corner (budget of the trim pick) | at least -0.5, at most 0.5 |  | 2.1478 | ff_cold cap_carea=1.3500e-15 | extracted | missed |
| mim_zpeak_code | the code of the \|Z\| peak, MIM from -10 to +10 % at each corner: the bank is centred | at least 1, at most 6 |  | 6 | tt cap_carea=1.3500e-15 | extracted | met |
| mim_rp | the tank's parallel resistance (1/Re Y_ESD at the \|Z\| peak code), MIM from -10 to +10 % at each corner | at least 500 |  | 564.74 ohm | ss_hot cap_carea=1.3500e-15 | extracted | met |
| prod_s21 | S21 at 5.5 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at least 11 | 15.873 dB | 14.4 dB | ss_hot | extracted | met |
| prod_nf | NF at 5.5 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most 4 | 2.4587 dB | 2.9875 dB | ss_hot | extracted | met |
| prod_s11 | S11 at 5.5 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most -7 | -20.165 dB | -16.833 dB | ss_cold | extracted | met |
| prod_zesd | \|Z_ESD\| at 5.5 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at least 260 | 409.94 ohm | 387.5 ohm | ss_hot | extracted | met |
| prod_penalty | gain penalty at 5.5 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most 0.8 | 0.35428 dB | 0.38674 dB | ff_hot | extracted | met |
| mim_prod_s21 | S21 at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at least 11 |  | 14.4 dB | ss_hot cap_carea=1.6500e-15 | extracted | met |
| mim_prod_zesd | \|Z_ESD\| at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at least 260 |  | 316.12 ohm | ss_hot cap_carea=1.4550e-15 | extracted | met |
| mim_prod_penalty | gain penalty at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at most 0.8 |  | 0.39099 dB | ff_hot cap_carea=1.4250e-15 | extracted | met |
| dc_p010_s21 | S21 at 5.5 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.408 dB | ss_hot | extracted | met |
| dc_p010_nf | NF at 5.5 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 2.9271 dB | ss_hot | extracted | met |
| dc_p010_s11 | S11 at 5.5 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -16.931 dB | ss_cold | extracted | met |
| dc_p010_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 298.73 ohm | ff_hot | extracted | met |
| dc_p010_penalty | gain penalty at 5.5 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.39383 dB | ff_hot | extracted | met |
| dc_p010_prod_s21 | S21 at 5.5 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.39 dB | ss_hot | extracted | met |
| dc_p010_prod_nf | NF at 5.5 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 3.0066 dB | ss_hot | extracted | met |
| dc_p010_prod_s11 | S11 at 5.5 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -16.931 dB | ss_cold | extracted | met |
| dc_p010_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 387.04 ohm | ss_hot | extracted | met |
| dc_p010_prod_penalty | gain penalty at 5.5 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.39264 dB | ff_hot | extracted | met |
| dc_m015_s21 | S21 at 5.5 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.406 dB | ss_hot | extracted | met |
| dc_m015_nf | NF at 5.5 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 2.9796 dB | ss_hot | extracted | met |
| dc_m015_s11 | S11 at 5.5 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -17.35 dB | ss_cold | extracted | met |
| dc_m015_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 297.26 ohm | ss_cold | extracted | met |
| dc_m015_penalty | gain penalty at 5.5 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.39021 dB | ff_hot | extracted | met |
| dc_m015_prod_s21 | S21 at 5.5 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.406 dB | ss_hot | extracted | met |
| dc_m015_prod_nf | NF at 5.5 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 2.9796 dB | ss_hot | extracted | met |
| dc_m015_prod_s11 | S11 at 5.5 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -16.789 dB | ss_cold | extracted | met |
| dc_m015_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 389.84 ohm | ss_hot | extracted | met |
| dc_m015_prod_penalty | gain penalty at 5.5 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.38198 dB | ff_hot | extracted | met |
| dc_m030_s21 | S21 at 5.5 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.398 dB | ss_hot | extracted | met |
| dc_m030_nf | NF at 5.5 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 3.0132 dB | ss_hot | extracted | met |
| dc_m030_s11 | S11 at 5.5 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -17.432 dB | ss_cold | extracted | met |
| dc_m030_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 299.61 ohm | ss_cold | extracted | met |
| dc_m030_penalty | gain penalty at 5.5 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.37976 dB | ff_hot | extracted | met |
| dc_m030_prod_s21 | S21 at 5.5 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.398 dB | ss_hot | extracted | met |
| dc_m030_prod_nf | NF at 5.5 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 3.0132 dB | ss_hot | extracted | met |
| dc_m030_prod_s11 | S11 at 5.5 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -16.886 dB | ss_cold | extracted | met |
| dc_m030_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 366.6 ohm | ss_hot | extracted | met |
| dc_m030_prod_penalty | gain penalty at 5.5 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.44018 dB | ff_hot | extracted | met |
| dc_p015_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 296.61 ohm | ff_hot | extracted | met (stretch) |
| dc_p015_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 387.41 ohm | ss_hot | extracted | met (stretch) |
| dc_p020_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.2 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 244.46 ohm | ff_hot | extracted | missed (stretch) |
| dc_p020_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.2 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 388.33 ohm | ss_hot | extracted | met (stretch) |
| dc_p030_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 203.44 ohm | ff_hot | extracted | missed (stretch) |
| dc_p030_prod_zesd | \|Z_ESD\| at 5.5 GHz, RFIN at +0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 390.71 ohm | ss_hot | extracted | met (stretch) |
| cdm_cal_ipeak | CDM source at 500 V into a 1-ohm target: peak current | at least 6 | 8.0872 A | 8.0872 A | tt | extracted | met |
| cdm_cal_rise | CDM source at 500 V into a 1-ohm target: 10-90 % rise time | at most 250 | 118.05 ps | 118.05 ps | tt | extracted | met |
| cdm_oxide_p250 | CDM +250 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.3371 V | 2.503 V | ss_cold | extracted | met |
| cdm_pad_p250 | CDM +250 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 5.1572 V | 5.1247 to 5.1899 V |  | extracted | measured (stretch) |
| cdm_vdd_p250 | CDM +250 V: peak \|V\| of VDD to VSS, printed | no limit | 0.49166 V | 0.4182 to 0.56598 V |  | extracted | measured (stretch) |
| cdm_gate_p250 | CDM +250 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.0494 V | 1.8891 to 2.2152 V |  | extracted | measured (stretch) |
| cdm_clamp_p250 | CDM +250 V: peak current of the power clamp cell, printed | no limit | 0.0053467 A | 0.0044532 to 0.006509 A |  | extracted | measured (stretch) |
| cdm_mim_cb_p250 | CDM +250 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 5.8256 V | 5.9829 V | ff_hot | extracted | met |
| cdm_mim_bank_p250 | CDM +250 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 4.3363 V | 4.3899 V | ff_hot | extracted | met |
| cdm_irev_p250 | CDM +250 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 1.4918e-10 % | 2.6261e-08 % | ss_hot | extracted | met |
| cdm_oxide_m250 | CDM -250 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.3461 V | 2.5116 V | ss_cold | extracted | met |
| cdm_pad_m250 | CDM -250 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 5.0571 V | 5.0146 to 5.1009 V |  | extracted | measured (stretch) |
| cdm_vdd_m250 | CDM -250 V: peak \|V\| of VDD to VSS, printed | no limit | 1.2393 V | 1.1137 to 1.347 V |  | extracted | measured (stretch) |
| cdm_gate_m250 | CDM -250 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.1838 V | 2.062 to 2.3099 V |  | extracted | measured (stretch) |
| cdm_clamp_m250 | CDM -250 V: peak current of the power clamp cell, printed | no limit | 0.60213 A | 0.56571 to 0.63762 A |  | extracted | measured (stretch) |
| cdm_mim_cb_m250 | CDM -250 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 4.4241 V | 4.6348 V | ff_hot | extracted | met |
| cdm_mim_bank_m250 | CDM -250 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 3.7216 V | 3.7505 V | ss_cold | extracted | met |
| cdm_irev_m250 | CDM -250 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 3.1467e-10 % | 2.644e-08 % | ss_hot | extracted | met |
| cdm_oxide_p500 | CDM +500 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.7978 V | 2.9551 V | ss_cold | extracted | met |
| cdm_pad_p500 | CDM +500 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 9.3149 V | 9.2834 to 9.3472 V |  | extracted | measured (stretch) |
| cdm_vdd_p500 | CDM +500 V: peak \|V\| of VDD to VSS, printed | no limit | 0.70605 V | 0.62792 to 0.74893 V |  | extracted | measured (stretch) |
| cdm_gate_p500 | CDM +500 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.5101 V | 2.3825 to 2.6337 V |  | extracted | measured (stretch) |
| cdm_clamp_p500 | CDM +500 V: peak current of the power clamp cell, printed | no limit | 0.01438 A | 0.0088211 to 0.035564 A |  | extracted | measured (stretch) |
| cdm_mim_cb_p500 | CDM +500 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 11.598 V | 11.88 V | ff_hot | extracted | met |
| cdm_mim_bank_p500 | CDM +500 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 8.4843 V | 8.548 V | ff_hot | extracted | met |
| cdm_irev_p500 | CDM +500 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 1.2162e-10 % | 1.3242e-08 % | ss_hot | extracted | met |
| cdm_oxide_m500 | CDM -500 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 3.0409 V | 3.2386 V | ss_cold | extracted | met |
| cdm_pad_m500 | CDM -500 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 9.1503 V | 9.1086 to 9.1915 V |  | extracted | measured (stretch) |
| cdm_vdd_m500 | CDM -500 V: peak \|V\| of VDD to VSS, printed | no limit | 1.4023 V | 1.2702 to 1.5227 V |  | extracted | measured (stretch) |
| cdm_gate_m500 | CDM -500 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.6399 V | 2.5106 to 2.7692 V |  | extracted | measured (stretch) |
| cdm_clamp_m500 | CDM -500 V: peak current of the power clamp cell, printed | no limit | 1.0643 A | 1.0343 to 1.0885 A |  | extracted | measured (stretch) |
| cdm_mim_cb_m500 | CDM -500 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 10.101 V | 10.426 V | ff_hot | extracted | met |
| cdm_mim_bank_m500 | CDM -500 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 6.974 V | 7.0127 V | ss_hot | extracted | met |
| cdm_irev_m500 | CDM -500 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 2.1738e-10 % | 1.3275e-08 % | ss_hot | extracted | met |
| hbm2k_oxide_ps | 2 kV HBM, positive into RFIN, VSS grounded: worst thin-oxide voltage | at most 4 | 1.5744 V | 1.7511 V | ss_cold | extracted | met |
| hbm2k_oxide_ns | 2 kV HBM, negative into RFIN, VSS grounded: worst thin-oxide voltage | at most 4 | 0.84717 V | 0.93739 V | ss_cold | extracted | met |
| hbm2k_oxide_nd | 2 kV HBM, negative into RFIN, VDD grounded: worst thin-oxide voltage | at most 4 | 1.5937 V | 1.6549 V | ss_cold | extracted | met |
| hbm2k_oxide_pd | 2 kV HBM, positive into RFIN, VDD grounded: worst thin-oxide voltage | at most 4 | 1.4998 V | 1.6184 V | ss_cold | extracted | met |
| hbm2k_oxide_vddvss | 2 kV HBM, positive into VDD, VSS grounded: worst thin-oxide voltage | at most 4 | 1.1683 V | 1.6375 V | ff_hot | extracted | met |
| hbm2k_gate_ps | 2 kV HBM, PS: peak of M1's gate to VSS, printed | no limit | 1.5744 V | 1.4103 to 1.7511 V |  | extracted | measured (stretch) |
| hbm2k_pad_ps | 2 kV HBM, PS: peak of the pad to VSS, printed | no limit | 2.2291 V | 2.1684 to 2.2918 V |  | extracted | measured (stretch) |
| hbm2k_mim_cb | 2 kV HBM, worst of five modes: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 1.3711 V | 1.432 V | ff_hot | extracted | met (stretch) |
| hbm2k_mim_max | 2 kV HBM, worst of five modes: peak \|V\| across any pad-side MIM (Cb, C0, units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 2.0382 V | 2.1187 V | ff_cold | extracted | met (stretch) |

### aretank58

From `signoff run signoff/aretank58.toml` (signoff 1.6c), run on 2026-12-23, verdict OPEN.

| row | about | limit | tt | worst | where | from | status |
|---|---|---|---|---|---|---|---|
| s21 | S21 at 5.8 GHz, the worst over the pickable codes (eps 0.005 dB) | at least 11 | 15.633 dB | 14.212 dB | ss_hot | extracted | met |
| nf | noise figure at 5.8 GHz from .noise, the worst over the pickable codes | at most 4 | 2.5352 dB | 3.0324 dB | ss_hot | extracted | met |
| s11 | S11 at 5.8 GHz, the worst over the pickable codes | at most -7 | -19.426 dB | -15.742 dB | ss_cold | extracted | met |
| zesd | \|Z\| from the pad into the tank and clamps at 5.8 GHz, the least over the pickable codes | at least 260 | 498.4 ohm | 434.39 ohm | ff_hot | extracted | met |
| penalty | S21 of the same LNA without protection less S21 trimmed, 5.8 GHz, the worst over the pickable codes | at most 0.8 | 0.35858 dB | 0.39675 dB | ff_hot | extracted | met |
| penalty_mismatch | gain penalty after trim, every mismatch sample at typical | at most 0.8 |  | 0.36044 dB | tt sample 6 | extracted | met |
| zesd_mismatch | \|Z_ESD\| at the pickable codes, 20 mismatch samples | at least 260 |  | 388.58 ohm | tt sample 9 | extracted | met |
| s21_mismatch | S21 at the pickable codes, 20 mismatch samples | at least 11 |  | 15.397 dB | tt sample 12 | extracted | met |
| nf_mismatch | NF at the pickable codes, 20 mismatch samples | at most 4 |  | 2.575 dB | tt sample 12 | extracted | met |
| s11_mismatch | S11 at the pickable codes, 20 mismatch samples | at most -7 |  | -18.803 dB | tt sample 12 | extracted | met |
| stability_k | least Rollett K, 0.1 to 20 GHz, every trim code | at least 1 | 1.5438 | 1.5089 | ff_cold | extracted | met |
| stability_delta | largest Rollett \|delta\|, 0.1 to 20 GHz, every trim code | at most 1 | 0.98435 | 0.98747 | ss_cold | extracted | met |
| stability_mu | least Edwards-Sinsky mu, 0.1 to 20 GHz, every trim code | at least 1 | 1.0095 | 1.0071 | ss_cold | extracted | met |
| penalty_mid | gain penalty at the untrimmed mid code 4, printed beside the trimmed one | no limit | 0.35858 dB | 0.33974 to 0.39659 dB |  | extracted | measured (stretch) |
| nf_penalty | NF trimmed less NF of the same LNA without protection, 5.8 GHz | at most 0.5 | 0.34496 dB | 0.38928 dB | ff_hot | extracted | met (stretch) |
| s11_band | worst S11 from 5.6 to 6.0 GHz at the one code that makes it least | at most -10 | -14.074 dB | -10.089 dB | ff_cold | extracted | met (stretch) |
| zesd_open_pins | \|Z_ESD\| with the TRIM pins open (weak pulls to code 4), printed | no limit | 502.84 ohm | 277.4 to 502.84 ohm |  | extracted | measured (stretch) |
| penalty_open_pins | gain penalty with the TRIM pins open (weak pulls to code 4) | at most 0.8 | 0.35898 dB | 0.39768 dB | ff_hot | extracted | met |
| zesd_w01 | \|Z_ESD\| at the codes within 0.01 dB of the best S21 (a tester reading to 0.01 dB), printed | no limit | 388.38 ohm | 348.26 to 508.84 ohm |  | extracted | measured (stretch) |
| zesd_w02 | \|Z_ESD\| at the codes within 0.02 dB of the best S21, printed | no limit | 302.01 ohm | 280.11 to 497.43 ohm |  | extracted | measured (stretch) |
| zesd_w05 | \|Z_ESD\| at the codes within 0.05 dB of the best S21, printed | no limit | 254.51 ohm | 201.01 to 348.22 ohm |  | extracted | measured (stretch) |
| zpeak_code | the code of the \|Z\| peak at 5.8 GHz: the bank is centred on the variant's Lt | at least 1, at most 6 | 3 | 1 | ss_cold | extracted | met |
| hbm | peak input-gate voltage, 1 kV HBM into the unpowered pad, positive to VSS | at most 4 | 1.3024 V | 1.4022 V | ss_cold | extracted | met |
| hbm_oxide_ps | worst thin-oxide voltage in the PS zap (every thin gate, the input gate's bar) | at most 4 | 1.3024 V | 1.4022 V | ss_cold | extracted | met |
| hbm_oxide_ns | worst thin-oxide voltage, negative zap into RFIN, VSS grounded | at most 4 | 0.82867 V | 0.93023 V | ss_cold | extracted | met |
| hbm_oxide_nd | worst thin-oxide voltage, negative zap into RFIN, VDD grounded | at most 4 | 1.3716 V | 1.4303 V | ss_cold | extracted | met |
| hbm_oxide_pd | worst thin-oxide voltage, positive zap into RFIN, VDD grounded | at most 4 | 1.0802 V | 1.1382 V | ss_cold | extracted | met |
| hbm_oxide_vddvss | worst thin-oxide voltage, positive zap into VDD, VSS grounded | at most 4 | 0.93422 V | 1.3497 V | ff_hot | extracted | met |
| power | supply power after power-up, from the transient | at most 12 | 7.0994 mW | 7.0994 mW | tt | extracted | met |
| clamp_ramp | peak power-clamp current during the 10 us supply ramp (no false trigger) | at most 100 | 1.9793 uA | 22.443 uA | ff_hot | extracted | met |
| function_tt | whole circuit in transient after power-up and trim: 5.8 GHz gain | at least 11 | 15.486 dB | 15.486 dB | tt | extracted | met |
| function | whole circuit in transient after power-up and trim: 5.8 GHz gain, every corner | at least 11 | 15.486 dB | 14.117 dB | ss_hot | extracted | met |
| mim_zesd | \|Z_ESD\| at the pickable codes, MIM from -10 to +10 % at each corner | at least 260 |  | 296.59 ohm | ff_hot cap_carea=1.5000e-15 | extracted | met |
| mim_s21 | S21 at the pickable codes, MIM from -10 to +10 % at each corner | at least 11 |  | 14.212 dB | ss_hot cap_carea=1.6500e-15 | extracted | met |
| mim_penalty | gain penalty at the pickable codes, MIM from -10 to +10 % at each corner | at most 0.8 |  | 0.39675 dB | ff_hot cap_carea=1.3500e-15 | extracted | met |
| mim_zpeak_code | the code of the \|Z\| peak, MIM from -10 to +10 % at each corner: the bank is centred | at least 1, at most 6 |  | 6 | tt cap_carea=1.3500e-15 | extracted | met |
| mim_rp | the tank's parallel resistance (1/Re Y_ESD at the \|Z\| peak code), MIM from -10 to +10 % at each corner | at least 500 |  | 531.92 ohm | ss_hot cap_carea=1.3500e-15 | extracted | met |
| mim_xstar | the S21 search's detune x* less the \|Z\| peak's, MIM from -10 to +10 % at each corner (budget of the trim pick) | at least -0.5, at most 0.5 |  | 2.4126 | ff_cold cap_carea=1.3500e-15 | extracted | missed |
| mim_zesd_w01 | \|Z_ESD\| at the codes within 0.01 dB of the best S21, MIM from -10 to +10 % at each corner, printed | no limit |  | 267.49 to 508.84 ohm |  | extracted | measured (stretch) |
| mim_zesd_w02 | \|Z_ESD\| at the codes within 0.02 dB of the best S21, MIM from -10 to +10 % at each corner, printed | no limit |  | 238.88 to 497.43 ohm |  | extracted | measured (stretch) |
| mim_zesd_w05 | \|Z_ESD\| at the codes within 0.05 dB of the best S21, MIM from -10 to +10 % at each corner, printed | no limit |  | 179.06 to 404.37 ohm |  | extracted | measured (stretch) |
| mim_prod_zesd | \|Z_ESD\| at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at least 260 |  | 338.97 ohm | ff_cold cap_carea=1.5450e-15 | extracted | met |
| mim_prod_s21 | S21 at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at least 11 |  | 14.212 dB | ss_hot cap_carea=1.6500e-15 | extracted | met |
| mim_prod_penalty | gain penalty at the codes pickable at the test conditions (production trim), MIM from -10 to +10 % at each corner | at most 0.8 |  | 0.39926 dB | ff_hot cap_carea=1.3950e-15 | extracted | met |
| cdm_oxide_p250 | CDM +250 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.3442 V | 2.5067 V | ss_cold | extracted | met |
| cdm_pad_p250 | CDM +250 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 5.1176 V | 5.0834 to 5.1522 V |  | extracted | measured (stretch) |
| cdm_vdd_p250 | CDM +250 V: peak \|V\| of VDD to VSS, printed | no limit | 0.50434 V | 0.43466 to 0.57713 V |  | extracted | measured (stretch) |
| cdm_gate_p250 | CDM +250 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.0417 V | 1.8871 to 2.2055 V |  | extracted | measured (stretch) |
| cdm_clamp_p250 | CDM +250 V: peak current of the power clamp cell, printed | no limit | 0.0054434 A | 0.0046499 to 0.0066443 A |  | extracted | measured (stretch) |
| cdm_mim_cb_p250 | CDM +250 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 5.8767 V | 6.0161 V | ff_hot | extracted | met |
| cdm_mim_bank_p250 | CDM +250 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 4.2967 V | 4.3512 V | ff_hot | extracted | met |
| cdm_irev_p250 | CDM +250 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 1.5368e-10 % | 2.6074e-08 % | ss_hot | extracted | met |
| cdm_oxide_m250 | CDM -250 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.3749 V | 2.549 V | ss_cold | extracted | met |
| cdm_pad_m250 | CDM -250 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 5.0276 V | 4.9835 to 5.073 V |  | extracted | measured (stretch) |
| cdm_vdd_m250 | CDM -250 V: peak \|V\| of VDD to VSS, printed | no limit | 1.2554 V | 1.1291 to 1.3634 V |  | extracted | measured (stretch) |
| cdm_gate_m250 | CDM -250 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.1722 V | 2.052 to 2.2968 V |  | extracted | measured (stretch) |
| cdm_clamp_m250 | CDM -250 V: peak current of the power clamp cell, printed | no limit | 0.63143 A | 0.59304 to 0.66789 A |  | extracted | measured (stretch) |
| cdm_mim_cb_m250 | CDM -250 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 4.4616 V | 4.658 V | ff_hot | extracted | met |
| cdm_mim_bank_m250 | CDM -250 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 3.6352 V | 3.6644 V | ss_cold | extracted | met |
| cdm_irev_m250 | CDM -250 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 3.165e-10 % | 2.6439e-08 % | ff_hot | extracted | met |
| cdm_oxide_p500 | CDM +500 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 2.7965 V | 2.9642 V | ss_cold | extracted | met |
| cdm_pad_p500 | CDM +500 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 9.2366 V | 9.2021 to 9.272 V |  | extracted | measured (stretch) |
| cdm_vdd_p500 | CDM +500 V: peak \|V\| of VDD to VSS, printed | no limit | 0.72022 V | 0.65912 to 0.7589 V |  | extracted | measured (stretch) |
| cdm_gate_p500 | CDM +500 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.4443 V | 2.3243 to 2.5782 V |  | extracted | measured (stretch) |
| cdm_clamp_p500 | CDM +500 V: peak current of the power clamp cell, printed | no limit | 0.014243 A | 0.0096614 to 0.040963 A |  | extracted | measured (stretch) |
| cdm_mim_cb_p500 | CDM +500 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 11.716 V | 11.962 V | ff_hot | extracted | met |
| cdm_mim_bank_p500 | CDM +500 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 8.4057 V | 8.4714 V | ff_hot | extracted | met |
| cdm_irev_p500 | CDM +500 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 1.2045e-10 % | 1.2748e-08 % | ff_hot | extracted | met |
| cdm_oxide_m500 | CDM -500 V into RFIN: worst thin-oxide voltage (every thin gate) | at most 4 | 3.1168 V | 3.318 V | ss_cold | extracted | met |
| cdm_pad_m500 | CDM -500 V: peak \|V\| of the pad (RFIN) to VSS, printed | no limit | 9.0898 V | 9.0459 to 9.133 V |  | extracted | measured (stretch) |
| cdm_vdd_m500 | CDM -500 V: peak \|V\| of VDD to VSS, printed | no limit | 1.4232 V | 1.291 to 1.548 V |  | extracted | measured (stretch) |
| cdm_gate_m500 | CDM -500 V: peak \|V\| of M1's gate to VSS, printed | no limit | 2.621 V | 2.4919 to 2.7502 V |  | extracted | measured (stretch) |
| cdm_clamp_m500 | CDM -500 V: peak current of the power clamp cell, printed | no limit | 1.1378 A | 1.1059 to 1.1624 A |  | extracted | measured (stretch) |
| cdm_mim_cb_m500 | CDM -500 V: peak \|V\| across Cb, against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 10.215 V | 10.506 V | ff_hot | extracted | met |
| cdm_mim_bank_m500 | CDM -500 V: peak \|V\| across the bank's MIMs (C0 and units), against the MIM's minimum breakdown (kit, 15 V) | at most 15 | 6.8173 V | 6.8577 V | ss_hot | extracted | met |
| cdm_irev_m500 | CDM -500 V: the conduction through the kit's ESD junctions while reverse-biased, as a share of the pin's peak current | at most 5 | 2.1627e-10 % | 1.3252e-08 % | ss_hot | extracted | met |
| model | \|S21 of the Verilog-A model less S21 of the transistors\| at 5.8 GHz, trimmed code | at most 0.5 | 5.944e-05 dB | 0.00028563 dB | ss_hot | model | met |
| model_band | \|S21 model less S21 transistors\| at 5.3, 5.8 and 6.3 GHz, worst over the pickable codes | at most 0.5 | 0.10956 dB | 0.1324 dB | ss_hot | model | met |
| model_zesd_err | \|Z_ESD\| of the model against the transistors' protect alone, 5.8 GHz, worst over the eight codes | at most 10 | 0.66433 % | 0.70353 % | ss_hot | model | met |
| model_s21 | the model's own S21 at 5.8 GHz at its own pick | at least 11 | 15.638 dB | 14.214 dB | ss_hot | model | met |
| model_zesd | the model's own \|Z_ESD\| at 5.8 GHz at its own pick | at least 260 | 564.2 ohm | 495.11 ohm | ff_cold | model | met |
| model_rp | the model's tank Rp at 5.8 GHz, 1/Re Y_ESD at its \|Z\|-peak code | at least 500 | 565.42 ohm | 542.48 ohm | ff_hot | model | met |
| model_s11_err | \|S11 model less S11 transistors\| at 5.8 GHz, trimmed code (the model's aim) | at most 1 | 0.0015337 dB | 0.06331 dB | ff_hot | model | met (stretch) |
| model_zpeak_code_err | the model's \|Z\|-peak code less the transistors', printed | no limit | 0 | 0 to 0 |  | model | measured (stretch) |
| prod_s21 | S21 at 5.8 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at least 11 | 15.633 dB | 14.212 dB | ss_hot | extracted | met |
| prod_nf | NF at 5.8 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most 4 | 2.5352 dB | 3.0324 dB | ss_hot | extracted | met |
| prod_s11 | S11 at 5.8 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most -7 | -19.426 dB | -15.742 dB | ss_cold | extracted | met |
| prod_zesd | \|Z_ESD\| at 5.8 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at least 260 | 498.4 ohm | 486.29 ohm | ff_hot | extracted | met |
| prod_penalty | gain penalty at 5.8 GHz, the worst over the codes pickable at the test conditions (production trim: 27 C, 1.2 V, RFIN at 0 V DC), at the corner's temperature and supply | at most 0.8 | 0.35858 dB | 0.39675 dB | ff_hot | extracted | met |
| dc_p010_s21 | S21 at 5.8 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.214 dB | ss_hot | extracted | met |
| dc_p010_nf | NF at 5.8 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 3.0068 dB | ss_hot | extracted | met |
| dc_p010_s11 | S11 at 5.8 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -15.802 dB | ss_cold | extracted | met |
| dc_p010_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 344.76 ohm | ff_hot | extracted | met |
| dc_p010_penalty | gain penalty at 5.8 GHz, RFIN at +0.1 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.39858 dB | ff_hot | extracted | met |
| dc_p010_prod_s21 | S21 at 5.8 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.208 dB | ss_hot | extracted | met |
| dc_p010_prod_nf | NF at 5.8 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 3.0472 dB | ss_hot | extracted | met |
| dc_p010_prod_s11 | S11 at 5.8 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -15.802 dB | ss_cold | extracted | met |
| dc_p010_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 483.83 ohm | ff_hot | extracted | met |
| dc_p010_prod_penalty | gain penalty at 5.8 GHz, RFIN at +0.1 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.40309 dB | ff_hot | extracted | met |
| dc_m015_s21 | S21 at 5.8 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.214 dB | ss_hot | extracted | met |
| dc_m015_nf | NF at 5.8 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 3.0286 dB | ss_hot | extracted | met |
| dc_m015_s11 | S11 at 5.8 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -15.715 dB | ss_cold | extracted | met |
| dc_m015_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 374.19 ohm | ss_cold | extracted | met |
| dc_m015_penalty | gain penalty at 5.8 GHz, RFIN at -0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.39208 dB | ff_hot | extracted | met |
| dc_m015_prod_s21 | S21 at 5.8 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.214 dB | ss_hot | extracted | met |
| dc_m015_prod_nf | NF at 5.8 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 3.0286 dB | ss_hot | extracted | met |
| dc_m015_prod_s11 | S11 at 5.8 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -15.715 dB | ss_cold | extracted | met |
| dc_m015_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 493.25 ohm | ff_hot | extracted | met |
| dc_m015_prod_penalty | gain penalty at 5.8 GHz, RFIN at -0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.39129 dB | ff_hot | extracted | met |
| dc_m030_s21 | S21 at 5.8 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 11 |  | 14.204 dB | ss_hot | extracted | met |
| dc_m030_nf | NF at 5.8 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 4 |  | 3.0699 dB | ss_hot | extracted | met |
| dc_m030_s11 | S11 at 5.8 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most -7 |  | -16.086 dB | ss_cold | extracted | met |
| dc_m030_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 376.96 ohm | ss_cold | extracted | met |
| dc_m030_penalty | gain penalty at 5.8 GHz, RFIN at -0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at most 0.8 |  | 0.38933 dB | ff_hot | extracted | met |
| dc_m030_prod_s21 | S21 at 5.8 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 11 |  | 14.204 dB | ss_hot | extracted | met |
| dc_m030_prod_nf | NF at 5.8 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 4 |  | 3.0699 dB | ss_hot | extracted | met |
| dc_m030_prod_s11 | S11 at 5.8 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most -7 |  | -15.775 dB | ss_cold | extracted | met |
| dc_m030_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 505.19 ohm | ss_cold | extracted | met |
| dc_m030_prod_penalty | gain penalty at 5.8 GHz, RFIN at -0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at most 0.8 |  | 0.4143 dB | ff_hot | extracted | met |
| dc_p015_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.15 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 341.86 ohm | ff_hot | extracted | met (stretch) |
| dc_p015_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.15 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 483.2 ohm | ff_hot | extracted | met (stretch) |
| dc_p020_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.2 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 278.12 ohm | ff_hot | extracted | met (stretch) |
| dc_p020_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.2 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 483.09 ohm | ff_hot | extracted | met (stretch) |
| dc_p030_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.3 V DC, field case: picked with the DC on; the worst over its pickable codes | at least 260 |  | 192.88 ohm | ff_hot | extracted | missed (stretch) |
| dc_p030_prod_zesd | \|Z_ESD\| at 5.8 GHz, RFIN at +0.3 V DC, production case: trimmed at 0 V at the test conditions; the worst over its pickable codes | at least 260 |  | 483.23 ohm | ff_hot | extracted | met (stretch) |
<!-- results: end -->

## Commands

Two commands do all the set-up and work on a fresh machine with the tools below:

    make          # netlists from xschem, the drawn cells (Magic) and their merged
                  # extractions, the model (OpenVAF), then the rf, function and
                  # model benches of aretank and the rf bench of aretank58 at typical
    make test     # what CI (.ci/run) calls: unit tests, signoff run on each configuration,
                  # the pending list, and the time of each bench

Others: `make results` rewrites the tables above and the datasheet's from the last
`signoff run`s; `make crossings` records every locked row and the block benches at the
crossing corners (doc/runs/crossings.md); `make plots` draws the datasheet's curves
(doc/plots.md); `make model-record` draws the model's code sweep (doc/model_sweep.png);
`make linearity` records P1dB and IIP3 at tt and ss_hot (doc/runs/linearity.md);
`make layout-pictures` draws doc/layout_CELL.png; `make model-card` writes the
model's parameter card of each corner into build/model/ (datasheet, section 10); none
of these is in CI. `make layout`
draws the cells into build/layout. One bench at one corner while designing:
`signoff sim signoff/aretank.toml rf --corner tt`.

## Tools the project needs

- `signoff`, the sign-off command installed on this machine: `signoff run
  signoff/aretank.toml` runs every bench at the five corners and in mismatch and holds
  each figure to the locked limits; signoff/aretank_own.toml holds the project's own
  rows (the MIM sweep, the trim pick's budget, the production-trim case, RFIN's DC
  levels, CDM and 2 kV HBM); signoff/aretank58.toml the 5.8 GHz variant's rows (its
  own, none locked); signoff/lna_core.toml,
  trim_bank.toml, esd_clamps.toml, power_clamp.toml, pad_diodes.toml and gate_clamp.toml
  judge each drawn cell (DRC, LVS, one row). Its
  last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed stands in signoff/pending.
- ngspice, xschem, Magic, OpenVAF, KLayout (through $PYTHON_EXE, which has the klayout
  module), the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), tclsh 8.6 with
  tcltest, make. .ci/run installs the Debian packages (make, tcl, tcllib, time) and
  fails if a tool or the kit is missing. `make plots` and `make model-record` make a
  Python venv with matplotlib under build/ (they need Debian's python3-venv).

## Layout of the project

- xschem/: the leaf cells; spice/: the levels above them and the two top cells,
  aretank.spice and aretank58.spice; model/aretank.va: the Verilog-A model, with the
  coils' equation in model/coil.vams.
- layout/: CELL.tcl, the six leaf cells drawn in Magic with the kit's device
  generators (the ESD diodes as the kit's own cells), one file a cell, with their shared
  helpers in draw.tcl; rhigh_marks.py: trim_bank's rhigh markers (klayout.db);
  merge.tcl: the clamps' extracted netlists with their alike parallel devices merged;
  esd_netlist.tcl: the ESD cells' extracted netlists (the kit's diodes with Magic's
  wiring capacitance, since Magic extracts no ESD device); plot.py: the layout pictures (KLayout's layout
  view with the kit's layer properties).
- benches/: the benches, each an entry point that signoff runs (a command bench,
  BENCH.tcl, or a plain deck, BENCH.sp): rf.tcl (small-signal bench, the trim pick over
  its window, S-parameters, NF, Rollett K, |Δ| and μ); function.tcl (power-up ramp,
  trim, tone); hbm.tcl (HBM in five modes at 1 kV, or 2 kV for hbm_2k); hbm_cal.sp (the
  HBM source into a short); cdm.tcl (a lumped field-induced CDM into RFIN at ±250 and
  ±500 V, and its calibration into 1 ohm); model.tcl (the model's block runs,
  parameters and comparison with the transistors); the drawn cells' own benches
  (lna_core_mirror.sp, trim_bank_q.sp, esd_clamps_drop.sp, power_clamp_on.sp,
  pad_diodes_drop.sp, gate_clamp_drop.sp); curves.tcl and linearity.tcl (the
  datasheet's curves and linearity, no row); crossings.tcl; and block benches used while
  designing: lna_alone.sp, protect_codes.sp, pclamp_ramp.sp, and the variant's
  lna_alone58.sp and protect_codes58.sp. Every command bench takes the product's
  arguments --top, --f0 and --eps (benches/lib/deck.tcl); rf.tcl also --vdc (RFIN's DC).
- benches/lib/: the benches' helper libraries, which no signoff bench names: deck.tcl
  (deck pieces shared by the command benches), rfmeas.tcl (the two-port measurements),
  hbmdeck.tcl (the HBM modes, the tables of thin-oxide devices and pad-side MIMs),
  cdmdeck.tcl (the CDM bench's arguments, device and readings), clamp_rs.tcl (the
  clamps' series resistance estimated from the drawing), linmeas.tcl (the linearity
  measurements), modelfit.tcl (the model's parameter extraction), and the testers'
  source networks hbm_network.spice and cdm_network.spice.
- trim/trim.tcl: the production trim procedure (the reading plan with a reference
  code, the relative S21, the count of rounds, highest S21 with ties to the lower code,
  the pickable codes within eps).
- signoff/: aretank.limits.toml (a copy of the locked limits), aretank.toml (the locked
  rows, the project's own rows on the benches and the model, two planted faults),
  aretank_own.toml (the project's own rows), aretank58.toml (the 5.8 GHz variant's rows
  and its planted fault), one configuration a drawn cell, parts/cells.toml (cells and
  layouts, included by all three), parts/design.toml and parts/design58.toml (each
  product's benches),
  parts/crossings.toml (the crossing corners), pending.
- tests/: tcltest files with known answers (tests/cases/), planted faults
  (tests/faults/: the tank coil's unit slip, the Cb size slip, gate_clamp's gate on
  Lg's far end and the pad arm's up-diodes left out in circuits, and aretank58's Lt
  left at the 5.5 GHz value; a missing via column in esd_clamps, a PAD column's
  missing TopVia1 over a row in pad_diodes and a unit's missing Via2 in gate_clamp
  in the layouts), tests/coil.test (one coil's R the same in coil.spice and the
  compiled model), tests/deck.test (the product's arguments and the top cell's
  parameters), tests/variant58.test (the variant's block decks held to its top
  cell), tests/cputime.tcl (time of each
  bench from the run's logs).
- doc/: datasheet.md; design_review.rst (the review table); failures.md (design
  failures, cause and fix); plots.py, plots.md and model_plot.py with the curves they
  draw; layout_*.png and layout_esd.md (the drawn cells, the clamps' series
  resistance); runs/ (recorded runs outside CI: crossings, linearity, the trim drift,
  the function bench's gain); results.tcl and corners.tcl (the results tables, with
  runread.tcl, their reader of a run folder).
