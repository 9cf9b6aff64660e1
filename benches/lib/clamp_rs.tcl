# clamp_rs.tcl: the input clamps' series resistance, for the benches that put
# it in series with both clamps at X (spice/protect.spice, parameter rcl).
#
# The kit's junction model (PSP) has no series resistance and the
# capacitance-only extraction does not give one, so this is an estimate from
# the drawn clamps (doc/layout_esd.md): well, diffusion, contacts and straps,
# 0.57 ohm, the larger of the two clamps' upper bounds (Dn; the wells at the
# kit's 3 kohm/sq well figure). With the kit's ESD diode scaled in place of the
# well figure it would be 0.13 to 0.15 ohm. A labelled estimate, not an
# extraction.
set clamp_rs_est 0.57
