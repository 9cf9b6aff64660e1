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

The tank's resonance moves with the MIM and with the corner, so each part is
trimmed once, in production, to the code with the highest S21 at 5.5 GHz. The
procedure is trim/trim.tcl; this section is the test engineer's procedure around
it.

### 9.1 What is read

RFOUT is an on-chip port and is not bonded, so S21 is not read at the IP's
pins. The tester reads it in relative terms, code to code, in one insertion:
a 5.5 GHz tone from a 50-ohm source into RFIN (−30 dBm, well inside the linear
range of section 8), the receive chain that RFOUT drives in its normal mode, and
the chain's output power read in dB at each code. The chain's own gain is the
same at every code and cancels in the differences; S21 of the LNA is all that
differs from one code to the next.

### 9.2 The order of the readings

Each round reads the reference code 4, then code 0, code 4, code 1, code 4, …,
code 7, code 4 (`trim::plan 4 ROUNDS`): every code stands between two readings
of the reference. A code's value in a round is its reading less the mean of the
two reference readings around it (`trim::relative`): the chain's gain cancels,
and so does any drift that is linear over the three readings.

### 9.3 How many rounds

S21 sees the tank only to second order: near the |Z_ESD| peak, neighbouring codes
differ by a few thousandths of a dB (table 9.1), so the pick needs the difference
of two codes' values to be known within ε = 0.01 dB. A code's value carries
1.5 σ1² of variance a round, σ1 being one reading's repeatability; two codes that
share no reference reading differ with 3 σ1² a round. At three sigma the count
of rounds is `trim::rounds σ1 ε`, N ≥ 27 (σ1/ε)²:

| one reading's repeatability σ1 | rounds N | readings (17 a round) |
|---|---|---|
| 0.005 dB | 7 | 119 |
| 0.01 dB | 27 | 459 |
| 0.02 dB | 108 | 1836 |

σ1 is the tester's figure (source level, receiver and contact repeatability over
a few readings, read on a golden part); take it from the tester, not from this
table. After N rounds each code's value has a sigma of at most 0.0024 dB, the
bound that the rf bench's pickable window assumes.

Drift with temperature. TRIM_DRIFT_TEXT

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

## 10. The Verilog-A model

model/aretank.va is the IP's behavioural view for the receive chain's
designers: a linear, continuous-time module with the top cell's ports (RFIN,
RFOUT, VDD, VSS, IREF, TRIM2, TRIM1, TRIM0) that gives gain and input match
against frequency and trim code. It reads like the circuit: every element of
the SPICE levels (pads, Csh, Cb, Lg, RB, the wire loads, Ls, Ld, Co, Cp, Ro, the
decap, Lt, Cx, the bleed Rb, the clamps' series resistance) is an element of the
model, each leaf cell is the admittance its block run gives, and each coil is
its own equation (V = L dI/dt + R I, R = 2π·5.5 GHz·L/15). A unit of the bank is
Cu in series with its switch, Ron closed and Coff open, the state
s = ½(1 + tanh((V(TRIMk) − V(VDD)/2)/0.05 V)) smooth in the pin voltage; the
core is its 4 × 4 admittance matrix at G, S, D and the bias node, read at the
lna level's own bias (Ls's drop, g_mb and C_sb are in it). The model has no
bias solution of its own; its DC paths only hold the nodes.

Use: compile with OpenVAF (`make model` writes build/model/aretank.osdi), load
with `pre_osdi aretank.osdi` in the deck's .control block, and instance it as
`Nx RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_m` with a `.model
aretank_m aretank ...` card of the corner's parameters; the model bench writes
that card for each run (params.inc in its run folder). The instance parameter
prot selects the view: 1 the product, 0 the same LNA without the protection,
2 the same clamps alone on the pad (no tank, Cx or bleed), the usual
protection, for reference.

The model bench (benches/model.tcl) makes the parameters at each corner from
block runs on the drawn cells' extracted netlists, runs the model over the eight
codes from 4 to 7 GHz in 10 MHz steps, runs the extracted transistors over the
eight codes at 4.5 to 6.5 GHz with protect alone for |Z_ESD|, and holds the two
against each other. Its agreement at each corner:

MODEL_TABLE

The model is exact at 5.5 GHz to the block runs' precision, since every element
is read there; away from 5.5 GHz the G + jωC form of each admittance departs
from the transistors by the band figures above. The clamps alone on the pad,
without the tank (prot = 2, with the clamps' series-resistance estimate of
0.57 ohm), would cost PENALTY_NOTANK of gain, against PENALTY_TANK with the
tank: the technique's point.

![The model's code sweep at tt](model_sweep.png)

The plot is the model's (lines) with the extracted transistors' points over it
(circles), from `make model-record` (the model bench at tt).

## 11. Layout

## 12. Application notes

- VDD must be an RF ground at 5.5 GHz at the IP's pins. The cascode's gate and
  the drain coil sit on VDD; the IP carries 20 pF of decap, and a supply fed
  through 0.5 ohm (the function bench's ramp) reads about 0.15 dB less gain than
  an ideal supply (doc/runs/function_gain.md, schematic, tt). Keep the supply's
  impedance at the pins well under 0.4 ohm at 5.5 GHz, or add decap there.
- RFOUT is an on-chip port into the next stage's 50 ohm, AC-coupled by Co. It
  has no ESD path of its own and must not be bonded; a bonded output would need
  its own clamps.
- RFIN tolerates a DC short to ground (Cb blocks it) and sits at 0 V DC through
  Lt and the bleed resistor at X.
- IREF is 0.5 mA sunk into the pin, drawn from VDD; without it the LNA is off
  (no start-up circuit is needed: the mirror is fed from outside).
- TRIM pins are static; see section 9.6. An open pin set reads code 4.
- The coils are outside the drawn core (lumped models, Q = 15 at 5.5 GHz, the
  same series resistance at DC). Their drawn values and Q set the tank's Rp and
  the HBM drop across Lt; a coil of lower Q or higher DC resistance moves both.

## 13. Curves

## 14. Sources of the figures
