esd_clamps_drop: forward drop of each input clamp at the 1 kV HBM peak current
* Block run of esd_clamps alone. 0.67 A is the peak of a 1 kV HBM zap (1.5 kohm) that
* the tank's coil hands to the clamps. Two copies of the cell, VDD and VSS grounded:
*   up:   0.67 A pushed into X: the up-diode Dp (X to VDD) conducts, Dn is reversed.
*   down: 0.67 A pulled out of X: the down-diode Dn (VSS to X) conducts, Dp is reversed.
* The current rises in 5 ns (the HBM source's rise, benches/hbm_cal.sp) and is held for
* 150 ns (the HBM decay); the drop is read at 100 ns, when the junction capacitance no
* longer carries any of it. Figures, each positive, in volts:
*   dp_drop_v   V(X) - V(VDD) in the up run
*   dn_drop_v   V(VSS) - V(X) in the down run
*   drop_max_v  the larger of the two (the row)
Xup xu 0 0 esd_clamps
Iup 0 xu pwl(0 0 5n 0.67 150n 0.67)
Xdn xd 0 0 esd_clamps
Idn xd 0 pwl(0 0 5n 0.67 150n 0.67)

.control
tran 0.1n 150n
meas tran dp_drop_v find v(xu) at=100n
meas tran vxd find v(xd) at=100n
let dn_drop_v = -vxd
let drop_max_v = dp_drop_v
if dn_drop_v > drop_max_v
  let drop_max_v = dn_drop_v
end
print dn_drop_v drop_max_v
.endc
.end
