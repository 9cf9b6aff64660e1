# Linearity: input 1 dB compression and IIP3 at 5.5 GHz

A recorded run outside CI, on 2026-12-23, of the linearity bench
(benches/linearity.tcl) on the drawn cells' extracted netlists (the run's
cells.spice heads each of the six leaf cells "extracted by", pad_diodes and
gate_clamp among them), at the trimmed code, at tt (tt, 1.2 V, 27 C), on one
core:

    signoff sim signoff/aretank.toml linearity --corner tt --samples 0 -j 1 --out build/runs/linearity

(`make linearity` runs the same bench at tt and ss_hot.) The circuit is that
of commit 0d3229f: the pad's shunt arm, pad_diodes, as 6 down-diodes and 9
up-diodes to VSS, anti-parallel, in place of the down-diode shunt Dsh and the
old pad_diodes string; Lg 2.0 nH, Ls 0.22 nH, RB 10 kohm. ss_hot was not re-run
on this circuit. The stage-4 circuit (commit 321bd03: Dsh at the pad, Lg
2.09 nH, Ls 0.28 nH) gave the figures in the stage-4 columns below, from the
same bench and command with `--corner tt,ss_hot`; the stage-3 circuit, without
the ESD cells, gave P1dB -18.88 and -16.83 dBm and IIP3 -6.16 and -3.28 dBm at
tt and ss_hot.

## Method

The trim search of the function bench picks the code (highest S21 at 5.5 GHz
at full DC supply). The whole circuit, powered as in the function bench (the
supply through 0.5 ohm, IREF drawn from it, the TRIM pins at the code), starts
from its operating point; a 50-ohm source into RFIN (RFOUT into 50 ohm) then
steps its available power in one transient:

- two tones, 5.5 and 5.51 GHz, equal power, at -50, -45 and -40 dBm a tone,
  each measured over 100 ns (a whole number of cycles of both tones and of
  the IM3 products at 5.49 and 5.52 GHz) after 55 cycles of ramp and settling;
- one tone at 5.5 GHz from -40 to -12 dBm (1 dB steps from -22 to -16 dBm),
  each measured over 22 cycles (4 ns) after 32 cycles of ramp and settling.

Time step 1/32 of a cycle (trapezoidal rule), V(RFOUT) resampled on that grid
and each tone taken by a Fourier sum over its window (benches/lib/linmeas.tcl,
tests/linmeas.test). P1dB is where the single tone's transducer gain has
fallen 1 dB below its gain at -40 dBm. IIP3 is where straight lines fitted to
the fundamental (the lower of the two tones at RFOUT) and to IM3 (the higher
of the two products) from -50 to -40 dBm a tone meet; iip3_point_dbm is the
same from -50 dBm alone with the slopes taken as 1 and 3. The fit stops at
-40 dBm: in a first run at tt the IM3 slope was 3.15 from -40 to -35 dBm and
4.05 over -35 to -25 dBm (doc/failures.md).

## Figures printed

| figure | tt | tt, stage 4 | ss_hot, stage 4 |
|---|---|---|---|
| code (trim search) | 3 | 3 | 1 |
| search_s21_db (AC, ideal supply) | 15.911 | 15.384 | 13.985 |
| gain_ss_db (transient, -40 dBm) | 15.720 | 15.176 | 13.794 |
| **p1db_in_dbm** | **-20.13** | **-19.48** | **-17.48** |
| p1db_out_dbm | -5.41 | -5.30 | -4.68 |
| **iip3_dbm** (fit, -50 to -40 dBm a tone) | **-8.09** | **-7.17** | **-6.35** |
| iip3_point_dbm (-50 dBm) | -7.83 | -7.14 | -5.77 |
| oip3_dbm | 7.52 | 7.91 | 7.35 |
| slope_fund | 0.9989 | 0.9990 | 0.9992 |
| slope_im3 | 3.012 | 3.003 | 3.028 |
| settle_drift_db | 0.0003 | -0.0058 | 0.0016 |

The two-tone steps (output powers into 50 ohm, dBm):

| circuit, corner | Pin a tone | f1 | f2 | 2f1-f2 | 2f2-f1 |
|---|---|---|---|---|---|
| tt | -50 | -34.277 | -34.338 | -118.670 | -119.163 |
| tt | -45 | -29.279 | -29.340 | -103.795 | -103.717 |
| tt | -40 | -24.288 | -24.349 | -88.548 | -88.686 |
| stage 4, tt | -50 | -34.822 | -34.880 | -120.595 | -120.893 |
| stage 4, tt | -45 | -29.824 | -29.882 | -105.993 | -105.880 |
| stage 4, tt | -40 | -24.831 | -24.889 | -90.595 | -90.566 |
| stage 4, ss_hot | -50 | -36.204 | -36.266 | -124.726 | -125.217 |
| stage 4, ss_hot | -45 | -31.205 | -31.267 | -109.890 | -109.866 |
| stage 4, ss_hot | -40 | -26.211 | -26.273 | -94.444 | -94.692 |

The single tone's gain (dB) at each step:

| Pin (dBm) | -40 | -30 | -26 | -24 | -22 | -21 | -20 | -19 | -18 | -17 | -16 | -14 | -12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.720 | 15.679 | 15.594 | 15.480 | 15.215 | 14.984 | 14.682 | 14.323 | 13.918 | 13.467 | 12.949 | 11.631 | 10.227 |
| stage 4, tt | 15.176 | 15.142 | 15.073 | 14.985 | 14.784 | 14.599 | 14.343 | 14.021 | 13.648 | 13.229 | 12.749 | 11.498 | 10.095 |
| stage 4, ss_hot | 13.794 | 13.769 | 13.722 | 13.671 | 13.575 | 13.496 | 13.378 | 13.204 | 12.959 | 12.643 | 12.247 | 11.178 | 9.813 |

## Reading

- The compression is the output's: at P1dB the output is -5.4 dBm (tt) into
  50 ohm, within 0.1 dB of stage 4's -5.3 dBm; the input P1dB moved by
  -0.65 dB (-20.13 against -19.48 dBm) because the gain rose by 0.54 dB (the
  match re-set for the arm: Ls 0.22 nH in place of 0.28 nH). IIP3 moved by
  -0.92 dB (-8.09 against -7.17 dBm), OIP3 by -0.39 dB.
- The anti-parallel pair at the pad adds no visible distortion: at the input
  P1dB the pad swings about 30 mV, far below the diodes' turn-on (0.65 V at
  27 C), and the pair's junction C moves in opposite directions with the
  pad's swing, so its even-order C(V) cancels. IM3's slope stays 3.01 and the
  fundamental's 0.999.
- The transient's small-signal gain reads about 0.2 dB under the AC S21 of the
  same code (the 0.5-ohm supply feed, doc/runs/function_gain.md); P1dB is
  taken against the transient's own small-signal gain.
- The single tone's two half-windows agree to 0.0003 dB or better at every
  step.
- No specification row bounds linearity; these are the datasheet's figures.

## Time step

The same bench at 1/64 of a cycle, at tt only, on the stage-3 circuit (2026-12-22; not re-run on this one) (bench
linearity_64 in signoff/parts/design.toml, 12 min 47 s):

    signoff sim signoff/aretank.toml linearity_64 --corner tt --samples 0 -j 1 --out build/runs/linearity_64

| figure (tt) | 1/32 | 1/64 | difference |
|---|---|---|---|
| gain_ss_db | 14.997 | 15.072 | +0.075 |
| p1db_in_dbm | -18.88 | -18.95 | -0.07 |
| iip3_dbm | -6.16 | -6.29 | -0.13 |
| iip3_point_dbm | -5.50 | -5.54 | -0.04 |
| slope_im3 | 3.030 | 3.034 | |
| settle_drift_db | 0.0095 | -0.0050 | |

The time step moves the figures by at most 0.13 dB (IIP3) and 0.07 dB
(P1dB); the datasheet quotes them to 0.5 dB. At 1/64 the single tone's
half-windows agree to 0.0001 dB at every step but -14 dBm (0.005 dB), so the
isolated differences at 1/32 are the time step's, not settling. ss_hot was
not run at 1/64.
