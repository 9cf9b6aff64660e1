* A 3.01 dB resistive pi attenuator for 50 ohm (loss 2 in power, K = sqrt 2):
* shunt R = 50 (K+1)/(K-1) = 291.42 ohm, series R = 50 (K^2-1)/(2K) = 17.678 ohm.
* S11 = S22 = 0, S21 = S12 = 1/sqrt 2 (-3.01 dB); at 290 K its NF is 3.01 dB.
Ra p1 0 291.42
Rb p1 p2 17.678
Rc p2 0 291.42
