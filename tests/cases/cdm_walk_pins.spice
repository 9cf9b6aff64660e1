* a kit ESD cell with two nodes, not three
.subckt top PAD VDD VSS
XD1 PAD VSS diodevss_2kv m=2
.ends top
