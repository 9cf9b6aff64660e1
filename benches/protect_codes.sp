protect_codes: the tank and clamps alone, |Z| and Re Y from the pad at every trim code
* protect is driven at the pad by a 1 A AC current, so v(pad) reads Z_ESD in ohm.
* TRIM pins are driven from 0 or vdd through 100 ohm (a CMOS driver); for the
* open-pin case the series resistors become 1 Gohm with the sources at 0 V.
* Codes are set with alter on the TRIM sources, without reset (one mismatch draw).
* Figures:
*   zesd_cN       |Z| at 5.5 GHz, code N (ohm)
*   gesd_cN_ms    Re Y_ESD at 5.5 GHz, code N (mS)
*   f0_cN_ghz     frequency of the |Z| peak in 4-7 GHz, code N
*   zpk_cN        |Z| at that peak, code N (ohm)
*   rp_peak_ohm   the largest |Z| peak over the codes (the tank's Rp)
*   zesd_best_ohm, zesd_best_code: the largest |Z| at 5.5 GHz and its code
*   cx_pf         C from X to the rails at 5.5 GHz (protect_xnode alone)
*   zesd_open, f0_open_ghz, open_code: TRIM pins open (1 Gohm to VSS)
*   ipull_ua      the largest weak-pull current into a driven TRIM pin
.include ../spice/coil.spice
.include ../spice/protect.spice

VDD vdd 0 {vdd}
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100
Xp pad vdd 0 trim2 trim1 trim0 protect
Iin 0 pad dc 0 ac 1

* the X node alone, driven by an AC voltage: its current gives the C to the rails
Xq xq vdd 0 protect_xnode
Vq xq 0 dc 0 ac 1

.control
* loop state lives in shell variables: each analysis opens a new plot
op
let vd = v(vdd)
set vds = "$&vd"
set rpk = 0
set zbest = 0
set cbest = -1
set ipk = 0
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
  let ip = abs(i(vt2))
  if abs(i(vt1)) > ip
    let ip = abs(i(vt1))
  end
  if abs(i(vt0)) > ip
    let ip = abs(i(vt0))
  end
  if ip > $ipk
    set ipk = "$&ip"
  end
  ac lin 601 4e9 7e9
  let zm = vm(pad)
  let yr = 1000*real(1/v(pad))
  meas ac zz find zm at=5.5e9
  meas ac gg find yr at=5.5e9
  let zmax = vecmax(zm)
  let ispk = zm ge zmax
  let f0 = mean(real(frequency)*ispk)/mean(ispk)/1e9
  echo "zesd_c$code = $&zz"
  echo "gesd_c{$code}_ms = $&gg"
  echo "f0_c{$code}_ghz = $&f0"
  echo "zpk_c$code = $&zmax"
  if zz > $zbest
    set zbest = "$&zz"
    set cbest = $code
  end
  if zmax > $rpk
    set rpk = "$&zmax"
  end
  if $code = 0
    let cx = imag(-i(vq))/(2*3.14159265358979*frequency)*1e12
    meas ac cxp find cx at=5.5e9
    echo "cx_pf = $&cxp"
  end
end
echo "rp_peak_ohm = $rpk"
echo "zesd_best_ohm = $zbest"
echo "zesd_best_code = $cbest"
let ipua = $ipk*1e6
echo "ipull_ua = $&ipua"

* TRIM pins open: 1 Gohm to VSS, the weak pulls alone set the code
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter rt2 = 1e9
alter rt1 = 1e9
alter rt0 = 1e9
op
let oc = 4*(v(trim2) gt $vds/2) + 2*(v(trim1) gt $vds/2) + (v(trim0) gt $vds/2)
let vg2 = v(xp.xbank.g2)
let vg1 = v(xp.xbank.g1)
let vg0 = v(xp.xbank.g0)
echo "open_code = $&oc"
echo "vg2_open_v = $&vg2"
echo "vg1_open_v = $&vg1"
echo "vg0_open_v = $&vg0"
ac lin 601 4e9 7e9
let zm = vm(pad)
meas ac zo find zm at=5.5e9
let zmax = vecmax(zm)
let ispk = zm ge zmax
let f0 = mean(real(frequency)*ispk)/mean(ispk)/1e9
echo "zesd_open = $&zo"
echo "f0_open_ghz = $&f0"
.endc
.end
