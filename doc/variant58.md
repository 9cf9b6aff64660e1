# aretank58, the 5.8 GHz variant: its match and its |Z_ESD| window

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

## Coils and undrawn passives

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

## Five corners (rf and lna_alone58)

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

## Over the MIM sweep (rf_mim, 105 points)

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

## The window's budget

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

## What each lever bought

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
