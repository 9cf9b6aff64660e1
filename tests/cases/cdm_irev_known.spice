* A known answer for the CDM bench's reverse conduction of the kit's ESD
* junctions (tests/cdmdeck.test): subcircuit known (pin VSS) holds its own
* sources. Needs the kit's sg13g2_esd.lib.
*   brk: 3 units of diodevss_2kv driven into reverse breakdown by 20 mA
*        (ramped 1.0 to 1.3 ns, then held), through the ammeter Vb: the
*        junction charges to its breakdown (about 11.8 V) on the ramp's first
*        part, then conducts the rest in reverse
*   XC:  10 units of diodevdd_2kv reverse charged to 6 V in 75 ps from
*        0.2 ns (under its 11.8 V breakdown), main diode and dsub together
*        about 40 mA of charging current at the ramp's start, through the
*        ammeter Vc
*   XF:  1 unit of diodevss_2kv carrying 50 mA forward from 1.5 ns
.subckt brk VSS
Ib VSS b PWL(0 0 1.0n 0 1.3n 20m 2n 20m)
Vb b bp 0
XB bdd bp VSS diodevss_2kv m=3
Rbdd bdd VSS 1k
.ends brk

.subckt known VSS
Xbrk VSS brk
* the ramp onto the cathodes (the VDD pin) of XC, the anode (PAD) on VSS
Vr r VSS PWL(0 0 0.2n 0 0.275n 6 2n 6)
Vc r c 0
XC c VSS VSS diodevdd_2kv m=10
If f VSS PWL(0 0 1.5n 0 1.6n 50m 2n 50m)
XF fdd f VSS
+ diodevss_2kv m=1
Rfdd fdd VSS 1k
.ends known
