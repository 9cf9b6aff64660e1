* the cells of cdm_walk_top.spice, in lower and upper case
.subckt branch A B VSS
XL a mid VSS leaf $ the leaf at depth two
R1 mid B 10
.ends branch
.SUBCKT LEAF IN OUT VSS
XD1 OUT IN VSS diodevdd_2kv M = 6
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ENDS LEAF
