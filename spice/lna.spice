* lna: the 5.5 GHz inductively degenerated cascode LNA of aretank.
*   IN (pad) -> Cb -> Lg -> G (M1 gate, biased from the mirror node through RB)
*   M1 source S -> Ls -> VSS; cascode drain D -> Ld -> VDD;
*   D -> Co -> OUT, Cp and Ro from OUT to VSS.
* Ports: IN (the pad node), OUT (RFOUT, 50 ohm), VDD, VSS,
*        IREF (0.5 mA sunk from VDD into the mirror; sits near 0.66 V at tt).
* Needs coil.spice (the top level includes it) and the leaf cell lna_core.
* Input match: Re Zin = wT*Ls, with wT = gm / (Cgs + Cex) of M1, and a shunt MIM Csh
* at the pad: an L match (Csh, then Lg) from 50 ohm down to wT*Ls of about 40 ohm.
* The pad's susceptance without the protection, B_L, is aimed, not nulled: about
* -1.3 mS at tt, so that the highest-S21 code lands on the tank's |Z| peak (the
* X node pulls the pick low by 2*X_X*Y0, about +0.3 in x, and the pick moves by
* -B_L*Rp). B_L drifts with temperature (about -11 uS/K: M1's Cgd through the
* cascode's Miller ratio, and M1's gm) and process, about 1.6 mS from ss_cold to
* ss_hot; the aim is the middle of that spread, set from the rf bench's x* over the
* corners and the MIM sweep (signoff/aretank_own.toml).
* Csh makes B_L stay put when the MIM spreads: Cex and Cb are MIM, and a larger
* MIM makes the series branch more inductive; Csh's own susceptance rises with it.
.subckt lna IN OUT VDD VSS IREF
* Csh: 12 x 12 um MIM, 216 fF from the pad to VSS (bottom plate on VSS): cancels the
* series branch's MIM tracking; B_L stays within -1.33 to -1.09 mS from MIM -10 to
* +10 % at tt with the extracted core (without Csh, on the first circuit, it ran
* +0.93 to -0.31 mS), from runs of the LNA alone; the rf bench's x* is the measure.
XCsh IN VSS cap_cmim w=12u l=12u m=1
* Cb: DC block from the pad, 60 x 60 um MIM, 5.4 pF: 5.4 ohm at 5.5 GHz, absorbed by
* Lg; large so that its +-10 % spread moves Im Y_in at the pad by only 0.2 mS.
XCb IN A cap_cmim w=60u l=60u m=1
* Lg: gate coil, 2.09 nH (R = 4.8 ohm at Q = 15, about 0.4 dB of the NF): resonates
* the gate-source C (about 0.45 pF with Cex) and Cb, and with Csh and the pad C
* matches the 40 ohm of wT*Ls to 50 ohm at B_L = -1.3 mS (both coils set on the
* extracted core, whose wiring and junctions add about 1.6 mS of inductive B_L
* against the schematic).
XLg A G coil l=2.09n
* RB: bias feed from the mirror node to the gate, 5.0 kohm of rppd (0.5 x 9.6 um);
* it shunts the gate by 0.2 mS, about 0.1 dB of NF.
XRB IREF G VSS rppd w=0.5u l=9.6u b=0 m=1
* the core: M1, M2, Mb, Cex; BIAS is the mirror node, fed with IREF.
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
* Ls: source degeneration, 0.48 nH: wT*Ls = 40 ohm less the coil losses, which the
* Csh-Lg match lifts to 50 ohm at the pad.
XLs S VSS coil l=0.48n
* Ld: drain coil, 2.9 nH: its parallel R (Q*wL = 1.5 kohm) sets the gain; it resonates
* the drain C (about 0.1 pF with the 144 um cascode) and the series Co-Cp at 5.5 GHz.
XLd VDD D coil l=2.9n
* Co (11.5 um square, 0.20 pF) and Cp (14.5 um square, 0.32 pF): capacitive tap of the
* drain tank down to 50 ohm at OUT.
XCo D OUT cap_cmim w=11.5u l=11.5u m=1
XCp OUT VSS cap_cmim w=14.5u l=14.5u m=1
* Ro: 1.5 kohm of rppd (1 x 5.6 um) from OUT to VSS: sets OUT's DC level and gives
* loss below 1 GHz, where Co and Cb are open, so that Rollett |delta| stays <= 0.93;
* it costs 0.15 dB of S21.
XRo OUT VSS VSS rppd w=1u l=5.6u b=0 m=1
* supply decap, 20 pF: 8 of 41 x 41 um MIM (m=8 of the kit device).
XCdec VDD VSS cap_cmim w=41u l=41u m=8
.ends lna
