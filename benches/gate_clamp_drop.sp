gate_clamp_drop: forward drop of the gate's down-diode and of its diode string at 0.3 A
* Block run of gate_clamp alone, unpowered (a CDM discharge meets a part that is not
* supplied): D, VDD and VSS grounded, two copies of the cell:
*   dn:     0.3 A pulled out of G: DN (VSS to G) conducts; the string is reversed.
*   string: 0.3 A pushed into G: the string S1, S2 (G to VSS) conducts; DN is
*           reversed.
* 0.3 A is what Lg and Cb let through to the gate in a lumped CDM check on the
* extracted core (up to about 0.5 A at -500 V). The current rises in 200 ps (a CDM
* edge) and is held 1 ns; the drop is read at 1.1 ns, 0.9 ns into the hold, when the
* junctions' capacitance no longer carries any of it. Figures, each positive, in
* volts:
*   dn_drop_v      V(VSS) - V(G) in the dn run
*   string_drop_v  V(G) - V(VSS) in the string run
Xdn gdn 0 0 0 gate_clamp
Idn gdn 0 pwl(0 0 200p 0.3 1.2n 0.3)
Xst gst 0 0 0 gate_clamp
Ist 0 gst pwl(0 0 200p 0.3 1.2n 0.3)

.control
tran 2p 1.2n
meas tran vdn find v(gdn) at=1.1n
meas tran string_drop_v find v(gst) at=1.1n
let dn_drop_v = -vdn
print dn_drop_v
.endc
.end
