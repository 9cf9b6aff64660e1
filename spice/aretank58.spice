* aretank58: the 5.8 GHz variant of aretank, the top cell of its own product.
* The same six drawn cells, unchanged, and the same SPICE levels (aretank_core,
* protect, lna; spice/aretank.spice): no cell or level is copied. The variant is
* aretank_core with its own coils and undrawn passives, given here as parameters.
* Ports as aretank's: RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0.
* The runs named below are signoff sim of signoff/aretank58.toml on the extracted
* cells, 2026-12-23: lna_alone58 (the LNA alone at 5.8 GHz), protect_codes58 (the
* tank and clamps alone over the codes), rf (five corners) and rf_mim (five corners
* x 21 MIM points, cap_carea 1.35 to 1.65 fF/um^2), eps 0.005 dB. The budget of the
* |Z_ESD| window that these values give is section 15 of doc/datasheet.md.
.include aretank.spice

.subckt aretank58 RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
* fq 5.8 GHz: every coil has Q = 15 at the variant's centre (spice/coil.spice).
* lt 1.124 nH (R 2.73 ohm): 1.25 nH x (5.5/5.8)^2, so that the same bank centres
*   the tank: each code keeps its 5.5 GHz detune x (protect_codes58, tt: the |Z| peak
*   at code 3, x = -0.06; rf_mim: the peak code 1 to 6 over the 105 points). The
*   coil alone gives Q*wL = 614 ohm; with the bank's switch loss Rp is 565 ohm at tt
*   and 531.9 ohm at the least (ss_hot, MIM -10 %; rf_mim).
* lg 1.81 nH (R 4.40 ohm) and ls 0.24 nH (R 0.58 ohm): the match and the pad's
*   susceptance B_L. The arm's 0.72 pF (pad_diodes) stays the L match's shunt C;
*   Ls sets the gate's real part, Lg with Cb resonates the gate's C and places B_L.
*   lna_alone58, tt: G_L 22.5 mS, B_L -1.06 mS, S11 -23.8 dB, S21 15.99 dB, NF
*   2.19 dB, K 1.50. B_L is aimed, not nulled: the S21 search lands where the
*   tank's susceptance cancels B_L less the pull of the bank's rising loss, so
*   -1.06 mS puts the pick near the |Z| peak (rf, tt: x* -0.12 from it). The aim
*   sits mid-way between the two ends that bind the window, ff_hot (the pick
*   low) and ss_cold (the pick high): with B_L moved by -0.1 to 0 mS the least
*   |Z_ESD| over the rf_mim points stays 296.6 ohm, moved by -0.5 to +0.3 mS it
*   stays at 284 ohm or more (lna_alone58 and protect_codes58 over the same points, which give the rf
*   bench's per-code S21 to 0.002 dB). The first cut (lg 1.8 nH, ls 0.26 nH,
*   B_L -0.69 mS at tt) gave 283.8 ohm (rf_mim, ff_hot, MIM -1 %). Each 0.1 nH
*   of Lg moves B_L by about +1.8 mS and G_L by about -5 mS, each 0.02 nH of Ls
*   B_L by about +0.55 mS (lna_alone58, tt); less Ls gives gain and costs K.
* ld 2.34 nH (R 5.69 ohm): 2.6 nH x (5.5/5.8)^2, near the drain's resonance with
*   its C and the tap Co-Cp, where the output MIM moves B_L least through M1's
*   Cgd. lna_alone58, tt: S21 15.99 dB, S22 -7.4 dB. 2.27 nH gives 16.38 dB and
*   S22 -9.8 dB but B_L -2.3 mS and a wider spread; 2.41 nH 15.55 dB, S22 -5.9 dB.
*   With B_L re-aimed for each, the least |Z_ESD| over the rf_mim points would be
*   284, 297 and 302 ohm (the block runs above): 5 ohm for 0.44 dB of gain, not taken.
* cbw 57 um (Cb 4.9 pF, 5.6 ohm at 5.8 GHz): the DC block, 60 um scaled so that its
*   reactance stays near 5.5 ohm, absorbed by Lg; large so that its +-10 % spread
*   moves B_L little.
* cow 11.2 um (Co 0.19 pF) and cpw 14.2 um (Cp 0.30 pF): the capacitive tap of the
*   drain tank down to 50 ohm at RFOUT, the 5.5 GHz tap's C x (5.5/5.8); rf, tt:
*   S21 15.63 dB, K 1.54.
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} fq=5.8e9 lt=1.124n lg=1.81n ls=0.24n ld=2.34n cbw=57u cow=11.2u cpw=14.2u
.ends aretank58
