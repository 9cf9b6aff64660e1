* a cell left open: its .ends is missing
.subckt top PAD VDD VSS
XD1 VDD PAD VSS diodevss_2kv m=2
