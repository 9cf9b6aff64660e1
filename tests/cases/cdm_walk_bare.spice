* a kit ESD diode model used outside its cell: a junction the walk would miss
.subckt top PAD VDD VSS
XD1 VDD PAD VSS diodevss_2kv m=2
D2 VSS PAD diodevss_mod area=35
.ends top
