protect_codes58: the variant's tank and clamps alone at 5.8 GHz, Y_ESD from the pad at every trim code
* The block bench of aretank58's |Z_ESD| window: protect (spice/protect.spice) with
* the variant's Lt and coil Q frequency, the values of aretank58's Xcore line
* (spice/aretank58.spice; tests/variant58.test holds them equal), driven at the pad
* by a 1 A AC current, so that v(pad) reads Z_ESD in ohm. The TRIM pins are driven
* from 0 or vdd through 100 ohm (a CMOS driver), the code set by alter on their
* sources without reset (one mismatch draw). The MIM sweep is the row's
* at = {cap_carea = [...]} (or signoff sim --at cap_carea=...).
* Y_ESD = G + jB is the admittance that protect adds at the pad; near resonance
* Y_ESD = (1 + jx)/Rp, and |Z| = 1/sqrt(G^2 + B^2).
* Figures (at 5.8 GHz):
*   zesd_cN       |Z| at code N (ohm)
*   gesd_cN_ms    G = Re Y_ESD at code N (mS)
*   besd_cN_ms    B = Im Y_ESD at code N (mS)
*   x_cN          the detune x = B/G at code N
*   zpeak_code    the code of the largest |Z|, and zpeak_ohm that |Z|
*   rp_ohm        1/G at that code (the tank's Rp, as the rf bench's rp_ohm)
*   bstep_ms      the mean susceptance step from code to code (B_7 - B_0)/7
*   fpk_cN_ghz    the frequency of the |Z| peak of code N, 4.5-7.5 GHz
*   mim_scale     the run's cap_carea over 1.5 fF/um^2
.include ../spice/coil.spice
.include ../spice/protect.spice

* the variant's values (aretank58's Xcore line; each one's reason is given there)
.param fq58=5.8e9 lt58=1.124n
* the MIM scale that the run holds, printed as mim_scale (the kit's cap_carea over its
* typical 1.5 fF/um^2): the MIM sweep (at = {cap_carea = [...]}) is seen to reach it
.csparam mim_scale={cap_carea/1.5e-15}

VDD vdd 0 {vdd}
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100
Xp pad vdd 0 trim2 trim1 trim0 protect lt={lt58} fq={fq58}
Iin 0 pad dc 0 ac 1

.control
echo "mim_scale = $&mim_scale"
op
let vd = v(vdd)
set vds = "$&vd"
set zpk = 0
set cpk = -1
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  let v2 = b2*$vds
  let v1 = b1*$vds
  let v0 = b0*$vds
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  ac lin 301 4.5e9 7.5e9
  let zm = vm(pad)
  let yr = 1000*real(1/v(pad))
  let yi = 1000*imag(1/v(pad))
  meas ac zz find zm at=5.8e9
  meas ac gg find yr at=5.8e9
  meas ac bb find yi at=5.8e9
  let xx = bb/gg
  let zmax = vecmax(zm)
  let ispk = zm ge zmax
  let fpk = mean(real(frequency)*ispk)/mean(ispk)/1e9
  echo "zesd_c$code = $&zz"
  echo "gesd_c{$code}_ms = $&gg"
  echo "besd_c{$code}_ms = $&bb"
  echo "x_c$code = $&xx"
  echo "fpk_c{$code}_ghz = $&fpk"
  if $code = 0
    set b0v = "$&bb"
  end
  if $code = 7
    set b7v = "$&bb"
  end
  if zz > $zpk
    set zpk = "$&zz"
    set cpk = $code
    let rp = 1000/gg
    set rpv = "$&rp"
  end
end
if $cpk < 0
  echo "ERROR: no code gave a |Z| at 5.8 GHz"
  quit 1
end
echo "zpeak_code = $cpk"
echo "zpeak_ohm = $zpk"
echo "rp_ohm = $rpv"
let bstep = ($b7v - $b0v)/7
echo "bstep_ms = $&bstep"
quit 0
.endc
.end
