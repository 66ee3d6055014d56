Design review of the Daulux plan
================================

The plan (Daulux architecture, revision 2) answers eight faults that the review of revision 1
found by reading and arithmetic. This table keeps, for each, the failing case, its severity, the
fix, the run that covers it, and what that run gave on the first transistor circuit. Every
result comes from the schematic with estimated wire loads, from ``signoff run
signoff/daulux.toml`` on this commit unless the row names a make target; none comes from an
extracted layout or from the model, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - #
     - failing case (revision 1)
     - severity
     - fix
     - test or run
     - result
   * - R1
     - RD shunts the core input, so Zt can never exceed A RD G_buf; zt_slow fell short at
       ss_hot and ff_cold, and the slow loop had no crossing.
     - blocker
     - RD 1.0 kohm; Rf 8.6 kohm slow and 8.6 kohm parallel 3.6 kohm fast (2.6 kohm); core
       input pairs widened to 48 and 64 um; stab_core prints 180 where abs(T) < 1.
     - ac at every corner; stab_core prints A and T at 10 MHz for both Rf.
     - zt_slow 69.49 dBohm worst (ss_hot), 72.04 at ff_cold; zt_fast 63.63 (ss_hot). A at 10
       MHz is 7.1 (ss_hot) to 9.4 (ss_cold), 8.3 at tt: **below the plan's A >= 12 at tt**
       (not a row); Zt is met with 3.6 dB of margin. T at 10 MHz: fast 1.81 (ss_hot) to 2.50
       (ff_cold), slow 0.78 (ss_hot) to 1.03 (ss_cold); pm_slow 119.2 deg worst. The core's
       output sits 64 mV above its input at tt (plan: equal), headroom kept for the buffer's
       tail at ss_cold, so about 25 uA of DC flows in the fast Rf.
   * - R2
     - The input pole, budgeted at ss_cold, falls at ss_hot where gm/Id drops; C_IN left out
       Cgs1 (1 + gm_B R_B) and MB's gate.
     - blocker
     - ss_hot is the bandwidth corner; MB widened to 80 um at 3 uA/um for gm/Id near 17.
     - stab_acg prints gm1, gm_B R_B and f1 at every corner; ac bw_fast at ss_hot.
     - gm1 4.54 mS, gm_B R_B 3.39, input conductance 15.0 mS, f1 5.4 GHz at ss_hot (ss_cold:
       5.13 mS, 4.17, 20.0 mS, 7.2 GHz). The 12 mS aim is met at every corner. f1 is read as
       the 3 dB fall of the input impedance from its 30 MHz value (benches/acg_input.sp):
       the boost's own lag makes the input partly inductive, so the plain RC formula does not
       apply. bw_fast 2.01 GHz at ss_hot.
   * - R3
     - A large CML buffer loads stage 2 inside the fast loop; a dense one loses its tail VDS
       under ripple.
     - major
     - buffer pair 120 um at 20 uA/um, 4.8 mA, 0.2 kohm loads: G_buf 0.84 at tt.
     - stab_core and ac with the real buffer as load; eye prints the buffer tail's VDS.
     - pm_fast 66.1 deg worst (ff_cold), 67.0 at ss_cold; fast-range peaking 2.1 to 3.5 dB.
       Buffer tail VDS under ripple: 127 mV minimum at ss_cold (aim 120 mV), 163 mV at
       ss_hot.
   * - R4
     - The planted DC-loop polarity fault passed function_tt; a dark start-up and a dark PWL
       start hid the loop's state.
     - major
     - fault aimed at pm_dc with stab_dc referenced to negative feedback; start-up with 100 uA
       on IN; PWL files start at the 100 uA average.
     - [[fault]] tests/faults/dc_loop_polarity.patch; startup at every corner.
     - With the fault planted, stab_dc reads pm_dc -104 deg at tt, -92 at ss_hot, -101 at
       ss_cold and -109 at ff_cold (worst of both ranges): the row fails at every corner and
       the faults check passes; the clean copy meets pm_dc (71.3 deg worst, ff_cold). The
       margin is read around the balanced operating point (failure notes, "A reversed DC loop read as stable": a reversed loop
       latches, and read 180 before). startup 5.28 us worst (ss_cold).
   * - R5
     - The DC loop's corner and loop gain contradicted each other; L0 = 3 left a third of the
       average current on the output.
     - major
     - the pair drives diode masters held at a mirrored current by a common-mode loop; pair gm
       18 x the masters' conductance; 1 Mohm and 10 pF floating at the sink gates.
     - stab_dc prints L0 and the closed-loop corner per range; chain prints its mean output.
     - L0 fast 10.6 (ss_hot) to 28.0 (ff_cold), slow 20.7 to 63.6. Closed-loop corner slow
       135 kHz (ss_hot) to 630 kHz (ff_cold): **above the plan's 500 kHz at ff_cold** (not a
       row; 396 kHz at tt). Chain mean over the last period: fast 5.0 to 8.2 mV, slow 3.2 to
       5.4 mV (worst ss_hot).
   * - R6
     - The optional rppd sink and pMOS drain source moved the core input out of saturation
       at ff_cold and with the average current.
     - major
     - both dropped: a degenerated nMOS sink steered by the DC loop.
     - ``make review-op``: the chain's .op at ss_cold and ff_cold, dark and at 100 uA.
     - ss_cold: M1 353 / 298 uA (dark / lit), V(IN) 0.249 / 0.261 V, V(X) 0.703 / 0.751 V;
       ff_cold: 443 / 387 uA, 0.517 / 0.528 V, 0.925 / 0.963 V. The 50 uA common-mode half
       moves X by 48 mV at ss_cold (**plan: 35 mV**). Out of saturation by the models' VDSAT
       at ss_cold: the input sinks (VDS 0.16 V), the core's stage-1 tail and the buffer tail
       (0.13 V), the DC loop's common-mode pair and tail; at ff_cold only the common-mode
       loop's tail (0.22 V against 0.23 V). Open for the corner work.
   * - R7
     - Noise at ss_hot reached 22 to 25 pA/rtHz with RD at 0.71 kohm.
     - major
     - RD 1.0 kohm, ss_hot budget; the noise bench prints each device's share once.
     - noise at every corner.
     - 16.01 pA/rtHz at ss_hot (limit 22; the stretch goal of 15 is missed there), 13.92 at
       tt. Largest shares at ss_hot: MB 14.8 % a half, RD 6.6 %, the sinks 5.9 %; the rppd
       resistors make noise in .noise (RD, RB and the sink degeneration are listed).
   * - R8
     - Supply gain through IN and C_PD with MB and RB mismatch, 0.063 to 0.076 V/V.
     - major
     - MB 21 um2 of gate, RB 4 um by 11.7 um; the halves interleaved once drawn.
     - psrr with 12 samples at every corner, printing the worst sample's frequency;
       ``make review-rb``: one half's RB 5 % high at tt.
     - 0.059 V/V worst (ss_cold sample 5, at 1 MHz); at ff_cold the worst is at 1 GHz (0.058).
       With RB 5 % high on the dummy half: 0.084 V/V at 1 GHz, slow range, tt (no mismatch).
       The stretch goal of 0.03 is missed.
