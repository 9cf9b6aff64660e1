* SPICE levels with parameters for the model bench's resolution through the
* hierarchy (tests/modelfit.test): core passes fq, lt and cw down to sub, which
* passes them on to its coil and its MIM; sub's rarm is its own default. orphan
* names a parameter that no level gives; expr an expression; twice instantiates
* one level two times. The coil's line is continued with +, with a comment
* between and an inline comment.
.subckt core IN OUT VSS fq=5.5e9 lt=1.25n cw=10u
Xsub IN OUT VSS sub lt={lt} fq = {fq} cw={cw}
XW OUT VSS cparasitic C=60f
.ends core

.subckt sub A B VSS lt=1n fq=5.5e9 cw=5u rarm=0.22
XL A B coil l={lt}
* Q at fq
+ fq={fq} $ the coil's own default is 5.5 GHz
XC A VSS cap_cmim w={cw} l={cw} m=1
Rarm A B {rarm}
.ends sub

.subckt coil A B l=1n fq=5.5e9
L1 A mid {l}
R1 mid B {2*3.14159265358979*fq*l/15}
.ends coil

.subckt orphan A VSS w=2u
XC A VSS cap_cmim w={w} l={cx} m=1
.ends orphan

.subckt expr A VSS w=2u
XC A VSS cap_cmim w={2*w} l={w} m=1
.ends expr

.subckt bare A VSS w=2u
XC A VSS cap_cmim w=w l={w} m=1
.ends bare

.subckt twice A B VSS
Xs1 A B VSS sub
Xs2 A B VSS sub
.ends twice
