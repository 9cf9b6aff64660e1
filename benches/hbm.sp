hbm: 1 kV human-body-model zaps into the unpowered aretank, five pin combinations
* The JS-001 source (benches/hbm_network.spice: 100 pF at 1 kV, 1.5 kohm, 7.5 uH)
* zaps one pin of an unpowered aretank, all from an all-zero state (tran with uic).
* Every pin but the zapped one and the grounded one is left floating, held only by
* 1 Gohm to VSS (VSS itself by 1 Gohm to ground when it floats). Five separate
* copies of aretank, one for each mode, run in the same transient; they share
* nothing but the ground node.
*   ps  positive into RFIN, VSS grounded: the locked row hbm.vgate_peak_v
*       (peak of M1's gate to VSS), with the chain: vcoil_peak_v (across Lt),
*       vdp_peak_v (X to VDD, the up-diode), vclamp_peak_v (VDD to VSS, the
*       power clamp), vpad_peak_v, and toxide_ps_max_v, the worst thin-oxide
*       voltage of the mode.
*   ns, nd, pd, vv: the other modes; each prints vox_MODE_v, the worst thin-oxide
*       voltage of the mode.
* Thin oxide, every gate to its source, drain and bulk: M1 (G to S, C, VSS), the
* cascode M2 (VDD to D, C, VSS), the mirror Mb (IREF to VSS), the three trim
* switches (gate to its unit node, to X, to VSS), the power clamp MCL (GATE to VDD
* and VSS) and its inverter (RC to GATE, VDD, VSS).
* The clamps' series resistance (well, diffusion, straps), which the kit's junction
* model lacks and the C-only extraction does not give, is added as an estimate from
* the drawn clamps (doc/layout_esd.md): 0.57 ohm, the larger of the two clamps'
* upper bounds (the well at the kit's 3 kohm/sq well figure; 0.13-0.15 ohm with the
* kit's ESD diode scaled instead), in series with both clamps at X (spice/protect.spice,
* parameter rcl). It is a labelled estimate, not an extraction.
.param rcl_est = 0.57
.include ../spice/aretank.spice
.include hbm_network.spice

* PS: positive into RFIN, VSS grounded (the locked row)
Xps rfin_ps rfout_ps vdd_ps 0 iref_ps trim2_ps trim1_ps trim0_ps aretank rcl={rcl_est}
Xzps rfin_ps 0 hbm_src v0=1000
Rps_rfout rfout_ps 0 1G
Rps_vdd vdd_ps 0 1G
Rps_iref iref_ps 0 1G
Rps_trim2 trim2_ps 0 1G
Rps_trim1 trim1_ps 0 1G
Rps_trim0 trim0_ps 0 1G

* NS: negative into RFIN, VSS grounded
Xns rfin_ns rfout_ns vdd_ns 0 iref_ns trim2_ns trim1_ns trim0_ns aretank rcl={rcl_est}
Xzns rfin_ns 0 hbm_src v0=-1000
Rns_rfout rfout_ns 0 1G
Rns_vdd vdd_ns 0 1G
Rns_iref iref_ns 0 1G
Rns_trim2 trim2_ns 0 1G
Rns_trim1 trim1_ns 0 1G
Rns_trim0 trim0_ns 0 1G

* ND: negative into RFIN, VDD grounded, VSS floating
Xnd rfin_nd rfout_nd 0 vss_nd iref_nd trim2_nd trim1_nd trim0_nd aretank rcl={rcl_est}
Xznd rfin_nd 0 hbm_src v0=-1000
Rnd_rfout rfout_nd vss_nd 1G
Rnd_vss vss_nd 0 1G
Rnd_iref iref_nd vss_nd 1G
Rnd_trim2 trim2_nd vss_nd 1G
Rnd_trim1 trim1_nd vss_nd 1G
Rnd_trim0 trim0_nd vss_nd 1G

* PD: positive into RFIN, VDD grounded, VSS floating
Xpd rfin_pd rfout_pd 0 vss_pd iref_pd trim2_pd trim1_pd trim0_pd aretank rcl={rcl_est}
Xzpd rfin_pd 0 hbm_src v0=1000
Rpd_rfout rfout_pd vss_pd 1G
Rpd_vss vss_pd 0 1G
Rpd_iref iref_pd vss_pd 1G
Rpd_trim2 trim2_pd vss_pd 1G
Rpd_trim1 trim1_pd vss_pd 1G
Rpd_trim0 trim0_pd vss_pd 1G

* VDD-VSS: positive into VDD, VSS grounded, RFIN floating
Xvv rfin_vv rfout_vv vdd_vv 0 iref_vv trim2_vv trim1_vv trim0_vv aretank rcl={rcl_est}
Xzvv vdd_vv 0 hbm_src v0=1000
Rvv_rfin rfin_vv 0 1G
Rvv_rfout rfout_vv 0 1G
Rvv_iref iref_vv 0 1G
Rvv_trim2 trim2_vv 0 1G
Rvv_trim1 trim1_vv 0 1G
Rvv_trim0 trim0_vv 0 1G

.control
tran 0.1n 500n uic
* PS: positive into RFIN, VSS grounded (the locked row)
let ox_ps_m1_gs = vecmax(abs(v(xps.xcore.xlna.g)-v(xps.xcore.xlna.s)))
let ox_ps_m1_gc = vecmax(abs(v(xps.xcore.xlna.g)-v(xps.xcore.xlna.xcore.c)))
let ox_ps_m1_gb = vecmax(abs(v(xps.xcore.xlna.g)))
let ox_ps_m2_gd = vecmax(abs(v(vdd_ps)-v(xps.xcore.xlna.d)))
let ox_ps_m2_gs = vecmax(abs(v(vdd_ps)-v(xps.xcore.xlna.xcore.c)))
let ox_ps_m2_gb = vecmax(abs(v(vdd_ps)))
let ox_ps_mb_gs = vecmax(abs(v(iref_ps)))
let ox_ps_sw2_gd = vecmax(abs(v(xps.xcore.xprot.xbank.g2)-v(xps.xcore.xprot.xbank.n2)))
let ox_ps_sw2_gs = vecmax(abs(v(xps.xcore.xprot.xbank.g2)-v(xps.xcore.xprot.x)))
let ox_ps_sw2_gb = vecmax(abs(v(xps.xcore.xprot.xbank.g2)))
let ox_ps_sw1_gd = vecmax(abs(v(xps.xcore.xprot.xbank.g1)-v(xps.xcore.xprot.xbank.n1)))
let ox_ps_sw1_gs = vecmax(abs(v(xps.xcore.xprot.xbank.g1)-v(xps.xcore.xprot.x)))
let ox_ps_sw1_gb = vecmax(abs(v(xps.xcore.xprot.xbank.g1)))
let ox_ps_sw0_gd = vecmax(abs(v(xps.xcore.xprot.xbank.g0)-v(xps.xcore.xprot.xbank.n0)))
let ox_ps_sw0_gs = vecmax(abs(v(xps.xcore.xprot.xbank.g0)-v(xps.xcore.xprot.x)))
let ox_ps_sw0_gb = vecmax(abs(v(xps.xcore.xprot.xbank.g0)))
let ox_ps_mcl_gd = vecmax(abs(v(xps.xcore.xpc.gate)-v(vdd_ps)))
let ox_ps_mcl_gs = vecmax(abs(v(xps.xcore.xpc.gate)))
let ox_ps_inv_gd = vecmax(abs(v(xps.xcore.xpc.rc)-v(xps.xcore.xpc.gate)))
let ox_ps_inv_gp = vecmax(abs(v(xps.xcore.xpc.rc)-v(vdd_ps)))
let ox_ps_inv_gn = vecmax(abs(v(xps.xcore.xpc.rc)))
let vox = ox_ps_m1_gs
if ox_ps_m1_gc > vox
  let vox = ox_ps_m1_gc
end
if ox_ps_m1_gb > vox
  let vox = ox_ps_m1_gb
end
if ox_ps_m2_gd > vox
  let vox = ox_ps_m2_gd
end
if ox_ps_m2_gs > vox
  let vox = ox_ps_m2_gs
end
if ox_ps_m2_gb > vox
  let vox = ox_ps_m2_gb
end
if ox_ps_mb_gs > vox
  let vox = ox_ps_mb_gs
end
if ox_ps_sw2_gd > vox
  let vox = ox_ps_sw2_gd
end
if ox_ps_sw2_gs > vox
  let vox = ox_ps_sw2_gs
end
if ox_ps_sw2_gb > vox
  let vox = ox_ps_sw2_gb
end
if ox_ps_sw1_gd > vox
  let vox = ox_ps_sw1_gd
end
if ox_ps_sw1_gs > vox
  let vox = ox_ps_sw1_gs
end
if ox_ps_sw1_gb > vox
  let vox = ox_ps_sw1_gb
end
if ox_ps_sw0_gd > vox
  let vox = ox_ps_sw0_gd
end
if ox_ps_sw0_gs > vox
  let vox = ox_ps_sw0_gs
end
if ox_ps_sw0_gb > vox
  let vox = ox_ps_sw0_gb
end
if ox_ps_mcl_gd > vox
  let vox = ox_ps_mcl_gd
end
if ox_ps_mcl_gs > vox
  let vox = ox_ps_mcl_gs
end
if ox_ps_inv_gd > vox
  let vox = ox_ps_inv_gd
end
if ox_ps_inv_gp > vox
  let vox = ox_ps_inv_gp
end
if ox_ps_inv_gn > vox
  let vox = ox_ps_inv_gn
end
let w_vgate = v(xps.xcore.xlna.g)
meas tran vgate_peak_v max w_vgate
let w_vpad = v(rfin_ps)
meas tran vpad_peak_v max w_vpad
let w_vcoil = v(rfin_ps)-v(xps.xcore.xprot.x)
meas tran vcoil_peak_v max w_vcoil
let w_vdp = v(xps.xcore.xprot.x)-v(vdd_ps)
meas tran vdp_peak_v max w_vdp
let w_vclamp = v(vdd_ps)
meas tran vclamp_peak_v max w_vclamp
let toxide_ps_max_v = vox
print toxide_ps_max_v
* the PS per-device peaks, for the datasheet
print ox_ps_m1_gs ox_ps_m1_gc ox_ps_m1_gb ox_ps_m2_gd ox_ps_m2_gs ox_ps_m2_gb ox_ps_mb_gs ox_ps_sw2_gd ox_ps_sw2_gs ox_ps_sw2_gb ox_ps_sw1_gd ox_ps_sw1_gs ox_ps_sw1_gb ox_ps_sw0_gd ox_ps_sw0_gs ox_ps_sw0_gb ox_ps_mcl_gd ox_ps_mcl_gs ox_ps_inv_gd ox_ps_inv_gp ox_ps_inv_gn
* NS: negative into RFIN, VSS grounded
let ox_ns_m1_gs = vecmax(abs(v(xns.xcore.xlna.g)-v(xns.xcore.xlna.s)))
let ox_ns_m1_gc = vecmax(abs(v(xns.xcore.xlna.g)-v(xns.xcore.xlna.xcore.c)))
let ox_ns_m1_gb = vecmax(abs(v(xns.xcore.xlna.g)))
let ox_ns_m2_gd = vecmax(abs(v(vdd_ns)-v(xns.xcore.xlna.d)))
let ox_ns_m2_gs = vecmax(abs(v(vdd_ns)-v(xns.xcore.xlna.xcore.c)))
let ox_ns_m2_gb = vecmax(abs(v(vdd_ns)))
let ox_ns_mb_gs = vecmax(abs(v(iref_ns)))
let ox_ns_sw2_gd = vecmax(abs(v(xns.xcore.xprot.xbank.g2)-v(xns.xcore.xprot.xbank.n2)))
let ox_ns_sw2_gs = vecmax(abs(v(xns.xcore.xprot.xbank.g2)-v(xns.xcore.xprot.x)))
let ox_ns_sw2_gb = vecmax(abs(v(xns.xcore.xprot.xbank.g2)))
let ox_ns_sw1_gd = vecmax(abs(v(xns.xcore.xprot.xbank.g1)-v(xns.xcore.xprot.xbank.n1)))
let ox_ns_sw1_gs = vecmax(abs(v(xns.xcore.xprot.xbank.g1)-v(xns.xcore.xprot.x)))
let ox_ns_sw1_gb = vecmax(abs(v(xns.xcore.xprot.xbank.g1)))
let ox_ns_sw0_gd = vecmax(abs(v(xns.xcore.xprot.xbank.g0)-v(xns.xcore.xprot.xbank.n0)))
let ox_ns_sw0_gs = vecmax(abs(v(xns.xcore.xprot.xbank.g0)-v(xns.xcore.xprot.x)))
let ox_ns_sw0_gb = vecmax(abs(v(xns.xcore.xprot.xbank.g0)))
let ox_ns_mcl_gd = vecmax(abs(v(xns.xcore.xpc.gate)-v(vdd_ns)))
let ox_ns_mcl_gs = vecmax(abs(v(xns.xcore.xpc.gate)))
let ox_ns_inv_gd = vecmax(abs(v(xns.xcore.xpc.rc)-v(xns.xcore.xpc.gate)))
let ox_ns_inv_gp = vecmax(abs(v(xns.xcore.xpc.rc)-v(vdd_ns)))
let ox_ns_inv_gn = vecmax(abs(v(xns.xcore.xpc.rc)))
let vox = ox_ns_m1_gs
if ox_ns_m1_gc > vox
  let vox = ox_ns_m1_gc
end
if ox_ns_m1_gb > vox
  let vox = ox_ns_m1_gb
end
if ox_ns_m2_gd > vox
  let vox = ox_ns_m2_gd
end
if ox_ns_m2_gs > vox
  let vox = ox_ns_m2_gs
end
if ox_ns_m2_gb > vox
  let vox = ox_ns_m2_gb
end
if ox_ns_mb_gs > vox
  let vox = ox_ns_mb_gs
end
if ox_ns_sw2_gd > vox
  let vox = ox_ns_sw2_gd
end
if ox_ns_sw2_gs > vox
  let vox = ox_ns_sw2_gs
end
if ox_ns_sw2_gb > vox
  let vox = ox_ns_sw2_gb
end
if ox_ns_sw1_gd > vox
  let vox = ox_ns_sw1_gd
end
if ox_ns_sw1_gs > vox
  let vox = ox_ns_sw1_gs
end
if ox_ns_sw1_gb > vox
  let vox = ox_ns_sw1_gb
end
if ox_ns_sw0_gd > vox
  let vox = ox_ns_sw0_gd
end
if ox_ns_sw0_gs > vox
  let vox = ox_ns_sw0_gs
end
if ox_ns_sw0_gb > vox
  let vox = ox_ns_sw0_gb
end
if ox_ns_mcl_gd > vox
  let vox = ox_ns_mcl_gd
end
if ox_ns_mcl_gs > vox
  let vox = ox_ns_mcl_gs
end
if ox_ns_inv_gd > vox
  let vox = ox_ns_inv_gd
end
if ox_ns_inv_gp > vox
  let vox = ox_ns_inv_gp
end
if ox_ns_inv_gn > vox
  let vox = ox_ns_inv_gn
end
let vox_ns_v = vox
print vox_ns_v
* ND: negative into RFIN, VDD grounded, VSS floating
let ox_nd_m1_gs = vecmax(abs(v(xnd.xcore.xlna.g)-v(xnd.xcore.xlna.s)))
let ox_nd_m1_gc = vecmax(abs(v(xnd.xcore.xlna.g)-v(xnd.xcore.xlna.xcore.c)))
let ox_nd_m1_gb = vecmax(abs(v(xnd.xcore.xlna.g)-v(vss_nd)))
let ox_nd_m2_gd = vecmax(abs(-v(xnd.xcore.xlna.d)))
let ox_nd_m2_gs = vecmax(abs(-v(xnd.xcore.xlna.xcore.c)))
let ox_nd_m2_gb = vecmax(abs(-v(vss_nd)))
let ox_nd_mb_gs = vecmax(abs(v(iref_nd)-v(vss_nd)))
let ox_nd_sw2_gd = vecmax(abs(v(xnd.xcore.xprot.xbank.g2)-v(xnd.xcore.xprot.xbank.n2)))
let ox_nd_sw2_gs = vecmax(abs(v(xnd.xcore.xprot.xbank.g2)-v(xnd.xcore.xprot.x)))
let ox_nd_sw2_gb = vecmax(abs(v(xnd.xcore.xprot.xbank.g2)-v(vss_nd)))
let ox_nd_sw1_gd = vecmax(abs(v(xnd.xcore.xprot.xbank.g1)-v(xnd.xcore.xprot.xbank.n1)))
let ox_nd_sw1_gs = vecmax(abs(v(xnd.xcore.xprot.xbank.g1)-v(xnd.xcore.xprot.x)))
let ox_nd_sw1_gb = vecmax(abs(v(xnd.xcore.xprot.xbank.g1)-v(vss_nd)))
let ox_nd_sw0_gd = vecmax(abs(v(xnd.xcore.xprot.xbank.g0)-v(xnd.xcore.xprot.xbank.n0)))
let ox_nd_sw0_gs = vecmax(abs(v(xnd.xcore.xprot.xbank.g0)-v(xnd.xcore.xprot.x)))
let ox_nd_sw0_gb = vecmax(abs(v(xnd.xcore.xprot.xbank.g0)-v(vss_nd)))
let ox_nd_mcl_gd = vecmax(abs(v(xnd.xcore.xpc.gate)))
let ox_nd_mcl_gs = vecmax(abs(v(xnd.xcore.xpc.gate)-v(vss_nd)))
let ox_nd_inv_gd = vecmax(abs(v(xnd.xcore.xpc.rc)-v(xnd.xcore.xpc.gate)))
let ox_nd_inv_gp = vecmax(abs(v(xnd.xcore.xpc.rc)))
let ox_nd_inv_gn = vecmax(abs(v(xnd.xcore.xpc.rc)-v(vss_nd)))
let vox = ox_nd_m1_gs
if ox_nd_m1_gc > vox
  let vox = ox_nd_m1_gc
end
if ox_nd_m1_gb > vox
  let vox = ox_nd_m1_gb
end
if ox_nd_m2_gd > vox
  let vox = ox_nd_m2_gd
end
if ox_nd_m2_gs > vox
  let vox = ox_nd_m2_gs
end
if ox_nd_m2_gb > vox
  let vox = ox_nd_m2_gb
end
if ox_nd_mb_gs > vox
  let vox = ox_nd_mb_gs
end
if ox_nd_sw2_gd > vox
  let vox = ox_nd_sw2_gd
end
if ox_nd_sw2_gs > vox
  let vox = ox_nd_sw2_gs
end
if ox_nd_sw2_gb > vox
  let vox = ox_nd_sw2_gb
end
if ox_nd_sw1_gd > vox
  let vox = ox_nd_sw1_gd
end
if ox_nd_sw1_gs > vox
  let vox = ox_nd_sw1_gs
end
if ox_nd_sw1_gb > vox
  let vox = ox_nd_sw1_gb
end
if ox_nd_sw0_gd > vox
  let vox = ox_nd_sw0_gd
end
if ox_nd_sw0_gs > vox
  let vox = ox_nd_sw0_gs
end
if ox_nd_sw0_gb > vox
  let vox = ox_nd_sw0_gb
end
if ox_nd_mcl_gd > vox
  let vox = ox_nd_mcl_gd
end
if ox_nd_mcl_gs > vox
  let vox = ox_nd_mcl_gs
end
if ox_nd_inv_gd > vox
  let vox = ox_nd_inv_gd
end
if ox_nd_inv_gp > vox
  let vox = ox_nd_inv_gp
end
if ox_nd_inv_gn > vox
  let vox = ox_nd_inv_gn
end
let vox_nd_v = vox
print vox_nd_v
* PD: positive into RFIN, VDD grounded, VSS floating
let ox_pd_m1_gs = vecmax(abs(v(xpd.xcore.xlna.g)-v(xpd.xcore.xlna.s)))
let ox_pd_m1_gc = vecmax(abs(v(xpd.xcore.xlna.g)-v(xpd.xcore.xlna.xcore.c)))
let ox_pd_m1_gb = vecmax(abs(v(xpd.xcore.xlna.g)-v(vss_pd)))
let ox_pd_m2_gd = vecmax(abs(-v(xpd.xcore.xlna.d)))
let ox_pd_m2_gs = vecmax(abs(-v(xpd.xcore.xlna.xcore.c)))
let ox_pd_m2_gb = vecmax(abs(-v(vss_pd)))
let ox_pd_mb_gs = vecmax(abs(v(iref_pd)-v(vss_pd)))
let ox_pd_sw2_gd = vecmax(abs(v(xpd.xcore.xprot.xbank.g2)-v(xpd.xcore.xprot.xbank.n2)))
let ox_pd_sw2_gs = vecmax(abs(v(xpd.xcore.xprot.xbank.g2)-v(xpd.xcore.xprot.x)))
let ox_pd_sw2_gb = vecmax(abs(v(xpd.xcore.xprot.xbank.g2)-v(vss_pd)))
let ox_pd_sw1_gd = vecmax(abs(v(xpd.xcore.xprot.xbank.g1)-v(xpd.xcore.xprot.xbank.n1)))
let ox_pd_sw1_gs = vecmax(abs(v(xpd.xcore.xprot.xbank.g1)-v(xpd.xcore.xprot.x)))
let ox_pd_sw1_gb = vecmax(abs(v(xpd.xcore.xprot.xbank.g1)-v(vss_pd)))
let ox_pd_sw0_gd = vecmax(abs(v(xpd.xcore.xprot.xbank.g0)-v(xpd.xcore.xprot.xbank.n0)))
let ox_pd_sw0_gs = vecmax(abs(v(xpd.xcore.xprot.xbank.g0)-v(xpd.xcore.xprot.x)))
let ox_pd_sw0_gb = vecmax(abs(v(xpd.xcore.xprot.xbank.g0)-v(vss_pd)))
let ox_pd_mcl_gd = vecmax(abs(v(xpd.xcore.xpc.gate)))
let ox_pd_mcl_gs = vecmax(abs(v(xpd.xcore.xpc.gate)-v(vss_pd)))
let ox_pd_inv_gd = vecmax(abs(v(xpd.xcore.xpc.rc)-v(xpd.xcore.xpc.gate)))
let ox_pd_inv_gp = vecmax(abs(v(xpd.xcore.xpc.rc)))
let ox_pd_inv_gn = vecmax(abs(v(xpd.xcore.xpc.rc)-v(vss_pd)))
let vox = ox_pd_m1_gs
if ox_pd_m1_gc > vox
  let vox = ox_pd_m1_gc
end
if ox_pd_m1_gb > vox
  let vox = ox_pd_m1_gb
end
if ox_pd_m2_gd > vox
  let vox = ox_pd_m2_gd
end
if ox_pd_m2_gs > vox
  let vox = ox_pd_m2_gs
end
if ox_pd_m2_gb > vox
  let vox = ox_pd_m2_gb
end
if ox_pd_mb_gs > vox
  let vox = ox_pd_mb_gs
end
if ox_pd_sw2_gd > vox
  let vox = ox_pd_sw2_gd
end
if ox_pd_sw2_gs > vox
  let vox = ox_pd_sw2_gs
end
if ox_pd_sw2_gb > vox
  let vox = ox_pd_sw2_gb
end
if ox_pd_sw1_gd > vox
  let vox = ox_pd_sw1_gd
end
if ox_pd_sw1_gs > vox
  let vox = ox_pd_sw1_gs
end
if ox_pd_sw1_gb > vox
  let vox = ox_pd_sw1_gb
end
if ox_pd_sw0_gd > vox
  let vox = ox_pd_sw0_gd
end
if ox_pd_sw0_gs > vox
  let vox = ox_pd_sw0_gs
end
if ox_pd_sw0_gb > vox
  let vox = ox_pd_sw0_gb
end
if ox_pd_mcl_gd > vox
  let vox = ox_pd_mcl_gd
end
if ox_pd_mcl_gs > vox
  let vox = ox_pd_mcl_gs
end
if ox_pd_inv_gd > vox
  let vox = ox_pd_inv_gd
end
if ox_pd_inv_gp > vox
  let vox = ox_pd_inv_gp
end
if ox_pd_inv_gn > vox
  let vox = ox_pd_inv_gn
end
let vox_pd_v = vox
print vox_pd_v
* VDD-VSS: positive into VDD, VSS grounded, RFIN floating
let ox_vv_m1_gs = vecmax(abs(v(xvv.xcore.xlna.g)-v(xvv.xcore.xlna.s)))
let ox_vv_m1_gc = vecmax(abs(v(xvv.xcore.xlna.g)-v(xvv.xcore.xlna.xcore.c)))
let ox_vv_m1_gb = vecmax(abs(v(xvv.xcore.xlna.g)))
let ox_vv_m2_gd = vecmax(abs(v(vdd_vv)-v(xvv.xcore.xlna.d)))
let ox_vv_m2_gs = vecmax(abs(v(vdd_vv)-v(xvv.xcore.xlna.xcore.c)))
let ox_vv_m2_gb = vecmax(abs(v(vdd_vv)))
let ox_vv_mb_gs = vecmax(abs(v(iref_vv)))
let ox_vv_sw2_gd = vecmax(abs(v(xvv.xcore.xprot.xbank.g2)-v(xvv.xcore.xprot.xbank.n2)))
let ox_vv_sw2_gs = vecmax(abs(v(xvv.xcore.xprot.xbank.g2)-v(xvv.xcore.xprot.x)))
let ox_vv_sw2_gb = vecmax(abs(v(xvv.xcore.xprot.xbank.g2)))
let ox_vv_sw1_gd = vecmax(abs(v(xvv.xcore.xprot.xbank.g1)-v(xvv.xcore.xprot.xbank.n1)))
let ox_vv_sw1_gs = vecmax(abs(v(xvv.xcore.xprot.xbank.g1)-v(xvv.xcore.xprot.x)))
let ox_vv_sw1_gb = vecmax(abs(v(xvv.xcore.xprot.xbank.g1)))
let ox_vv_sw0_gd = vecmax(abs(v(xvv.xcore.xprot.xbank.g0)-v(xvv.xcore.xprot.xbank.n0)))
let ox_vv_sw0_gs = vecmax(abs(v(xvv.xcore.xprot.xbank.g0)-v(xvv.xcore.xprot.x)))
let ox_vv_sw0_gb = vecmax(abs(v(xvv.xcore.xprot.xbank.g0)))
let ox_vv_mcl_gd = vecmax(abs(v(xvv.xcore.xpc.gate)-v(vdd_vv)))
let ox_vv_mcl_gs = vecmax(abs(v(xvv.xcore.xpc.gate)))
let ox_vv_inv_gd = vecmax(abs(v(xvv.xcore.xpc.rc)-v(xvv.xcore.xpc.gate)))
let ox_vv_inv_gp = vecmax(abs(v(xvv.xcore.xpc.rc)-v(vdd_vv)))
let ox_vv_inv_gn = vecmax(abs(v(xvv.xcore.xpc.rc)))
let vox = ox_vv_m1_gs
if ox_vv_m1_gc > vox
  let vox = ox_vv_m1_gc
end
if ox_vv_m1_gb > vox
  let vox = ox_vv_m1_gb
end
if ox_vv_m2_gd > vox
  let vox = ox_vv_m2_gd
end
if ox_vv_m2_gs > vox
  let vox = ox_vv_m2_gs
end
if ox_vv_m2_gb > vox
  let vox = ox_vv_m2_gb
end
if ox_vv_mb_gs > vox
  let vox = ox_vv_mb_gs
end
if ox_vv_sw2_gd > vox
  let vox = ox_vv_sw2_gd
end
if ox_vv_sw2_gs > vox
  let vox = ox_vv_sw2_gs
end
if ox_vv_sw2_gb > vox
  let vox = ox_vv_sw2_gb
end
if ox_vv_sw1_gd > vox
  let vox = ox_vv_sw1_gd
end
if ox_vv_sw1_gs > vox
  let vox = ox_vv_sw1_gs
end
if ox_vv_sw1_gb > vox
  let vox = ox_vv_sw1_gb
end
if ox_vv_sw0_gd > vox
  let vox = ox_vv_sw0_gd
end
if ox_vv_sw0_gs > vox
  let vox = ox_vv_sw0_gs
end
if ox_vv_sw0_gb > vox
  let vox = ox_vv_sw0_gb
end
if ox_vv_mcl_gd > vox
  let vox = ox_vv_mcl_gd
end
if ox_vv_mcl_gs > vox
  let vox = ox_vv_mcl_gs
end
if ox_vv_inv_gd > vox
  let vox = ox_vv_inv_gd
end
if ox_vv_inv_gp > vox
  let vox = ox_vv_inv_gp
end
if ox_vv_inv_gn > vox
  let vox = ox_vv_inv_gn
end
let vox_vddvss_v = vox
print vox_vddvss_v
.endc
.end
