pad_diodes_drop: forward drop of the pad's two halves, DN and DU, at a CDM-class current
* Block run of pad_diodes alone, unpowered (a CDM discharge meets a part that is not
* supplied): VDD and VSS grounded, two copies of the cell:
*   dn: 8 A pulled out of PAD: DN (VSS to PAD) conducts; DU is reversed.
*   du: 8 A pushed into PAD: DU (PAD to VSS) conducts; DN is reversed.
* 8 A is the cell's design current (layout/pad_diodes.tcl), the cdm bench's
* calibration peak into 1 ohm at 500 V being 8.09 A. The current rises in 200 ps (a
* CDM edge) and is held 1 ns; the drop is read at 1.1 ns, 0.9 ns into the hold, when
* the junctions' capacitance no longer carries any of it. Figures, each positive, in
* volts:
*   dn_drop_v  V(VSS) - V(PAD) in the dn run
*   du_drop_v  V(PAD) - V(VSS) in the du run
Xdn pdn 0 0 pad_diodes
Idn pdn 0 pwl(0 0 200p 8 1.2n 8)
Xdu pdu 0 0 pad_diodes
Idu 0 pdu pwl(0 0 200p 8 1.2n 8)

.control
tran 2p 1.2n
meas tran vdn find v(pdn) at=1.1n
meas tran du_drop_v find v(pdu) at=1.1n
let dn_drop_v = -vdn
print dn_drop_v
.endc
.end
