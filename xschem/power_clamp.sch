v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {power_clamp: RC-triggered, inverter-driven NMOS clamp from VDD to VSS (first cut)} -300 -300 0 0 0.4 0.4 {}
T {RRC: rhigh, 250 kohm (w 0.5 um, l 85 um):
tau = RRC*CRC = 0.5 us, far above the 150 ns HBM decay
and far below the 10 us supply ramp (lag about 60 mV).
rhigh takes a fifth of the length rppd would.} -300 -240 0 0 0.25 0.25 {}
T {CRC: cap_cmim 36.5 x 36.5 um, 2.0 pF.} -300 60 0 0 0.25 0.25 {}
T {MPI/MNI: the inverter. MPI (200 um) pulls the clamp gate to VDD
within the HBM edge while the RC node is still low. MNI (80 um)
holds the gate low on the slow supply ramp, when the RC node
lags VDD by 60 mV and both devices are subthreshold: with 20 um
the gate rose and the clamp drew 83 uA at VDD = 0.2 V (ff_hot);
80 um brings that to 12 uA, about the static leakage.} 150 -240 0 0 0.25 0.25 {}
T {MCL: the clamp, thin-oxide lv NMOS, 3000 um (600 fingers of 5 um), L minimum:
gate at VDD during a zap, it passes 0.67 A at 1.0 V at ss_hot
(2500 um gave 1.06 V). Off, it leaks 0.1 uA at tt, 9 uA at ff_hot
(3 nA/um, budget 40 nA/um).} 350 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RRC
w=0.5e-6
l=85e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -130 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=p2 lab=RC}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CRC
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=p3 lab=RC}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPI
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 0 {name=p5 lab=GATE}
C {lab_pin.sym} 180 -100 0 0 {name=p6 lab=RC}
C {lab_pin.sym} 220 -130 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=p8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=p9 lab=GATE}
C {lab_pin.sym} 180 0 0 0 {name=p10 lab=RC}
C {lab_pin.sym} 220 30 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCL
l=0.13u
w=3000u
ng=600
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=p14 lab=GATE}
C {lab_pin.sym} 420 30 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=p16 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p17 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p18 lab=VSS}
