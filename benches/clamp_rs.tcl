# clamp_rs.tcl: the clamps' series resistance (well, diffusion and straps),
# which the kit's junction model lacks and a C-only extraction does not give:
# an estimate from the drawn clamps (doc/layout_esd.md), 0.57 ohm, the larger of
# the two clamps' upper bounds. It is a labelled estimate, not an extraction.
set clamp_rs_est 0.57
