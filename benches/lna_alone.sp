* lna_alone: the LNA by itself between 50-ohm ports, S-parameters 0.1-20 GHz and NF at 5.5 GHz
*
* Two copies of the same lna subcircuit, each with its own supply source:
*   - Xs between two 50-ohm ports (.sp), supplied by VDD;
*   - Xn for .noise, driven by VSN through RSN, a noiseless 50 ohm (noisy=0), loaded by
*     RLN, a noiseless 50 ohm, supplied by VDDN.
* A 60 fF wire load on each input stands for the RF pad (the kit's bondpad model is empty).
* IREF: 0.5 mA from the supply node into the IREF pin, so supply power counts it.
*
* Figures (all at 5.5 GHz unless stated):
*   i_core_ma  DC current of VDD less the 0.5 mA reference (M1-M2 branch)
*   p_mw       supply power of the LNA with its reference, vdd * I(VDD)
*   s21_db, s11_db, s22_db
*   bl_ms      Im Y_in at the pad node, Y_in = (1 - S11) / (1 + S11) / 50 ohm, in mS
*   nf_db      IEEE noise figure with the source at 290 K, whatever the corner's temperature:
*              F = 1 + inoise^2 / (4 k 290 K 50 ohm), where ngspice's inoise_spectrum is the
*              output noise referred to the EMF of VSN (|Vout,n| / |H|, H the gain from that
*              EMF to OUTN) with the source resistor noiseless, i.e. the added noise over the
*              output noise that a 50-ohm source at 290 K would give. (An instance temp= on
*              the source resistor did not give 290 K noise in ngspice, so it is not used.)
*              Known answers run by hand with this formula: a shunt 50 ohm at 290 K between
*              50-ohm ports gives 3.01 dB, a shunt 100 ohm 1.76 dB.
*   k_min      least Rollett K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), 0.1-20 GHz
*   delta_max  largest |D| = |S11 S22 - S12 S21|, 0.1-20 GHz
*   vds_m1_v   M1's drain-source voltage (headroom); M1's vdsat is not read, since a
*              drawn core's devices have no fixed names in its extracted netlist
* A figure that cannot be computed is not printed, and the bench then stops with an error.
.include ../spice/coil.spice
.include ../spice/lna.spice

VDD vdd 0 {vdd}
IREF vdd iref 0.5m
XCpad in 0 cparasitic C=60f
Xs in out vdd 0 iref lna
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 0 portnum 2 z0 50

VDDN vddn 0 {vdd}
IREFN vddn irefn 0.5m
VSN src 0 dc 0 ac 1
RSN src inn 50 noisy=0
XCpadn inn 0 cparasitic C=60f
Xn inn outn vddn 0 irefn lna
RLN outn 0 50 noisy=0

.op
* 0.1 GHz steps, 5.5 GHz is point 54 (counting from 0)
.sp lin 200 0.1e9 20e9
.noise v(outn) VSN lin 1 5.5e9 5.5e9

.control
set noaskquit
run
* --- DC: currents and headroom (from the operating point) ---
setplot op1
let itot = -i(vdd)
let i_core_ma = (itot - 0.5e-3) * 1e3
let p_mw = {vdd} * itot * 1e3
let vds_m1_v = v(xs.xcore.c) - v(xs.s)
print i_core_ma p_mw vds_m1_v
* every figure must exist: a missing one stops the bench with an error
foreach fig i_core_ma p_mw vds_m1_v
  if length($fig) = 1
  else
    echo "ERROR: figure $fig was not computed"
    quit 1
  end
end
* a failed operating point falls back silently: the mirror must have set M1's current
if i_core_ma < 4 or i_core_ma > 12
  echo "ERROR: core current out of range, the operating point is not the bias point"
  quit 1
end
* --- S-parameters ---
setplot sp1
let i55 = 54
if abs(frequency[i55] - 5.5e9) > 1e3
  echo "ERROR: the .sp sweep has no point at 5.5 GHz"
  quit 1
end
let dlt = s_1_1 * s_2_2 - s_1_2 * s_2_1
let kr = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(dlt)^2) / (2 * abs(s_1_2 * s_2_1))
let yin = (1 - s_1_1) / (1 + s_1_1) / 50
let s21_db = db(s_2_1[i55])
let s11_db = db(s_1_1[i55])
let s22_db = db(s_2_2[i55])
let s12_db = db(s_1_2[i55])
let bl_ms = imag(yin[i55]) * 1e3
let gl_ms = real(yin[i55]) * 1e3
let k_min = minimum(kr)
let delta_max = maximum(abs(dlt))
print s21_db s11_db s22_db s12_db bl_ms gl_ms k_min delta_max
foreach fig s21_db s11_db s22_db bl_ms k_min delta_max
  if length($fig) = 1
  else
    echo "ERROR: figure $fig was not computed"
    quit 1
  end
end
* --- noise ---
setplot noise1
if length(inoise_spectrum) = 1
else
  echo "ERROR: .noise gave no single point at 5.5 GHz"
  quit 1
end
let kb = 1.380649e-23
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * kb * 290 * 50))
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
