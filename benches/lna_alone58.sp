* lna_alone58: the 5.8 GHz variant's LNA by itself between 50-ohm ports, S-parameters 0.1-20 GHz and NF at 5.8 GHz
*
* The block bench of aretank58's input match: the lna level (spice/lna.spice) with the
* variant's coils and undrawn passives, the values of aretank58's Xcore line
* (spice/aretank58.spice; tests/variant58.test holds the two equal). The measurements
* and the names of the figures are lna_alone.sp's (read its header for each formula),
* at 5.8 GHz in place of 5.5 GHz: two copies of the LNA, Xs between the .sp ports and
* Xn for .noise (driven through a noiseless 50 ohm, loaded by a noiseless 50 ohm), each
* with its own supply, so that the ports of the one do not load the other.
*
* Figures (at 5.8 GHz unless stated):
*   i_core_ma p_mw vds_m1_v                       the operating point
*   s21_db s11_db s22_db s12_db                    S-parameters
*   bl_ms gl_ms    Im and Re Y_in at the pad node, Y_in = (1 - S11)/(1 + S11)/50 ohm, mS
*   k_min delta_max                                Rollett K and |D|, 0.1-20 GHz
*   nf_db                                          noise figure, source at 290 K
*   mim_scale      the run's cap_carea over 1.5 fF/um^2
* A figure that cannot be computed stops the bench with an error.
.include ../spice/coil.spice
.include ../spice/lna.spice

* the variant's values (aretank58's Xcore line; each one's reason is given there)
.param fq58=5.8e9 lg58=1.81n ls58=0.24n ld58=2.34n cbw58=57u cow58=11.2u cpw58=14.2u
* the MIM scale that the run holds, printed as mim_scale (the kit's cap_carea over its
* typical 1.5 fF/um^2): the MIM sweep (at = {cap_carea = [...]}) is seen to reach it
.csparam mim_scale={cap_carea/1.5e-15}

VDD vdd 0 {vdd}
IREF vdd iref 0.5m
* the RF pad's estimated load, as in aretank_core
XCpad in 0 cparasitic C=60f
Xs in out vdd 0 iref lna fq={fq58} lg={lg58} ls={ls58} ld={ld58} cbw={cbw58} cow={cow58} cpw={cpw58}
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 0 portnum 2 z0 50

VDDN vddn 0 {vdd}
IREFN vddn irefn 0.5m
VSN src 0 dc 0 ac 1
RSN src inn 50 noisy=0
XCpadn inn 0 cparasitic C=60f
Xn inn outn vddn 0 irefn lna fq={fq58} lg={lg58} ls={ls58} ld={ld58} cbw={cbw58} cow={cow58} cpw={cpw58}
RLN outn 0 50 noisy=0

.op
* 0.1 GHz steps: 5.8 GHz is point 57 (counting from 0)
.sp lin 200 0.1e9 20e9
.noise v(outn) VSN lin 1 5.8e9 5.8e9

.control
echo "mim_scale = $&mim_scale"
set noaskquit
run
setplot op1
let itot = -i(vdd)
let i_core_ma = (itot - 0.5e-3) * 1e3
let p_mw = {vdd} * itot * 1e3
let vds_m1_v = v(xs.xcore.c) - v(xs.s)
print i_core_ma p_mw vds_m1_v
foreach fig i_core_ma p_mw vds_m1_v
  if length($fig) = 1
  else
    echo "ERROR: figure $fig was not computed"
    quit 1
  end
end
if i_core_ma < 4 or i_core_ma > 12
  echo "ERROR: core current out of range, the operating point is not the bias point"
  quit 1
end
setplot sp1
let i58 = 57
if abs(frequency[i58] - 5.8e9) > 1e3
  echo "ERROR: the .sp sweep has no point at 5.8 GHz"
  quit 1
end
let dlt = s_1_1 * s_2_2 - s_1_2 * s_2_1
let kr = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(dlt)^2) / (2 * abs(s_1_2 * s_2_1))
let yin = (1 - s_1_1) / (1 + s_1_1) / 50
let s21_db = db(s_2_1[i58])
let s11_db = db(s_1_1[i58])
let s22_db = db(s_2_2[i58])
let s12_db = db(s_1_2[i58])
let bl_ms = imag(yin[i58]) * 1e3
let gl_ms = real(yin[i58]) * 1e3
let k_min = minimum(kr)
let delta_max = maximum(abs(dlt))
print s21_db s11_db s22_db s12_db bl_ms gl_ms k_min delta_max
foreach fig s21_db s11_db s22_db s12_db bl_ms gl_ms k_min delta_max
  if length($fig) = 1
  else
    echo "ERROR: figure $fig was not computed"
    quit 1
  end
end
setplot noise1
if length(inoise_spectrum) = 1
else
  echo "ERROR: .noise gave no single point at 5.8 GHz"
  quit 1
end
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
foreach fig nf_db
  if length($fig) = 1
  else
    echo "ERROR: figure $fig was not computed"
    quit 1
  end
end
quit 0
.endc
.end
