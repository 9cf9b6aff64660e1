hbm_cal: the 1 kV HBM source into a short
* JS-001 calibration into a short: peak current 0.60 to 0.74 A, 10-90% rise 2 to 10 ns.
* A 0 V source is the short and the ammeter.
.include lib/hbm_network.spice
Xsrc zap 0 hbm_src v0=1000
Vshort zap 0 0
.control
tran 0.05n 600n uic
let i = i(Vshort)
meas tran ipeak_a max i
let i10 = 0.1*ipeak_a
let i90 = 0.9*ipeak_a
meas tran t10 when i=i10 rise=1
meas tran t90 when i=i90 rise=1
let trise_ns = (t90 - t10)*1e9
print trise_ns
meas tran t36 when i=0.3679*ipeak_a fall=last
let tdecay_ns = t36*1e9
print tdecay_ns
.endc
.end
