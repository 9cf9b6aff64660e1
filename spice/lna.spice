* lna: the 5.5 GHz inductively degenerated cascode LNA of aretank.
*   IN (pad) -> Cb -> Lg -> G (M1 gate, biased from the mirror node through RB)
*   M1 source S -> Ls -> VSS; cascode drain D -> Ld -> VDD;
*   D -> Co -> OUT, Cp and Ro from OUT to VSS.
* Ports: IN (the pad node), OUT (RFOUT, 50 ohm), VDD, VSS,
*        IREF (0.5 mA sunk from VDD into the mirror; sits near 0.66 V at tt).
* Needs coil.spice (the top level includes it) and the leaf cells lna_core and
* gate_clamp.
* Input match: the gate sees M1's Cgs in series with wT*Ls, and beside it the gate
* clamp's C to VSS (323 fF drawn), which takes the input's real part down to about
* 15 ohm at G; an L match (a shunt C at the pad, then Cb and Lg in series) takes it
* up to 50 ohm. The shunt C is pad_diodes, the pad's arm of ESD junctions (about
* 0.72 pF with its wiring): junction C, no MIM, so the MIM corner does not move the
* pad's susceptance through it (a 0.6 pF MIM shunt moved B_L by +-3 mS over MIM
* +-10 %, lna_alone, tt).
* The pad's susceptance without the protection, B_L, is aimed, not nulled: about
* -1 mS at tt, so that the highest-S21 code lands near the tank's |Z| peak (the pick
* moves by about -B_L*Rp in x). B_L moves with process, with temperature (M1's Cgd
* through the cascode's Miller ratio and M1's gm pull it down when hot, the arm's
* junction C pushes it up) and with the output network's MIM, which the drain tank
* feeds back through M1's Cgd: Ld is set near the drain resonance, where that
* feedback stands still. The rf bench's x* over the corners and the MIM sweep is the
* measure (signoff/aretank_own.toml, rows mim_xstar and mim_zesd).
* Parameters: the coils and the undrawn passives, whose defaults are the 5.5 GHz
* product's values (each with its reason beside its element below); aretank58
* gives its own (spice/aretank58.spice, each with its reason there):
*   fq    the frequency at which every coil's Q is 15 (spice/coil.spice)
*   lg ls ld         Lg, Ls, Ld (henry)
*   cbw cow cpw      the sides of the square MIMs Cb, Co and Cp (metre)
*   rarm  the pad arm's wiring resistance, an estimate from the drawing (below)
.subckt lna IN OUT VDD VSS IREF fq=5.5e9 lg=2.0n ls=0.22n ld=2.6n cbw=60u cow=11.5u cpw=14.5u rarm=0.22
* pad_diodes: the pad's shunt arm, drawn: 6 diodevss_2kv (VSS to the pad) and 9
* diodevdd_2kv (the pad to VSS, wells on VSS), anti-parallel. Its junction C (about
* 0.47 pF at 0 V) with the drawn cell's wiring is the L match's shunt C, and it is the
* CDM primary in both polarities: whichever way the pad is driven, one half conducts
* forward and holds it within about 8 V at +-500 V (cdm bench). Junction C does not
* follow the MIM corner, so B_L holds over MIM +-10 % (a 0.6 pF MIM shunt moved it by
* +-3 mS); its C grows with temperature, against the LNA's own drift. It is the
* match's C, which an LNA without protection would have as a MIM, so it sits on the
* LNA's side of the rf bench's link: the penalty does not count its loss, and the
* model bench prints that loss's share.
* Rarm: the arm's wiring from the pad to its diodes, which the capacitance-only
* extraction of the drawn cell lacks: 0.22 ohm a half, the estimate from the drawing
* at the kit's high-end sheet and via figures (1.76 V at 8 A for DN and for DU;
* 0.14 and 0.15 ohm at the typical ones), a resistor ladder of the columns, via
* fields and buses of layout/pad_diodes.tcl (signoff/pad_diodes.toml, doc/layout_esd.md).
* A labelled estimate, not an extraction, taken at the high end as the clamps'
* rcl is. One resistor carries it for both halves: they are anti-parallel, so a
* discharge of either sign flows in one half alone, and this is that half's R. At
* RF it puts the whole arm's C behind 0.22 ohm, which counts more loss than two
* halves' own wiring would (about 0.14 mS at 5.5 GHz): on the safe side.
Rarm IN PA {rarm}
Xpd PA VDD VSS pad_diodes
* Cb: DC block from the pad, 60 x 60 um MIM, 5.4 pF: 5.4 ohm at 5.5 GHz, absorbed by
* Lg; large so that its +-10 % spread moves Im Y_in at the pad by only 0.1 mS.
XCb IN A cap_cmim w={cbw} l={cbw} m=1
* Lg: gate coil, 2.0 nH (R = 4.6 ohm at Q = 15): with Cb, resonates the gate's C
* (M1's Cgs and the drawn gate clamp's 323 fF) and with the arm's C matches the
* gate to 50 ohm at B_L -1.29 mS at tt (lna_alone, drawn cells), where the pick lands near
* the tank's |Z| peak (rf, tt: code 3 on the peak).
XLg A G coil l={lg} fq={fq}
* RB: bias feed from the mirror node to the gate, 10 kohm of rppd (0.5 x 19.2 um);
* it shunts the gate by 0.1 mS: 0.05 dB less NF than 5 kohm at ss_hot (lna_alone:
* 2.55 against 2.60 dB), K 1.46 against 1.48. No DC flows in it but the gate clamp's
* leakage, nA at 85 C: under 0.1 mV.
XRB IREF G VSS rppd w=0.5u l=19.2u b=0 m=1
* the core: M1, M2, Mb; BIAS is the mirror node, fed with IREF.
Xcore G S D IREF VDD VSS lna_core
* gate_clamp: the secondary clamps: M1's gate held within a diode drop below and
* two above VSS whatever VDD does at CDM speed (Lg and Cb limit their current),
* and the drain held within a diode drop of VDD when Ld's current flies it up.
Xgc G D VDD VSS gate_clamp
* Estimated loads of the wires from the core to the coils and the IREF pin, which
* no drawn cell holds (the core's own wiring comes with its extraction, or is
* missing on the schematic): gate and source 5 fF, drain 10 fF, bias 5 fF.
XCwG G VSS cparasitic C=5f
XCwS S VSS cparasitic C=5f
XCwD D VSS cparasitic C=10f
XCwB IREF VSS cparasitic C=5f
* Ls: source degeneration, 0.22 nH: sets M1's real part (wT*Ls), which the gate
* clamp's C and the arm-Lg match take to 50 ohm; it also sets B_L: 0.06 nH more
* moves it by about +1.4 mS (lna_alone, tt), so Lg and Ls together place G_L near
* 21 mS and B_L near -1 mS. Less Ls gives gain and costs K: 0.22 nH keeps K near 1.4.
XLs S VSS coil l={ls} fq={fq}
* Ld: drain coil, 2.6 nH: its parallel R (Q*wL = 1.35 kohm) sets the gain; it
* resonates the drain C (about 0.1 pF with the 144 um cascode, the drawn gate
* clamp's diode DD and its wiring, 11 fF to VDD and 6.8 fF to VSS) and the series
* Co-Cp near 5.5 GHz. A lower Ld matches the output better but puts the drain
* below its resonance, where the MIM of Co and Cp and the corners move B_L through
* M1's Cgd: 2.45 nH (with Ls 0.38 nH) sent the pick from x* -0.89 (ss_hot) to
* +2.49 (ff_cold, code 7) at the corners, against -0.72 to +1.81 at 2.6 nH (rf).
* S22 -6.0 dB at tt, -4.6 dB at ss_hot (lna_alone; RFOUT drives an on-chip stage).
XLd VDD D coil l={ld} fq={fq}
* Co (11.5 um square, 0.20 pF) and Cp (14.5 um square, 0.32 pF): capacitive tap of the
* drain tank down to 50 ohm at OUT.
XCo D OUT cap_cmim w={cow} l={cow} m=1
XCp OUT VSS cap_cmim w={cpw} l={cpw} m=1
* Ro: 1.5 kohm of rppd (1 x 5.6 um) from OUT to VSS: sets OUT's DC level and gives
* loss below 1 GHz, where Co and Cb are open, so that Rollett |delta| stays <= 0.93;
* it costs 0.15 dB of S21.
XRo OUT VSS VSS rppd w=1u l=5.6u b=0 m=1
* supply decap, 20 pF: 8 of 41 x 41 um MIM (m=8 of the kit device).
XCdec VDD VSS cap_cmim w=41u l=41u m=8
.ends lna
