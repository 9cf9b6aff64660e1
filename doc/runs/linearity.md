# Linearity: input 1 dB compression and IIP3 at 5.5 GHz

A recorded run outside CI (`make linearity`), on 2026-12-22, of the
linearity bench (benches/linearity.tcl) on the drawn cells' extracted
netlists (the run's cells.spice heads each of the four leaf cells "extracted
by"), at the trimmed code, at tt (tt, 1.2 V, 27 C) and ss_hot (ss, 1.14 V,
85 C, wcs passives). The command, one corner after the other on one core:

    signoff sim signoff/aretank.toml linearity --corner tt,ss_hot --samples 0 -j 1 --out build/runs/linearity

It took 13 min 38 s for both corners (6.5 to 7 minutes each).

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
and each tone taken by a Fourier sum over its window (benches/linmeas.tcl,
tests/linmeas.test). P1dB is where the single tone's transducer gain has
fallen 1 dB below its gain at -40 dBm. IIP3 is where straight lines fitted to
the fundamental (the lower of the two tones at RFOUT) and to IM3 (the higher
of the two products) from -50 to -40 dBm a tone meet; iip3_point_dbm is the
same from -50 dBm alone with the slopes taken as 1 and 3. The fit stops at
-40 dBm: in a first run at tt the IM3 slope was 3.15 from -40 to -35 dBm and
4.05 over -35 to -25 dBm (doc/failures.md).

## Figures printed

| figure | tt | ss_hot |
|---|---|---|
| code (trim search) | 3 | 1 |
| search_s21_db (AC, ideal supply) | 15.203 | 13.815 |
| gain_ss_db (transient, -40 dBm) | 14.997 | 13.611 |
| **p1db_in_dbm** | **-18.88** | **-16.83** |
| p1db_out_dbm | -4.88 | -4.22 |
| **iip3_dbm** (fit, -50 to -40 dBm a tone) | **-6.16** | **-3.28** |
| iip3_point_dbm (-50 dBm) | -5.50 | -3.59 |
| oip3_dbm | 8.78 | 10.26 |
| slope_fund | 0.9994 | 0.9996 |
| slope_im3 | 3.030 | 2.987 |
| settle_drift_db | 0.0095 | -0.0189 |

The two-tone steps (output powers into 50 ohm, dBm):

| corner | Pin a tone | f1 | f2 | 2f1-f2 | 2f2-f1 |
|---|---|---|---|---|---|
| tt | -50 | -35.001 | -35.036 | -124.039 | -124.169 |
| tt | -45 | -30.003 | -30.038 | -108.970 | -109.005 |
| tt | -40 | -25.008 | -25.043 | -93.737 | -93.786 |
| ss_hot | -50 | -36.388 | -36.440 | -129.524 | -129.262 |
| ss_hot | -45 | -31.389 | -31.441 | -114.492 | -114.590 |
| ss_hot | -40 | -26.392 | -26.444 | -99.388 | -99.516 |

The single tone's gain (dB) at each step:

| Pin (dBm) | -40 | -30 | -26 | -24 | -22 | -21 | -20 | -19 | -18 | -17 | -16 | -14 | -12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.997 | 14.975 | 14.928 | 14.864 | 14.711 | 14.548 | 14.331 | 14.039 | 13.688 | 13.322 | 12.889 | 12.010 | 11.068 |
| ss_hot | 13.611 | 13.596 | 13.568 | 13.536 | 13.472 | 13.412 | 13.317 | 13.167 | 12.947 | 12.669 | 12.328 | 11.530 | 10.642 |

## Reading

- The compression is the output's: at P1dB the output is -4.9 dBm (tt) and
  -4.2 dBm (ss_hot) into 50 ohm, 0.18 V peak at RFOUT. If the Co/Cp tap
  matches the drain's 1.5 kohm to 50 ohm, the drain swings about 5.5 times
  that, about 1 V peak on a 1.2 V supply (an estimate: the drain was not
  saved). ss_hot compresses 2 dB later at the input because its gain is
  1.4 dB lower; its output P1dB is within 0.7 dB of tt's.
- The transient's small-signal gain reads 0.21 dB (tt) and 0.20 dB (ss_hot)
  under the AC S21 of the same code, as the function bench's tone does
  (doc/runs/function_gain.md: mostly the 0.5-ohm supply feed). P1dB is taken
  against the transient's own small-signal gain, so this offset does not
  enter it.
- IIP3 from the fitted slopes (3.03 at tt) lies 0.66 dB under the
  single-point figure: the slope is a little over 3 already from -50 dBm, and
  the lines are extrapolated 44 dB. Both are printed; the fit is the one
  quoted.
- The single tone's two half-windows agree to 0.0030 dB or better at every
  step but one at each corner (-20 dBm at tt, 0.0095 dB; -17 dBm at ss_hot,
  0.019 dB). A bias still settling would show at every step of the
  compressed range, with one sign; these are single steps, of opposite
  signs. The ss_hot one lies in the bracket that P1dB is read from and moves
  it by about 0.06 dB; tt's does not.
- No specification row bounds linearity; these are the datasheet's figures.

## Time step

The same bench at 1/64 of a cycle, at tt only, the same day (bench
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
