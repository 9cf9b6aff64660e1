* a cell without any kit ESD diode
.subckt top PAD VDD VSS
XM1 PAD VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
R1 PAD VSS 1k
.ends top
