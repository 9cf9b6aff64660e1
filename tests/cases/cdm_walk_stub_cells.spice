* Stand-ins for the drawn ESD cells (tests/cdmdeck.test), so that the walk of
* spice/aretank.spice and spice/aretank58.spice reaches kit ESD cells without
* the built netlists: pad_diodes with a down- and an up-diode, gate_clamp with a
* down-diode.
.subckt pad_diodes PAD VDD VSS
XDN VSS PAD VSS diodevss_2kv m=6
XDU VSS PAD VSS diodevdd_2kv m=9
.ends pad_diodes
.subckt gate_clamp G D VDD VSS
XDG VDD G VSS diodevss_2kv m=2
.ends gate_clamp
