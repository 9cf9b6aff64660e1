pad_diodes_drop: forward drop of the pad's down-diode and of its diode string at a CDM-class current
* Block run of pad_diodes alone, unpowered (a CDM discharge meets a part that is not
* supplied): VDD and VSS grounded, two copies of the cell:
*   dn:     2 A pulled out of PAD: DN (VSS to PAD) conducts; the string is reversed.
*   string: 2 A pushed into PAD: the string S1, S2, S3 (PAD to VSS) conducts; DN is
*           reversed.
* 2 A is CDM-class: a lumped CDM check on the extracted core put about 4 A through DN
* at +500 V and 1 to 1.5 A through the string at -250 and -500 V. The current rises in
* 200 ps (a CDM edge) and is held 1 ns; the drop is read at 1.1 ns, 0.9 ns into the
* hold, when the junctions' capacitance no longer carries any of it. Figures, each
* positive, in volts:
*   dn_drop_v      V(VSS) - V(PAD) in the dn run
*   string_drop_v  V(PAD) - V(VSS) in the string run
Xdn pdn 0 0 pad_diodes
Idn pdn 0 pwl(0 0 200p 2 1.2n 2)
Xst pst 0 0 pad_diodes
Ist 0 pst pwl(0 0 200p 2 1.2n 2)

.control
tran 2p 1.2n
meas tran vdn find v(pdn) at=1.1n
meas tran string_drop_v find v(pst) at=1.1n
let dn_drop_v = -vdn
print dn_drop_v
.endc
.end
