v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_diodes: the CDM primary at the RF pad, ahead of the tank} -400 -500 0 0 0.4 0.4 {}
T {Devices: the kit's ESD diodes (sg13g2_esd.lib), diodevss_2kv (n+ in the substrate,
VSS to PAD) and diodevdd_2kv (p+ in an n-well, PAD to the well). Chosen over the
esd_clamps' gate-tied hv MOS junctions: the kit gives its ESD diodes a series
resistance (8.3 ohm a 2 kV unit) and a forward current that grows with the unit
count, so a CDM peak of several amperes is simulated as the kit rates them; an hv
MOS junction of 20 um gave 17 mA at 3 V (the PSP junction's IMAX), 11 times less a fF.} -400 -440 0 0 0.22 0.22 {}
T {DN: 2 units of diodevss_2kv (60 fF, 4.1 ohm) from VSS to PAD: the path of a
positive CDM (the chip's charge leaves through the pad, which is pulled below VSS)
and of the NS HBM zap, at the pad itself, before the tank's coil blocks the edge.} -400 -294 0 0 0.22 0.22 {}
T {S1..S3: a string of three elements of 2 diodevdd_2kv each from PAD to VSS, turning
on near 2 V: the path of a negative CDM (the pad pulled above the charged VSS),
which must not wait for the power clamp: at CDM speed VDD is held only by the
decap. Three elements keep the string off at any signal (tens of mV at the pad) and
at a pad shorted to VDD; each well (N1, N2) is its own n-well, whose substrate
junction (in the kit's model) sits at VSS. The pad sees about 60 fF of the string.} -400 -214 0 0 0.22 0.22 {}
T {Pad C in all about 0.12 pF (0 V): it joins the tank's C (X is an RF ground), so
C0 of trim_bank is smaller by it; its cost to Rp, w^2 C^2 R + 2 X_X w C / Rp +
R_X (w C)^2, is budgeted in the rf bench's rp_ohm and the MIM sweep (rows mim_rp,
model_rp). No up-diode to VDD: the string takes the PS HBM zap at 2 kV.} -400 -68 0 0 0.22 0.22 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=DN
model=diodevss_2kv
m=2
spiceprefix=X
}
C {lab_pin.sym} -30 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=PAD}
C {lab_pin.sym} 0 30 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=S1
model=diodevdd_2kv
m=2
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=p4 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=p5 lab=PAD}
C {lab_pin.sym} 170 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 300 0 0 0 {name=S2
model=diodevdd_2kv
m=2
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 0 {name=p7 lab=N2}
C {lab_pin.sym} 300 30 0 0 {name=p8 lab=N1}
C {lab_pin.sym} 270 0 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 400 0 0 0 {name=S3
model=diodevdd_2kv
m=2
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=p10 lab=VSS}
C {lab_pin.sym} 400 30 0 0 {name=p11 lab=N2}
C {lab_pin.sym} 370 0 0 0 {name=p12 lab=VSS}
C {iopin.sym} -400 100 0 0 {name=p13 lab=PAD}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p15 lab=VSS}
