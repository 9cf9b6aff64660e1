* a cell with a line that is no netlist line
.subckt top PAD VDD VSS
XD1 VDD PAD VSS diodevss_2kv m=2
= PAD VSS 1k
.ends top
