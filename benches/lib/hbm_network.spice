* hbm_src: the human-body-model source of ANSI/ESDA/JEDEC JS-001, as its typical
* equivalent circuit.
*   CHBM 100 pF charged to 1 kV (ic=1000: the run must use uic; the discharge
*        relay is taken as closed at t = 0)
*   RHBM 1.5 kohm series, with CS 1 pF of stray capacitance across it
*   LS   7.5 uH series inductance of the tester's wiring
*   CT   1 pF stray from the tester's output to its ground
* Into a short it gives 1 kV / 1.5 kohm = 0.67 A, with a 10-90% rise set by LS
* and CS (the standard asks 0.60 to 0.74 A and 2 to 10 ns; benches/hbm_cal.sp).
* Ideal R, L and C: this is the tester, not part of the IP.
* Ports: OUT (zap terminal), GND (tester ground). Parameter: v0 (charge, volt).
.subckt hbm_src OUT GND v0=1000
CHBM top GND 100p ic={v0}
RHBM top mid 1.5k
CS top mid 1p ic=0
LS mid OUT 7.5u ic=0
CT OUT GND 1p ic=0
.ends hbm_src
