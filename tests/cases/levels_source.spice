* A SPICE level with an ideal source between two of its elements: the model's
* level reader must refuse it (tests/modelfit.test).
.subckt demo IN OUT VSS
Vam IN MID 0
XC1 MID OUT cap_cmim w=10u l=10u m=1
.ends demo
