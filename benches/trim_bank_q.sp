trim_bank_q: quality factor and capacitance of the trim bank alone at 5.5 GHz
* Block run of trim_bank: B (the tank node X, an RF ground through 5 pF in protect)
* and VSS grounded, A driven by a 1 V AC source, so that the current into A is the
* bank's admittance Y. The TRIM pins are driven to 0 or vdd (a CMOS driver); the
* code is set with alter on their sources. VDD from {vdd}: it biases the switch
* nodes of the OFF units.
*   q_c7        Q_C = Im Y / Re Y at 5.5 GHz, code 7 (all switches on): the bank-loss
*               budget of the architecture (Q_C >= 85), the row
*   c0_pf       C = Im Y / (2 pi f) at 5.5 GHz, code 0 (pF)
*   c7_pf       the same at code 7 (pF)
*   step_ff     the mean step per code, (C7 - C0) / 7 (fF)
*   q_c0        Q_C at code 0, printed beside
VDD vdd 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Va a 0 dc 0 ac 1
Xbank a 0 trim2 trim1 trim0 vdd 0 trim_bank

.control
* each analysis opens a new plot: figures carried across are shell variables
op
let vd = v(vdd)
set vds = "$&vd"
* code 0: every switch off
ac lin 1 5.5e9 5.5e9
let y = -i(va)
let q_c0 = imag(y)/real(y)
let c0_pf = 1e12*imag(y)/(2*3.14159265358979*5.5e9)
set q0s = "$&q_c0"
set c0s = "$&c0_pf"
* code 7: every switch on
alter vt2 dc = $vds
alter vt1 dc = $vds
alter vt0 dc = $vds
ac lin 1 5.5e9 5.5e9
let y = -i(va)
let q_c7 = imag(y)/real(y)
let c7_pf = 1e12*imag(y)/(2*3.14159265358979*5.5e9)
let step_ff = 1000*(c7_pf - $c0s)/7
echo "q_c7 = $&q_c7"
echo "q_c0 = $q0s"
echo "c0_pf = $c0s"
echo "c7_pf = $&c7_pf"
echo "step_ff = $&step_ff"
.endc
.end
