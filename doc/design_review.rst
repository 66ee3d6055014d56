Design review of the Daulux plan
================================

The plan (Daulux architecture, revisions 2 and 3) answers the faults that the reviews of
revisions 1 and 3 found by reading and arithmetic (R1 to R13 here; R11 to R13 concern the model
and its fault), and the corner work on the first chain added its own findings (C1 to C5). The
review of revision 4 (margin and the overload mode) found R14 to R18, in the second table. Each
row keeps the failing case, its severity, the fix, the run that covers it, and what that run
gave. The results of R1 to R13 and C1 to C4 are those of ``signoff run signoff/daulux.toml`` on
the revision 3 chain, when each was closed, with the ACG and the TIA core on their extracted
layouts (capacitance only) and the DC loop, the buffer and the bias on the schematic with
estimated wire loads; R11 to R13 give the model bench's figures of that run and the long
records of ``make records`` (estimates from the model, doc/records.md). The margin step and
the overload mode changed the ACG, the core's feedback and tails and the bias since; the
second table gives the figures of ``make signoff`` on the revision 4 chain, and where an earlier
row's figure moved, R18 says so. The review of revision 5 (every block drawn, one macro) found
R19 to R23 and the landed overload mode's runs R24, in the third table, with the figures of CI's
run on the whole drawn design.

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
     - zt_slow 70.95 dBohm worst (ss_hot), zt_fast 63.13 (ss_hot). A at 10 MHz is 7.4
       (ss_hot) to 9.4 (ss_cold and ff_cold), 8.3 at tt: **below the plan's A >= 12 at tt**
       (not a row). T at 10 MHz: fast 2.15 (ss_hot) to 2.93 (ff_cold), slow 0.74 to 0.95;
       pm_slow 123.9 deg worst. Rf is now 10 kohm slow and about 2.2 kohm fast.
   * - R2
     - The input pole, budgeted at ss_cold, falls at ss_hot where gm/Id drops; C_IN left out
       Cgs1 (1 + gm_B R_B) and MB's gate.
     - blocker
     - ss_hot is the bandwidth corner; MB widened to 80 um at 3 uA/um for gm/Id near 17.
     - stab_acg prints gm1, gm_B R_B and f1 at every corner; ac bw_fast at ss_hot.
     - With the ACG at 0.3 mA (R6) and drawn: gm_B R_B 2.88 from node voltages (R10), input
       conductance 12.5 mS, f1 4.23 GHz at ss_hot (ss_cold: 3.57, 16.8 mS, 5.70 GHz). The
       conductance is 4% above the plan's 12 mS aim at ss_hot; f1, read as the 3 dB fall of
       the input impedance from its 30 MHz value (benches/acg_input.sp), is 1.7 times the
       plan's 2.6 GHz. bw_fast 1.785 GHz at ss_hot (limit 1.75).
   * - R3
     - A large CML buffer loads stage 2 inside the fast loop; a dense one loses its tail VDS
       under ripple.
     - major
     - buffer pair 120 um at 20 uA/um, 4.8 mA, 0.2 kohm loads: G_buf 0.84 at tt.
     - stab_core and ac with the real buffer as load; eye prints the buffer tail's VDS.
     - pm_fast 64.9 deg worst (ff_cold), 67.4 at ss_cold; fast-range peaking 1.6 to 2.7 dB
       at the corners with the feedback cap of C3. Buffer tail VDS under ripple: 147 mV minimum
       (eye bench, worst corner).
   * - R4
     - The planted DC-loop polarity fault passed function_tt; a dark start-up and a dark PWL
       start hid the loop's state.
     - major
     - fault aimed at pm_dc with stab_dc referenced to negative feedback; start-up with 100 uA
       on IN; PWL files start at the 100 uA average.
     - [[fault]] tests/faults/dc_loop_polarity.patch; startup at every corner.
     - The faults check passes with the fault planted (pm_dc fails at every corner); the clean
       copy meets pm_dc, 78.4 deg worst (ff_cold). The margin is read around the balanced
       operating point (failure notes, "A reversed DC loop read as stable"). startup 12.1 us
       worst (ss_cold).
   * - R5
     - The DC loop's corner and loop gain contradicted each other; L0 = 3 left a third of the
       average current on the output.
     - major
     - the pair drives diode masters held at a mirrored current by a common-mode loop; pair gm
       18 x the masters' conductance; 1 Mohm and 10 pF floating at the sink gates.
     - stab_dc prints L0 and the closed-loop corner per range; chain prints its mean output.
     - Dominant RC raised to 1.25 Mohm and 10 pF. L0 fast 10.4 (ss_hot) to 17.1 (ff_cold), slow
       25.7 to 49.3; closed-loop corner, slow range, 134 kHz (ss_hot) to 390 kHz (ff_cold), and
       355 kHz at the worst crossing (doc/crossings.md): within the plan's 500 kHz. L0 fast at
       the ss, 85 C, bcs crossing is 8.2, **below the plan's 10 there** (not a row). Chain mean
       over the last period: fast 6.4 to 9.2 mV, slow 4.0 to 4.8 mV.
   * - R6
     - The optional rppd sink and pMOS drain source moved the core input out of saturation
       at ff_cold and with the average current.
     - major
     - both dropped: a degenerated nMOS sink steered by the DC loop.
     - ``make review-op`` (schematic): the chain's .op at ss_cold and ff_cold, both ranges,
       dark and at 100 uA, listing every MOS with less than 50 mV of VDS above its VDSAT.
     - First chain: at ss_cold the input sinks (VDS 0.16 V against 0.23 V), the core's stage-1
       tail and the buffer tail (0.13 against 0.21 V), the DC loop's common-mode pair and tail
       out of saturation. Now (failure notes, "Tails and sinks out of saturation at ss_cold"):
       no MOS is below its VDSAT at either corner. With the ACG's filtered rail (R8):
       ss_cold: M1 285 / 227 uA (dark / lit, fast range), V(IN) 0.256 / 0.272 V, V(X) 0.761 /
       0.809 V; ff_cold: 367 / 310 uA, 0.523 / 0.536 V, 0.971 / 1.009 V. **Short of the 50 mV
       margin**, with the reason: the core's stage-1 tail at ss_cold (41 mV over VDSAT dark,
       fast; 32 slow; 46 and 39 before the rail's 11 mV drop), since X cannot rise further
       without cutting RD's drop and so zt_slow; the buffer tail at ss_cold (17 to 24 mV),
       since a higher core output costs stage-2 gain and a wider pair loads Y; the DC loop's
       common-mode tail (21 to 24 mV, both corners), whose inputs sit one VGS above ground at
       the masters; the DC loop's pair at ff_cold with light (32 to 35 mV). Each is in
       saturation; what they cost is common-mode rejection in the buffer and the servo loops,
       none of it in a row. The 50 uA common-mode half moves X by 48 mV at ss_cold (plan:
       35 mV).
   * - R7
     - Noise at ss_hot reached 22 to 25 pA/rtHz with RD at 0.71 kohm.
     - major
     - RD 1.0 kohm, ss_hot budget; the noise bench prints each device's share once.
     - noise at every corner.
     - 17.19 pA/rtHz at ss_hot (limit 22; the stretch goal of 15 is missed there, two
       attempts in the failure notes), 15.37 at tt. On the schematic before extraction the
       largest shares at ss_hot were MB 13.5 % a half, the sinks 9.1 %, RD 6.6 %; the rppd
       resistors make noise in .noise. The extracted devices are a finger an instance, so the
       bench's share list now names single fingers.
   * - R8
     - Supply gain through IN and C_PD with MB and RB mismatch, 0.063 to 0.076 V/V.
     - major
     - MB 21 um2 of gate, RB 4 um by 11.7 um; the halves interleaved once drawn; RB and RD
       on a filtered rail.
     - psrr with 12 samples at every corner, printing the worst sample's frequency;
       ``make review-rb``: one half's RB 5 % high at tt.
     - Drawn: the halves as cross-quads with mirrored wiring (C2): supply_gain 0.1010 V/V at
       ff_cold sample 10, over the limit (RB's path 0.071 and RD's 0.041 of it at 1 GHz, slow
       range). Fix: the ACG's supply pin fed from a rail of its own in the bias block, 10 ohm
       and 40 pF of nMOS gate capacitance (a 400 MHz low-pass; 11 to 14 mV less at X and G1).
       Now 0.0452 V/V worst (ff_cold sample 10), 0.025 to 0.040 at the other corners. The
       stretch goal of 0.03 is missed. The attempts are in the failure notes ("Supply gain
       against mismatch").
   * - R9
     - The extracted core reaches ngspice a device a finger, which costs CPU; merged as m
       copies instead, MB's fingers would share one mismatch draw.
     - major
     - Read the first extracted netlists before the layout keys landed.
     - ``signoff extract`` of acg and tia_core; one extracted chain and eye run at tt, timed.
     - Magic writes one instance a finger (acg 108, tia_core 130 instances, no m= and no ng=),
       each its own draw. Extracted chain at tt 142 s, eye 52 s (one thread each); the whole
       signoff run of daulux 2 min 43 s on 8 cores.
   * - R10
     - stab_acg read gm1 and gm_B R_B through device probes, which the extracted acg renumbers.
     - major
     - gm_B R_B as abs(v(g1p)/v(bgp)) at 30 MHz, the 30 MHz input conductance, RD's current
       from its drop against a replica rppd; the operating-point review keeps its device probes
       and runs with --schematic.
     - stab_acg at every corner with the acg layout key.
     - pm_acg 78.9 deg worst (ff_cold); gm_B R_B 2.88 to 3.81, RD's current 270 to 358 uA
       (read from the ACG's rail since that rail was filtered; failure notes, "RD's current read
       against the wrong rail").
   * - R11
     - The planted model fault as first planned (a narrower fast Rf switch) raises zt_fast and
       costs bw_fast about 9%: caught at no corner; patched in tia_core.sp alone it would not
       reach the extracted netlist.
     - major
     - A slip in a block that stays schematic: the buffer tail's width typed 68 um for 768 um
       (a dropped digit), a [[fault]] aimed at zt_fast.
     - [[fault]] tests/faults/buffer_tail_digit.patch in signoff/daulux.toml; ``signoff sim``
       of ac and model on a patched copy (build/fault_copy).
     - zt_fast 46.1 to 48.0 dBohm at the four corners (63.1 to 64.6 without it; limit 60),
       zt_slow 53.9 to 57.2; the faults check passes. The model's buffer, fitted from its
       block runs at ss_cold: gain 0.90 to 0.10, limited swing 162 to 8.0 mV, zt_fast 64.5 to
       46.6 dBohm. At tt, ss_hot and ff_cold the DC loop's gain under the fault stays below 1
       (1.7 fast at ss_cold) and the model bench stops: "the model cannot be composed: \|loop\|
       never falls through 1", so the faulty chain has no high-pass corner to fit.
   * - R12
     - A two-pole Zt(s) alone settles in a few bits, so a PRBS 2^15-1 eye from it misses the DC
       loop's droop and the buffer's limiting.
     - major
     - The DC loop as its return 1 / (1 + L(s)) per range, L(s) = L0 / (1 + s/w_p), w_p =
       w_hp / sqrt(L0^2 - 1), with L0 and the unity crossing f_hp read from L = H Gs Zc Ab
       (a dc_cancel run and the ACG's sink-gate run), so that 1 / (1 + L0) of the average
       current is left at the output; the buffer's limiting as a tanh fitted to a DC sweep of
       cml_buffer; the model's PRBS7 eye and mean against the chain's.
     - model bench (eye_prbs7_*, mean_prbs7_*, l0_*, f_hp_*); pytest (tests/test_model.py,
       tests/test_modelbench.py); ``make records`` (doc/records.md).
     - This commit's ``make signoff`` (the model bench and the chain bench, ACG and core
       extracted, the other blocks schematic): model_bw 0.86, 1.20, 1.58, 0.02% at tt, ss_hot,
       ss_cold, ff_cold; L0 fast 10.2 to 15.6, slow 27.2 to 49.2; f_hp fast 53.5 to 123.7 kHz
       against stab_dc's closed-loop corners 52.1 to 128.7. PRBS7 eye, model against chain:
       fast 228.1 / 230.0 mV (ss_hot) to 250.9 / 259.4 (ff_cold), slow 322.0 / 320.8 (ss_cold)
       to 424.6 / 426.4 (ff_cold), within 4%. Mean output, model / chain at tt, ss_hot,
       ss_cold, ff_cold: fast 7.05 / 8.40, 7.91 / 9.71, 5.60 / 6.95, 6.90 / 8.07 mV (0.80 to
       0.86); slow 3.03 / 4.26, 3.16 / 5.44, 2.48 / 4.11, 3.32 / 4.07 (0.58 to 0.82): **the
       slow range misses 20% at tt, ss_hot and ss_cold**, and the analysis that follows (from
       ``signoff sim signoff/daulux.toml model chain`` on the chain before the margin step)
       finds the cause, not the floor. The floor 100 uA Zt0 / (1 + L0) is 8.6 to 13.2 mV against
       8.3 to 13.0 in an .op of the chain bench's deck at 100 uA. The loop (corner 55 to 369
       kHz) does not move within the counted period, so the mean is that floor and the 0.79 uA
       by which the period's average exceeds its starting 100 uA, through the limiting. Less
       the mean of the same deck with the pattern's 100 uA balanced at the operating point
       (iin = -100u), the floor's share is fast 5.95 / 6.73, 6.97 / 8.28, 4.07 / 5.34, 5.56 /
       6.03 mV and slow 1.63 / 1.70, 2.17 / 2.24, 0.97 / 1.15, 1.42 / 1.40. The slow misses are
       the balanced-input mean, 1.4 to 2.0 mV in the model against 2.6 to 2.9 in the chain,
       whose settled ones and zeros are centred 0.7 to 1.1 mV above zero and whose output is
       above zero for 0.505 to 0.506 of the period against the pattern's 64/127: an even-order
       asymmetry that the model's odd tanh cannot have. Droop over 15 bits: fast 0.21 to
       0.49%, slow 1.0 to 2.8% (ff_cold).
   * - R13
     - With no mismatch samples in the model bench, offset and supply gain fitted from its runs
       come out near zero; the sensitivity 2 Q i_rms leaves out the residual offset.
     - major
     - Offset and supply gain as sigmas from sensitivities (1 mV in series with one half's
       gates, one half's resistor 1% longer, 19 pairs) times the kit's mismatch coefficients;
       sensitivity 2 (Q i_rms + V_os / Zt) over the model eye's ISI fraction.
     - model bench (offset_2sigma_*, supply_gain_2sigma_*); pytest (tests/test_model.py,
       tests/test_modelbench.py); ``make records``.
     - Offset 2 sigma 3.03 to 3.18 mV against the worst of 16 samples 2.54 to 2.72 mV a
       corner. Supply gain (mismatch-free plus 2 sigma): 0.032, 0.023, 0.039, 0.043 V/V at tt,
       ss_hot, ss_cold, ff_cold against the worst of 12 samples 0.034, 0.025, 0.040, 0.045:
       **3 to 7% low**, the common-mode current that the ACG feeds the core, made differential
       by the core's mismatch, being left out (the revision 3 chain). On this commit's ``make
       signoff``, with the overload mode's devices in: offset 2 sigma 3.04 to 3.21 mV against
       a worst sample of 3.63 to 3.80 mV, **15 to 20% low** (the model's pairs leave out the
       mode's cascode and dump; the difference was not split by a run); supply gain 0.032,
       0.026, 0.036, 0.043 V/V against 0.034, 0.027, 0.031, 0.044. Sensitivity at a BER of
       1e-12 (doc/records.md, this commit's ``make records``): fast 19.5 uA pp (-18.6 dBm)
       worst (ff_cold), slow 8.6 uA pp (-22.1 dBm), the 2 sigma offset's term 4.2 uA pp of the
       fast range's 19.2 at tt.
   * - C1
     - Crossings of the specification's ranges: transimpedance margin near 1 dB at ss, 85 C,
       bcs passives; fast-range peaking near 5 dB at the cold, high-supply crossings.
     - major
     - Rf and the feedback cap of C3 set on the extracted core; crossings kept as a run.
     - ``make crossings`` (ac, offset, stab_core, stab_dc, stab_acg, startup at four
       crossings), doc/crossings.md.
     - Every row met at every crossing. zt_fast 60.35 dBohm at ss, 85 C, bcs: **0.35 dB over
       its limit, short of the 1.5 dB aim**, the price of bw_fast on the extracted core (1.79
       GHz at ss_hot); zt_slow 67.65 there. Fast-range peaking 3.33 dB at the two cold,
       high-supply crossings (pm_fast 56.0 deg), at most 2.7 dB at the corners.
   * - C2
     - The first drawn ACG and core put unequal capacitance on their two halves: with no
       mismatch the chain's supply gain read 0.042 (ACG) and 0.021 V/V (core) at 1 GHz.
     - major
     - Cross-quads for every matched pair, wiring mirrored between the halves, p and n nets
       equal within 0.2 fF.
     - psrr with one block extracted and no mismatch; supply_gain with its samples.
     - 0.0036 (ACG) and 0.0020 V/V (core) with no mismatch. Failure notes, "Supply gain
       0.042 V/V from the drawn ACG with no mismatch".
   * - C3
     - Extracted wiring against the schematic's estimates: bw_fast fell to 1.74 GHz at ss_hot.
     - major
     - Node X sets the bandwidth (+20 fF there costs 3.6%, under 1% elsewhere); Rf fast
       trimmed to about 2.2 kohm, core input pair 48 um, feedback cap 2.2 x 3.0 um.
     - ``signoff extract``; ac at every corner.
     - Extracted against estimated: IN 39.8 fF in the ACG (estimate 20 fF between blocks),
       G1 25.7 (10), Cc to MB 37.1 (5, with Cc's bottom plate), X 14.8 in the ACG plus 11.2
       in the core (15 between blocks), stage-1 drains 30.8 (15), core outputs 23.5 (none in
       the block), fast Rf node 4.6 (5). **G1, the Cc node and the stage-1 drains exceed 1.5
       times their estimates**; the drawn devices' own contact metal is most of it. bw_fast
       1.785 GHz at ss_hot (2.0% over its limit), noise 17.2 pA/rtHz at ss_hot (16.1 on the
       schematic).
   * - C4
     - The block rows: the ACG's 30 MHz input conductance alone reads below the chain's,
       since X carries the core's capacitance but not its feedback.
     - minor
     - signoff/acg.toml judges the input pole f1 (at least 3.5 GHz); signoff/tia_core.toml
       the forward gain A at 10 MHz (at least 6).
     - ``signoff run signoff/acg.toml`` and ``signoff/tia_core.toml``.
     - f1 4.11 GHz worst (ss_hot); the block's conductance 11.9 mS at ss_hot. A 9.40 worst
       (ss_hot). Both pass DRC and LVS; the planted crossed-gate fault fails LVS.
   * - C5
     - Input overload: the largest error-free PRBS7 amplitude is 0.40 to 0.50 mA pp (fast) and
       0.45 to 0.50 (slow), 2 to 2.5 times the specified 200 uA pp; the specification sets no
       limit on it.
     - minor
     - **Closed** by analysis and the overload mode (R14 to R17). At IN, I_M1 + I_pd = I_sink;
       the DC loop steers the two sinks symmetrically about I0 = 0.3 mA, so the signal sink
       carries I0 + I_avg / 2 and M1 I0 + Ipp / 4 - i_pd(t), whose least value I0 - 3 Ipp / 4
       reaches zero at Ipp = 4 I0 / 3 = 0.4 mA, the recorded 0.40 to 0.50 mA pp. Past it M1 is
       off at the '1' bits and the photocurrent charges C_IN; the DC loop itself runs out near
       0.45 mA of average. The mode takes the average single-sided in an extra sink and raises
       M1's standing current behind it, so that M1's least current is I0 - 1.5 d + (2k - 1)
       (I_avg - d) / (1 - k) (R14).
     - ``make overload`` (doc/overload.md), four corners, 0.2 to 2.5 mA pp, both ranges.
     - ``make overload`` on this commit (extracted ACG and core): no bit error from 0.2 to 2.5
       mA pp at any corner in either range, against 0.40 to 0.50 mA pp before the mode; the
       least eye 207.4 mV (ss_cold, fast, 1.25 mA pp). M1's least current falls to 6 to 12 uA
       at 0.4 to 0.6 mA pp at ss_hot and ss_cold, where the mode is just engaging: the bits
       are received (eye 284 mV or more there), but this is the margin that a lower threshold
       or a faster level would widen.

Revision 4: margin and the overload mode
----------------------------------------

The review of revision 4 (the margin step and an automatic gain control for 2 mA pp) found
R14 to R18. The rows below give the fix as built, the hand analysis where it departs from the
plan, and the figures of ``make signoff`` on this commit (ACG and core extracted, capacitance
only; dc_cancel, cml_buffer, bias and agc schematic with estimated wire loads) unless a row
names another run. The mode's rows are the project's own, in signoff/daulux.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - #
     - failing case (revision 4)
     - severity
     - fix
     - test or run
     - result
   * - R14
     - A second, unboosted common-gate device on IN shares the AC by gm1b / (g_in + gm1b) with
       the boosted g_in (12.5 to 21 mS): 270 um takes only half, and three quarters needs
       720 um at 2.2 mA a half.
     - blocker
     - No second device on IN. Behind M1 a cascode (30 um) takes RD's current and a dump (120
       um, 24 fingers) sends the rest of M1's current to the ACG's rail; on IN an extra sink
       (40 um) takes the average single-sided. agc sets the dump at a share k of the extra
       sink through a replica servo. Hand analysis, KCL at IN with the DC loop balanced
       (cascode = dummy sink = I0 - d/2, signal sink I0 + d/2, d the average the DC loop
       carries, held at the threshold): I_x - I_dump = I_avg - d, so I_x = (I_avg - d) / (1 -
       k), and M1's least current, at a '1' of a pattern averaging I_avg, is I0 - 1.5 d +
       (2k - 1)(I_avg - d) / (1 - k). With I0 0.3 mA and d 0.15 mA: 0.075 mA at k = 0.5 at any
       amplitude; at k = 0.55, 0.15 mA at 1 mA pp and 0.26 mA at 2 mA pp, I_x 0.78 and 1.9 mA.
       k is set near 0.55 (design/agc.sp, XNV), above 0.5 for M1 and below 0.6 since I_x grows
       as 1 / (1 - k) (doc/failures.md, "Overload mode: the dump's share drifting at
       ss_cold").
     - overload bench at 1 and 2 mA pp (agc_errors, agc_eye, agc_in_shift; m1_min_ua and
       V(IN)'s range printed); make overload (doc/overload.md).
     - overload bench (``make signoff``): no bit error at 1 and 2 mA pp in either range at
       any corner; eye 258.9 mV worst at 1 mA pp and 252.1 mV at 2 mA pp (ss_hot, fast). M1's
       least current 121 to 238 uA at 1 mA pp (fast 121 to 149, against 0.15 mA from the hand
       figure at k 0.55) and 272 to 421 uA at 2 mA pp; V(IN) within 67.6 to 100.5 mV of its dark
       value at 1 mA pp (agc_in_shift, at most 150), 138 to 171 mV at 2 mA pp.
   * - R15
     - Off, the candidate devices put 160 to 560 fF on IN against a 25 fF budget; bw_fast
       falls under its limit with the mode idle.
     - blocker
     - Only the extra sink's drain on IN (and its twin's on IDUM): 40 um, 8 fingers, l 0.13 um,
       sized for 2 mA pp (the budget's 80 fF where bw_fast meets its margin row). Idle, its
       gate is held at ground (bleed and 1 pF) and the dump's gate at ground, so neither
       carries current and neither adds channel noise; the cascode's noise is degenerated by
       M1 (not separated by a run).
     - idle bench: c_extra_ff (agc_idle_cap) and mode_ua (agc_idle) on the offset row's 16
       samples; ac, noise at every corner with the mode's devices in the extracted ACG.
     - The replica's drain capacitance 23.1 to 24.9 fF over the 128 runs (agc_idle_cap, at
       most 80; under the 40 fF of a 1 mA pp sizing too); the mode's current at 100 uA at most
       0.0011 uA (agc_idle, at most 1). With the mode's devices in the extracted ACG: bw_fast
       1.942 GHz at ss_hot (bw_fast_margin, at least 1.84), noise 17.15 pA/rtHz at ss_hot
       (noise_margin, at most 17.5).
   * - R16
     - The DC loop runs out near 0.45 mA of average; a gain control 10 times below the DC
       loop's corner takes about 120 us, so steps of light and a start-up in light leave IN
       volts above VDD; on a step down the extra sink outlasts the light.
     - major
     - Attack: a 1 : 3 weak-inversion pair on the DC loop's pre-filtered output (31 to 45 mV of
       built-in offset, above the loop's 10 to 25 mV residue in the mode) pumps 100 uA into a
       node coupled into vagc by 20 pF, so that vagc's operating point is the level
       integrator's alone. Release: the level integrator (0.5 uA tail, 5 mV/us, crossover
       1.7 to 25.6 kHz against the DC loop's closed-loop corners of 52 to 404 kHz: 10 times
       below them or more except at ff_cold, fast range, 0.25 mA, 5.3 times, where agc_pm
       reads 69.5 deg), and a down pump, its mirror image at 10 uA, where the DC loop runs out
       the other way. Start-up: vagc, pu and pd held for about 10 us while the DC loop
       settles, pd at a threshold under the rail so that it floats up with vagc.
     - transition bench (agc_step_errors, agc_release_errors, agc_attack, each range; the
       aim's at 1 mA); startup_bright (agc_startup); stab_agc (agc_pm).
     - No bit error 20 us after the step to 0.5 mA, nor 15 us after the step back with the
       specified 200 uA pp, in either range at any corner; attack 0.10 to 0.23 us (agc_attack,
       at most 1), V(IN) peaking at 1.1 to 2.4 V with the bench's ideal photodiode before the
       pump acts; 0.11 to 0.74 us after a step to 1 mA. Start-up under 0.5 mA: 10.7 to 13.7 us
       (agc_startup, at most 50). agc_pm 69.5 deg worst (ff_cold), the loop's gain 19 to 138
       at 0.1 Hz. Not met, the aim: after the step back from 1 mA the specified pattern errs at
       ss_hot and ss_cold, and at 1 mA the loop has no gain there (signoff/pending; failure
       notes "Overload mode: release at 1 mA" and "Overload mode's aim at the slow corners").
   * - R17
     - Nothing sets M1's common-mode current in the mode; a VSS-referenced control against a
       rail-referenced G1 moves M1's share 11% per 10 mV.
     - major
     - The dump's servo holds the replica cascode's current at a copy of the dummy sink's,
       referred to the ACG's rail (the replica cascodes drain through RD x 6 to vda), so the
       cascode keeps the dummy's current and RD's drop follows the DC loop, not vagc. In
       place of a servo on X (the plan), X's common mode is then set by the DC loop: in the
       mode RD carries I0 - d/2, so X rises by d/2 RD = 75 uA x 1 kohm = 75 mV, above the
       core's input, by design.
     - overload bench: xcm_shift_*_mv and m1_min_ua at 1 and 2 mA pp; psrr with the mode's
       devices in (supply_gain, supply_gain_margin).
     - X's common mode rises 67.6 to 72.9 mV (fast) and 81.2 to 84.4 mV (slow) at 1 mA pp,
       61.8 to 113.2 mV at 2 mA pp, against the 75 mV of the hand figure; supply gain 0.0442
       V/V worst of 48 samples (ff_cold sample 6; supply_gain_margin, at most 0.05).
   * - R18
     - The plan's margin recipe (M1 and MB +10%, bandwidth as sqrt(f1 f_core)) contradicts the
       record: the chain is limited by the core (f1 4.23 GHz against a core pole near 2 GHz).
     - major
     - M1's current stays at 0.3 mA. Hand analysis, the plan's cascade estimate at T 2.15: A
       +10% gives about 6.8% of the core's closed-loop pole and f1 +10% 1.6%, so the 5% must
       (1.84 GHz) takes A about +8% and the 10% aim (1.93 GHz) about +12%, with C_X as it
       was. Built: the core's tails from a PTAT reference (n UT ln 4 over 9.4 kohm of rppd, 28
       copies), 1.4 times the cold corners' current at hot, so that A rises at ss_hot without
       raising the cold corners' peaking; the fast Rf 9 um (about 2.0 kohm with the slow Rf,
       from 2.2), transimpedance margin traded for bandwidth, and the fast feedback cap 7 fF
       (from 10 fF; its zero from 7 to 11 GHz) for the peaking. MB's current rises 1.5 times
       (0.25 to 0.375 mA) with RB at two thirds, so that RB's drop stays near 0.19 V: a
       departure from "MB stays", whose 19 mV cost came from more current through the same
       RB; the reason is noise (MB, the sinks and RD carry the largest shares of the input
       noise, doc/failures.md, "Noise stretch goal missed", and MB's falls as gm_B rises).
     - ac at every corner (bw_fast_margin, bw_fast_aim, peaking_fast_aim), make crossings
       (doc/crossings.md), make review-op at ss_cold and ff_cold, noise_margin,
       supply_gain_margin, power_margin.
     - bw_fast 1.942 GHz at ss_hot (1.785 before), 2.03 to 2.60 at the other corners and 2.06
       to 2.33 at the crossings (bw_fast_margin 1.84 and the aim 1.93 met); A at 10 MHz 9.98 at
       ss_hot (7.4 before), 9.37 to 10.48 over the corners; T fast at 10 MHz 2.83 to 3.42 (2.15
       to 2.93 before); f1 3.94 GHz at ss_hot (4.23 before, the extra sink's drain now on IN).
       Fast peaking 1.08 to 1.85 dB at the corners and at most 2.31 dB at the crossings (3.3
       before; aim 3 met); zt_fast 61.18 and zt_slow 69.66 dBohm at the worst crossing (ss,
       85 C, bcs; aims 61 and 67 met). noise 17.15 pA/rtHz at ss_hot, supply gain 0.0442 V/V,
       power 11.64 mW at tt with the mode idle (margin rows met; the stretch goals 15 and 0.03
       missed, their attempts in doc/failures.md). ``make review-op`` (schematic) at ss_cold:
       M1 279 uA dark, V(IN) 0.218 V (0.256 before: M1's VDS is now 0.198 V behind the mode's
       cascode, and MB runs 5% over its 0.375 mA ratio; the drop is split in Revision 5
       below), the input sinks 20 to 23 mV above VDSAT, the core's stage-1 tail 35 to 43 mV, the
       buffer tail 17 to 24 mV, the DC loop's tail 21 mV; no device of the signal path below
       VDSAT at ss_cold or ff_cold. Below it are only agc devices idle at a rail by design (the
       integrator's output with vagc at ground, the comparators' outputs, the servo's tail and
       load driven hard, vx's bleed with vx at ground, the start-up hold's source once hc has
       reached the rail, and the integrator's tail at 100 uA at ss_cold, 22 to 24 mV under,
       its pair driven to one side) and the bias reference's start-up copy.

Revision 5: the whole macro drawn
---------------------------------

The review of revision 5 (the overload mode's aim at the slow corners, the sinks' headroom,
dc_cancel, cml_buffer, bias and agc drawn, one assembled macro) found R19 to R23, and the
landed overload mode's own runs R24. The rows give the fix as built and the run that gave each
result: unless a row names another, CI's clean-clone run of commit 70104f1 (CI wall time 1,741 s, every configuration SIGNOFF PASS) (``.ci/run``, which runs
``signoff run`` on every configuration in signoff/), with all six leaves on their extracted
layouts (capacitance only; bias, cml_buffer, dc_cancel and agc with the fingers of the devices
whose gates carry no signal merged, R22) and the wires between the blocks at design/daulux.sp's
estimates, raised to the macro's extraction where it read more; the macro's row on the whole
macro's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - #
     - failing case (revision 5)
     - severity
     - fix
     - test or run
     - result
   * - R19
     - The two circuit faults patched the schematics alone; with dc_cancel and cml_buffer drawn
       the benches simulate their extractions, built from the layout scripts, so neither slip
       would reach a run.
     - major
     - tests/faults/dc_loop_polarity.patch swaps the sense pair's gates in layout/dc_cancel.tcl
       and design/dc_cancel.sp; tests/faults/buffer_tail_digit.patch drops the tail's digit in
       layout/cml_buffer.tcl and design/cml_buffer.sp. Each fault's build line rebuilds the
       leaf's merged extraction from the patched script (``make
       build/extracted/LEAF_merged.spice``), and LVS matches on the patched copy.
     - signoff's faults check of signoff/daulux.toml (fails = spec:pm_dc, spec:zt_fast, at every
       corner).
     - Both caught at every corner, each build rebuilding the merged extraction from the patched
       script: pm_dc -97.4 to -109.6 deg (ff_cold worst; limit at least 45), zt_fast 46.29 to
       47.65 dBohm (ss_cold worst; at least 60). faults 2 of 2 passed, 26 s.
   * - R20
     - Widening the dump alone moves the share k from 0.55 to about 0.83; the extra sink then
       needs 2.1 mA at 0.5 mA of average.
     - major
     - The dump was widened 1.5 times with its replica and the dummy half's dump (attempt 4 of
       the failure note "Overload mode's aim at the slow corners") and not kept: bw_fast 1.868
       GHz at ss_hot and noise 17.59 pA/rtHz, over both margins, and vagc still at its rail at 1
       mA, ss_cold, with IN at 0.12 V and the sinks in triode. Built instead: XGV in agc eases
       MB's bias in the mode (half of its 25 uA line at 0.5 mA of average), so that G1 and IN
       rise with M1's VGS; the dump stays 120 um, its replica a sixth of it.
     - stab_agc at 0.25 and 0.5 mA, stab_agc_aim at 1 mA, both ranges, with k (the dump's
       current over the extra sink's, from the replicas) printed; the mode's rows.
     - stab_agc_aim at 1 mA: loop gain at 0.1 Hz 20.4 to 70.9 (ss_hot slow worst;
       agc_aim_loop_fast, _slow at least 5), phase margin 70.7 to 100.7 deg, vagc 0.57 to 0.85 V,
       under its rail at every corner; no bit error 15 us after the step back from 1 mA at any
       corner (agc_aim_release_errors). k: 0.51 to 0.55 (fast) and 0.52 to 0.55 (slow) at 0.5
       mA, 0.55 to 0.58 at 1 mA; at 0.25 mA 0 (ff_cold) to 0.27 (ss_hot, slow), where the dump
       barely starts (its replica's 10 uA offset). agc_pm 64.1 deg worst (ff_cold). bw_fast
       1.8805 GHz at ss_hot (margin 1.84 met; the aim 1.93 missed), noise 17.36 pA/rtHz
       (margin 17.5 met).
   * - R21
     - design/daulux.sp's cparasitic wire loads fail the macro's LVS; deleting them makes every
       row optimistic.
     - major
     - Two top netlists: design/daulux.sp with the loads for the benches, design/daulux_macro.sp
       without them for the macro's LVS; make build checks their instance lines equal
       (daulux/toplines.py, tests/test_toplines.py with swapped, bare and garbled cases).
     - signoff/daulux_macro.toml's lvs and its fault (the DC loop's sense pair crossed in
       layout/daulux.tcl); make build.
     - make build: the instance lines equal; the macro's lvs matches design/daulux_macro.sp
       and its fault (the sense pair crossed) fails lvs; daulux_macro SIGNOFF PASS with its
       DRC, LEF (lef/daulux.lef, equal to the one built) and bw_fast on the whole extraction:
       1.931 GHz at ss_hot, 2.024 ss_cold, 2.268 tt, 2.576 ff_cold (at least 1.84).
   * - R22
     - Finger by finger, bias, cml_buffer, dc_cancel and agc put 647 MOS fingers into every
       chain run, about twice the CPU; CI ran 5,772 s with the spec check alone 5,373 s.
     - major
     - daulux/fingers.py merges each device's fingers into one ng instance with Magic's
       capacitances kept, for the four leaves, except the devices on signal gates (the buffer's
       inp and inn, agc's in, idum, fb, fq and vx; the note "Fingers merged into one instance
       read a third less gate capacitance"): bias 209 fingers as 25 instances, dc_cancel 108 as
       17, agc 183 as 86, cml_buffer 148 as 50; acg (158) and tia_core (112) stay finger by
       finger. make build writes the merged netlists; signoff/daulux.toml reads them through
       its extracted keys. Start-up under light no longer runs the fast attack's cycling for
       the whole hold (R24). No row is dropped and no data window shortened: the transition
       bench's fall run was cut to 30 us and put back at 120 us, since its 100 ns steps are
       under 2% of a run's points.
     - One run of each bench at one corner, merged, timed (table below); CI's wall time.
     - CI 1,741 s on 8 cores (5,772 s before), the spec check of signoff/daulux.toml 1,513 s
       (5,373 s); each bench's time in the table below.
   * - R23
     - The area budgets sat under the blocks' own devices.
     - major (bias), minor (agc)
     - Budgets as revised; no capacitor shrinks.
     - each leaf's area figure from its configuration's lvs; the macro's.
     - bias 12,444 um2 (at most 15,000), agc 51,987 (55,000), dc_cancel 16,680 (20,000),
       cml_buffer 1,673 (3,000), acg 10,533, tia_core 3,712; the macro 336 by 410 um, 137,760
       um2 (0.15 mm2), every leaf SIGNOFF PASS in its own configuration.
   * - R24
     - A step of light drove IN to 2.3 to 2.4 V at the slow corners after the step to 0.5 mA
       and 3.7 to 4.5 V after the step to 1 mA before the attack acted, M1 in reverse.
     - major
     - A fast attack on IN itself in agc: a pmos pair of IN against IDUM (the IDUM side against
       0.88 of its 20 uA tail, about 0.1 V of IN over IDUM), into a x 8 pmos mirror on vx
       within a few ns, vx at 0.25 pF; the DC loop's path and the pump keep the fine trim. The
       start-up hold keeps it off (XHB): under light it alone held IN for the hold's 10 us,
       cycling at 5 to 9 ns (the failure note "Start-up under light: the fast attack alone
       through the hold"). Rows of the project's own: agc_vin_peak at most 1.08 V after the step
       to 0.5 mA, agc_aim_vin_peak (stretch) after the step to 1 mA; startup_bright prints the
       same peak.
     - transition at every corner, each range; startup_bright; idle (agc_idle, agc_idle_cap);
       ac and noise (bw_fast_margin, noise_margin).
     - V(IN)'s peak after the step to 0.5 mA 780 to 999 mV (ss_hot fast worst; agc_vin_peak at
       most 1,080 met at every corner and range); after the step to 1 mA 1,922 to 2,798 mV (the
       aim missed at every corner, 2.2 V at tt). Attack 0.12 to 0.49 us at 0.5 mA and 0.26 to
       0.52 us at 1 mA (at most 1). No bit error after any step. Start-up under light 10.3 to
       15.7 us (agc_startup, at most 50), V(IN) peaking at 5.71 to 6.41 V during the supply's
       ramp, before any attack can act; the dark start-up 6.7 to 13.5 us (at most 20). Idle at
       100 uA: the mode's current 0.0011 uA at most over 128 runs, the extra sink's drain 23.1 to
       24.9 fF; supply gain 0.0493 V/V worst (ff_cold sample 4, margin 0.05 met, once the rail
       was 13 ohm: the failure note "Supply gain margin with every leaf drawn").
   * - R25
     - At 100 uA DC on IN the unequal sinks turn supply ripple differential: 0.136 V/V.
     - blocker
     - None kept after four attempts.
     - psrr's lit runs, 12 samples a corner.
     - Open in signoff/pending.
   * - R26
     - A short supply loss left hc charged: restart 22.9 us.
     - major
     - Store vh empties hc through XRK while the rail is down.
     - startup's restarts, four corners.
     - Restarts 0.32 to 10.11 us, fresh 6.71 to 13.43 (signoff sim, 1ef619a).
   * - R27
     - Slow supply falls drained the re-arm's store: restart 30 us (ss_hot).
     - major
     - A supply level opens a second switch, XRO.
     - startup's 20 and 50 us falls, four corners.
     - Restarts 0.32 to 10.39 us (signoff sim, a949de2).

The sinks' headroom at ss_cold (``make review-op``: 20 to 23 mV above VDSAT against the review's
40 mV) was split by runs, not restored: MB running 5% over its ratio costs 10 mV of IN, M1's VDS
behind the mode's cascode 20 mV. Hand analysis of what the remaining headroom costs, with the
sink's figures from the same .op: at 21 mV over VDSAT a sink has gm 3.12 mS and gds 0.245 mS,
against 3.17 and 0.203 mS at 50 mV more. The DC loop's gain scales with the sinks' gm (-1.6%)
and with the share of the sinks' current that reaches IN, gin / (gin + gds) with gin at least
12 mS, which falls by 0.35%: L0 about 1.2% lower. The sinks' noise current is 4 k T gamma gm,
1.6% lower with gm; their output conductance adds no noise of its own. Neither cost is read by a
row; pm_dc and noise are met at ss_cold on the extraction (above).

The macro's review (``make review-macro`` on the design of that run: the wires between the
leaves as the macro's extraction less the leaves' own, daulux/wirecap.py; then one .op of the
macro extracted with wire resistance at each corner, signoff/review/daulux_macro_rc.toml):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - item
     - extracted
     - estimate or budget
     - status
   * - IN, IDUM wire
     - 8.24, 8.23 fF
     - 20 fF
     - within; twins 0.01 fF apart
   * - X (xp, xn) wire
     - 3.43, 3.40 fF
     - 15 fF a side
     - within; 0.02 fF apart
   * - Y (yp, yn) wire
     - 1.00, 0.99 fF
     - 15 fF a side
     - within; 0.01 fF apart
   * - OUTP, OUTN wire
     - 28.75, 28.93 fF
     - 30 fF
     - within; 0.18 fF apart
   * - sgp, sgn; vdump, vdn; fp, fn; vx
     - 55.05, 55.10; 22.27, 22.01; 43.57, 43.85; 9.14 fF
     - 56; 23; 44; 15 fF (raised to the extraction where it read more)
     - within; at most 0.29 fF apart
   * - VSS between the DC loop's masters and the input sinks
     - 1.36 (ss_cold) to 1.92 mV (ff_cold)
     - 0.3 mV
     - over, signoff/pending (inside acg and dc_cancel)
   * - VDD's drop to the buffer's loads
     - 7.29 (ss_cold) to 10.42 mV (ff_cold)
     - 10 mV
     - over at ff_cold, signoff/pending (the buffer's own head metal)
   * - the ACG rail's metal, rsil to the acg's devices joined
     - 3.22 ohm (22.4 to the farthest device)
     - 1 ohm
     - over, signoff/pending (the acg's 1 um rail trunks)
   * - the buffer's current density
     - 5.5 mA (ff_cold, one leg) on 4 um of metal, 1.4 mA/um; a load's 17 head contacts for
       3.3 mA
     - the kit's 2 mA/um (metal 2 to 5), 0.3 mA a contact (5.1 mA)
     - within, by the drawing's geometry (layout/cml_buffer.tcl), not by a run

CPU time of each bench (R22), from CI's run above: each run's wall time, start to last file, one
ngspice thread a run with eight runs side by side on this machine's 8 cores; the spec check's
runs took 10,815 s together and the check 1,513 s (5,373 s in the CI run before the merge, with
the start-up under light timing out). CI ran 1,741 s in all. Merging cost little in the figures:
bw_fast at ss_hot 1.8805 GHz merged against 1.8849 finger by finger in that earlier run; a
transition run at tt (fast range, 0.5 mA) took 234 s merged against 440 s finger by finger,
started together, with the attack 0.237 against 0.256 us, V(IN)'s peak 833.6 against 833.6 mV
and the eyes within 0.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 10 52

   * - bench
     - runs
     - s a run, mean (max)
     - s in all
     - what sets its time
   * - ac
     - 4
     - 16 (21)
     - 64
     - 
   * - noise
     - 4
     - 21 (24)
     - 86
     - 
   * - psrr
     - 48
     - 17 (25)
     - 830
     - 12 samples a corner, the locked row's; four ac runs a sample, dark and at 100 uA DC on IN
       (timed in ``signoff sim`` of psrr alone on the same design, eight runs side by side)
   * - offset
     - 64
     - 6 (11)
     - 409
     - 16 samples a corner, the locked row's
   * - power
     - 1
     - 15 (15)
     - 15
     - tt only
   * - startup
     - 4
     - 761 (778)
     - 3045
     - 30 us fresh, then restarts of 39, 134, 58 and 88 us, in each range; from signoff sim on
       a949de2, eight runs side by side (startup_bright's four beside), not from CI's run
   * - eye
     - 4
     - 103 (105)
     - 412
     - PRBS7, 5 ps steps at most
   * - chain
     - 4
     - 266 (270)
     - 1067
     - PRBS7 in both ranges, 5 ps steps at most
   * - stab_dc
     - 4
     - 13 (16)
     - 55
     - 
   * - stab_core
     - 4
     - 27 (37)
     - 108
     - 
   * - stab_acg
     - 4
     - 12 (17)
     - 50
     - 
   * - stab_agc
     - 4
     - 27 (28)
     - 110
     - four operating points a run
   * - stab_agc_aim
     - 4
     - 14 (15)
     - 59
     - 
   * - model
     - 4
     - 92 (103)
     - 369
     - its block runs one after another, and the fit
   * - overload
     - 8
     - 185 (204)
     - 1485
     - PRBS7 in both ranges at 1 and 2 mA pp, 5 ps (fast) and 10 ps (slow) steps at most
   * - idle
     - 128
     - 5 (9)
     - 674
     - 16 samples a corner, each range
   * - startup_bright
     - 4
     - 153 (174)
     - 612
     - 100 us in each range; over 30 minutes at tt (not finished) while the fast attack cycled through the hold
   * - transition
     - 16
     - 275 (345)
     - 4404
     - one range and level a run; in a step-up run (ss_hot, slow, 1 mA) the step's attack takes 9,200 of 19,100 points and the pattern 8,900
