* a deck whose measure lies outside its run: ngspice prints "Error: measure ... out of interval" and goes on
R1 a 0 1k
V1 a 0 1
.control
tran 1n 10n
meas tran x find v(a) at=20n
.endc
.end
