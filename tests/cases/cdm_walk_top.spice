* A small hierarchy for the walk of the kit's ESD junctions
* (tests/cdmdeck.test): top holds a pad cell directly, a wire load, and two
* instances of branch, whose leaf holds a kit cell at depth three with m.
.include cdm_walk_cells.spice
.subckt top PAD VDD VSS
XPAD VDD PAD VSS diodevss_4kv m=4
XCw PAD VSS cparasitic C=10f
XB1 PAD VDD VSS branch
XB2 VDD PAD VSS
+ branch
.ends top
