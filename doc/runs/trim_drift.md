# S21 against temperature at the trim pick

For the production trim write-up: how fast S21 at 5.5 GHz moves with the
die's temperature, against the S21 step between neighbouring codes near the
pick, which the tester must resolve (eps = 0.01 dB on the difference of two
averaged code readings).

Runs of 2026-12-22, one each, on the drawn cells' extracted netlists, the rf
bench at the typical corner (tt process, 1.2 V) at three temperatures:

    signoff sim signoff/aretank.toml rf --corner tt --samples 0 -j 1 --at temp=17 --out build/runs/drift_17
    signoff sim signoff/aretank.toml rf --corner tt --samples 0 -j 1 --at temp=27 --out build/runs/drift_27
    signoff sim signoff/aretank.toml rf --corner tt --samples 0 -j 1 --at temp=37 --out build/runs/drift_37

(`--at temp=T` sets `.temp T` in the run's header; the 27 C run is the
corner itself.) The figures are the protected S21 of each code at 5.5 GHz,
from the table that the rf bench prints (S21p, 0.0001 dB resolution).

| code | S21 17 C (dB) | S21 27 C (dB) | S21 37 C (dB) | dS21/dT, 17 to 37 C (dB/K) |
|---|---|---|---|---|
| 0 | 15.2636 | 15.1811 | 15.0947 | -0.00845 |
| 1 | 15.2749 | 15.1928 | 15.1068 | -0.00841 |
| 2 | 15.2811 | 15.1994 | 15.1139 | -0.00836 |
| 3 | 15.2843 | 15.2031 | 15.1180 | -0.00831 |
| 4 | 15.2812 | 15.2004 | 15.1157 | -0.00827 |
| 5 | 15.2762 | 15.1958 | 15.1116 | -0.00823 |
| 6 | 15.2673 | 15.1873 | 15.1035 | -0.00819 |
| 7 | 15.2558 | 15.1762 | 15.0929 | -0.00815 |

The exact pick is code 3 at all three temperatures; the pickable codes
(within 0.01 dB of the best) are 2 to 5 at 27 and 37 C, 1 to 5 at 17 C.

- **dS21/dT at the pick (code 3): -0.0083 dB/K** (-0.0081 from 17 to 27 C,
  -0.0085 from 27 to 37 C).
- **S21 step between neighbouring codes at the pick**, code 3 less code 2
  and code 3 less code 4: 0.0037 and 0.0027 dB at 27 C (0.0032 and 0.0031
  at 17 C, 0.0041 and 0.0023 at 37 C). Two codes away: code 3 less code 1,
  0.0103 dB; less code 5, 0.0073 dB (27 C).
- **The steps themselves barely drift**: every code's S21 moves by -0.0082
  to -0.0085 dB/K, so the difference of two neighbouring codes moves by
  about 0.00005 dB/K (0.0005 dB over 10 K).

Reading: one kelvin of die temperature moves S21 by 0.0083 dB, two to three
times the step between neighbouring codes at the pick and close to eps.
A tester that compares two code readings taken at die temperatures 0.4 K
apart sees a shift as large as the step it is resolving; the reference code
read between the codes (README, "The trim pick") is what takes it out, and
the write-up of the averaging and the order of codes has to bound the
temperature change between a code's reading and its reference's. The
differences between codes, once the drift is taken out, hold their values
to 0.0005 dB over 10 K.

Not run: other corners, mismatch samples, or the supply's own drift.
