* coil: the lumped model of every on-chip coil of aretank.
* An inductor with a series resistance that gives Q = 15 at 5.5 GHz,
*   R = 2*pi*5.5 GHz * L / 15,
* kept at DC too (a spiral's DC and 5.5 GHz resistance are taken as equal).
* The kit has no inductor model for ngspice, so this is the project's own.
* Ports: A, B (the two ends). Parameter: l (henry).
.subckt coil A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265358979*5.5e9*l/15}
.ends coil
