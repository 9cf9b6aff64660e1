# aretank — 5.5 GHz LNA with tank-isolated ESD clamps

Datasheet of the aretank IP on IHP SG13G2 (1.2 V, −40 to 85 °C). Every figure
names the run that made it and whether it comes from the drawn cells'
extracted netlists, the schematic, or the Verilog-A model; the runs are listed
in section 14.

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
  reference Mb interdigitated with M1 (M1:Mb = 36:3), the gate-source MIM Cex;
- trim_bank: the tank's MIM bank, C0 and three binary-weighted units, each in
  series with an lv NMOS switch whose gate is fed through at least 20 kohm;
  weak pulls that hold open TRIM pins at code 4;
- esd_clamps: gate-tied sg13_hv PMOS (up-diode to VDD) and NMOS (down-diode to
  VSS), 600 fingers each in guard rings;
- power_clamp: rhigh–MIM RC trigger, inverter and a 3000 µm lv NMOS clamp;
- the coils Lt (tank, 1.25 nH), Lg (2.09 nH), Ls (0.48 nH), Ld (2.9 nH), outside
  the drawn core, each a lumped model with Q = 15 at 5.5 GHz.

### 1.1 Block diagram

```
 VDD ───────────┬────────────────────┬─────────────────┬──────────────┐
                │                    Ld (coil)         │              │
          Dp: hv PMOS,               ├──Co──┬── RFOUT  M2 gate=VDD   power_clamp
          g=s=b=VDD                  │      Cp, Ro     │             R─C → inverter
                │                    M2 ───────────────┘              → big NMOS
 RFIN ─┬──[Lt ∥ trim_bank]── X       │                                │
 (pad) │    C0 + Cu,2Cu,4Cu  │       M1 ── Ls ── VSS                  │
       │    TRIM2..0         Dn: hv NMOS,  ▲ gate                     │
       │                     g=s=b=VSS     │                          │
       │                     Cx, Rb to VSS │                          │
       ├── Csh to VSS                      │                          │
       └── Cb ── Lg ───────────────────────┤── RB ── Mb (1:N) ◄── IREF │
 VSS ───────────────────────────────────────────────────────────────────┘
```

## 2. Ports

| port | kind | level | note |
|---|---|---|---|
| RFIN | RF input, the pad | 0 V DC through Lt and the bleed Rb | from a 50-ohm source; a DC short to ground is harmless (Cb blocks it) |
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
The tables are written by doc/results.tcl from the runs named under each.

<!-- results: begin -->
<!-- results: end -->

## 5. Stability

## 6. ESD: human-body model

## 7. Power-up and the power clamp

## 8. Linearity

## 9. Production trim

## 10. The Verilog-A model

## 11. Layout

## 12. Application notes

## 13. Curves

## 14. Sources of the figures
