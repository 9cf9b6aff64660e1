v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_core: input device M1, cascode M2, mirror reference Mb} -500 -420 0 0 0.4 0.4 {}
T {M2: cascode, gate at VDD, same 36 x 4 um as M1:
a low-impedance cascode node, and M1's Cgd sees
the same gm ratio at every temperature (a wider M2
did not steady the input susceptance).} -120 -330 0 0 0.25 0.25 {}
T {M1: common-source input, 36 fingers of 4 um at L = 0.13 um
(144 um): 5.3 mA at 37 uA/um, moderate inversion for gm/Id.
Narrower than gain alone asks: its Cgd (Miller) and Cgs move
the pad's susceptance with temperature and process; at 224 um
it spread 2.7 mS over the corners, at 144 um 1.6 mS.} -120 80 0 0 0.25 0.25 {}
T {Mb: mirror reference, diode-connected; same L and
4 um fingers as M1, 3 fingers (12 um, 1.56 um2 for
matching): N = 36/3, so 0.5 mA in gives 5.3 mA in M1
(M1 sits at lower Vds than Mb, and Ls drops 9 mV).} -560 80 0 0 0.25 0.25 {}
T {No gate-source MIM (Cex, 13 x 13 um until stage 4): the gate clamp at G
(gate_clamp, about 0.25 pF to VSS, in lna.spice) took its place in the input's C;
with both, the gain fell 2.5 dB and the input match needed a 0.6 pF pad MIM
whose spread moved the pad's susceptance by +-3 mS (lna_alone, tt).} 160 80 0 0 0.25 0.25 {}
T {The drawn cell (layout/lna_core.tcl) gives its own wiring C on extraction;
the wires from the cell to the coils outside it are estimated in lna.spice.} 380 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=0.13u
w=144u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=p1 lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=p3 lab=C}
C {lab_pin.sym} 20 -200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=144u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=p5 lab=C}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=Mb
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -30 0 0 {name=p9 lab=BIAS}
C {lab_pin.sym} -320 0 0 0 {name=p10 lab=BIAS}
C {lab_pin.sym} -280 30 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=p12 lab=VSS}
C {iopin.sym} -600 -200 0 0 {name=p23 lab=G}
C {iopin.sym} -600 -180 0 0 {name=p24 lab=S}
C {iopin.sym} -600 -160 0 0 {name=p25 lab=D}
C {iopin.sym} -600 -140 0 0 {name=p26 lab=BIAS}
C {iopin.sym} -600 -120 0 0 {name=p27 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p28 lab=VSS}
