v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_diodes: the pad's shunt arm, the input match's shunt C and the CDM primary in both polarities} -400 -660 0 0 0.4 0.4 {}
T {Devices: the kit's ESD diodes (sg13g2_esd.lib), diodevss_2kv (n+ in the substrate,
VSS to PAD; its n-well ring, the cell's VDD pin, on VDD) and diodevdd_2kv (p+ in an
n-well, PAD to the well; here its well, the cell's VDD pin, on VSS). The kit gives
them a series resistance (5.7 and 8.3 ohm a 2 kV unit) and a forward current that
grows with the unit count, so a CDM peak of amperes is simulated as the kit rates
them. The arm sits at the pad, ahead of the tank (Lt blocks a CDM edge), and is the
L match's shunt arm as well: its junction C with its wiring is the match's shunt C.} -400 -600 0 0 0.22 0.22 {}
T {DN: 6 units of diodevss_2kv from VSS to PAD (0.95 ohm, 198 fF at 0 V): the path of a
positive CDM (the chip's charge leaves through the pad, pulled below VSS) and of the
NS HBM zap, forward; at +500 V CDM it holds the pad near -8 V (cdm_p500, tt).} -400 -460 0 0 0.22 0.22 {}
T {DU: 9 units of diodevdd_2kv from PAD to VSS, each a single up-diode with its well
on VSS (0.92 ohm, 275 fF at 0 V): the path of a negative CDM (the pad pushed above the
charged VSS) and of the PS HBM zap, forward, without waiting for the power clamp (at
CDM speed VDD is held only by the decap); at -500 V it holds the pad near +8 V. One
diode, not a string: it turns on near 0.65 V (0.45 V at 85 C), far above the pad's
swing at the input P1dB (about 36 mV) or a 0 dBm blocker (0.32 V), and its well on
VSS shorts its substrate junction; two in series would keep a wider DC range on RFIN
at about 25 % more C for the same R (their midpoint wells), which the match and Rp
cannot spare. RFIN's DC range is therefore about +-0.3 V.} -400 -390 0 0 0.22 0.22 {}
T {The two halves are anti-parallel: their junction C moves oppositely with the pad's
swing, so the arm's even-order C(V) cancels. Neither is ever reverse-biased near its
breakdown (11.3 and 11.8 V in the kit's model, which the kit does not rate): the
forward half holds the pad within about 8 V.
The count, 6 + 9: the arm's C is the L match's shunt C, about 0.66 pF with wiring. Drawn
as 7 + 10, the kit cells' own combs and the columns gave 281 fF of wiring beside 536 fF
of junction, 0.82 pF, and the match then needed Ls 0.16 to 0.18 nH (K 1.2) or S11 near
-15 dB (lna_alone, tt); 6 + 9 gives about 0.72 pF and keeps Lg 2.0 nH, Ls 0.22 nH.
Each half's R, about 0.95 ohm, still holds the pad near 8 V at 500 V.} -400 -220 0 0 0.22 0.22 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=DN
model=diodevss_2kv
m=6
spiceprefix=X
}
C {lab_pin.sym} -30 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=PAD}
C {lab_pin.sym} 0 30 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=DU
model=diodevdd_2kv
m=9
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 200 30 0 0 {name=p5 lab=PAD}
C {lab_pin.sym} 170 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -400 100 0 0 {name=p13 lab=PAD}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p15 lab=VSS}
