* coil: the lumped model of every on-chip coil of aretank.
* An inductor with a series resistance that gives Q = 15 at the frequency fq,
*   R = 2*pi*fq * L / 15,
* kept at DC too (a spiral's DC and RF resistance are taken as equal).
* The kit has no inductor model for ngspice, so this is the project's own.
* Ports: A, B (the two ends). Parameters: l (henry); fq (hertz), the frequency at
* which Q is 15: the product's centre, 5.5 GHz for aretank (the default) and
* 5.8 GHz for aretank58 (spice/aretank58.spice). The Verilog-A model's coils take
* the same fq on its card (model/aretank.va, parameter fq).
.subckt coil A B l=1n fq=5.5e9
L1 A mid {l}
R1 mid B {2*3.14159265358979*fq*l/15}
.ends coil
