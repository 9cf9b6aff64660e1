// coil.vams: the equation of every coil of aretank's Verilog-A model, the same
// as spice/coil.spice's: an inductor L with a series resistance that gives
// Q = 15 at the frequency fq, kept at DC too,
//   V = L dI/dt + R I,   R = 2*pi*fq*L/15.
// model/aretank.va takes its four coils (Lt, Lg, Ls, Ld) from here, with fq the
// card's parameter; tests/cases/coil.va takes the same lines for the known-answer
// test of one coil's R against spice/coil.spice (tests/coil.test).
// Needs constants.vams (`M_PI) and disciplines.vams, included before it.

`define COIL_Q 15.0
// R of a coil of l henry whose Q is 15 at fq hertz
`define COIL_R(l, fq) (2.0*`M_PI*(fq)*(l)/`COIL_Q)
// the coil on branch br
`define COIL(br, l, fq) V(br) <+ (l)*ddt(I(br)) + `COIL_R(l, fq)*I(br)
