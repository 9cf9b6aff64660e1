# aretank — 5.5 GHz LNA with tank-isolated ESD clamps

Datasheet of the aretank IP on IHP SG13G2 (1.2 V, −40 to 85 °C). Every figure
names the run that made it and whether it comes from the drawn cells'
extracted netlists, the schematic, or the Verilog-A model; the runs are listed
in section 14. Section 15 is the 5.8 GHz variant, aretank58.

## 1. Description

aretank is a low-noise amplifier for the 5.5 GHz receive input of a wireless
microcontroller: an inductively degenerated cascode in sg13_lv MOS with its
bias mirror, an output tap matched to 50 ohm, and input ESD protection that
costs little gain. In the usual input protection a clamp to each rail sits on
the RF pad, and at 5 GHz its capacitance steals gain and adds noise: the
transducer gain goes as |1/(2 + Rs/Z_ESD)|², so robust (large) clamps are
shrunk. aretank isolates its clamps instead (the impedance-isolation technique,
"ESD protection design for RF integrated circuits: the impedance-isolation
technique", Ker, Hsiao, Lee and Chou, title translated from Chinese): a
parallel LC tank, resonant at 5.5 GHz and trimmed by a 3-bit code on pins,
sits in series between the pad and the clamps. At 5.5 GHz the pad sees the
clamps through the tank's few hundred ohms; during a discharge the tank's coil
carries the current to the clamps and an RC-triggered power clamp.

The IP holds:
- lna_core: input device M1 and cascode M2 (36 fingers of 4 µm each), mirror
  reference Mb interdigitated with M1 (M1:Mb = 36:3);
- trim_bank: the tank's MIM bank, C0 and three binary-weighted units, each in
  series with an lv NMOS switch whose gate is fed through at least 20 kohm;
  weak pulls that hold open TRIM pins at code 4;
- esd_clamps: gate-tied sg13_hv PMOS (up-diode to VDD) and NMOS (down-diode to
  VSS), 600 fingers each in guard rings;
- power_clamp: rhigh–MIM RC trigger, inverter and a 3000 µm lv NMOS clamp;
- pad_diodes: the pad's shunt arm, ahead of the tank: the input match's shunt
  C and the charged-device primary in both polarities, the kit's ESD diodes as
  6 down-diodes from VSS and 9 single up-diodes to VSS (their wells on VSS),
  anti-parallel;
- gate_clamp: the secondary clamps: at M1's gate a down-diode from VSS and a
  two-diode string to VSS (whose C takes the place of a gate-source MIM), and a
  diode from the cascode's drain to VDD;
- the coils Lt (tank, 1.25 nH), Lg (2.0 nH), Ls (0.22 nH), Ld (2.6 nH), outside
  the drawn core, each a lumped model with Q = 15 at 5.5 GHz.

### 1.1 Block diagram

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

## 2. Ports

| port | kind | level | note |
|---|---|---|---|
| RFIN | RF input, the pad | 0 V DC through Lt and the bleed Rb; DC-grounded or AC-coupled. DC range: every row holds from −0.3 to +0.1 V; no conduction within ±0.3 V | from a 50-ohm source; a DC short to ground is harmless (Cb blocks it). Two DC ranges, side by side (section 12): the range over which every row holds, −0.3 to +0.1 V for both products (rf bench with the DC on RFIN, both trim cases, section 9.7), and the no-conduction range, ±0.3 V: the pad's arm puts a single diode each way to VSS (section 6), which turns on near ±0.65 V at 27 °C and ±0.45 V at 85 °C, so DC plus RF peak stays within ±0.45 V (a 0 dBm tone peaks at 0.32 V) |
| RFOUT | RF output, on-chip | AC-coupled by Co | into the next on-chip stage's 50 ohm; not bonded, and has no clamps of its own |
| VDD, VSS | supply | 1.2 V nominal | one domain, the power clamp across it |
| IREF | bias current in | 0.5 mA sunk, about 0.66 V | drawn from VDD (it counts in the supply power) |
| TRIM2, TRIM1, TRIM0 | static CMOS | 0 or VDD | code = 4·TRIM2 + 2·TRIM1 + TRIM0; 1 closes that unit's switch; an open pin is pulled weakly to code 4 |

The IP has no logic and no clock: the code is static on its pins.

## 3. Operating conditions

The corners below are those of the specification; every electrical row holds at
all five.

| corner | MOS | VDD | temperature | R, C, HBT |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_cold | slow | 1.14 V | −40 °C | wcs |
| ss_hot | slow | 1.14 V | 85 °C | wcs |
| ff_cold | fast | 1.26 V | −40 °C | bcs |
| ff_hot | fast | 1.26 V | 85 °C | bcs |

The benches drive RFIN from a 50-ohm port, load RFOUT with 50 ohm, sink
IREF = 0.5 mA from VDD, and drive TRIM from ideal static sources; noise figure
counts the source at 290 K whatever the corner (IEEE).

## 4. Electrical characteristics

The trimmed figures are each the worst over the codes that production may
pick (every code whose S21 lies within ε = 0.01 dB of the highest; section 9).
The runs are those of `make test` on a clean clone of commit 5ee6711 (section 14).
aretank58, the 5.8 GHz variant, takes ε = 0.005 dB (section 15).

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

What the penalty leaves out: the rf bench's LNA without protection keeps the
pad's arm (pad_diodes) and gate_clamp, since each is the input match's C, which
an LNA without protection would have as a MIM. Their own loss is therefore not in
the penalty rows. The model bench prints it from their block-run admittances
(row model_esd_loss_share, stretch): 0.061 to 0.088 dB of gain over the five
corners, of which the arm's part is 0.021 to 0.031 dB and gate_clamp's 0.041 to
0.059 dB (signoff run of aretank, 2026-12-23, the model bench's
esd_loss_arm_db and esd_loss_gclamp_db); at ff_hot, where the penalty is worst
(0.390 dB), it is 0.088 dB.

## 5. Stability

The rf bench computes Rollett's K and |Δ| and the single-number stability
factor μ (Edwards–Sinsky, μ = (1 − |S11|²)/(|S22 − Δ·S11*| + |S12·S21|)) from
0.1 to 20 GHz in 100 MHz steps at every code, protected, and each row takes the
least (K, μ) or the largest (|Δ|) over codes and frequencies. The amplifier is
unconditionally stable where K > 1 and |Δ| < 1, or equally where μ > 1.

Limits: K at least 1, |Δ| at most 1 (locked rows), μ at least 1 (the project's row).

<!-- stability: begin -->
From `signoff run` of aretank (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | stability_k | stability_delta | stability_mu |
|---|---|---|---|
| tt | 1.407 | 0.9849 | 1.009 |
| ss_cold | 1.416 | 0.9879 | 1.007 |
| ss_hot | 1.491 | 0.9869 | 1.007 |
| ff_cold | 1.374 | 0.9823 | 1.012 |
| ff_hot | 1.411 | 0.9812 | 1.012 |
<!-- stability: end -->

The least μ and the largest |Δ| fall at 20 GHz, the top of the sweep, where
both ports reflect (|S22| about 0.99, S21 about −31 to −35 dB): μ is about
1/|S22| there, a small margin that the input's bleed resistor at X and Ro at
the output set; it is not a resonance. Below 1 GHz, where Co and Cb are open,
the bleed resistor Rb and Ro load both ports so that |Δ| stays under 1.

## 6. ESD: human-body model and charged-device model

The hbm bench zaps each pin combination of an unpowered aretank with the JS-001
network (100 pF at 1 kV, 1.5 kohm, 7.5 µH; a calibration run into a short gives
the rows hbm_cal_ipeak and hbm_cal_rise), every other pin floating on 1 Gohm.
In the PS zap (positive into RFIN, VSS grounded) the current runs pad → Lt →
up-diode → VDD → power clamp → VSS, and M1's gate follows the pad through Cb
and Lg. Each mode prints the worst thin-oxide voltage over every thin gate
(M1, M2, Mb, the trim switches, the power clamp and its inverter), each held to
the input gate's 4.0 V bar. The clamps' series resistance (well, diffusion and
straps), which the kit's junction model lacks and a capacitance-only
extraction does not give, is a labelled estimate from the drawing, 0.57 ohm
(doc/layout_esd.md, benches/lib/clamp_rs.tcl).

Rows: hbm (locked, M1's gate in the PS zap) and hbm_oxide_MODE (every thin gate,
in PS, NS: negative into RFIN with VSS grounded, ND: negative with VDD grounded,
PD: positive with VDD grounded, and vddvss: positive into VDD with VSS grounded),
each at most 4.0 V; the source's calibration at tt, 0.60 to 0.74 A and 2 to 10 ns.

<!-- hbm: begin -->
From `signoff run` of aretank (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | hbm | hbm_oxide_ps | hbm_oxide_ns | hbm_oxide_nd | hbm_oxide_pd | hbm_oxide_vddvss | hbm_cal_ipeak | hbm_cal_rise |
|---|---|---|---|---|---|---|---|---|
| tt | 1.325 V | 1.325 V | 0.8255 V | 1.375 V | 1.106 V | 0.9342 V | 0.6355 A | 6.349 ns |
| ss_cold | 1.423 V | 1.423 V | 0.9304 V | 1.433 V | 1.164 V | 1.011 V | – | – |
| ss_hot | 1.285 V | 1.285 V | 0.7527 V | 1.342 V | 1.101 V | 1.012 V | – | – |
| ff_cold | 1.329 V | 1.329 V | 0.9179 V | 1.426 V | 1.098 V | 1.031 V | – | – |
| ff_hot | 1.216 V | 1.216 V | 0.7347 V | 1.349 V | 1.039 V | 1.35 V | – | – |
<!-- hbm: end -->

![1 kV PS zap at tt](hbm_ps.png)

The pad peaks at 1.50 V and M1's gate at 1.24 V at tt (hbm bench, extracted,
signoff run of aretank): pad_diodes' up-diodes take the PS zap at the pad, ahead
of the tank, so the coil and the clamps behind it carry little of it (the tank
node X peaks at 1.32 V). RFOUT is not bonded and has no clamps; it is not
zapped.

### 6.1 HBM at 2 kV

The same bench at 2 kV (bench hbm_2k: the JS-001 network charged to 2 kV, the
same five modes): each mode's worst thin-oxide voltage is a row of the project's
own (hbm2k_oxide_MODE, at most 4.0 V, every corner); M1's gate and the pad in
the PS zap, and the largest voltage across a pad-side MIM (Cb, the bank's C0
and units), are printed. pad_diodes' up-diodes take the PS zap at the pad before
the tank's coil: the pad peaks at 2.03 V and M1's gate at 1.54 V at tt.

<!-- hbm2k: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | hbm2k_oxide_ps | hbm2k_oxide_ns | hbm2k_oxide_nd | hbm2k_oxide_pd | hbm2k_oxide_vddvss | hbm2k_gate_ps | hbm2k_pad_ps | hbm2k_mim_cb | hbm2k_mim_max |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.574 V | 0.8472 V | 1.594 V | 1.5 V | 1.168 V | 1.574 V | 2.229 V | 1.371 V | 2.038 V |
| ss_cold | 1.751 V | 0.9374 V | 1.655 V | 1.618 V | 1.243 V | 1.751 V | 2.292 V | 1.3 V | 2.1 V |
| ss_hot | 1.436 V | 0.7809 V | 1.624 V | 1.388 V | 1.313 V | 1.436 V | 2.196 V | 1.428 V | 1.971 V |
| ff_cold | 1.715 V | 0.9247 V | 1.607 V | 1.529 V | 1.198 V | 1.715 V | 2.259 V | 1.318 V | 2.119 V |
| ff_hot | 1.41 V | 0.7644 V | 1.636 V | 1.357 V | 1.637 V | 1.41 V | 2.168 V | 1.432 V | 1.967 V |
<!-- hbm2k: end -->

![2 kV PS zap at tt](hbm_ps_2k.png)

### 6.2 Charged-device model

The cdm bench (benches/cdm.tcl) is a lumped field-induced charged-device
discharge into RFIN of the unpowered IP: the IP's VSS is the chip's body, 6.8 pF
(C_body) to the field plate, charged to the level; the pogo pin, 40 ohm and
5 nH, closes from the plate onto RFIN at t = 0. VDD is held only by the IP's
decap and power clamp; RFOUT, IREF and the TRIM pins float on 1 Gohm. The
source's calibration into a 1-ohm target at 500 V is a pair of rows (cdm_cal:
at least 6 A peak and at most 250 ps of 10–90 % rise); in the circuit the pin's
peak is 4.03 A at ±250 V and 8.09 A at ±500 V.

**The pad's arm.** The input match's shunt C is pad_diodes, drawn as the CDM
primary in both polarities: 6 down-diodes (diodevss_2kv, VSS to the pad, about
0.95 ohm and 198 fF at 0 V together) and 9 single up-diodes (diodevdd_2kv with
their n-well on VSS, the pad to VSS, about 0.92 ohm and 275 fF), anti-parallel,
with 248 fF of drawn wiring from the pad to VSS: about 0.72 pF, the C that the
match needs (6 + 9 units; 7 + 10 drew 0.82 pF, doc/failures.md). A positive
level pulls the pad below VSS and the down-diodes conduct; a negative one
pushes it above VSS and the up-diodes conduct, without waiting for the power
clamp (at CDM speed VDD is held by the decap alone). Either way one half is
forward-biased and holds the pad within about 9.4 V at ±500 V (9.11 to 9.35 V
over the corners, up to about 1.8 V of it across the arm's wiring estimate Rarm,
0.22 ohm, which every bench carries), while the other half is reverse-biased,
below its breakdown (the junctions see at most 7.81 V). Each half is drawn for 8 A (doc/layout_esd.md); gate_clamp
holds M1's gate behind Lg.

Rows at +250, −250, +500 and −500 V at every corner: the worst thin-oxide
voltage over every thin gate (the hbm bench's table), at most 4.0 V; the largest
voltage across Cb and across the bank's MIMs, at most 15 V (section 6.3); and
the reverse conduction of the kit's ESD junctions, at most 5 % of the pin's
peak current. The pad's, VDD's and M1's gate peaks and the power clamp cell's
peak current are printed.

<!-- cdm: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | cdm_oxide_p250 | cdm_oxide_m250 | cdm_oxide_p500 | cdm_oxide_m500 | cdm_cal_ipeak | cdm_cal_rise |
|---|---|---|---|---|---|---|
| tt | 2.337 V | 2.346 V | 2.798 V | 3.041 V | 8.087 A | 118 ps |
| ss_cold | 2.503 V | 2.512 V | 2.955 V | 3.239 V | – | – |
| ss_hot | 2.193 V | 2.326 V | 2.701 V | 3.088 V | – | – |
| ff_cold | 2.482 V | 2.459 V | 2.902 V | 2.985 V | – | – |
| ff_hot | 2.195 V | 2.176 V | 2.66 V | 2.822 V | – | – |
<!-- cdm: end -->

The MIMs on the pad's side, the binding rows (at most 15 V):

<!-- cdmmim: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | cdm_mim_cb_p250 | cdm_mim_cb_m250 | cdm_mim_cb_p500 | cdm_mim_cb_m500 | cdm_mim_bank_p250 | cdm_mim_bank_m250 | cdm_mim_bank_p500 | cdm_mim_bank_m500 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.826 V | 4.424 V | 11.6 V | 10.1 V | 4.336 V | 3.722 V | 8.484 V | 6.974 V |
| ss_cold | 5.667 V | 4.208 V | 11.32 V | 9.774 V | 4.273 V | 3.751 V | 8.412 V | 7.008 V |
| ss_hot | 5.736 V | 4.443 V | 11.38 V | 10 V | 4.387 V | 3.728 V | 8.535 V | 7.013 V |
| ff_cold | 5.907 V | 4.387 V | 11.81 V | 10.19 V | 4.284 V | 3.718 V | 8.434 V | 6.947 V |
| ff_hot | 5.983 V | 4.635 V | 11.88 V | 10.43 V | 4.39 V | 3.697 V | 8.548 V | 6.936 V |
<!-- cdmmim: end -->

The reverse conduction, the binding rows (at most 5 % of the pin's peak): for
each of the kit's ESD junctions, the main diode and the dsub junction (n-well
to substrate) of every diodevss_2kv and diodevdd_2kv unit in pad_diodes and
gate_clamp, found by walking the netlists, the bench takes ngspice's id less
its capcur (id includes the junction's charging current) while the junction is
reverse-biased, sums that over all of them at each time step, and prints the
sum's peak as a share of the pin's peak. Beside it, the peak of the summed
charging current (ichg_peak_a: 0.12 to 0.21 A over the levels and corners)
and each group's peak (the arm's down-, up- and dsub junctions, gate_clamp's):
every group stays under 1.8e-11 A at tt and the cold corners and under 1.1e-9 A
at the hot corners, leakage. The largest reverse voltage on any junction is
7.81 V (vrev_max_v, +500 V, ff_cold; the pad is 9.35 V there, the rest across
Rarm), against the kit model's breakdown
of 11.3 V (diodevss), 11.8 V (diodevdd) and 10 V (dsub). Figures from the
signoff run of aretank_own, 2026-12-23, each cdm run's printed figures.

<!-- cdmrev: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | cdm_irev_p250 | cdm_irev_m250 | cdm_irev_p500 | cdm_irev_m500 |
|---|---|---|---|---|
| tt | 1.492e-10 % | 3.147e-10 % | 1.216e-10 % | 2.174e-10 % |
| ss_cold | 1.482e-10 % | 3.129e-10 % | 1.215e-10 % | 2.191e-10 % |
| ss_hot | 2.626e-08 % | 2.644e-08 % | 1.324e-08 % | 1.327e-08 % |
| ff_cold | 1.505e-10 % | 3.028e-10 % | 1.208e-10 % | 2.07e-10 % |
| ff_hot | 2.584e-08 % | 2.62e-08 % | 1.274e-08 % | 1.322e-08 % |
<!-- cdmrev: end -->

Peaks at ±250 V:

<!-- cdm250: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | cdm_pad_p250 | cdm_pad_m250 | cdm_vdd_p250 | cdm_vdd_m250 | cdm_gate_p250 | cdm_gate_m250 | cdm_clamp_p250 | cdm_clamp_m250 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.157 V | 5.057 V | 0.4917 V | 1.239 V | 2.049 V | 2.184 V | 0.005347 A | 0.6021 A |
| ss_cold | 5.178 V | 5.087 V | 0.4336 V | 1.347 V | 2.215 V | 2.31 V | 0.004627 A | 0.6376 A |
| ss_hot | 5.125 V | 5.015 V | 0.4182 V | 1.318 V | 1.938 V | 2.103 V | 0.004453 A | 0.6038 A |
| ff_cold | 5.19 V | 5.101 V | 0.566 V | 1.172 V | 2.174 V | 2.271 V | 0.00629 A | 0.5957 A |
| ff_hot | 5.138 V | 5.029 V | 0.5244 V | 1.114 V | 1.889 V | 2.062 V | 0.006509 A | 0.5657 A |
<!-- cdm250: end -->

Peaks at ±500 V:

<!-- cdm500: begin -->
From `signoff run` of aretank_own (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | cdm_pad_p500 | cdm_pad_m500 | cdm_vdd_p500 | cdm_vdd_m500 | cdm_gate_p500 | cdm_gate_m500 | cdm_clamp_p500 | cdm_clamp_m500 |
|---|---|---|---|---|---|---|---|---|
| tt | 9.315 V | 9.15 V | 0.7061 V | 1.402 V | 2.51 V | 2.64 V | 0.01438 A | 1.064 A |
| ss_cold | 9.325 V | 9.171 V | 0.7038 V | 1.515 V | 2.634 V | 2.769 V | 0.009973 A | 1.046 A |
| ss_hot | 9.283 V | 9.109 V | 0.6279 V | 1.523 V | 2.46 V | 2.585 V | 0.008821 A | 1.034 A |
| ff_cold | 9.347 V | 9.191 V | 0.7489 V | 1.309 V | 2.561 V | 2.699 V | 0.03556 A | 1.089 A |
| ff_hot | 9.306 V | 9.13 V | 0.651 V | 1.27 V | 2.382 V | 2.511 V | 0.0322 A | 1.082 A |
<!-- cdm500: end -->

![−500 V CDM at tt: pad, VDD, M1's gate and the arm's diode currents](cdm_m500.png)

At −500 V the up-diodes carry the pin's current forward and the pad peaks at
9.15 V (tt); Cb sees 10.1 V and the bank's MIMs 7.0 V. The worst gate at the
negative levels is M1's (gate to source, 3.04 V at tt, 3.24 V at ss_cold): Cb
and Lg ring against gate_clamp as the pad swings. No path relies on a junction
in breakdown: the kit's model gives the down-diode a breakdown at 11.3 V, the
up-diode 11.8 V and the dsub junction 10 V, none of which the kit rates for
current, and no junction comes within 2 V of them at any level or corner. The
drawn arm's wiring, which the capacitance-only extracted netlist lacks, is
carried in every bench as the estimate Rarm, 0.22 ohm (the high end of 0.14 to
0.22 ohm a half, doc/layout_esd.md): it adds up to about 1.8 V to the pad's
peak and about 1.9 V to Cb's at ±500 V against the same runs without it.

### 6.3 The MIMs under discharge

The kit's process specification (SG13G2 process specification, section 2.12,
MIM capacitor) gives the MIM's breakdown voltage BVMIM as 15 V minimum and
23 V typical, a DC figure (1 pA/µm² into the top plate); it gives no rating for
a pulse of a nanosecond. The rows cdm_mim_cb_LEVEL and cdm_mim_bank_LEVEL hold
the largest voltage across Cb and across the bank's MIMs to that 15 V minimum
at every level and corner, and bind: the largest is Cb's 11.88 V at +500 V,
ff_hot (table above). At 2 kV HBM the MIMs see under 2 V (hbm2k_mim_cb,
hbm2k_mim_max, printed).

## 7. Power-up and the power clamp

The function bench ramps VDD from 0 to the corner's supply in 10 µs through
0.5 ohm, IREF following; the production trim search picks the code at full
supply; a −30 dBm 5.5 GHz tone from 50 ohm then runs for 100 cycles after
settling, and the gain is read from its Fourier component at RFOUT. The power
clamp's RC trigger (τ about 0.5 µs) must not fire on the ramp: its current over
the ramp is the row clamp_ramp.

Limits: power at most 12 mW at tt; clamp_ramp at most 100 µA; function_tt and
function at least 11 dB.

<!-- power: begin -->
From `signoff run` of aretank (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | power | clamp_ramp | function_tt | function |
|---|---|---|---|---|
| tt | 7.124 mW | 1.979 uA | 15.74 dB | 15.74 dB |
| ss_cold | – | 1.633 uA | – | 15.82 dB |
| ss_hot | – | 2.306 uA | – | 14.33 dB |
| ff_cold | – | 1.4 uA | – | 17.1 dB |
| ff_hot | – | 22.44 uA | – | 15.64 dB |
<!-- power: end -->

The tone's gain reads about 0.2 dB under the small-signal S21 of the same code:
most of it is the 0.5-ohm supply feed (section 12, doc/runs/function_gain.md).

## 8. Linearity

A recorded run outside CI (2026-12-23, doc/runs/linearity.md): the linearity
bench on the extracted core (all six cells drawn) at the trimmed code, powered
through 0.5 ohm as in the function bench; two tones 10 MHz apart at −50 to
−40 dBm a tone for IIP3, one tone stepped from −40 to −12 dBm for the 1 dB
compression point, each from its own transient's Fourier components. tt was
run on this circuit (the pad's anti-parallel arm); ss_hot is the stage-4
circuit's (the down-diode shunt Dsh at the pad), not re-run.

| figure | tt (code 3) | tt, stage 4 | ss_hot, stage 4 (code 1) |
|---|---|---|---|
| small-signal gain in the transient | 15.7 dB | 15.2 dB | 13.8 dB |
| input 1 dB compression point | −20.1 dBm | −19.5 dBm | −17.5 dBm |
| output 1 dB compression point | −5.4 dBm | −5.3 dBm | −4.7 dBm |
| IIP3 (lines fitted from −50 to −40 dBm a tone) | −8.1 dBm | −7.2 dBm | −6.4 dBm |
| OIP3 | 7.5 dBm | 7.9 dBm | 7.3 dBm |
| slope of IM3 over the fit | 3.01 | 3.00 | 3.03 |

The compression is the output's (−5.4 dBm at tt, as before); the input figures
moved with the gain, 0.5 dB higher with the match set for the arm. The
anti-parallel diodes at the pad add no visible distortion: at the input P1dB
the pad swings about 30 mV against their 0.65 V turn-on, and their junction C
moves oppositely with the swing. Against the circuit without the ESD diodes
(P1dB −18.9 and −16.8 dBm, IIP3 −6.2 and −3.3 dBm at tt and ss_hot) the input
figures are lower: the input match runs at a higher Q (the gate clamp's C to
VSS, the arm's junction C at the pad), and the gate swings more for the same
input power. A run at half the time step (tt, on the stage-3 circuit) moved the
figures by at most 0.13 dB.

## 9. Production trim

The tank's resonance moves with the MIM and with the corner, so each part is
trimmed once, in production, to the code with the highest S21 at the product's
centre (5.5 GHz for aretank, 5.8 GHz for aretank58), at the test conditions:
27 °C, VDD = 1.2 V, RFIN at 0 V DC (section 9.7). The procedure is trim/trim.tcl;
this section is the test engineer's procedure around it. Each product reads to
its own window ε (0.01 dB for aretank, 0.005 dB for aretank58; section 9.8). A
system that re-trims in the field, at power-up at its operating conditions, runs
the same procedure, must read to the same ε, and must read through a source and a
chain input that meet section 9.1; a re-trim through an antenna path that is not
calibrated at the pad does not hold the |Z_ESD| row. The datasheet's rows cover
both cases (section 9.7).

### 9.1 What is read

RFOUT is an on-chip port and is not bonded, so S21 is not read at the IP's
pins. The tester reads it in relative terms, code to code, in one insertion:
a tone at the centre (5.5 or 5.8 GHz) from a 50-ohm source into RFIN, with no
DC on the pin (−30 dBm, well inside the linear
range of section 8), the receive chain that RFOUT drives in its normal mode, and
the chain's output power read in dB at each code. The chain's own gain is the
same at every code and cancels in the differences. The mismatch at the LNA's two
ports does not cancel: S11 and S22 move with the code, while near the |Z_ESD| peak
the codes' S21 differ by a few thousandths of a dB (section 9.3), so each reading
carries the source's mismatch term 20·log|1 − S11·Γs| (Γs the source's reflection
at the pad) and the like term of the chain's input, and these can differ from
code to code by more than the codes' S21 do. A source of 20 dB return loss at the
pad, or a chain input of 14 dB return loss, can move the pick to a code whose
|Z_ESD| is under the specification's 260 ohm. For both products, the pick holds
only with the source's reflection at the pad calibrated out of each code's reading
and the chain's input at 50 ohm (section 2).

### 9.2 The order of the readings

Each round reads the reference code 4, then code 0, code 4, code 1, code 4, …,
code 7, code 4 (`trim::plan 4 ROUNDS`): every code stands between two readings
of the reference. A code's value in a round is its reading less the mean of the
two reference readings around it (`trim::relative`): the chain's gain cancels,
and so does any drift that is linear over the three readings.

### 9.3 How many rounds

S21 sees the tank only to second order: near the |Z_ESD| peak, neighbouring codes
differ by a few thousandths of a dB (at tt, 0.0037 dB from code 3 to code 2
and 0.0027 dB to code 4, doc/runs/trim_drift.md), so the pick needs the difference
of two codes' values to be known within ε (0.01 dB for aretank, 0.005 dB for
aretank58; section 9.8). A code's value carries
1.5 σ1² of variance a round, σ1 being one reading's repeatability; two codes that
share no reference reading differ with 3 σ1² a round. At three sigma the count
of rounds is `trim::rounds σ1 ε`, N ≥ 27 (σ1/ε)²:

| one reading's repeatability σ1 | aretank (ε = 0.01 dB): rounds N | readings (17 a round) | aretank58 (ε = 0.005 dB): rounds N | readings |
|---|---|---|---|---|
| 0.005 dB | 7 | 119 | 27 | 459 |
| 0.01 dB | 27 | 459 | 108 | 1836 |
| 0.02 dB | 108 | 1836 | 432 | 7344 |

σ1 is the tester's figure (source level, receiver and contact repeatability over
a few readings, read on a golden part); take it from the tester, not from this
table. After N rounds each code's value has a sigma of at most 0.24 ε (0.0024 dB
for aretank, 0.0012 dB for aretank58), the bound that the rf bench's pickable
window assumes.

Drift with temperature. S21 at the pick moves by −0.0083 dB/K (rf bench at
tt at 17, 27 and 37 °C, extracted; doc/runs/trim_drift.md), two to three times
the step between neighbouring codes there, while the differences between codes
move by about 0.00005 dB/K. The reference readings take out any drift that is
linear over a code's three readings; what is left is the curvature of the
die's temperature in time, (1/2)·|dS21/dT|·ΔT·(Δt/τ)² at most for a settling
of ΔT with time constant τ and readings Δt apart: with 1 ms readings it stays
under 0.0001 dB for τ ≥ 10 ms and ΔT ≤ 1 K. So the tester starts the readings
once the part has settled for five τ after power-up, and keeps the readings
evenly spaced.

### 9.4 The pick

`trim::pick` takes the code with the highest relative S21; a tie (within
1e-6 dB) goes to the lower code, with fewer switches closed. Every code within
ε of the highest is a code that production may pick, and the electrical
characteristics of section 4 hold at each of them (the trimmed rows are the worst
over that set).

### 9.5 A missing or garbled reading

The procedure does not trim from a partial sweep. `trim::relative` fails when a
reading is missing, is not a number, or is of another code than the plan reads
at that place, and `trim::pick` fails on a table that lacks a code; the tester
then re-reads the part, and a part that fails again is rejected. The tcltest
cases in tests/trim.test show each of these failures (relative-missing,
relative-garbled, relative-order, relative-shape, missing-code, nan-code).

### 9.6 Applying the code

The code is static on the TRIM pins (CMOS levels, 0 or VDD), driven by the
host's fuses or a register that holds its value from power-up. The pins have
weak pulls (TRIM2 up, TRIM1 and TRIM0 down): an open pin set reads code 4, the
middle of the bank, where the penalty is still within its limit (row
penalty_open_pins, section 4). During the trim the tester drives the pins
directly.

### 9.7 Test conditions and the two trim cases

Production reads the codes once, at the test conditions: 27 °C (the die settled,
section 9.3), VDD = 1.2 V, and RFIN driven by the tester's 50-ohm source
(section 9.1) with no DC on the pin (0 V DC; the pad is DC-grounded through Lt and
the bleed at X). The part then runs from −40 to 85 °C and 1.14 to 1.26 V on that
code. The code is on pins, so a system may instead re-trim at power-up, at its own
temperature and supply.
The two pick differently: the LNA's input susceptance B_L drifts with temperature
(most of the pick's spread), the tank hardly does. Both cases are printed, and
both bind:

- **Field case** (re-trimmed at power-up at the operating conditions): the pick is
  made at the corner's own temperature, supply and RFIN DC. The trimmed rows of
  section 4 (s21, nf, s11, zesd, penalty, the mismatch rows) and the MIM sweep's
  mim_zesd, mim_s21, mim_penalty and mim_xstar are this case.
- **Production case** (trimmed once at the test conditions): the rf bench's second,
  small run reads S21 of each code at 27 °C, 1.2 V and 0 V DC with the corner's
  process, MIM and mismatch draw (a `.temp` line after the corner's header; the
  bench fails unless ngspice reports 27 °C for every analysis of that run, and at
  tt, where both runs are at the test conditions, their S21 must agree code for code
  within 1e-4 dB: in two mismatch samples at tt they agree exactly, one draw). The
  production set is every code within ε of that run's highest S21; each figure is
  the worst over that set, at the corner's own temperature and supply. Rows
  prod_s21, prod_nf, prod_s11, prod_zesd and prod_penalty (five corners; aretank_own
  and aretank58), and mim_prod_zesd, mim_prod_s21 and mim_prod_penalty over the MIM
  sweep.

At the five corners (nominal MIM; the rf bench in the signoff runs of aretank_own
and aretank58 through .ci/run on a clean clone of commit 5ee6711, 2026-12-23, this
circuit with the arm's wiring estimate):

| product | case | least \|Z_ESD\| | least S21 | largest NF | largest S11 | largest penalty | codes picked (tt, ss_cold, ss_hot, ff_cold, ff_hot) |
|---|---|---|---|---|---|---|---|
| aretank | field | 367.8 ohm (ff_hot) | 14.41 dB (ss_hot) | 2.95 dB (ss_hot) | −16.8 dB (ss_cold) | 0.389 dB (ff_hot) | 1–5, 0–3, 0–2, 6–7, 3–7 |
| aretank | production | 387.5 ohm (ss_hot) | 14.40 dB (ss_hot) | 2.99 dB (ss_hot) | −16.8 dB (ss_cold) | 0.387 dB (ff_hot) | 1–5, 0–3, 0–3, 5–7, 5–7 |
| aretank58 | field | 434.4 ohm (ff_hot) | 14.21 dB (ss_hot) | 3.03 dB (ss_hot) | −15.7 dB (ss_cold) | 0.397 dB (ff_hot) | 2–4, 0–2, 0–1, 7, 4–7 |
| aretank58 | production | 486.3 ohm (ff_hot) | 14.21 dB (ss_hot) | 3.03 dB (ss_hot) | −15.7 dB (ss_cold) | 0.397 dB (ff_hot) | 2–4, 0–1, 0–1, 6–7, 6–7 |

Over the MIM sweep (aretank, five corners × 21 points, `signoff sim` of rf_mim,
2026-12-23): the production case's least |Z_ESD| is 316.1 ohm (ss_hot, MIM −3 %)
against the field case's 266.6 ohm (ss_cold, MIM nominal); S21 at least 14.40 dB
and the penalty at most 0.391 dB in both. The production pick lands nearer the
|Z| peak: its detune less the peak's runs from −0.40 to +1.00 (17 of 105 points
outside ±0.5) against the field case's −0.79 to +2.15 (50 of 105), since at one
process its code is read at one temperature and the tank's peak moves little
with temperature.

With a DC level on RFIN (section 12), the field case picks with the DC on; the
production case still trims at 0 V and is judged with the DC on.

### 9.8 The window per product

ε is a per-product figure (the benches' argument `--eps`):

| product | ε | rounds N at σ1 = 0.01 dB (`trim::rounds`) | readings | a code's sigma after N rounds |
|---|---|---|---|---|
| aretank | 0.01 dB | 27 | 459 | 0.0024 dB |
| aretank58 | 0.005 dB | 108 | 1836 | 0.0012 dB |

aretank58 reads to half the window, at four times the rounds and the test time
(N grows as 1/ε²): its tank's |Z| lies about 5 % under aretank's at each code, so
the codes at the edge of a 0.01 dB set fall nearer the 260-ohm row, and the
variant prints its |Z_ESD| at 0.01 dB beside its row (zesd_w01, mim_zesd_w01 of
signoff/aretank58.toml). A system that re-trims in the field (the field case, section 9.7)
must read to the same ε as its product: 0.01 dB for aretank, 0.005 dB for
aretank58. The rf bench prints |Z_ESD| at 0.01, 0.02 and 0.05 dB too
(zesd_w01_ohm, zesd_w02_ohm, zesd_w05_ohm): a looser reading does not hold the
|Z_ESD| row (aretank at ff_hot: 367.8, 301.3 and 212.0 ohm).

## 10. The Verilog-A model

model/aretank.va is the IP's behavioural view for the receive chain's
designers: a linear, continuous-time module with the top cell's ports (RFIN,
RFOUT, VDD, VSS, IREF, TRIM2, TRIM1, TRIM0) that gives gain and input match
against frequency and trim code. It reads like the circuit: every element of
the SPICE levels (pads, the pad arm's wiring estimate Rarm, Cb, Lg, RB, the
wire loads, Ls, Ld, Co, Cp, Ro, the decap, Lt, Cx, the bleed Rb, the clamps'
series resistance) is an element of the model, each leaf cell (pad_diodes and
gate_clamp among them, each a one-port at its node: the pad, M1's gate, the
drain) is the admittance its block run gives, and each coil is
its own equation (V = L dI/dt + R I, R = 2π·fq·L/15, fq = 5.5 GHz for
aretank and 5.8 GHz for aretank58). pad_diodes, the
pad's shunt arm and the input match's shunt C, is the lna level's, so it stays
on the pad in every view of the model, as in the rf bench's LNA without
protection, and the model bench prints the share of the gain that its loss and
gate_clamp's take and the penalty leaves out (esd_loss_share_db, row
model_esd_loss_share). A unit of the bank is
Cu in series with its switch, Ron closed and Coff open, the state
s = ½(1 + tanh((V(TRIMk) − V(VDD)/2)/0.05 V)) smooth in the pin voltage; the
core is its 4 × 4 admittance matrix at G, S, D and the bias node, read at the
lna level's own bias (Ls's drop, g_mb and C_sb are in it). The model has no
bias solution of its own; its DC paths only hold the nodes.

Use: `make model-card` (not in CI) runs the model bench at the five corners and
leaves, beside the compiled model build/model/aretank.osdi (`make model`), one
parameter card per corner, build/model/aretank_CORNER.card (tt, ss_cold, ss_hot,
ff_cold, ff_hot): one `.model aretank_m aretank` line with every fitted value of
that corner. In a plain ngspice deck, copy the .osdi and the card of the corner
simulated next to the deck, `.include aretank_tt.card`, load the model with
`pre_osdi aretank.osdi` as the first line of a `.control` block (a path relative
to the run folder), and place the IP as an N instance with the top cell's ports
in order: `N1 rfin rfout vdd 0 iref t2 t1 t0 aretank_m`. Supply VDD, draw 0.5 mA
into IREF from it, and drive each TRIM pin to 0 or VDD (code = 4·TRIM2 + 2·TRIM1
+ TRIM0). The instance parameter prot selects the view: 1 the product (the
default), 0 the same LNA without the protection, 2 the same clamps alone on the
pad (no tank, Cx or bleed), the usual protection, for reference. The model is
linear and small-signal: it has no bias point of its own, no noise and no
compression; each value is its corner's, so the card must match the corner
simulated.

The card carries fq, the frequency at which every coil's Q is 15 (R = 2π·fq·L/15,
spice/coil.spice's equation, shared by the model's four coils in model/coil.vams):
the model bench writes on it the fq that the top cell gives its coils, with the
coils' L, the undrawn passives and the pad arm's wiring estimate Rarm (0.22 ohm) as
the levels pass them down, so aretank's card has fq = 5.5e9. The 5.8 GHz variant
aretank58 uses the same compiled model with a card of its own, fq = 5.8e9 and its
own coils and passives, from the model bench run for the variant (`tclsh
benches/model.tcl --top aretank58 --f0 5.8e9 --eps 0.005`, bench model of
signoff/aretank58.toml; params.inc in its run folder), held against the variant's
transistors at 5.8 GHz. A card is its product's: one product's card on the other's
circuit gives neither. A test (tests/coil.test) holds one coil's R equal in
coil.spice and in the compiled model at fq = 5.8 GHz.

The model bench (benches/model.tcl) makes the parameters at each corner from
block runs on the drawn cells' extracted netlists, runs the model over the eight
codes from 4 to 7 GHz in 10 MHz steps, runs the extracted transistors over the
eight codes at 4.5 to 6.5 GHz with protect alone for |Z_ESD|, and holds the two
against each other. Its agreement at each corner:

<!-- model: begin -->
From `signoff run` of aretank (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | model | model_band | model_zesd_err | model_s11_err | model_zpeak_code_err | model_s21 | model_rp | model_notank | model_clamps_c |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.882e-05 dB | 0.1113 dB | 0.6648 % | 0.004038 dB | 0 | 15.88 dB | 598.4 ohm | 16.94 dB | 8.262 pF |
| ss_cold | 0.0002219 dB | 0.1191 dB | 0.695 % | 0.005275 dB | 0 | 15.92 dB | 616.9 ohm | 16.39 dB | 8.316 pF |
| ss_hot | 4.67e-05 dB | 0.1342 dB | 0.701 % | 0.001784 dB | 0 | 14.41 dB | 612.1 ohm | 16.92 dB | 8.418 pF |
| ff_cold | 5.453e-05 dB | 0.09016 dB | 0.5215 % | 0.06417 dB | 0 | 17.29 dB | 588.3 ohm | 17.14 dB | 8.132 pF |
| ff_hot | 0.0001466 dB | 0.1029 dB | 0.5124 % | 0.1622 dB | 0 | 15.83 dB | 575.4 ohm | 17.5 dB | 8.208 pF |
<!-- model: end -->

The model is exact at 5.5 GHz to the block runs' precision, since every element
is read there; away from 5.5 GHz the G + jωC form of each admittance departs
from the transistors by the band figures above. The clamps alone on the pad,
without the tank (prot = 2, with the clamps' series-resistance estimate of
0.57 ohm), would cost 17.0 dB of gain at tt (16.4 to 17.5 dB over the corners,
stretch row model_notank, the clamps' 8.1 to 8.4 pF), against 0.36 dB with the
tank (row penalty, transistors, at most 0.39 dB over the corners; the pad's arm
and the gate clamp, the match's C, stand in both): the technique's point.

![The model's code sweep at tt](model_sweep.png)

The plot is the model's (lines) with the extracted transistors' points over it
(circles), from `make model-record` (the model bench at tt).

## 11. Layout

The six leaf cells are drawn in Magic (layout/CELL.tcl): the transistors,
resistors and MIMs from the kit's device generators, the ESD diodes as the kit's
own GDS cells (read-only, with the marker by which the kit's LVS deck finds
them). Each is clean in the kit's DRC and matches its schematic in LVS (signoff
run of signoff/CELL.toml, in CI); every row of section 4 runs on their extracted
netlists (capacitance only; for pad_diodes and gate_clamp, the kit's diode
models with Magic's wiring capacitance, layout/esd_netlist.tcl, since Magic
extracts no ESD diode). The coils, the pads, Cb, Cx and the other parts of the
SPICE levels lie outside the drawn core.

| cell | size | area | drawn |
|---|---|---|---|
| lna_core | 29.90 × 14.93 µm | 446 µm² | M1 with Mb interdigitated (dummies at both ends), M2 above |
| trim_bank | 92.50 × 91.08 µm | 8 425 µm² | C0, seven unit MIMs with dummies, the switches beside them, the rhigh gate feeds, bias resistors and weak pulls |
| esd_clamps | 135.28 × 219.56 µm | 29 702 µm² | Dn and Dp, 50 columns of 6 devices each in guard rings, TopMetal buses for 0.7 A |
| power_clamp | 177.98 × 94.00 µm | 16 730 µm² | the 3000 µm clamp NMOS, its inverter, the rhigh–MIM trigger |
| pad_diodes | 68.44 × 127.15 µm | 8 702 µm² | the pad's arm: three rows of kit diode cells (6 DN on top, 9 DU below, the bottom row half filled), shared PAD and VSS columns up to TopMetal1 and TopMetal2 buses, 8 A a half |
| gate_clamp | 76.24 × 121.75 µm | 9 282 µm² | three rows of five kit diode cells (the string's two elements, DN, DD), columns on Metal2 to Metal4 |

![lna_core](layout_lna_core.png)
![trim_bank](layout_trim_bank.png)
![esd_clamps](layout_esd_clamps.png)
![power_clamp](layout_power_clamp.png)
![pad_diodes](layout_pad_diodes.png)
![gate_clamp](layout_gate_clamp.png)

The pictures are KLayout's own view with the kit's layer properties
(`make layout-pictures`, layout/plot.py). The clamps' current rule and series
resistance are in doc/layout_esd.md; the ESD cells' pulse current rule (the
density at which the kit's own 2 kV cell carries its rated HBM peak) is written
in layout/pad_diodes.tcl. The drawn ESD cells add wiring capacitance that the
kit's diode model lacks: in pad_diodes 248.4 fF from the pad to VSS and 18.8 fF
to VDD (Magic, `make extract`), about 171 fF of it the kit cells' own combs,
beside 473 fF of the diodes' junctions at 0 V: about 0.72 pF, the input match's
shunt C; and 323 fF at M1's gate for gate_clamp (AC at 5.5 GHz, tt, the cell's
extracted netlist alone). pad_diodes is drawn for the CDM peak: 8 A through each
half, the buses and columns sized by the pulse rule (widths and via counts in
the header of layout/pad_diodes.tcl and in doc/layout_esd.md); its wiring adds
an estimated 1.1 to 1.8 V at 8 A in series with each half, which the
capacitance-only netlist leaves out (doc/failures.md).

## 12. Application notes

- VDD must be an RF ground at 5.5 GHz at the IP's pins. The cascode's gate and
  the drain coil sit on VDD; the IP carries 20 pF of decap, and a supply fed
  through 0.5 ohm (the function bench's ramp) reads about 0.15 dB less gain than
  an ideal supply (doc/runs/function_gain.md, schematic, tt). Keep the supply's
  impedance at the pins well under 0.4 ohm at 5.5 GHz, or add decap there.
- RFOUT is an on-chip port into the next stage's 50 ohm, AC-coupled by Co. It
  has no ESD path of its own and must not be bonded; a bonded output would need
  its own clamps.
- RFIN must be DC-grounded or AC-coupled: it sits at 0 V DC through Lt and the
  bleed resistor at X, and tolerates a DC short to ground (Cb blocks it). An
  external bias on RFIN needs its own DC block. The pad carries the kit's ESD
  diodes of the match's shunt arm, pad_diodes: down-diodes from VSS and single
  up-diodes to VSS, anti-parallel. Two DC ranges, side by side:

  | range | aretank | aretank58 | from |
  |---|---|---|---|
  | every row holds (both trim cases) | −0.3 to +0.1 V | −0.3 to +0.1 V | rf bench with RFIN's DC set (`--vdc`), five corners at +0.1, −0.15 and −0.3 V, the hot corners at +0.15, +0.2 and +0.3 V; rows dc_* of signoff/aretank_own.toml and signoff/aretank58.toml |
  | no conduction | ±0.3 V | ±0.3 V | the arm's diodes turn on near 0.65 V at 27 °C and 0.45 V at 85 °C |

  Within the first range every trimmed figure holds in both trim cases
  (section 9.7): the field case picks with the DC on, the production case trims at
  0 V and runs with the DC on. A DC level moves the arm's junction C and the bias
  of the tank's bank and clamps, and with them the field case's pick: at ff_hot the
  field case's least |Z_ESD| over its pickable codes falls from 367.8 ohm at 0 V to
  298.7 ohm at +0.1 V, 296.6 ohm at +0.15 V, 244.5 ohm at +0.2 V and 203.4 ohm at
  +0.3 V, under the 260-ohm row from +0.2 V (at +0.15 V the next code, 246.6 ohm,
  stands 0.003 dB outside the window, so the stated range stops at +0.1 V); the
  production case keeps at least 511.4 ohm there up to +0.3 V. On the negative
  side the least figure is 297.3 ohm (field case, ss_cold, −0.15 V); at −0.3 V the
  least are 299.6 ohm (field, ss_cold) and 366.6 ohm (production, ss_hot). S21,
  NF, S11 and the penalty hold with wide margins at every level run (S21 at least
  14.06 dB, NF at most 3.13 dB, S11 at most −14.96 dB, penalty at most 0.44 dB,
  both products). aretank58 holds every row at +0.1, −0.15 and −0.3 V (least
  |Z_ESD| 344.8, 374.2 and 377.0 ohm in the field case) and its printed rows at
  +0.15 and +0.2 V at the hot corners (341.9 and 278.1 ohm, ff_hot), and misses at
  +0.3 V (192.9 ohm, ff_hot, field case; the production case 483.2 ohm); its
  stated range is aretank's, since +0.2 V runs at the hot corners alone (the
  signoff runs of aretank_own and aretank58 through .ci/run on a clean clone of
  commit 5ee6711). (Runs: `signoff sim` of rf_dc_p010 … rf_dc_m030,
  2026-12-23, this circuit with the arm's wiring estimate, nominal MIM.)
  DC plus the RF peak must stay within ±0.45 V, the turn-on at 85 °C (a 0 dBm
  tone from 50 ohm peaks at 0.32 V; the input P1dB, section 8, lies well below
  that). A single up-diode was chosen over two in series: two turn on near 0.9 V
  at 85 °C and would widen the positive side of the no-conduction range to about
  +0.7 V (the negative side stays at one down-diode), but at about 25 % more C for
  the same R, which the match and the tank's Rp cannot spare (section 6.2).
- IREF is 0.5 mA sunk into the pin, drawn from VDD; without it the LNA is off
  (no start-up circuit is needed: the mirror is fed from outside).
- TRIM pins are static; see section 9.6. An open pin set reads code 4.
- The coils are outside the drawn core (lumped models, Q = 15 at 5.5 GHz, the
  same series resistance at DC). Their drawn values and Q set the tank's Rp and
  the HBM drop across Lt; a coil of lower Q or higher DC resistance moves both.

## 13. Curves

Generated by `make plots` from the curves bench on the extracted core
(doc/plots.md); the trimmed code is the exact pick of each corner.

![S21 and S11 at the trimmed code, tt, ss_hot, ff_cold](s_params.png)

![Noise figure at the trimmed code](nf.png)

![|Z_ESD| at 5.5 GHz against the code, five corners](zesd_codes.png)

The |Z_ESD| peak sits at code 3 at tt, at code 1 at the ss corners and at code 6
at the ff corners (rf bench, signoff run of aretank, 2026-12-23, this circuit),
and the pick (circles) lies within one code of it; at ff_cold the best S21 lies
at code 7, past the peak (the pick's detune budget, mim_xstar, is in
signoff/pending). The MIM sweep of the project's own rows (aretank_own in
section 4) holds |Z_ESD| at every pickable code over the MIM's ±10 % at each
corner (mim_zesd, at least 266.6 ohm).

## 14. Sources of the figures

- Section 4, 5, 6, 7 and 10 tables: `make test` through .ci/run on a clean clone
  of commit 5ee6711 (2026-12-23, 23 min 34 s on 8 cores, the circuit, layout and
  model of this tree): `signoff run signoff/aretank.toml` (every locked row and the
  project's rows on the benches and the model, five corners, 20 mismatch samples
  at tt) and `signoff run signoff/aretank_own.toml` (five corners × 21 MIM
  points; CDM at four levels and 2 kV HBM at five corners), on the drawn cells'
  extracted netlists; the model rows from the model bench (the Verilog-A model
  against the extracted transistors). Written by doc/results.tcl and
  doc/corners.tcl (`make results`).
- Sections 6, 11 and 13 prose figures: the signoff runs of aretank and
  aretank_own of 2026-12-23 on this circuit (each bench's printed figures in its
  run folder), `make plots` and `make layout-pictures` (2026-12-23, this
  circuit); pad_diodes' wiring from `make extract` (Magic), gate_clamp's
  capacitance from an AC run of its extracted cell alone at tt.
- Section 8: the linearity bench, doc/runs/linearity.md (extracted; tt on this circuit, ss_hot on stage 4's).
- Section 9: tests/trim.test (the procedure's known answers and failures);
  doc/runs/trim_drift.md (the rf bench at tt at 17, 27 and 37 °C, extracted).
- Section 12: doc/runs/function_gain.md (schematic, tt, stage 2).
- Section 10 plot: `make model-record` (model bench, tt, extracted); section 6
  and 13 plots: `make plots` (curves and hbm benches, extracted; doc/plots.md);
  section 11 pictures: `make layout-pictures`.
- Sections 4, 9.7, 12 and 15's tables at each corner: `make test` through .ci/run
  on a clean clone of commit 5ee6711 (2026-12-23, 23 min 34 s on 8 cores): `signoff
  run` of signoff/aretank.toml, aretank_own.toml and aretank58.toml (the 5.8 GHz
  variant: its rows at the five corners, 20 mismatch samples at tt, 21 MIM points a
  corner, CDM, HBM, the model, RFIN's DC levels), written by `make results`.
- Section 15: the runs named in its text (signoff sim of the variant's benches,
  2026-12-23) and, for its tables at each corner, the signoff run of
  signoff/aretank58.toml named in section 4.

## 15. The 5.8 GHz variant, aretank58: its match and its |Z_ESD| window

aretank58 (spice/aretank58.spice) is aretank_core with its own coils and undrawn
passives, centred at 5.8 GHz, on the same six drawn cells. Production reads its trim
to ε = 0.005 dB (section 9: 108 rounds at a reading's σ of 0.01 dB); the 5.5 GHz
product keeps 0.01 dB. This section gives the variant's values with their reasons
and the budget of its |Z_ESD| window, stated before the row is claimed.

Every figure below comes from `signoff sim signoff/aretank58.toml BENCH` on the drawn
cells' extracted netlists, 2026-12-23, with `--samples 0`:

| run | bench | points |
|---|---|---|
| rf | benches/rf.tcl --top aretank58 --f0 5.8e9 --eps 0.005 | the five corners |
| rf_mim | the same bench, the rows' MIM sweep | five corners × 21 points, cap_carea 1.35 to 1.65 fF/µm² in 1 % steps |
| lna_alone58 | benches/lna_alone58.sp: the LNA alone between 50-ohm ports at 5.8 GHz | the five corners; the same 105 points |
| protect_codes58 | benches/protect_codes58.sp: the tank, bank and clamps alone from the pad, every code, 5.8 GHz | the same 105 points |
| rf (first cut) | the same bench on a scratch top cell whose Xcore line held the scaled first cut (Lg 1.8 nH, Ls 0.26 nH, the other values as now) | the same 105 points |

### 15.1 Coils and undrawn passives

Every coil has R = 2π·f_Q·L/15 with f_Q = 5.8 GHz (Q = 15 at the variant's centre,
kept at DC). The MIMs are the kit's cap_cmim, square, 1.5 fF/µm² at typical.

| element | 5.5 GHz product | aretank58 | what it sets, and the figure that chose it |
|---|---|---|---|
| f_Q | 5.5 GHz | 5.8 GHz | every coil's Q = 15 at the variant's centre |
| Lt | 1.25 nH | 1.124 nH (2.73 ohm) | 1.25 nH × (5.5/5.8)²: the same bank centres the tank, each code keeping its detune x. The \|Z\| peak sits at code 3 at tt (x = −0.06, protect_codes58) and at codes 1 to 6 over the 105 points (rf_mim). Coil alone Q·ωL = 614 ohm; Rp 565 ohm at tt, 531.9 ohm at the least (rf_mim) |
| Lg | 2.0 nH | 1.81 nH (4.40 ohm) | with Cb, resonates the gate's C; with Ls places the pad's G_L and B_L: G_L 22.5 mS, B_L −1.06 mS at tt (lna_alone58). About +1.8 mS of B_L and −5 mS of G_L for each 0.1 nH more |
| Ls | 0.22 nH | 0.24 nH (0.58 ohm) | the gate's real part (the arm's 0.72 pF, 26 mS at 5.8 GHz, asks about 18 ohm); about +0.55 mS of B_L for each 0.02 nH more. K 1.50 at tt (lna_alone58), 1.50 at the least over the 105 points (rf_mim) |
| Ld | 2.6 nH | 2.34 nH (5.69 ohm) | 2.6 nH × (5.5/5.8)²: near the drain's resonance with its C and the Co–Cp tap, where the output MIM moves B_L least through M1's Cgd. S21 15.99 dB, S22 −7.4 dB at tt (lna_alone58) |
| Cb | 60 µm, 5.4 pF | 57 µm, 4.9 pF | DC block, 5.6 ohm at 5.8 GHz (5.4 ohm at 5.5 GHz), absorbed by Lg |
| Co | 11.5 µm, 0.20 pF | 11.2 µm, 0.19 pF | the capacitive tap of the drain tank to 50 ohm at RFOUT, C × 5.5/5.8 |
| Cp | 14.5 µm, 0.32 pF | 14.2 µm, 0.30 pF | the same tap's shunt C |
| the arm (pad_diodes) | 0.72 pF | unchanged | the L match's shunt C (a drawn cell) |

The aim of B_L. The S21 search lands where the tank's susceptance cancels B_L less
the pull of the bank's loss, which rises with the code (each code's G grows from
1.70 to 1.89 mS across the bank). S21 with the protection less S21 without it is
−20·log10|1 + Y_ESD/(Y0 + Y_L)|, Y0 = 20 mS, Y_L = G_L + jB_L the LNA's pad
admittance (lna_alone58), Y_ESD each code's admittance (protect_codes58): over the
105 points the two block runs give the rf bench's per-code S21 to 0.002 dB and its
least |Z_ESD| to 0.2 ohm (296.6 and 267.3 ohm at 0.005 and 0.01 dB against the rf
bench's 296.6 and 267.5). With B_L shifted by ΔB over every point in that sum:

| ΔB_L (mS) | −0.8 | −0.5 | −0.2 | −0.1 | 0 | +0.1 | +0.3 | +0.4 | +0.7 |
|---|---|---|---|---|---|---|---|---|---|
| least \|Z_ESD\| at 0.005 dB (ohm) | 267 | 284 | 284 | 297 | 297 | 284 | 284 | 272 | 261 |

The chosen B_L sits in the middle of the best step: ff_hot (the pick low) binds on one
side and ss_cold (the pick high) on the other.

### 15.2 Five corners (rf and lna_alone58)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 (dB), worst pickable | 15.63 | 15.69 | 14.21 | 16.95 | 15.55 |
| NF (dB) | 2.54 | 2.01 | 3.03 | 1.97 | 2.99 |
| S11 (dB) | −19.4 | −15.7 | −18.3 | −21.3 | −24.1 |
| \|Z_ESD\| (ohm), least pickable | 498.4 | 491.6 | 508.8 | 497.4 | 434.4 |
| penalty (dB) | 0.359 | 0.323 | 0.338 | 0.362 | 0.397 |
| NF penalty (dB) | 0.345 | 0.294 | 0.338 | 0.300 | 0.389 |
| S11 from 5.6 to 6.0 GHz, best code (dB) | −14.1 | −13.1 | −14.8 | −10.09 | −12.8 |
| Rollett K, least 0.1–20 GHz | 1.54 | 1.55 | 1.63 | 1.51 | 1.55 |
| pick / pickable codes | 3 / 2–4 | 1 / 0–2 | 0 / 0–1 | 7 / 7 | 5 / 4–7 |
| \|Z\| peak code, Rp (ohm) | 3, 565.3 | 1, 584.0 | 1, 579.4 | 6, 555.3 | 6, 542.5 |
| x* less the \|Z\| peak's | −0.12 | −0.01 | −0.53 | +2.41 | −0.21 |
| \|Z_ESD\| at 0.01 / 0.02 / 0.05 dB (ohm) | 388 / 302 / 255 | 371 / 280 / 223 | 509 / 484 / 277 | 497 / 497 / 348 | 348 / 285 / 201 |
| \|Z_ESD\| production case (ohm) | 498.4 | 506.3 | 508.8 | 497.4 | 486.3 |
| LNA alone: B_L, G_L (mS) | −1.06, 22.5 | −1.69, 25.5 | −0.94, 23.4 | −3.37, 20.9 | −0.72, 19.6 |
| LNA alone: S21, S22 (dB) | 15.99, −7.4 | 16.01, −6.0 | 14.55, −5.5 | 17.31, −11.6 | 15.94, −9.1 |

At ff_cold the corner's MIM (10 % low) sends the tank's peak to code 6 and the pick
stays at code 7, the bank's end (x* is the vertex beyond it): |Z_ESD| 497.4 ohm there.

### 15.3 Over the MIM sweep (rf_mim, 105 points)

| figure | worst | where |
|---|---|---|
| \|Z_ESD\|, least over the pickable codes (ε = 0.005 dB) | 296.6 ohm | ff_hot, MIM nominal (code 0) |
| Rp, 1/Re Y_ESD at the \|Z\| peak's code | 531.9 ohm | ss_hot, MIM −10 % |
| \|Z\| peak's code | 1 to 6 | |
| S21, worst pickable | 14.21 dB | ss_hot, MIM +10 % |
| gain penalty | 0.397 dB | ff_hot, MIM −10 % |
| NF | 3.14 dB | ss_hot, MIM −8 % |
| S11 | −15.7 dB | ss_cold, MIM +10 % |
| Rollett K | 1.50 | ff_cold, MIM +9 % |
| x* less the \|Z\| peak's | −0.99 to +2.41; 50 of 105 outside ±0.5 | ff_hot MIM +2 %; ff_cold MIM −10 % |
| x* at mid MIM | −0.94 (ff_hot) to +0.54 (ss_cold); tt −0.12 | |
| \|Z_ESD\|, production case | 338.97 ohm | ff_cold, MIM +3 % |

### 15.4 The window's budget

Near resonance a code's admittance from the pad is Y_ESD = (1 + jx)/Rp, and a code
whose susceptance is B_e gives |Z| = 1/√(1/Rp² + B_e²). The pickable set reaches
B_e = |B*| + B_ε from the tank's resonance, B* the S21 search's vertex and B_ε the set's
half-width in susceptance, less what the codes' spacing (0.8 to 1.0 mS a code) leaves
inside.

- **Rp floor**: 531.9 ohm (rf_mim, ss_hot, MIM −10 %; protect_codes58 gives 530.7
  ohm at the same point). At that floor |Z| ≥ 260 ohm needs B_e ≤ 3.36 mS.
- **B_ε**: from each point's per-code S21, a least-squares parabola against B =
  Im Y_ESD (each code's G = 1/(|Z|·√(1+x²)) and B = x·G from the rf bench's per-code
  |Z_ESD| and x; residual at most 0.0011 dB), B_ε = √(ε/c₂) with c₂ its curvature
  (0.0019 to 0.0025 dB/mS²): **1.43 to 1.63 mS at ε = 0.005 dB** (ff_hot MIM −10 % to
  ss_cold MIM +10 %), 2.02 to 2.31 mS at 0.01 dB.
- **B_e at the worst point** (ff_hot, MIM nominal): the pick's vertex B* = −1.67 mS,
  B_ε 1.48 mS; the pickable codes 0–3, code 0 at 0.0043 dB under the best, B_e =
  2.91 mS (G 1.70 mS). |Z| = 1/√(1/Rp² + B_e²) = 293.0 ohm with that point's Rp
  (561.9 ohm), 288.4 ohm at the floor; the code's own G gives the rf bench's 296.6 ohm.
  Over the points where the pick is not at an end code B* runs from −1.92 to +1.66
  mS, and |B*| + B_ε reaches 3.42 mS at the most, within 0.06 mS of the 3.36 mS
  that the floor allows: the codes' spacing holds the rest.

| ε (dB) | least \|Z_ESD\| over the 105 points | where | pickable codes there | B_e (mS) |
|---|---|---|---|---|
| **0.005 (the variant's)** | **296.6 ohm** | ff_hot, MIM nominal | 0–3 | 2.91 |
| 0.01 | 267.5 ohm | ss_cold, MIM −1 % | 2–7 | 3.23 |
| 0.02 | 238.9 ohm | ss_cold, MIM +1 % | 1–7 | 3.73 |
| 0.05 | 179.1 ohm | ss_cold, MIM +7 % | 0–7 | 5.24 |

The worst point's codes (rf_mim, ff_hot, MIM nominal):

| code | S21 (dB) | under the best (dB) | G (mS) | B (mS) | \|Z_ESD\| (ohm) | x | pickable |
|---|---|---|---|---|---|---|---|
| 0 | 15.1320 | 0.0043 | 1.698 | −2.913 | 296.6 | −1.72 | yes |
| 1 | 15.1363 | 0 | 1.724 | −1.980 | 380.9 | −1.15 | yes |
| 2 | 15.1352 | 0.0011 | 1.758 | −1.042 | 489.4 | −0.59 | yes |
| 3 | 15.1321 | 0.0042 | 1.780 | −0.162 | 559.6 | −0.09 | yes |
| 4 | 15.1213 | 0.0150 | 1.820 | +0.785 | 504.5 | +0.43 | |
| 5 | 15.1100 | 0.0263 | 1.844 | +1.695 | 399.2 | +0.92 | |
| 6 | 15.0948 | 0.0415 | 1.872 | +2.559 | 315.4 | +1.37 | |
| 7 | 15.0775 | 0.0588 | 1.893 | +3.420 | 255.8 | +1.81 | |

### 15.5 What each lever bought

| lever | least \|Z_ESD\| over the 105 points (field case) | cost |
|---|---|---|
| the scaled first cut (B_L −0.69 mS at tt), ε = 0.01 dB | 260.8 ohm (ff_hot, MIM −3 %) | |
| the same, ε = 0.005 dB | 283.8 ohm (ff_hot, MIM −1 %) | |
| **ε from 0.01 to 0.005 dB** (final values) | **267.5 → 296.6 ohm** (+29 ohm) | four times the rounds (27 → 108 at σ1 = 0.01 dB, section 9); a field re-trim must read to the same ε |
| **the B_L aim** (Lg 1.8 → 1.81 nH, Ls 0.26 → 0.24 nH: B_L −0.69 → −1.06 mS at tt) | 283.8 → 296.6 ohm at 0.005 dB; 260.8 → 267.5 ohm at 0.01 dB | none: S21 +0.14 dB at tt, K 1.59 → 1.54 |
| the B_L aim, further | spent: ΔB_L from −0.1 to 0 mS keeps 296.6 ohm, any other aim gives 284 ohm or less (the table above) | |
| the output network (Ld 2.41 nH, B_L re-aimed) | 302 ohm (block runs) | 0.44 dB of S21 and S22 −5.9 dB at tt: not taken |
| **the production case** (trim at 27 °C, 1.2 V, run at the corner) | 338.97 ohm (mim_prod_zesd) | none; it adds coverage and leaves the field case (a re-trim at the operating conditions) at 296.6 ohm |
| a larger Lt with a bank of the variant's own (a seventh drawn cell) | not needed: the row holds 36.6 ohm over its 260-ohm floor at ε = 0.005 dB | |

At ε = 0.01 dB the variant would hold its floor by 7.5 ohm; at 0.02 and 0.05 dB (a looser
tester) it would not (238.9 and 179.1 ohm). The binding point at 0.005 dB is one
code at 0.0043 dB under the best: a reading that takes code 0 out of the set gives
380.9 ohm there, so the margin is the window's, not the reading's.

The trim pick's detune x* stays outside ±0.5 at 50 of the 105 points (−0.99 to
+2.41), as at 5.5 GHz: the same core and arm carry the same B_L spread over
temperature (lna_alone58 at mid MIM: −2.53 mS at ss_cold, +0.27 mS at ff_hot, against
a window of about 1.8 mS at Rp 560 ohm), and at the low MIM the pick is pinned at the
bank's end. The |Z_ESD| row, which that spread threatens, holds at every point.

### 15.6 The variant's sign-off run, at each corner

signoff/aretank58.toml holds the variant's rows (the project's own, none of them
locked): S21 ≥ 11 dB, NF ≤ 4 dB, S11 ≤ −7 dB, |Z_ESD| ≥ 260 ohm and penalty ≤ 0.8 dB
at 5.8 GHz over the pickable codes, in both trim cases (section 9.7) and over the MIM
sweep, with 20 mismatch samples at tt; stability from 0.1 to 20 GHz at every code;
1 kV HBM in every mode; CDM at ±250 and ±500 V; power and function; the model bench
at 5.8 GHz; RFIN's DC levels; one planted fault of its own (Lt left at the 5.5 GHz
product's 1.25 nH, caught by the row zpeak_code). The whole table is in section 4
(aretank58); the tables below are its figures at each corner, from the same run.

RF at 5.8 GHz (field case, worst over the pickable codes at ε = 0.005 dB) and the
production case's |Z_ESD|:

<!-- rf58: begin -->
From `signoff run` of aretank58 (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | s21 | nf | s11 | zesd | penalty | stability_k | prod_zesd | zesd_w01 | zpeak_code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.63 dB | 2.535 dB | -19.43 dB | 498.4 ohm | 0.3586 dB | 1.544 | 498.4 ohm | 388.4 ohm | 3 |
| ss_cold | 15.69 dB | 2.014 dB | -15.74 dB | 491.6 ohm | 0.3228 dB | 1.553 | 506.3 ohm | 371.4 ohm | 1 |
| ss_hot | 14.21 dB | 3.032 dB | -18.31 dB | 508.8 ohm | 0.3382 dB | 1.631 | 508.8 ohm | 508.8 ohm | 1 |
| ff_cold | 16.95 dB | 1.971 dB | -21.31 dB | 497.4 ohm | 0.3622 dB | 1.509 | 497.4 ohm | 497.4 ohm | 6 |
| ff_hot | 15.55 dB | 2.99 dB | -24.09 dB | 434.4 ohm | 0.3968 dB | 1.548 | 486.3 ohm | 348.3 ohm | 6 |
<!-- rf58: end -->

ESD (the worst thin oxide of each HBM mode at 1 kV, and of each CDM level; the pad
arm's wiring estimate Rarm in every bench):

<!-- esd58: begin -->
From `signoff run` of aretank58 (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | hbm_oxide_ps | hbm_oxide_ns | hbm_oxide_nd | hbm_oxide_pd | hbm_oxide_vddvss | cdm_oxide_p250 | cdm_oxide_m250 | cdm_oxide_p500 | cdm_oxide_m500 | cdm_mim_cb_p500 | cdm_mim_cb_m500 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.302 V | 0.8287 V | 1.372 V | 1.08 V | 0.9342 V | 2.344 V | 2.375 V | 2.796 V | 3.117 V | 11.72 V | 10.21 V |
| ss_cold | 1.402 V | 0.9302 V | 1.43 V | 1.138 V | 1.011 V | 2.507 V | 2.549 V | 2.964 V | 3.318 V | 11.47 V | 9.915 V |
| ss_hot | 1.27 V | 0.7463 V | 1.338 V | 1.077 V | 1.012 V | 2.203 V | 2.385 V | 2.694 V | 3.175 V | 11.54 V | 10.15 V |
| ff_cold | 1.305 V | 0.9166 V | 1.424 V | 1.069 V | 1.031 V | 2.483 V | 2.493 V | 2.889 V | 3.052 V | 11.89 V | 10.26 V |
| ff_hot | 1.195 V | 0.7295 V | 1.349 V | 1.013 V | 1.35 V | 2.187 V | 2.182 V | 2.643 V | 2.894 V | 11.96 V | 10.51 V |
<!-- esd58: end -->

The Verilog-A model with its own card (fq = 5.8 GHz) against the transistors:

<!-- model58: begin -->
From `signoff run` of aretank58 (signoff 1.6c), run on 2026-12-23; written by doc/corners.tcl (`make results`).

| corner | model | model_band | model_zesd_err | model_s21 | model_rp |
|---|---|---|---|---|---|
| tt | 5.944e-05 dB | 0.1096 dB | 0.6643 % | 15.64 dB | 565.4 ohm |
| ss_cold | 3.51e-05 dB | 0.1175 dB | 0.6971 % | 15.69 dB | 583.9 ohm |
| ss_hot | 0.0002856 dB | 0.1324 dB | 0.7035 % | 14.21 dB | 579.3 ohm |
| ff_cold | 8.351e-05 dB | 0.0857 dB | 0.5196 % | 16.95 dB | 555.3 ohm |
| ff_hot | 0.0001548 dB | 0.1019 dB | 0.5099 % | 15.55 dB | 542.5 ohm |
<!-- model58: end -->

### 15.7 Curves

![S-parameters of aretank58 at the pick](s_params58.png)

![|Z_ESD| by code at 5.8 GHz](zesd_codes58.png)

doc/plots.md names the run that drew them (`make plots`).
