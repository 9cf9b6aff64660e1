* protect: the isolation tank and the input clamps of aretank.
*   PAD --[ Lt (1.25 nH coil) || trim_bank (C0 + Cu, 2Cu, 4Cu) ]-- X
*   X: esd_clamps (up and down diodes), a MIM to VSS, the bleed resistor to VSS.
* Ports: PAD VDD VSS TRIM2 TRIM1 TRIM0 (X is internal).
* Needs coil.spice (included by the top level and by the benches).

* protect_xnode: everything from the tank node X to the rails. It is a cell of its
* own so that a bench can measure the C from X to the rails on the same netlist.
* Parameter rcl: the clamps' series resistance (well, diffusion and straps),
* which the kit's junction model lacks and a C-only extraction does not give;
* 1 mohm (a short) unless a bench sets the estimate from the drawn clamps.
.subckt protect_xnode X VDD VSS rcl=1e-3
Rcl X XC {rcl}
Xcl XC VDD VSS esd_clamps
* Cx: X must see >= 5 pF to the rails at every corner (reactance <= 6 ohm at
* 5.5 GHz), or the highest-S21 code walks off the tank's resonance towards the
* last code. 62 x 62 um = 5.77 pF at tt, 5.19 pF at cap_bcs: >= 5 pF on its own,
* whatever the clamps add (about 1.8 pF with the kit diodes; protect_codes prints
* cx_pf, 6.9 to 8.2 pF over the corners). Bottom plate on VSS, so its
* plate-to-substrate C is shorted.
Xcx X VSS cap_cmim w=62u l=62u m=1
* Rb: the X bleed, rppd 2 x 7.6 um, about 1 kohm: holds X and, through Lt, the pad
* at 0 V DC and loads the input below 1 GHz (Rollett margin); at 5.5 GHz it
* stands behind the 5 pF and adds about 0.03 ohm in series with the branch.
Xrb X VSS VSS rppd w=2e-6 l=7.6e-6 m=1 b=0
* Estimated wire load of the X net (clamps, MIM top plate, tank): 30 fF.
Xcw X VSS cparasitic C=30f
.ends protect_xnode

.subckt protect PAD VDD VSS TRIM2 TRIM1 TRIM0 rcl=1e-3 lt=1.25n fq=5.5e9
* Parameters lt (Lt's inductance) and fq (the frequency of the coils' Q): the
* defaults are the 5.5 GHz product's; aretank58 gives its own (spice/aretank58.spice).
* Lt: 1.25 nH, R = 2.88 ohm (Q 15): Rp = 648 ohm of the coil alone, and about
* 600 ohm with the bank's switch loss (rf bench, rp_ohm 598 at tt), so that the
* pick's window (every code within 0.01 dB of the best S21) keeps |Z_ESD| >= 260
* ohm; at HBM it carries the discharge from the pad to the clamps, beside the
* pad's arm (pad_diodes, in the lna level) at the pad.
Xlt PAD X coil l={lt} fq={fq}
* The tank capacitor, 0.67 pF at resonance in all, trimmed by the 3-bit code.
Xbank PAD X TRIM2 TRIM1 TRIM0 VDD VSS trim_bank
Xxn X VDD VSS protect_xnode rcl={rcl}
* Estimated wire load of the tank's pad-side net (coil end, bank plates): 10 fF.
Xcw PAD VSS cparasitic C=10f
.ends protect
