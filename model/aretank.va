// aretank.va: the small-signal behavioural view of aretank, the LNA whose
// input ESD clamps sit behind a trimmed parallel LC tank: the 5.5 GHz product
// (spice/aretank.spice) and its 5.8 GHz variant aretank58
// (spice/aretank58.spice), one module for both, each product its own card.
//
// A linear, continuous-time model for the receive chain's designers: gain and
// input match against frequency and trim code. It reads like the circuit
// (the top cell, aretank_core, protect.spice, lna.spice and the six leaf
// cells): every element of the SPICE levels is an element here, and each leaf
// cell is the admittance that a block run of that cell gives at the product's
// centre frequency f0, at the corner, on the drawn cell's extraction.
// benches/model.tcl runs those block runs and writes every parameter on a
// .model card for its run, the values of the coils, the undrawn passives and
// rarm resolved through the levels' parameters as the top cell gives them.
//
// Element forms, as the block runs read them at w0 = 2*pi*f0:
//   a MIM (cap_cmim)          series R and C                 (NAME_r, NAME_c)
//   a resistor (rppd), a wire load (cparasitic), a pad
//                             G in parallel with C           (NAME_g, NAME_c)
//   an element between two signal nodes also has a shunt G and C to VSS at
//   each end                                                (NAME_g1 NAME_c1, NAME_g2 NAME_c2)
//   a plain resistor of a level (the clamps' rcl, the pad arm's rarm)
//                             its level's parameter, resolved (rcl, rarm)
//   a coil (spice/coil.spice) L with R = 2*pi*fq*L/15 (Q = 15 at fq), the same
//                             at DC: V = L dI/dt + R I       (NAME_l; fq)
//   a leaf cell's port        G in parallel with C, read at the port's bias
//
// fq, the frequency at which every coil's Q is 15, is a parameter of the card
// (default 5.5e9), from the same place as coil.spice's: the fq that the top
// cell gives aretank_core (5.5 GHz for aretank, 5.8 GHz for aretank58). The
// coils' equation is model/coil.vams, shared with the known-answer test of one
// coil's R (tests/coil.test). The model once compiled 5.5 GHz into every
// coil's R (a macro W0 = 2*pi*5.5 GHz); W0 was used in the four coils' R and
// nowhere else, so it is gone: every other element is read at f0 by the block
// runs and enters only through the card's values.
//
// The model has no bias solution of its own (the LNA core is its admittance
// matrix at the bias of the lna level); its DC paths only hold the nodes.
//
// Parameter prot selects the view (as the rf bench's link does):
//   1  the product: the protection (tank, bank, clamps, X node) on the pad
//   0  the same LNA without protection (the protection unlinked from the pad)
//   2  the usual protection, for reference: the same clamps on the pad through
//      their series resistance rcl_ref, with no tank, no Cx, no bleed
// pad_diodes, the pad's shunt arm, is the lna level's (the input match's shunt
// C), behind the arm's wiring R (Rarm) from the pad, so it stays on the pad in
// all three views.

`include "disciplines.vams"
`include "constants.vams"
`include "coil.vams"

module aretank(RFIN, RFOUT, VDD, VSS, IREF, TRIM2, TRIM1, TRIM0);
    inout RFIN, RFOUT, VDD, VSS, IREF, TRIM2, TRIM1, TRIM0;
    electrical RFIN, RFOUT, VDD, VSS, IREF, TRIM2, TRIM1, TRIM0;
    // protect: P the tank's pad side, X the tank node, XC the clamps behind rcl,
    // N0..N2 the units' inner nodes; XR the reference clamps (prot = 2)
    electrical P, X, XC, N0, N1, N2, XR;
    // lna: PA the pad arm's end (pad_diodes) behind Rarm, A between Cb and Lg,
    // G the gate, S the source, D the cascode's drain
    electrical PA, A, G, S, D;
    // inner nodes of the MIMs' series R and C
    electrical ib, ix, io, ip, idc;
    branch (P, X) b_lt;
    branch (A, G) b_lg;
    branch (S, VSS) b_ls;
    branch (VDD, D) b_ld;

    (* type="instance" *) parameter integer prot = 1 from [0:2];
    parameter real vs = 0.05 from (0:0.1];      // width of a switch's on/off step in V(TRIMk)
    parameter real rdc = 1e9 from (0:inf);      // DC path of a unit's inner node
    parameter real glink = 1e3 from (0:inf);    // a closed link (1 mohm)
    parameter real gopen = 1e-12 from (0:inf);  // an open link (1 Tohm)
    // the frequency at which every coil's Q is 15 (spice/coil.spice's fq), from
    // the top cell's parameters: 5.5e9 for aretank, 5.8e9 for aretank58
    parameter real fq = 5.5e9 from (0:inf);

    // ---- aretank_core: pads (estimated loads) and the power clamp ----
    parameter real pad_rfin_g = 0, pad_rfin_c = 0;
    parameter real pad_vdd_g = 0, pad_vdd_c = 0;
    parameter real pad_iref_g = 0, pad_iref_c = 0;
    parameter real pad_t2_g = 0, pad_t2_c = 0;
    parameter real pad_t1_g = 0, pad_t1_c = 0;
    parameter real pad_t0_g = 0, pad_t0_c = 0;
    parameter real pclamp_g = 0, pclamp_c = 0;            // power_clamp, VDD to VSS
    // ---- protect: the tank ----
    parameter real lt_l = 1e-9 from (0:inf);              // Lt
    parameter real cwpad_g = 0, cwpad_c = 0;              // wire load of the tank's pad side
    // trim_bank: C0 with its loss, the units (Cu in series with the switch: Ron
    // closed, Coff open), the bank's own C and G to VSS at each side, the TRIM
    // pins' weak pulls (Thevenin: rpull to fpull*VDD)
    parameter real bank_c0 = 0, bank_g0 = 0;
    parameter real cu2 = 1e-15 from (0:inf), cu1 = 1e-15 from (0:inf), cu0 = 1e-15 from (0:inf);
    parameter real ron2 = 1 from (0:inf), ron1 = 1 from (0:inf), ron0 = 1 from (0:inf);
    parameter real coff2 = 1e-15 from (0:inf), coff1 = 1e-15 from (0:inf), coff0 = 1e-15 from (0:inf);
    // the bank's own G and C to VSS at the pad side (a) and the tank node (b)
    // with every switch open, and the change each unit's switch makes when
    // closed (its drain junction shorted to the tank node, its bias moved)
    parameter real bank_ga = 0, bank_ca = 0, bank_gb = 0, bank_cb = 0;
    parameter real dga2 = 0, dca2 = 0, dga1 = 0, dca1 = 0, dga0 = 0, dca0 = 0;
    parameter real dgb2 = 0, dcb2 = 0, dgb1 = 0, dcb1 = 0, dgb0 = 0, dcb0 = 0;
    parameter real rpull2 = 1e6 from (0:inf), rpull1 = 1e6 from (0:inf), rpull0 = 1e6 from (0:inf);
    parameter real fpull2 = 1, fpull1 = 0, fpull0 = 0;
    // ---- protect_xnode: clamps, Cx, bleed, wire ----
    parameter real rcl = 1e-3 from (0:inf);               // the clamps' series resistance
    parameter real rcl_ref = 1e-3 from (0:inf);           // the same, for the reference (prot = 2)
    parameter real clp_g = 0, clp_c = 0;                  // esd_clamps, X to VDD (up-diode)
    parameter real cln_g = 0, cln_c = 0;                  // esd_clamps, X to VSS (down-diode)
    parameter real cx_r = 1e-3 from (0:inf), cx_c = 0;    // Cx
    parameter real rb_g = 0, rb_c = 0;                    // the bleed Rb
    parameter real cwx_g = 0, cwx_c = 0;                  // wire load of X
    // ---- lna ----
    parameter real rarm = 0.22 from (0:inf);              // Rarm, the pad arm's wiring, pad to PA
    parameter real pd_g = 0, pd_c = 0;                    // pad_diodes at PA (VDD an AC ground)
    parameter real cb_r = 1e-3 from (0:inf), cb_c = 1e-12;// Cb, pad to A
    parameter real cb_g1 = 0, cb_c1 = 0, cb_g2 = 0, cb_c2 = 0;
    parameter real lg_l = 1e-9 from (0:inf);              // Lg
    parameter real rbias_g = 0, rbias_c = 0;              // RB, IREF to G
    parameter real rbias_g1 = 0, rbias_c1 = 0, rbias_g2 = 0, rbias_c2 = 0;
    parameter real cwg_g = 0, cwg_c = 0, cws_g = 0, cws_c = 0;
    parameter real cwd_g = 0, cwd_c = 0, cwb_g = 0, cwb_c = 0;
    parameter real ls_l = 1e-9 from (0:inf);              // Ls
    parameter real ld_l = 1e-9 from (0:inf);              // Ld
    parameter real gcg_g = 0, gcg_c = 0;                  // gate_clamp at G, to VSS
    parameter real gcd_g = 0, gcd_c = 0;                  // gate_clamp at D, to VDD
    parameter real gcx_g = 0, gcx_c = 0;                  // gate_clamp from G to D (its wiring)
    parameter real co_r = 1e-3 from (0:inf), co_c = 1e-13;// Co, D to OUT
    parameter real co_g1 = 0, co_c1 = 0, co_g2 = 0, co_c2 = 0;
    parameter real cp_r = 1e-3 from (0:inf), cp_c = 0;    // Cp, OUT to VSS
    parameter real ro_g = 0, ro_c = 0;                    // Ro, OUT to VSS
    parameter real cdec_r = 1e-3 from (0:inf), cdec_c = 0;// supply decap
    // lna_core: its admittance matrix at G, S, D and BIAS (= IREF), each term
    // G + jwC (y_ij: current into port i per volt at port j, others held)
    parameter real ygg_g = 0, ygg_c = 0, ygs_g = 0, ygs_c = 0, ygd_g = 0, ygd_c = 0, ygb_g = 0, ygb_c = 0;
    parameter real ysg_g = 0, ysg_c = 0, yss_g = 0, yss_c = 0, ysd_g = 0, ysd_c = 0, ysb_g = 0, ysb_c = 0;
    parameter real ydg_g = 0, ydg_c = 0, yds_g = 0, yds_c = 0, ydd_g = 0, ydd_c = 0, ydb_g = 0, ydb_c = 0;
    parameter real ybg_g = 0, ybg_c = 0, ybs_g = 0, ybs_c = 0, ybd_g = 0, ybd_c = 0, ybb_g = 0, ybb_c = 0;

    real s2, s1, s0, vg, vsrc, vd, vb;

    analog begin
        // the switches' states, smooth in the pin voltage (1 closed, 0 open)
        s2 = 0.5*(1.0 + tanh((V(TRIM2, VSS) - 0.5*V(VDD, VSS))/vs));
        s1 = 0.5*(1.0 + tanh((V(TRIM1, VSS) - 0.5*V(VDD, VSS))/vs));
        s0 = 0.5*(1.0 + tanh((V(TRIM0, VSS) - 0.5*V(VDD, VSS))/vs));

        // ---- pads and the power clamp ----
        I(RFIN, VSS) <+ pad_rfin_g*V(RFIN, VSS) + ddt(pad_rfin_c*V(RFIN, VSS));
        I(VDD, VSS)  <+ pad_vdd_g*V(VDD, VSS) + ddt(pad_vdd_c*V(VDD, VSS));
        I(IREF, VSS) <+ pad_iref_g*V(IREF, VSS) + ddt(pad_iref_c*V(IREF, VSS));
        I(TRIM2, VSS) <+ pad_t2_g*V(TRIM2, VSS) + ddt(pad_t2_c*V(TRIM2, VSS));
        I(TRIM1, VSS) <+ pad_t1_g*V(TRIM1, VSS) + ddt(pad_t1_c*V(TRIM1, VSS));
        I(TRIM0, VSS) <+ pad_t0_g*V(TRIM0, VSS) + ddt(pad_t0_c*V(TRIM0, VSS));
        I(VDD, VSS)  <+ pclamp_g*V(VDD, VSS) + ddt(pclamp_c*V(VDD, VSS));

        // ---- protect, joined to the pad (prot = 1) or not (prot = 0) ----
        I(RFIN, P) <+ (prot == 1 ? glink : gopen)*V(RFIN, P);
        I(P, VSS) <+ cwpad_g*V(P, VSS) + ddt(cwpad_c*V(P, VSS));
        // the tank: Lt, a coil of Q = 15 at fq ...
        `COIL(b_lt, lt_l, fq);
        // ... in parallel with trim_bank: C0, and the units Cu2 (4 Cu), Cu1 (2 Cu), Cu0 (Cu)
        I(P, X) <+ bank_g0*V(P, X) + ddt(bank_c0*V(P, X));
        I(P, N2) <+ ddt(cu2*V(P, N2));
        I(N2, X) <+ s2*V(N2, X)/ron2 + (1.0 - s2)*ddt(coff2*V(N2, X));
        I(P, N1) <+ ddt(cu1*V(P, N1));
        I(N1, X) <+ s1*V(N1, X)/ron1 + (1.0 - s1)*ddt(coff1*V(N1, X));
        I(P, N0) <+ ddt(cu0*V(P, N0));
        I(N0, X) <+ s0*V(N0, X)/ron0 + (1.0 - s0)*ddt(coff0*V(N0, X));
        I(N2, VDD) <+ V(N2, VDD)/rdc;
        I(N1, VDD) <+ V(N1, VDD)/rdc;
        I(N0, VDD) <+ V(N0, VDD)/rdc;
        I(P, VSS) <+ (bank_ga + s2*dga2 + s1*dga1 + s0*dga0)*V(P, VSS)
                   + ddt((bank_ca + s2*dca2 + s1*dca1 + s0*dca0)*V(P, VSS));
        I(X, VSS) <+ (bank_gb + s2*dgb2 + s1*dgb1 + s0*dgb0)*V(X, VSS)
                   + ddt((bank_cb + s2*dcb2 + s1*dcb1 + s0*dcb0)*V(X, VSS));
        // the TRIM pins' weak pulls (an open pin reads code 4)
        I(TRIM2, VSS) <+ (V(TRIM2, VSS) - fpull2*V(VDD, VSS))/rpull2;
        I(TRIM1, VSS) <+ (V(TRIM1, VSS) - fpull1*V(VDD, VSS))/rpull1;
        I(TRIM0, VSS) <+ (V(TRIM0, VSS) - fpull0*V(VDD, VSS))/rpull0;
        // X: the clamps behind rcl, Cx, the bleed Rb, the wire
        I(X, XC) <+ V(X, XC)/rcl;
        I(XC, VDD) <+ clp_g*V(XC, VDD) + ddt(clp_c*V(XC, VDD));
        I(XC, VSS) <+ cln_g*V(XC, VSS) + ddt(cln_c*V(XC, VSS));
        I(X, ix) <+ V(X, ix)/cx_r;
        I(ix, VSS) <+ ddt(cx_c*V(ix, VSS));
        I(X, VSS) <+ rb_g*V(X, VSS) + ddt(rb_c*V(X, VSS));
        I(X, VSS) <+ cwx_g*V(X, VSS) + ddt(cwx_c*V(X, VSS));

        // ---- the reference (prot = 2): the same clamps on the pad, no tank ----
        I(RFIN, XR) <+ (prot == 2 ? 1.0/rcl_ref : gopen)*V(RFIN, XR);
        I(XR, VDD) <+ clp_g*V(XR, VDD) + ddt(clp_c*V(XR, VDD));
        I(XR, VSS) <+ cln_g*V(XR, VSS) + ddt(cln_c*V(XR, VSS));

        // ---- lna ----
        // Rarm, the pad arm's wiring from the pad to its diodes (an estimate)
        I(RFIN, PA) <+ V(RFIN, PA)/rarm;
        // pad_diodes, the pad's shunt arm (the match's shunt C): the down-diodes
        // and the up-diodes to VSS, junction C with its loss and the cell's wiring
        I(PA, VSS) <+ pd_g*V(PA, VSS) + ddt(pd_c*V(PA, VSS));
        // Cb, pad to A
        I(RFIN, ib) <+ V(RFIN, ib)/cb_r;
        I(ib, A) <+ ddt(cb_c*V(ib, A));
        I(RFIN, VSS) <+ cb_g1*V(RFIN, VSS) + ddt(cb_c1*V(RFIN, VSS));
        I(A, VSS) <+ cb_g2*V(A, VSS) + ddt(cb_c2*V(A, VSS));
        // Lg, A to G
        `COIL(b_lg, lg_l, fq);
        // RB, IREF (the mirror node) to G
        I(IREF, G) <+ rbias_g*V(IREF, G) + ddt(rbias_c*V(IREF, G));
        I(IREF, VSS) <+ rbias_g1*V(IREF, VSS) + ddt(rbias_c1*V(IREF, VSS));
        I(G, VSS) <+ rbias_g2*V(G, VSS) + ddt(rbias_c2*V(G, VSS));
        // wire loads of G, S, D and the bias node
        I(G, VSS) <+ cwg_g*V(G, VSS) + ddt(cwg_c*V(G, VSS));
        I(S, VSS) <+ cws_g*V(S, VSS) + ddt(cws_c*V(S, VSS));
        I(D, VSS) <+ cwd_g*V(D, VSS) + ddt(cwd_c*V(D, VSS));
        I(IREF, VSS) <+ cwb_g*V(IREF, VSS) + ddt(cwb_c*V(IREF, VSS));
        // gate_clamp: at G, the down-diode and the two-diode string to VSS; at D,
        // the diode DD to VDD; between G and D, the drawn cell's wiring C
        I(G, VSS) <+ gcg_g*V(G, VSS) + ddt(gcg_c*V(G, VSS));
        I(D, VDD) <+ gcd_g*V(D, VDD) + ddt(gcd_c*V(D, VDD));
        I(G, D)   <+ gcx_g*V(G, D) + ddt(gcx_c*V(G, D));
        // lna_core: M1, the cascode M2 and the mirror Mb, as their admittance matrix
        vg = V(G, VSS); vsrc = V(S, VSS); vd = V(D, VSS); vb = V(IREF, VSS);
        I(G, VSS) <+ ygg_g*vg + ygs_g*vsrc + ygd_g*vd + ygb_g*vb
                   + ddt(ygg_c*vg + ygs_c*vsrc + ygd_c*vd + ygb_c*vb);
        I(S, VSS) <+ ysg_g*vg + yss_g*vsrc + ysd_g*vd + ysb_g*vb
                   + ddt(ysg_c*vg + yss_c*vsrc + ysd_c*vd + ysb_c*vb);
        I(D, VSS) <+ ydg_g*vg + yds_g*vsrc + ydd_g*vd + ydb_g*vb
                   + ddt(ydg_c*vg + yds_c*vsrc + ydd_c*vd + ydb_c*vb);
        I(IREF, VSS) <+ ybg_g*vg + ybs_g*vsrc + ybd_g*vd + ybb_g*vb
                   + ddt(ybg_c*vg + ybs_c*vsrc + ybd_c*vd + ybb_c*vb);
        // Ls, S to VSS; Ld, VDD to D
        `COIL(b_ls, ls_l, fq);
        `COIL(b_ld, ld_l, fq);
        // output tap: Co, D to OUT; Cp and Ro, OUT to VSS
        I(D, io) <+ V(D, io)/co_r;
        I(io, RFOUT) <+ ddt(co_c*V(io, RFOUT));
        I(D, VSS) <+ co_g1*V(D, VSS) + ddt(co_c1*V(D, VSS));
        I(RFOUT, VSS) <+ co_g2*V(RFOUT, VSS) + ddt(co_c2*V(RFOUT, VSS));
        I(RFOUT, ip) <+ V(RFOUT, ip)/cp_r;
        I(ip, VSS) <+ ddt(cp_c*V(ip, VSS));
        I(RFOUT, VSS) <+ ro_g*V(RFOUT, VSS) + ddt(ro_c*V(RFOUT, VSS));
        // supply decap
        I(VDD, idc) <+ V(VDD, idc)/cdec_r;
        I(idc, VSS) <+ ddt(cdec_c*V(idc, VSS));
    end
endmodule
