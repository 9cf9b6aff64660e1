v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {esd_clamps: the input clamps at the tank node X} -300 -300 0 0 0.4 0.4 {}
T {DP: gate-tied hv PMOS (g = s = b = VDD, drain at X). Its drain junction,
p+ in the n-well at VDD, is the up-diode X -> VDD; above VDD + Vt its
channel conducts too. 300 copies (m) of 2 fingers of 10 um, 6000 um in all:
the kit's PSP junction turns linear above IMAX = 2.45 mA an instance, and
m multiplies IMAX with the rest. 1.19 V at 0.67 A (dc sweep, tt); 90 fingers
in one instance gave 10-12 V at the same current.} -300 -240 0 0 0.25 0.25 {}
T {DN: gate-tied hv NMOS (g = s = b = VSS, drain at X). Its drain junction,
n+ in the p-substrate, is the down-diode VSS -> X for the negative zaps.
Same size: 1.15 V at 0.67 A (dc sweep, tt).} -300 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MDP
l=0.4u
w=20u
ng=2
m=300
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -60 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=p4 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MDN
l=0.45u
w=20u
ng=2
m=300
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=p5 lab=X}
C {lab_pin.sym} -20 60 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=p8 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=X}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p11 lab=VSS}
