lna_core_mirror: the bias mirror of lna_core alone (Mb to M1), DC at the corner's supply
* Block run of lna_core. IREF's 0.5 mA goes into BIAS from VDD (as aretank's IREF pin
* takes it); G is fed from BIAS through RB, 5 kohm of rppd (0.5 x 9.6 um, as in
* spice/lna.spice), which carries no DC; S is tied to VSS and D to VDD through the
* 0 V source VD, so the current in VD is M1's drain current (through the cascode M2),
* the mirror's output. VDD = {vdd}.
*   id_ma     M1's drain current, mA: the row
*   vds_m1_v  M1's drain-source voltage, V(C) - V(S): the cascode node C, printed
*   vbias_v   V(BIAS), the mirror's gate-source voltage, printed
*   ratio     id / IREF, printed beside the schematic's N = 12
VDD vdd 0 {vdd}
IREF vdd bias 0.5m
XRB bias g 0 rppd w=0.5u l=9.6u b=0 m=1
VD vdd d 0
Xdut g 0 d bias vdd 0 lna_core

.control
op
let id_ma = 1e3 * i(vd)
let vds_m1_v = v(xdut.c)
let vbias_v = v(bias)
let ratio = i(vd) / 0.5e-3
print id_ma vds_m1_v vbias_v ratio
.endc
.end
