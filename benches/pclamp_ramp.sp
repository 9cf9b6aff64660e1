pclamp_ramp: the power clamp under a slow and a fast supply ramp
* Block run of power_clamp. Two copies, each with the LNA's supply decap estimate
* (20 pF) and fed through 0.5 ohm:
*   slow: 0 -> vdd in 10 us (the function bench's power-up), then held 10 us.
*         iclamp_peak_ua: peak current into the cell during the ramp (no false trigger);
*         ileak_ua: the cell's static current at the end (clamp off-state leakage).
*   fast: 0 -> vdd in 10 ns: the RC node lags, the inverter turns the clamp on.
*         itrig_ma: peak current into the cell (the clamp triggers).
* The current is taken through a 0 V source in the cell's VDD lead, so it holds the
* clamp, the inverter and the RC branch.
Vslow sups 0 pwl(0 0 10u {vdd} 20u {vdd})
Rslow sups vdds 0.5
Cdecs vdds 0 20p
Vms vdds vdds_c 0
Xpcs vdds_c 0 power_clamp

Vfast supf 0 pwl(0 0 10n {vdd} 20u {vdd})
Rfast supf vddf 0.5
Cdecf vddf 0 20p
Vmf vddf vddf_c 0
Xpcf vddf_c 0 power_clamp

.control
tran 1n 20u
let is = i(Vms)
let if = i(Vmf)
meas tran iclamp_peak_a max is from=0 to=10u
meas tran ileak_a avg is from=19u to=20u
meas tran itrig_a max if from=0 to=2u
meas tran vfast_min min v(vddf) from=20n to=2u
meas tran tclamp_on when v(xpcf.gate)=0.6 rise=1
let iclamp_peak_ua = iclamp_peak_a*1e6
let ileak_ua = ileak_a*1e6
let itrig_ma = itrig_a*1e3
let tclamp_on_ns = tclamp_on*1e9
print iclamp_peak_ua ileak_ua itrig_ma tclamp_on_ns
.endc
.end
