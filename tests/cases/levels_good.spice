* A small SPICE level for the model's level reader (tests/modelfit.test).
.include coil.spice
.subckt demo IN OUT VSS rx=2.5
* a MIM between two signal nodes
XC1 IN MID cap_cmim w=10u l=10u m=1
XL1 MID OUT coil l=1.25n
Rs OUT VSS {rx}
XW OUT VSS cparasitic C=60f
.ends demo
