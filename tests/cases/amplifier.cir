* A one-way amplifier with matched ports: 50 ohm across each port and a
* transconductance of 0.2 S from port 1's voltage into port 2.
* V(p2) = -0.2 * V(p1) * 25 ohm, so S21 = -5 (13.98 dB), S12 = 0,
* S11 = S22 = 0: K is unbounded (printed as 1e9) and Delta = 0.
Ra p1 0 50
Gm p2 0 p1 0 0.2
Rb p2 0 50
