pad_diodes_drop: forward drop of the pad's two halves, DN and DU, at a CDM-class current
* Block run of pad_diodes alone, unpowered (a CDM discharge meets a part that is not
* supplied): VDD and VSS grounded, two copies of the cell:
*   dn: 8 A pulled out of PAD: DN (VSS to PAD) conducts; DU is reversed.
*   du: 8 A pushed into PAD: DU (PAD to VSS) conducts; DN is reversed.
* 8 A is the cell's design current (layout/pad_diodes.tcl), the cdm bench's
* calibration peak into 1 ohm at 500 V being 8.09 A. The current rises in 200 ps (a
* CDM edge) and is held 1 ns; the drop is read at 1.1 ns, 0.9 ns into the hold, when
* the junctions' capacitance no longer carries any of it.
* The current enters each copy at the pad's bump through Rarm, the drawn arm's wiring
* from the pad to its diodes, which the capacitance-only netlist of the drawn cell
* lacks: 0.22 ohm, the estimate from the drawing at the kit's high-end sheet and via
* figures (1.76 V at 8 A for DN and for DU; 0.14 and 0.15 ohm, 1.10 and 1.20 V, at the
* typical ones): a resistor ladder of the columns, via fields and buses of
* layout/pad_diodes.tcl, given in signoff/pad_diodes.toml's comment and
* doc/layout_esd.md. The same figure as Rarm in spice/lna.spice (the rf, cdm, hbm and
* function benches). A labelled estimate, not an extraction.
* Figures, each positive, in volts, from the bump (the wiring included):
*   dn_drop_v  V(VSS) - V(bump) in the dn run
*   du_drop_v  V(bump) - V(VSS) in the du run
Xdn pdn 0 0 pad_diodes
Rarm_dn bdn pdn 0.22
Idn bdn 0 pwl(0 0 200p 8 1.2n 8)
Xdu pdu 0 0 pad_diodes
Rarm_du bdu pdu 0.22
Idu 0 bdu pwl(0 0 200p 8 1.2n 8)

.control
tran 2p 1.2n
meas tran vdn find v(bdn) at=1.1n
meas tran du_drop_v find v(bdu) at=1.1n
let dn_drop_v = -vdn
print dn_drop_v
.endc
.end
