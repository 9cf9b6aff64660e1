# Layout of the clamps: esd_clamps and power_clamp

Drawn by `layout/esd_clamps.tcl` and `layout/power_clamp.tcl` (with the helpers of
`layout/draw.tcl`), built with `make build/layout/esd_clamps.gds` and `make build/layout/power_clamp.gds`,
judged by `signoff run signoff/esd_clamps.toml` and `signoff/power_clamp.toml`
(KLayout DRC of the kit, LVS against the xschem netlists, one row each on the
extracted cell). Pictures: `doc/layout_esd_clamps.png`, `doc/layout_power_clamp.png`
(`make layout-pictures`: KLayout's layout view with the kit's layer properties; each
picture names its cell, size, command and date).

| cell | size | area | row (extracted, worst of tt, ss_hot, ff_cold) |
|---|---|---|---|
| esd_clamps | 135.28 x 219.56 um | 29 702 um² | clamp_drop: 1.135 V at 0.67 A (limit 1.29 V) |
| power_clamp | 177.98 x 94.00 um | 16 730 um² | clamp_on: 1.033 V at 0.67 A (limit 1.13 V) |
| pad_diodes | 68.44 x 127.15 um | 8 702 um² | pad_dn_drop, pad_du_drop: 8.799 and 8.458 V at 8 A (limits 10.6 and 10.3 V) |

esd_clamps, from the bottom: the VSS bus, Dn (50 columns of 6 sg13_hv_nmos, 2 fingers
of 10 um each), the X bus, Dp (50 columns of 6 sg13_hv_pmos), the VDD bus. Each
column sits in its own guard ring (p+ to VSS around Dn, n+ in the n-well to VDD
around Dp), the rings of neighbouring columns shared. The drain junction on X is the
middle diffusion of each device; its outer diffusions, its gates and the ring are on
the rail. Metal: Metal2 lines on every drain and rail plate, Metal3 straps across the
rows, TopMetal1 straps (9 X, 8 rail) over each array into 24 um buses of TopMetal1 and
TopMetal2. The extraction adds 2.35 pF of wiring capacitance from X to VDD and
2.27 pF from X to VSS (`build/extracted/esd_clamps.spice`).

Current rule: the kit's DC limits (SG13G2 process specification, section 2.15):
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um,
Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut. The kit gives no figure
for a 150 ns pulse, so the straps, buses and via counts are held to the DC figures
at 0.67 A. Below the straps, the wiring of a single device carries its own share
only: in esd_clamps the 0.7 um drain lines (1.4 mA) carry at most 0.6 mA; in
power_clamp each MCL drain's 0.34 um Metal2 line carries up to 1.1 mA from the upper
half of its fingers to the drain strap for the length of the pulse, over the 0.68 mA
DC figure for that width.

## pad_diodes, the pad's shunt arm

Drawn by `layout/pad_diodes.tcl`, judged by `signoff run signoff/pad_diodes.toml`
(DRC 0, LVS match, rows pad_dn_drop and pad_du_drop on the extracted cell at tt,
ss_hot and ff_cold, both worst at ff_cold; the planted fault pad_arm_unvia caught by
LVS; SIGNOFF PASS). Picture: `doc/layout_pad_diodes.png`. Three rows of six slots
hold the 15 kit cells (6 diodevss_2kv in the top row, 9 diodevdd_2kv in the two
below, the bottom row half filled), three PAD columns run up into a PAD bus over the
rows, four VSS columns down into the VSS bus under them. Magic's wiring capacitance
(`make extract`, build/esd/pad_diodes.spice): PAD to VSS 248.4 fF, PAD to VDD
18.8 fF, VDD to VSS 87.9 fF. Of PAD to VSS, 171 fF are the kit cells' own
Metal1/Metal2 combs as placed (Magic on the 15 units with no wire drawn; 194 fF
from the figures of one cell alone, 10.7 fF a diodevss_2kv and 14.4 fF a
diodevdd_2kv with its well pin on VSS) and 77 fF the columns and buses: about 4 fF
for each of the PAD columns' 8 row fields, the rest their TopMetal and the PAD bus.
The plan is the one of three drawn with the least PAD to VSS: three rows of five
slots gave 263.6 fF (9 PAD row fields), four rows of four 249.9 fF (each drawn in
a scratch copy and extracted the same way; the header of layout/pad_diodes.tcl).
The 17-unit drawing before it (7 + 10, three rows of six slots, one empty) gave
281.1, 21.9 and 115.4 fF (doc/failures.md).

Current rule: the pulse rule in the header of layout/pad_diodes.tcl (the density at
which the kit's 2 kV diode cell carries its rated HBM peak: Metal2..Metal5
120 mA/um, TopMetal1 500 mA/um, TopMetal2 750 mA/um; Via2..Via4 18 mA, TopVia1
63 mA, TopVia2 400 mA a cut), not the DC limits above, which at 8 A would ask
260 um of bus. At 8 A through each half (a DN unit 1.33 A, a DU unit 0.89 A) every
metal width and via count meets it, the tightest PAD column 0's TopMetal (3.75 A
for 3.56 A); the table of each path, with the cuts counted in the GDS, is in that
header. The wiring adds about 0.14 ohm a half in series (an estimate from the
drawing, in signoff/pad_diodes.toml: 1.10 and 1.20 V at 8 A at the typical sheet
figures, 1.76 V at the high-end ones), which the extracted netlist, capacitance
only, lacks. Every bench carries it as the resistor Rarm, 0.22 ohm (the high-end
figure), in series with the arm (spice/lna.spice), and the drop bench in series with
each half: at 8 A DN drops at most 10.559 V and DU 10.218 V (tt, ss_hot, ff_cold,
`signoff sim signoff/pad_diodes.toml drop` of 2026-12-23), under the bars of 10.6 and
10.3 V, which were set as the schematic's worst plus 1.8 V for this wiring.

## Series resistance of the clamps (an estimate from the drawing)

This is an estimate from the drawn geometry and the kit's sheet figures, not an
extraction: Magic extracts capacitance only, and PSP's junction model has no series
resistance.

Sheet figures used, all from the kit:
- Well: 3 kΩ/sq, the only well figure in the kit: SG13G2 layout rules
  (section 6.5, note 4: "an average sheet
  resistance of 3 kΩ" for the isolated p-well; `libs.tech/magic/ihp-sg13g2-extract.tech`
  uses it for the p-well and leaves the n-well "TBD"). It is taken for both the n-well
  of Dp and the p-well/substrate of Dn, which makes the well figure an upper bound.
- Contacts 17 Ω, Via1 to Via4 9 Ω, TopVia1 2.2 Ω, TopVia2 1.1 Ω a cut; Metal2 to
  Metal5 88 mΩ/sq, TopMetal1 18 mΩ/sq, TopMetal2 11 mΩ/sq (SG13G2 process specification,
  sections 2.13 and 2.14, typical).

### Well and diffusion in series with each junction

The current leaves the drain junction through the well sideways, under the gate and
the outer diffusion, to the ring on both sides of the finger:

    R_well = R_sheet * d / (2 * w * N)

with w = 10 um (finger width), N = 300 devices, 2 sides a device, and d the drawn
distance from the drain diffusion's edge to the ring diffusion's inner edge:

| path | d (drawing) | R_well |
|---|---|---|
| Dp: p+ drain (0.38 um wide) to the n+ ring, through the n-well | 1.14 - 0.19 = 0.95 um | 3000 * 0.95 / 6000 = 0.475 Ω |
| Dn: n+ drain (0.38 um wide) to the p+ ring, through the p-well | 1.19 - 0.19 = 1.00 um | 3000 * 1.00 / 6000 = 0.500 Ω |

The drains are contacted along the whole finger (29 contacts a device, salicided),
so the diffusion itself adds little: 8 700 contacts at 17 Ω give 2.0 mΩ on the X
side and about 1 mΩ on the rail side, and even the unsalicided p+ figure (79 Ω/sq,
RSPSD0) over the 0.11 um from a contact to the junction edge gives 1.4 mΩ.

Two things make the real figure lower than 0.48 and 0.50 Ω: the 3 kΩ/sq is a
p-well-in-buried-layer figure, and above about 0.7 V the channel of each gate-tied
MOS conducts in parallel with its junction, straight from X into the outer diffusion,
with no well in its path. For comparison, the kit's own ESD diode (diodevdd_2kv,
series resistance 289.6 Ω per area unit, area 35: about 8 Ω) scaled to the 6000 um
of junction edge here gives about 0.08 Ω. The well figure is the one number that
decides this estimate and the kit does not give it for the n-well.

### Metal from the X bus through a clamp to its rail bus, at 0.67 A

Each bus is 24 um of TopMetal1 and TopMetal2 (6.83 mΩ/sq together) over the cell's
135.28 um; a strap or bus that picks current up evenly along its length counts a
third of that length.

| part | formula from the drawing | X side | rail side |
|---|---|---|---|
| bus, the tank or the rail fed at the middle (at one end) | 6.83 * 135.28 / (12 * 24) (/ (3 * 24)) | 3.2 (12.8) mΩ | 3.2 (12.8) mΩ |
| TopMetal1 straps: 9 X, 8 rail, 6 um wide, 4 um gap then 65 um of rows | 18 * (4/6 + 65/(3*6)) / 9 or / 8 | 8.6 mΩ | 9.6 mΩ |
| TopVia1: 12 cuts at each of 108 (X) or 96 (rail) crossings | 2.2 / 1296, 2.2 / 1152 | 1.7 mΩ | 1.9 mΩ |
| Via3 and Via4: 48 cuts a crossing | 2 * 9 / 5184, 2 * 9 / 4608 | 3.5 mΩ | 3.9 mΩ |
| Metal3 straps between taps (2.2 um, 4.6 um to a tap) | 88 * 4.6 / (3 * 2.2) / 216 | 0.3 mΩ | 0.3 mΩ |
| Via2: 5 cuts at 600 drain crossings, 15 at 612 plate crossings | 9 / 3000, 9 / 9180 | 3.0 mΩ | 1.0 mΩ |
| Metal2 drain lines (0.7 um, 2.5 um to a strap) and Via1 | 88 * 2.5 / (3 * 0.7) / 300 + 9 / 6900 | 1.7 mΩ | 0.7 mΩ |
| total, buses fed at the middle (at one end) | | 22 (32) mΩ | 21 (30) mΩ |

So X bus to rail bus through one clamp: 43 mΩ of metal and vias (62 mΩ when both
buses are fed at an end), 29 to 42 mV at 0.67 A. Dn's path mirrors Dp's within a few
percent (the same straps and crossings, a 2.68 um column pitch against 2.58 um).

### In all, at 0.67 A

| clamp | well (upper bound) | diffusion and contacts | metal | total | drop at 0.67 A |
|---|---|---|---|---|---|
| Dp (X to VDD) | 0.475 Ω | 0.003 Ω | 0.043 to 0.062 Ω | 0.52 to 0.54 Ω | 0.35 to 0.36 V |
| Dn (VSS to X) | 0.500 Ω | 0.003 Ω | 0.043 to 0.062 Ω | 0.55 to 0.57 Ω | 0.37 to 0.38 V |

With the kit ESD diode's scaling (0.08 Ω) in place of the 3 kΩ/sq well figure the
totals are 0.13 to 0.15 Ω (0.09 to 0.10 V). The metal alone is 0.04 to 0.06 Ω.

The benches take the larger upper bound, 0.57 Ω, in series with both clamps at X
(spice/protect.spice, parameter rcl), from one file that every Tcl bench can source:
benches/lib/clamp_rs.tcl (`clamp_rs_est`); the hbm bench (benches/hbm.tcl) reads it there.
