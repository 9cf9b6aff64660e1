Design review of aretank
========================

The plan was reviewed before design work, by reading and arithmetic, against the
specification and the locked limits; later readings added cases. Each finding below is
a failing case that could be shown. Figures in the last column name their run:
"signoff run" is ``signoff run signoff/aretank.toml`` of 2026-12-22 (schematic, five
corners, 20 mismatch samples at tt, run by ``make test`` on a clean clone), the run
that the README's results table comes from; "mim sweep" is ``make mim-sweep`` of the
same day (doc/runs/mim_sweep.md, the per-point table); block benches are ``signoff sim signoff/aretank.toml BENCH --corner tt``.

Status: *covered* means that the named row or run exists and holds now; *open* means
that a row or run shows the case and it stands in signoff/pending; *stage 2* or
*stage 3* means that the part that covers it is not built yet and is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - F1
     - The switched bank's loss was left out of the tank's Q: with 4 ps of Ron·Cu and
       30 % of C switched, Rp falls to about 256 ohm at code 7, ff_hot, MIM low:
       |Z_ESD| under 260 ohm and penalty over 0.8 dB.
     - serious
     - Rp budgeted as coil and bank in parallel; bank switches sized for a small
       Ron·Cu; switch off-state C counted in the trim span.
     - *Covered*: rows zesd (357–422 ohm) and penalty (0.436–0.468 dB) at every
       corner, signoff run. Block bench protect_codes prints |Z| and Re Y_ESD for the
       eight codes (tt: |Z| 193–458 ohm, Re Y_ESD 2.03–2.37 mS).
   * - F2
     - The highest-S21 code is not the tank's resonance: the search tunes the whole
       input, and with a few pF at X it walks to the last code, where |Z_ESD| falls
       to about 240 ohm.
     - serious
     - Cx, a MIM from X to VSS, with the clamps gives X well over 5 pF (protect_codes,
       tt: 10.7 pF), so the pick stays near resonance; switch gates float at RF
       through 20 kohm or more.
     - *Covered* for the exact pick: row zesd at every corner; the rf bench prints the
       |Z|-peak code, its |Z| and Re Y_ESD beside the pick. The pick still lands one
       code below the peak (R1): *stage 2*.
   * - F3
     - Two LNA instances with independent mismatch draws, a one-finger mirror device
       and a re-parse between codes make the mismatch penalty row measure the draw,
       not the tank.
     - serious
     - One instance, the protection joined through a bench link set by ``alter``;
       codes by ``alter`` on the TRIM sources; Mb of three fingers (M1:Mb = 56:3).
     - *Covered*: row link_closed_zero (link closed in both states: 0.00 dB in all 5
       samples); the rf bench stops if M1's current differs between cases of one
       sample; row penalty_mismatch 0.457–0.460 dB over 20 samples, signoff run.
   * - F4
     - The clamps' junctions turn linear above the model's IMAX, and a small power
       clamp drops 2 V: the pad goes over 4 V in a 1 kV PS zap.
     - serious
     - Clamps of 300 copies of 2 fingers (each under IMAX), power clamp 3000 um.
     - *Covered*: row hbm, 2.52–2.89 V at the input gate, signoff run; the hbm bench
       prints the coil, diode and clamp drops (tt: 1.46, 1.16, 0.92 V).
   * - F5
     - Only the PS mode was simulated; in ND mode the chain stands across M1's gate
       to drain.
     - serious
     - hbm bench runs NS, ND, PD and VDD–VSS too, printing each worst thin-oxide
       voltage.
     - *Covered*: rows hbm_oxide_ns 2.09, hbm_oxide_nd 2.66, hbm_oxide_pd 1.72,
       hbm_oxide_vddvss 1.39 V, worst over the corners, signoff run.
   * - F6
     - An open TRIM pin lets a switch gate drift to mid-rail; a half-on unit loads the
       tank and costs 1.3 dB.
     - moderate
     - Weak pulls to code 4 on the TRIM pins, switch gates through 20 kohm or more.
     - *Covered*: row penalty_open_pins 0.456–0.555 dB (at most 0.8); |Z_ESD| with the
       pins open printed, 212–395 ohm, signoff run.
   * - F7
     - A bonded RFOUT has no ESD path.
     - moderate
     - RFOUT is an on-chip port into the next stage, not bonded.
     - Stated in the README's ports; the datasheet states it as a condition of use
       (*stage 3*).
   * - F8
     - The function bench at RF time steps over the whole 10 us ramp takes minutes a
       corner.
     - moderate
     - 1 ns steps over the ramp, RF steps over the tone window only.
     - *Covered*: CI prints each bench's time (tests/cputime.tcl): function 48.3 s
       for its five runs, signoff run.
   * - F9
     - With Co and Cb open at 0.1 GHz there is no loss, and Rollett |Δ| reaches
       0.98–0.999.
     - moderate
     - X bleed resistor about 1 kohm to VSS; Ro 1.5 kohm from RFOUT to VSS.
     - *Covered*: rows stability_delta 0.971–0.980 (its peak is at 20 GHz, R4) and
       stability_k at least 2.74, every code and corner, signoff run.
   * - F10
     - A model bank of ideal C(code) misses the switch loss, about 0.3 dB of the
       0.5 dB agreement.
     - moderate
     - Model units carry Ron (on) or off-state C (off), fitted from a trim_bank run.
     - Row model, *stage 3*.
   * - F11
     - S21 sees the tank only to second order, so a tester whose readings differ by a
       few hundredths of a dB may pick a code far from the |Z| peak, where |Z_ESD| is
       under 260 ohm, while every row (read at the exact pick) passes.
     - serious
     - A stated production repeatability, the trimmed rows held over every code a
       tester may pick, Rp of at least 500 ohm and the pad's susceptance aimed so
       that the pick lands on the peak: *stage 2*.
     - *Open*: row zesd_pickable (codes within 0.05 dB of the best) reads 152.6 ohm
       at ff_cold, 235.8 at tt, signoff run; in signoff/pending.
   * - F12
     - The corners try three MIM values; a part whose resonance falls between codes,
       or whose MIM does not follow its MOS corner, has a detune the corners never
       show.
     - serious
     - Half a code in the detune budget; the bank's span centred; a MIM sweep as a
       row of the project's own configuration: *stage 2*.
     - *Open*: row zesd_mim (the rf bench with cap_carea swept at each corner, points
       in parallel): with the exact pick |Z_ESD| falls to 208.7 ohm (ss_cold MOS, MIM
       −7.5 %) and 245.1 ohm (ss_hot, −8.75 %) while row zesd holds at the five
       corners; signoff run, and per point in the mim sweep; in signoff/pending.
   * - F13
     - No configuration holds the extracted core to the RF rows, and DRC and LVS are
       not gated: a release could carry schematic figures.
     - serious
     - Each drawn cell's layout key in signoff/aretank.toml, so that every locked row
       runs extracted, and a configuration of kind analog a cell: *stage 2*.
     - Not built yet: signoff/pending (layout_*, extracted_rows); every figure now
       says "on the schematic".
   * - R1
     - The pick is one code below the |Z| peak at every corner, and the ss corners
       pick code 0, the end of the bank.
     - serious
     - Bank centred, the pad's susceptance aimed: *stage 2*.
     - *Open*: the rf bench prints code and zpeak_code (tt: 2 and 3); mim sweep.
   * - R2
     - NF penalty 0.55 dB at ff_hot against the 0.5 dB stretch.
     - moderate
     - Rp is the lever: *stage 2*.
     - *Open*: stretch row nf_penalty 0.551 dB at ff_hot, signoff run; in
       signoff/pending (nf_penalty_stretch).
   * - R3
     - PSP's junction has no series resistance, so the HBM figure carries none for
       the drawn clamps.
     - moderate
     - The drawn clamps' well and diffusion resistance added to the hbm bench as a
       labelled estimate: *stage 2*.
     - Not built yet: signoff/pending (layout_esd_clamps).
   * - R4
     - Rollett |Δ| peaks at 0.97–0.98.
     - none
     - Not a fault: the peak is at 20 GHz, the top of the sweep, where both ports
       reflect and S21 is about −30 dB, and K is far above 1 there.
     - Row stability_delta, signoff run (at most 0.980). Read from that run's rf data
       at codes 0 and 7, at tt, ss_cold and ff_hot: |Δ| peaks at 20 GHz (0.971–0.980),
       where K is 7.7–10.5 and S21 −27.8 to −30.5 dB.
