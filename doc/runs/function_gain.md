# Function bench: tone gain against the rf bench's S21

Why the function bench's tone gain reads under the small-signal S21 of the
same code. Runs of 2026-12-22 on the schematic at tt, one each, with the
circuit of this commit (`signoff sim signoff/aretank.toml BENCH --corner tt`;
benches function_m40 and function_128 are the function bench with the options
`--pin-dbm -40` and `--points 128`, listed in signoff/parts/design.toml and
used by no row).

| run | tone | PWL points a cycle | supply feed | gain_db | search S21 (dB) | difference |
|---|---|---|---|---|---|---|
| function | -30 dBm | 64 | 0.5 ohm | 15.441 | 15.651 | -0.210 |
| function_m40 | -40 dBm | 64 | 0.5 ohm | 15.458 | 15.651 | -0.193 |
| function_128 | -30 dBm | 128 | 0.5 ohm | 15.460 | 15.651 | -0.191 |
| function.sp of the first run, by hand | -30 dBm | 64 | 1 mohm | 15.590 | 15.651 | -0.061 |

The last row is the first run's own deck, run again with ngspice (the kit's
.spiceinit) after changing only the supply resistor Rsup from 0.5 ohm to
1 mohm; its gain is worked from the printed xs and xc as the bench does
(20 log10(2 |V| / EMF), |V| = 2 hypot(xs, xc) / 100 periods).

Reading: compression at -30 dBm is 0.02 dB and the time step 0.02 dB. Most of
the difference, 0.15 dB, is the supply: the function bench feeds VDD through
0.5 ohm as the specification's ramp does, and at 5.5 GHz the 20 pF supply
decap leaves about 0.37 ohm of supply impedance, on which the cascode's gate
(tied to VDD) and the drain coil sit, while the rf bench's supply is ideal.
About 0.06 dB is left unexplained (the 5 settling cycles before the
measurement window are a candidate; not run). The bench is not changed: its
supply is the specification's. The datasheet (doc/datasheet.md, section 12) states that VDD must be an RF
ground at 5.5 GHz at the IP's pins.
