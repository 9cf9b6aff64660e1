power_clamp_on: the power clamp's voltage while it carries the 1 kV HBM peak current
* Block run of power_clamp alone, unpowered (all nodes at zero, tran with uic), VSS
* grounded. 0.67 A, the peak of a 1 kV HBM zap (1.5 kohm), is pushed into VDD: it
* rises in 5 ns (the HBM source's rise, benches/hbm_cal.sp) and is held for 150 ns
* (the HBM decay). The fast edge leaves the RC node low, the inverter drives GATE
* high and the big NMOS takes the current. Figures, in volts:
*   vclamp_peak_v  highest V(VDD) over the pulse, the trigger overshoot included (the row)
*   vclamp_100n_v  V(VDD) at 100 ns, the clamp fully on
*   vgate_100n_v   the clamp gate at 100 ns
Xpc vdd 0 power_clamp
Iz 0 vdd pwl(0 0 5n 0.67 150n 0.67)

.control
tran 0.1n 150n uic
meas tran vclamp_peak_v max v(vdd)
meas tran vclamp_100n_v find v(vdd) at=100n
meas tran vgate_100n_v find v(xpc.gate) at=100n
.endc
.end
