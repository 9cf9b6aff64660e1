v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_diodes: the pad's shunt arm, the input match's shunt C and the CDM primary in both polarities} -400 -500 0 0 0.4 0.4 {}
T {Devices: the kit's ESD diodes (sg13g2_esd.lib), diodevss_2kv (n+ in the substrate,
VSS to PAD; its n-well ring, the cell's VDD pin, on VDD) and diodevdd_2kv (p+ in an
n-well, PAD to the well; here its well, the cell's VDD pin, on VSS). The kit gives
them a series resistance (5.7 and 8.3 ohm a 2 kV unit) and a forward current that
grows with the unit count, so a CDM peak of amperes is simulated as the kit rates
them. The arm sits at the pad, ahead of the tank (Lt blocks a CDM edge), and is the
L match's shunt arm as well: its junction C with its wiring is the match's shunt C.} -400 -440 0 0 0.22 0.22 {}
T {DN: 7 units of diodevss_2kv from VSS to PAD (0.81 ohm, 231 fF at 0 V): the path of a
positive CDM (the chip's charge leaves through the pad, pulled below VSS) and of the
NS HBM zap, forward; at 8 A it holds the pad near -7 V.} -400 -300 0 0 0.22 0.22 {}
T {DU: 10 units of diodevdd_2kv from PAD to VSS, each a single up-diode with its well
on VSS (0.83 ohm, 305 fF at 0 V): the path of a negative CDM (the pad pushed above the
charged VSS) and of the PS HBM zap, forward, without waiting for the power clamp (at
CDM speed VDD is held only by the decap); at 8 A it holds the pad near +7 V. One
diode, not a string: it turns on near 0.65 V (0.45 V at 85 C), far above the pad's
swing at the input P1dB (about 36 mV) or a 0 dBm blocker (0.32 V), and its well on
VSS shorts its substrate junction; two in series would keep a wider DC range on RFIN
at about 25 % more C for the same R (their midpoint wells), which the match and Rp
cannot spare. RFIN's DC range is therefore about +-0.3 V.} -400 -230 0 0 0.22 0.22 {}
T {The two halves are anti-parallel: their junction C moves oppositely with the pad's
swing, so the arm's even-order C(V) cancels. Neither is ever reverse-biased near its
breakdown (11.3 and 11.8 V in the kit's model, which the kit does not rate): the
forward half holds the pad within about 7 V.} -400 -80 0 0 0.22 0.22 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=DN
model=diodevss_2kv
m=7
spiceprefix=X
}
C {lab_pin.sym} -30 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=PAD}
C {lab_pin.sym} 0 30 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=DU
model=diodevdd_2kv
m=10
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 200 30 0 0 {name=p5 lab=PAD}
C {lab_pin.sym} 170 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -400 100 0 0 {name=p13 lab=PAD}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p15 lab=VSS}
