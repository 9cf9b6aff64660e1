* lna: the 5.5 GHz inductively degenerated cascode LNA of aretank.
*   IN (pad) -> Cb -> Lg -> G (M1 gate, biased from the mirror node through RB)
*   M1 source S -> Ls -> VSS; cascode drain D -> Ld -> VDD;
*   D -> Co -> OUT, Cp and Ro from OUT to VSS.
* Ports: IN (the pad node), OUT (RFOUT, 50 ohm), VDD, VSS,
*        IREF (0.5 mA sunk from VDD into the mirror; sits near 0.66 V at tt).
* Needs coil.spice (the top level includes it) and the leaf cell lna_core.
* Input match: Re Zin = wT*Ls, with wT = gm / (Cgs + Cex) of M1; Lg, Ls, Cb and the
* gate-source C resonate at 5.5 GHz with the 60 fF pad C on IN; sizes from the
* lna_alone bench (S11 and Im Y_in at the pad nulled at tt, 5.5 GHz).
.subckt lna IN OUT VDD VSS IREF
* Cb: DC block from the pad, 60 x 60 um MIM, 5.4 pF: 5.4 ohm at 5.5 GHz, absorbed by
* Lg; large so that its +-10 % spread moves Im Y_in at the pad by only 0.2 mS.
XCb IN A cap_cmim w=60u l=60u m=1
* Lg: gate coil, 1.7 nH (R = 3.9 ohm at Q = 15, about 0.3 dB of the NF): resonates
* the gate-source C (0.44 pF with Cex), Cb and the pad C at 5.5 GHz.
XLg A G coil l=1.7n
* RB: bias feed from the mirror node to the gate, 5.0 kohm of rppd (0.5 x 9.6 um);
* it shunts the gate by 0.2 mS, about 0.1 dB of NF.
XRB IREF G VSS rppd w=0.5u l=9.6u b=0 m=1
* the core: M1, M2, Mb, Cex; BIAS is the mirror node, fed with IREF.
Xcore G S D IREF VDD VSS lna_core
* Ls: source degeneration, 0.5 nH: wT*Ls = 50 ohm less the coil losses.
XLs S VSS coil l=0.5n
* Ld: drain coil, 2.5 nH: its parallel R (Q*wL = 1.3 kohm) sets the gain; it resonates
* the drain C (about 0.14 pF) and the series Co-Cp at 5.5 GHz.
XLd VDD D coil l=2.5n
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
