v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gate_clamp: the secondary clamps at M1's gate (behind Lg) and the LNA's drain} -400 -590 0 0 0.4 0.4 {}
T {Devices: the kit's ESD diodes, as in pad_diodes (their series resistance is the
kit's figure). Every path returns to VSS, where a CDM's charge sits, or to VDD
only from the drain: at CDM speed VDD rises 1.5 to 1.8 V (decap alone), so a gate
clamp to VDD would let the gate follow it.} -400 -530 0 0 0.22 0.22 {}
T {DN: 2 units of diodevss_2kv (60 fF) from VSS to G: holds the gate at a diode drop
below VSS when the pad is pulled negative; its reverse leakage at 85 C is pA.} -400 -428 0 0 0.22 0.22 {}
T {S1, S2: a string of two elements of 6 diodevdd_2kv each from G to VSS: the gate's
upper clamp near 1.4 V. Two elements because G sits at M1's bias (about 0.5 V): at
0.25 V a diode the cell leaks nA at 85 C (4 nA with 8-unit elements, an op run of
the cell alone at 0.5 V), tens of uV through RB's 5 kohm. Six units (1.4 ohm an
element) hold the worst thin oxide to 3.26 V at -250 V and 3.42 V at -500 V CDM
(cdm bench, ss_cold, the cell's schematic); four let it reach 3.72 and 4.25 V, and
eight, drawn, put 0.44 pF at G (rf at tt: S21 12.0 dB on a match set for the schematic's 0.26 pF, 15.75 dB there). The gate sees the string's and DN's
C beside M1's Cgs, in place of the Cex that lna_core had. Kept at six units with the
pad's arm in place (the pad held near 7 V, not 14 V): a smaller clamp (DN 1 unit, two
elements of 2 units, wiring estimated) held the cdm and hbm rows too (worst oxide 3.38 V
at -500 V, ss_cold; 1.61 V at 2 kV), but the match it needs (Lg 2.3 to 2.6 nH, Ls 0.08 to
0.22 nH) gave NF 2.75 to 2.84 dB at ss_hot against 2.61 dB with this clamp (lna_alone),
so the gate's C here is the match's, not a loss to shrink.} -400 -370 0 0 0.22 0.22 {}
T {DD: one diodevdd_2kv from D (the cascode's drain) to VDD: when a CDM swing turns
M1 on and then off, Ld's current flies the drain up (7 V at -250 V without it,
5.6 V across M2's gate oxide); DD holds D within a diode drop of VDD. 30 fF at D
beside about 0.1 pF, absorbed by Ld's tuning.} -400 -134 0 0 0.22 0.22 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=DN
model=diodevss_2kv
m=2
spiceprefix=X
}
C {lab_pin.sym} -30 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=G}
C {lab_pin.sym} 0 30 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=S1
model=diodevdd_2kv
m=6
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=p4 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=p5 lab=G}
C {lab_pin.sym} 170 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 300 0 0 0 {name=S2
model=diodevdd_2kv
m=6
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 300 30 0 0 {name=p8 lab=N1}
C {lab_pin.sym} 270 0 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 450 0 0 0 {name=DD
model=diodevdd_2kv
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -30 0 0 {name=p10 lab=VDD}
C {lab_pin.sym} 450 30 0 0 {name=p11 lab=D}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=VSS}
C {iopin.sym} -400 100 0 0 {name=p13 lab=G}
C {iopin.sym} -400 120 0 0 {name=p14 lab=D}
C {iopin.sym} -400 140 0 0 {name=p15 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p16 lab=VSS}
