v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=B}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=TRIM2}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VSS}
T {trim_bank: the tank capacitor between A (pad side) and B (tank node X).
C = C0 + units 4Cu (TRIM2), 2Cu (TRIM1), Cu (TRIM0), each unit a cap_cmim in series
with an lv NMOS switch on the B side; 1 closes a switch.} -600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=C0
model=cap_cmim
w=16.7u
l=16.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -230 0 0 {name=p8 lab=A}
C {lab_pin.sym} -400 -170 0 0 {name=p9 lab=B}
T {C0 12.9u x 12.9u (about 0.25 pF): sets the centre so that Lt = 1.25 nH resonates
at 5.5 GHz near the middle code on the drawn cell, whose wiring adds about 60 fF
at code 0, with the drawn pad_diodes' 171.5 fF at the pad in place: the |Z| peak
at code 3 at tt and at codes 2 to 5 over the five corners and MIM +-10 % (rf and
rf_mim, extracted, with the 36u switches). 14.9u (set for the schematic
pad_diodes' 0.1 pF) put the peak at code 0 at tt. The cost: the switches' loss is a larger share of a smaller
bank: Q_C at code 7 (ff_hot, trim_bank_q) fell to 75.3 (bar 85) with the 36u
switches, so they were widened to 41.4u (below): Q_C 87.0. Kept at 12.9u with
them: their larger off C raises code 0 by 7 fF and lowers the step, and the |Z|
peak sits at codes 3, 2, 1, 5, 5 (tt, ss_cold, ss_hot, ff_cold, ff_hot; rf) and at
codes 1 to 5 over MIM +-10 % (rf_mim); 12.8u puts ff_cold at code 6 (codes 1 to 6)
and 13.0u keeps codes 1 to 5; Rp at the peak code >= 553 ohm (rf_mim, mim_rp).
16.7u before pad_diodes; 17.7u on the schematic alone.
Bottom plate (c1) on B: its plate-to-substrate C adds to the 5 pF at X.} -380 -260 0 0 0.25 0.25 {}
T {Unit bottom plates on A, the pad side: kept off the switch nodes so that
their plate-to-substrate C does not add to the off-state C (the drawn cell
gives it on extraction).} -380 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CU20
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -230 0 0 {name=p14 lab=N2}
C {lab_pin.sym} 0 -170 0 0 {name=p15 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=MS20
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -90 0 0 {name=p16 lab=N2}
C {lab_pin.sym} -40 -60 0 0 {name=p17 lab=G2}
C {lab_pin.sym} 0 -30 0 0 {name=p18 lab=B}
C {lab_pin.sym} 0 -60 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 0 {name=CU21
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 160 -230 0 0 {name=p20 lab=N2}
C {lab_pin.sym} 160 -170 0 0 {name=p21 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=MS21
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -90 0 0 {name=p22 lab=N2}
C {lab_pin.sym} 120 -60 0 0 {name=p23 lab=G2}
C {lab_pin.sym} 160 -30 0 0 {name=p24 lab=B}
C {lab_pin.sym} 160 -60 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=CU22
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 0 {name=p26 lab=N2}
C {lab_pin.sym} 320 -170 0 0 {name=p27 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MS22
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 0 {name=p28 lab=N2}
C {lab_pin.sym} 280 -60 0 0 {name=p29 lab=G2}
C {lab_pin.sym} 320 -30 0 0 {name=p30 lab=B}
C {lab_pin.sym} 320 -60 0 0 {name=p31 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 -200 0 0 {name=CU23
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 -230 0 0 {name=p32 lab=N2}
C {lab_pin.sym} 480 -170 0 0 {name=p33 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 0 {name=MS23
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -90 0 0 {name=p34 lab=N2}
C {lab_pin.sym} 440 -60 0 0 {name=p35 lab=G2}
C {lab_pin.sym} 480 -30 0 0 {name=p36 lab=B}
C {lab_pin.sym} 480 -60 0 0 {name=p37 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=CU10
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -230 0 0 {name=p38 lab=N1}
C {lab_pin.sym} 640 -170 0 0 {name=p39 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=MS10
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -90 0 0 {name=p40 lab=N1}
C {lab_pin.sym} 600 -60 0 0 {name=p41 lab=G1}
C {lab_pin.sym} 640 -30 0 0 {name=p42 lab=B}
C {lab_pin.sym} 640 -60 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CU11
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 0 {name=p44 lab=N1}
C {lab_pin.sym} 800 -170 0 0 {name=p45 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=MS11
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -90 0 0 {name=p46 lab=N1}
C {lab_pin.sym} 760 -60 0 0 {name=p47 lab=G1}
C {lab_pin.sym} 800 -30 0 0 {name=p48 lab=B}
C {lab_pin.sym} 800 -60 0 0 {name=p49 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=CU00
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 -230 0 0 {name=p50 lab=N0}
C {lab_pin.sym} 960 -170 0 0 {name=p51 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -60 0 0 {name=MS00
l=0.13u
w=41.4u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -90 0 0 {name=p52 lab=N0}
C {lab_pin.sym} 920 -60 0 0 {name=p53 lab=G0}
C {lab_pin.sym} 960 -30 0 0 {name=p54 lab=B}
C {lab_pin.sym} 960 -60 0 0 {name=p55 lab=VSS}
T {Units: one cap_cmim size, 5.2u x 5.2u (Cu about 41 fF); 2Cu and 4Cu are two and four
copies. Top plate (c0) on the switch node N, bottom on A.
Switches: sg13_lv_nmos w=41.4u l=0.13u ng=18 (18 fingers of 2.3 um): Ron about
16 ohm at tt (660 ohm um), Ron*Cu about 0.65 ps. Set by bank_q (Q_C >= 85 at
code 7, ff_hot, MIM -10 %, where code 7 is used): with C0 at 12.9u the drawn cell
gives Q_C 87.0 at ff_hot, 108.7 at ff_cold, 82.7 at tt and 59.5 at ss_hot, where
the tank's peak sits at the low codes (trim_bank_q); w=36u (18 of 2 um) gave 75.3
at ff_hot. Off-state C about 0.4 fF/um with N at VDD (17 fF), in series with Cu:
each unit steps the tank C by about 29.5 fF on the schematic and 24.5 fF drawn at
tt (30 and 25.6 fF with 36u; the switch node's wiring C to B adds to the off C):
f0 moves about 1.8 % a code on the drawn cell, so that the |Z| peak stays between
codes 1 and 6 at the corners and over MIM -10 to +10 % (own row mim_zpeak_code).
Source on B: X is an RF ground through 5 pF, so the off C goes to ground.} 0 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 150 0 0 {name=RG2
w=0.5e-6
l=12e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 120 0 0 {name=p56 lab=TRIM2}
C {lab_pin.sym} 0 180 0 0 {name=p57 lab=G2}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RN2
w=0.5e-6
l=17e-6
model=rhigh
body=VSS
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=p58 lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=p59 lab=N2}
C {sg13g2_pr/rhigh.sym} 200 150 0 0 {name=RG1
w=0.5e-6
l=12e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 120 0 0 {name=p62 lab=TRIM1}
C {lab_pin.sym} 200 180 0 0 {name=p63 lab=G1}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=RN1
w=0.5e-6
l=17e-6
model=rhigh
body=VSS
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 200 270 0 0 {name=p64 lab=VDD}
C {lab_pin.sym} 200 330 0 0 {name=p65 lab=N1}
C {sg13g2_pr/rhigh.sym} 400 150 0 0 {name=RG0
w=0.5e-6
l=12e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 120 0 0 {name=p68 lab=TRIM0}
C {lab_pin.sym} 400 180 0 0 {name=p69 lab=G0}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RN0
w=0.5e-6
l=17e-6
model=rhigh
body=VSS
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 400 270 0 0 {name=p70 lab=VDD}
C {lab_pin.sym} 400 330 0 0 {name=p71 lab=N0}
C {sg13g2_pr/rhigh.sym} 0 450 0 0 {name=RW2
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=14
m=1
}
C {lab_pin.sym} 0 420 0 0 {name=p74 lab=VDD}
C {lab_pin.sym} 0 480 0 0 {name=p75 lab=TRIM2}
C {sg13g2_pr/rhigh.sym} 200 450 0 0 {name=RW1
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=14
m=1
}
C {lab_pin.sym} 200 420 0 0 {name=p76 lab=TRIM1}
C {lab_pin.sym} 200 480 0 0 {name=p77 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 450 0 0 {name=RW0
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=14
m=1
}
C {lab_pin.sym} 400 420 0 0 {name=p78 lab=TRIM0}
C {lab_pin.sym} 400 480 0 0 {name=p79 lab=VSS}
T {RG: rhigh 0.5 x 12 um, about 35 kohm (>= 20 kohm at bcs and 85 C):
the switch gates float at RF, so an ON switch does not load the bank with its gate C.} 600 130 0 0 0.25 0.25 {}
T {RN: rhigh 0.5 x 17 um, 4 segments, about 0.2 Mohm from N to VDD: gives an OFF
switch node its DC, 1.2 V of reverse bias on its junctions (off C 0.40 against
0.51 fF/um at 0 V); an ON switch carries 6 uA of it to X and the bleed.} 600 280 0 0 0.25 0.25 {}
T {RW: weak pulls, rhigh 0.5 x 45 um, 15 segments, about 2 Mohm (< 1 uA at bcs, 85 C):
TRIM2 up to VDD, TRIM1 and TRIM0 down to VSS, so an open pin reads code 4
rather than a half-on switch.} 600 440 0 0 0.25 0.25 {}
