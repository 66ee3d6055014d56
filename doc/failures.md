# Design failures met

Each failure met while building the first transistor circuit, with its cause and its fix. The
runs named here are `signoff sim` of one bench at one corner, or `signoff run`, on the schematic
unless the note names an extracted layout.

## Transimpedance short of its limits at tt
- Seen: the first netlist gave zt_fast 57.9 dBohm and zt_slow 64.4 dBohm at tt (limits 60 and
  66), with bandwidth to spare (2.9 and 2.1 GHz).
- Cause: the CML buffer's gain was 0.61 (80 um at 3.6 mA into 40 ohm a side), RD was 0.85 kohm
  and the core's forward gain A was 5.6 (input pairs at 21 uA/um).
- Fix: buffer 120 um at 4.8 mA (gain 0.84); RD 1.0 kohm; Rf 8.6 kohm slow, 3.6 kohm fast branch;
  core pairs widened to 48 and 64 um (A 8.3 at tt). Now 64.7 and 71.4 dBohm at tt. A stays
  below the plan's 12 (doc/design_review.rst, R1).

## Poly resistors 6 to 60 times too large
- Seen: the DC loop's dominant pole sat at 130 Hz instead of 10 kHz.
- Cause: in the kit's rppd, `l` is the length of one segment and `b` the number of bends, so
  l=1920u b=59 is 60 segments: 60 Mohm, not 1 Mohm. The same slip made the boost's gate feed
  1.2 Mohm and the pre-filter 300 kohm.
- Fix: schematics give rppd its whole length with b=0; bends belong to the layout.

## DC loop gain of 1.6 and 22 mV of offset
- Seen: stab_dc read L0 = 1.6 (fast) at tt; offset reached 22 mV in 16 samples at tt (limit
  15); the chain's mean output was 32 mV.
- Cause: the loop's pair (4 um, 10 uA a side) fed diode masters that carried more current than
  the pair, so the gain to the sink gates was below 1 and the masters' own mismatch (0.8 um
  devices) went to the output undivided.
- Fix: pair 32 um at 130 uA a side into masters at 20 uA, whose current a common-mode loop holds
  against a replica master; the gain to the sink gates is near 18. L0 23 fast and 50 slow at
  tt, offset 4.9 mV worst over every corner.

## Benches ran every corner at 1.2 V
- Seen: the first `signoff run` read the same supply at every corner.
- Cause: each deck set `.param vdd=1.2` after signoff's own `.param vdd`, and ngspice keeps the
  last definition.
- Fix: decks take vdd from signoff only.

## Supply gain 0.154 V/V at ss_cold
- Seen: psrr at ss_cold, sample 3, 0.154 V/V at 1 MHz (limit 0.1), falling as 1/f.
- Cause: V(IN) was 0.196 V at ss_cold. MB carried 1.3 times its mirror ratio (its short
  channel at 0.85 V of VDS against the reference diode's 0.45 V), so RB dropped 0.28 V and G1
  sat low; the sinks, dense at 46 uA/um, ran in triode, and the DC loop's pMOS sources ran out of
  headroom under masters at 0.92 V. Supply ripple then reached the sink gates directly, and
  mismatch made it differential.
- Fix: MB 80 um at 3 uA/um, RB 0.76 kohm (0.19 V), the reference ratio set to 7.7 for 0.25 mA;
  sinks 16 um at 23 uA/um with their masters 0.8 um; the bias unit halved in density (4 um at
  100 uA). V(IN) is now 0.249 V at ss_cold and the worst sample 0.059 V/V.

## Chain stalled at ss_hot
- Seen: `TRAN: Timestep too small` at 122.798 ns in the slow-range chain at ss_hot.
- Cause: the run ended on the pattern file's last point, where the source's final breakpoint
  stalled the step.
- Fix: both chain runs and the eye run stop short of the file's last point (the counted bits
  and the 2-bit latency search end well before).

## Loop-gain tool read no return ratio
- Seen: stab_dc's first run reported no AC data; later, ideal gates in the tool's own tests gave
  a return ratio that was not finite.
- Cause: ngspice in batch mode ran the deck's analyses a second time after the control block;
  Middlebrook's current ratio Ti is infinite where the forward side is an ideal gate.
- Fix: the tool's control block ends with `quit`; the return ratio is computed with 1/Ti, so
  that T = Tv where Ti is infinite.

## A reversed DC loop read as stable
- Seen: with the planted DC-loop polarity fault, stab_dc read pm_dc = 180 (no crossing) at tt,
  ss_hot and ff_cold, and -92.7 deg only at ss_cold (first CI run of this circuit).
- Cause: with its sign reversed the loop latches; the operating point that ngspice found was
  the latched one, where the loop has no gain, so |T| stayed below 1.
- Fix: the loop-gain tool first solves the operating point with the loop open to the breaks'
  difference (each cut gate held at the mean of the breaks), and gives that point to the
  small-signal runs as .nodeset: the margin is read around the balanced point, where a
  reversed loop reads about -90 deg.

## Tails and sinks out of saturation at ss_cold
- Seen: the operating-point review (make review-op) listed at ss_cold the input sinks (VDS
  0.16 V against a VDSAT of 0.23 V), the core's stage-1 tail and the buffer tail (0.13 V against
  0.21 V) and the DC loop's common-mode pair and tail, and at ff_cold the common-mode tail.
- Cause: every nMOS line mirrored a 25 uA/um unit, whose VDSAT in the kit's model is 0.21 V at
  ss_cold; the sinks ran at 23 uA/um under 75 mV of degeneration on an input node at 0.25 V; the
  core's input sat at 0.70 V, 0.13 V above one pair VGS.
- Fix: the tail lines at 5 to 6.25 uA/um (VDSAT 0.13 to 0.14 V); the ACG's bias current from
  0.4 to 0.3 mA, which lifts X to 0.78 V at ss_cold; sinks 30 um at 10 uA/um with 30 mV of
  degeneration; the DC loop's pair in weak inversion with its drains lifted 0.22 V above the
  masters; the buffer at 4.0 mA with 0.2 kohm loads, whose output common mode (0.65 V at
  ss_cold) leaves the DC loop's tail its headroom. What stays short is listed in the design
  review (R6).

## Mirror ratio of the sinks 30% off
- Seen: the sinks carried 359 uA instead of 0.3 mA with their masters at 18.6 uA.
- Cause: the master's degeneration was a narrow rppd of another length than the sink's, and the
  end resistance of a 0.5 um bar is a large part of a short one, so the two drops differed.
- Fix: the master's resistor is the sink's at 1/15 of its width and the same length.

## Fast-range peaking near 5 dB at the cold crossings
- Seen: ac at ss, -20 C, 1.32 V read 4.9 dB of peaking in the fast range (3.5 dB at ss_cold).
- Cause: the shunt loop's gain is highest cold at the high supply (A near 9.4), and the core's
  three nodes (X, the stage-1 drain and Y) leave its margin near 60 deg there.
- Fix: a 2.2 um cap_cmim (about 9 fF) across each fast Rf branch puts a zero in the feedback
  near 7 GHz: 2.7 dB worst at the crossings, 2.2 dB at the corners, for 2% of bw_fast.

## Start-up that never settled in the slow range
- Seen: startup read 27.6 to 29 us at every corner (limit 20); in the slow range the output
  toggled by 45 mV with a 4 us period and never settled.
- Cause: the DC loop's common-mode amplifier sensed the pair's lifted drains. A master that the
  fully steered pair starves loses its shift with its current, the common-mode loop reads the
  drains' mean as low, and the two loops ran in a slow relaxation.
- Fix: the common-mode loop senses the masters themselves against an unshifted replica; the
  shift stays only on the pair's side. Start-up now settles in 5 to 13 us.

## Tails 20% above their mirror ratio
- Seen: with the core's tails drawn in 10 um fingers, stage 1 drew 0.94 mA at ss_cold where
  the same tail in 5 um fingers drew 0.75 mA; the buffer's tail in 8 um fingers drew 19% more
  than its ratio to a diode of 4 um fingers.
- Cause: a narrow finger of sg13_lv_nmos carries less current per um than a wide one at the
  same VGS, so a mirror whose diode and tail differ in finger width is off by that effect,
  which also moves over the corners.
- Fix: each line's diode in bias.sp has the finger width of the tails it feeds; the ratios
  are finger counts.

## Start-up stuck in the slow range at ss_cold
- Seen: with the ACG and the core extracted, startup read 26.8 us at ss_cold (slow range):
  the output cycled by 40 mV with a 12 us period.
- Cause: the lit half's master needs 27 uA, and its 11 kohm shift then leaves the 48 um pMOS
  source 0.24 V of VSD at 1.08 V, at its VDSAT. During the ramp the source saturated, the
  master starved, the sink's current fell below the photodiode's, IN rose until M1 turned off,
  and the DC loop lost its path through the chain.
- Fix: the DC loop's pMOS sources are 96 um, VDSAT 0.16 V; start-up settles in 10 to 12 us at
  ss_cold.

## Loop-gain runs refused on the extracted ACG
- Seen: stab_acg gave no pm_acg at two corners with the extracted acg: "singular matrix:
  check nodes xdut.xacg.net_n7_6_21_47 and ...".
- Cause: the extracted boost-gate resistor is eight series strips; ngspice's first Newton step
  on those inner nodes is singular, and its dynamic gmin stepping then converges. The deck
  runner refused every log with 'singular matrix'.
- Fix: the runner passes a singular step only where the log says at once that gmin stepping
  completed; one left standing still fails (tests in tests/test_deck.py).

## Supply gain 0.042 V/V from the drawn ACG with no mismatch
- Seen: with the first extracted acg in the chain and no mismatch at all, psrr read 0.042 V/V
  at 1 GHz at ss_cold (the schematic reads under 1e-9); with mismatch the worst of 12 samples
  read 0.145, over the 0.1 limit.
- Cause: each device row was A B B A with the dummy half on the outer places and longer
  wires, so the two halves' nets carried different capacitance (g1n 2.7 fF more to ground
  than g1p, inp 1.9 fF more to the other half's sink node than inn). The ripple that reaches
  both G1 nodes through RB then came out differential.
- Fix: M1, MB and the sinks are cross-quads (p n over n p in two rows, dummies at the row ends),
  common-centroid in both directions, with the wiring mirrored so that every p net and its n
  twin extract within 0.2 fF; resistors and Cc are mirror-image halves. A first cross-quad
  that routed every crossing in a channel above the quad added 11 fF on IN; crossing drains
  and sources inside the row on two tracks, with the tracks swapped between the rows, brought
  it to 4 fF and the systematic supply gain to 0.0036 V/V.
- A mirror-image layout without interleaving (p wholly left of the axis) reached 1e-9 with
  no mismatch, but its halves share no centroid, which the specification requires.

## Supply gain against mismatch
- Seen: with the extracted ACG and core, psrr's worst fixed-seed sample read 0.1010 V/V at
  ff_cold (sample 10, at 1 GHz in the slow range; limit 0.1). The same draw read 0.069 to
  0.092 at the other corners; the other 44 samples read at most 0.056.
- Cause: the supply reaches both G1 nodes through RB, IN follows at 1/(1 + gm_B R_B), and the
  photodiode and dummy capacitances turn that common ripple into input current; a mismatch of
  gm_B R_B between the halves makes it differential. The extracted devices are a finger an
  instance, each its own draw, which gives other draws than the schematic's (0.088 worst).
  Split by supply (sample 10's deck with each block's supply pin fed by its own AC source,
  slow range, 1 GHz): RB 0.071, RD 0.041, the core 0.011, the buffer, DC loop and bias 0.002
  or less.
- Attempts: (1) RB fed from a 20 ohm, 20 pF filtered rail: schematic worst 0.061 to 0.048 V/V,
  not adopted for its 13,000 um2 of cap_cmim, twice the drawn ACG; (2) MB and its bias copy at
  0.5 um length for a smaller sigma VT: 0.088, worse, since MB's gate slows the boost;
  (3) the drawn halves made equal in capacitance (cross-quads with mirrored wiring): the
  mismatch-free supply gain fell from 0.042 to 0.004 V/V (ACG) and from 0.021 to 0.002 (core),
  and the worst sample from 0.145 to 0.101.
- Fix: (4) the ACG's whole supply pin (RB and RD) fed from a rail of its own in the bias
  block: 10 ohm of rsil and 40 pF of nMOS gate capacitance (3,200 um2, a quarter of the area
  of the same cap in cap_cmim), a 400 MHz low-pass. Sample 10 with ideal R and C of each size
  first (10 to 20 ohm, 20 to 80 pF, RB alone or RB and RD): 0.019 to 0.071; the chosen one,
  with the kit's devices, `signoff run signoff/daulux.toml`: worst 0.0452 V/V (ff_cold
  sample 10), 0.040 ss_cold, 0.034 tt, 0.025 ss_hot. Cost: 1.1 mA through 10 ohm lowers X
  and G1 by 11 to 14 mV, so the core's stage-1 tail at ss_cold has 41 mV over VDSAT (was
  46; design review R6); bw_fast 1.785 GHz at ss_hot (was 1.792).
- Stretch goal (0.03 V/V): missed, 0.045; attempts (1), (2) and (4) were made at it as well.

## Noise stretch goal missed
- Seen: noise reads 17.2 pA/rtHz at ss_hot on the extracted core (limit 22, stretch goal 15);
  MB, the sinks and RD carry the largest shares.
- Attempts (schematic, with estimated wire loads, at the design point before extraction, 16.1
  pA/rtHz): (1) MB at twice its current with RB halved: 15.36 pA/rtHz, bw_fast 1.84 GHz at
  ss_hot (5% lower, since gm_B R_B falls with MB's density); (2) the same with the sinks' and
  masters' degeneration doubled to 60 mV: 15.11 pA/rtHz, bw_fast 1.83 GHz, and the sinks below
  their saturation margin at ss_cold. Neither reaches 15, both cost bandwidth that extraction
  needs, so neither is adopted.
- Attempt with the margin step (design review R18): MB at 1.5 times its current with RB at two
  thirds, adopted: 17.15 pA/rtHz at ss_hot on the extracted core with the overload mode's
  devices in (`make signoff`), against 17.19 before; the goal of 15 is still missed.

## RD's current read against the wrong rail
- Seen: after the ACG's supply pin moved to its filtered rail, stab_acg's RD current (ird_ua)
  read 9 to 13 uA high (279 to 370 uA over the corners in one run).
- Cause: benches/acg_input.sp took RD's drop from VDD, and RD now hangs from the rail vda,
  11 to 14 mV below it.
- Fix: the drop is read from v(xdut.vda): 270 to 358 uA.

## Model bandwidth from a complex two-pole fit
- Seen: the first model bench at tt (schematic buffer, DC loop and bias, extracted ACG and
  core) fitted Q = 2.17 and 6.96 dB of peaking in the fast range, and a bandwidth of 1.917 GHz
  against the chain's 2.123 GHz (9.7%, just inside the 10% row); the chain peaks 2.1 dB.
- Cause: the composed response Ai Zc Ab has a phase of -150 deg at 1.6 GHz, the delay of the
  poles above the band; a least-squares two-pole fit of the complex samples bends its Q up to
  follow that phase.
- Fix: the two-pole form is fitted to the magnitude only (1/|Zt|^2 is a polynomial in f^2),
  from 10 MHz to 1.2 times the composed response's -3 dB point. The model's bandwidth is then
  within 1.03% of the chain's at every corner, with 2.28 dB of peaking at tt
  (`signoff sim signoff/daulux.toml model`).

## Model noise at the decision point shaped by the two-pole fit
- Seen: the first records gave i_rms = 1.41 uA in the fast range at tt, 2.2 times the average
  density (15.1 pA/rtHz) times the root of 1.75 GHz.
- Cause: the input-referred density rises as f^2 and faster above the band, and the two-pole
  fit falls only as f^-4 there, so their product stayed flat up to 10 GHz; the transistors'
  response falls faster.
- Fix: i_rms is the input density shaped by the composed block response |Ai Zc Ab|^2 over its
  10 MHz value; 0.95 uA at tt.

## Overload run stalled on the idle pattern's last point
- Seen: the first `make overload` stopped at tt with "Timestep too small" at 62.3975 ns in the
  slow-range run at 0.4 and 0.6 mA; the same deck passed in other run folders.
- Cause: the fast pattern, scaled to nothing in the slow run, still ends at 62.4 ns, inside the
  122 ns slow run, and its final breakpoint stalled the step (as in "Chain stalled at ss_hot").
- Fix: in the slow run the idle fast pattern is stretched twice (timescale), so that its last
  point falls after the run; benches/overload.sp and benches/chain.sp both. The chain's figures
  at tt are unchanged (eye 236.13 and 378.31 mV, mean 8.30 and 4.30 mV).

## Overload mode: two drains on dead nets
- Seen: in the first schematic run with the agc leaf, vagc sat at the rail in the dark, and the
  mode engaged only at 300 uA of average with its error reading "below threshold".
- Cause: the integrator's input device and the signal-side level replica each had their drain
  on a net that nothing else used (`ia`, `lp`), so one half of each comparison was missing.
- Fix: both drains on the nets they compare into (vagc, err). The mode then engaged between 150
  and 200 uA at tt (`signoff sim ... ac --schematic` and operating points at 0 to 1 mA).

## Overload mode: a relaxation oscillation in the slow range
- Seen: at ss_cold in the slow range with 200 uA of DC light, the operating point failed, and a
  transient from the fast range's operating point oscillated near 2 MHz: vagc jumped on each
  attack and fell at about 1 V/us, the output swinging 0.16 V.
- Cause: the integrator's capacitor was an nMOS gate of 160 um2, about 2 pF and not the 20 pF
  intended, and below its threshold (the lower half of vagc's range at ss_cold) nearly none of
  it; the release then ran a hundred times faster than planned, and the pump of tens of uA
  overshot the DC loop on every attack.
- Fix: a linear 10 pF cap_cmim, the integrator's tail at about 50 nA (release near 5 mV/us), and
  a pump of 5 uA behind a soft comparator (45 kohm on its node). The transient settles within
  10 us, and the operating point converges at every corner, range and level from 0 to 1 mA.

## Overload mode: the dump's share set by a loose replica
- Seen: the dump took 0.18, then 0.43, then 0.76 of the extra sink's current where 0.55 to 0.6
  was meant, so M1 went off at a '1' above 300 uA of average, or carried 2 mA and pulled IN
  down.
- Cause: the replica cascode was a 1 um finger at another density than the 5 um fingers of the
  cascode, its current a fixed bias rather than the cascode's own, the pMOS that fed the replica
  dump ran in triode within 0.1 V of the rail, and the extra sink sits at V(IN) (0.2 to 0.3 V,
  near triode) while its copy sat at 0.6 V.
- Fix: every replica a whole finger of the device it copies, at 1/6 (cascode 30 um, dump
  180 um, extra sink 50 um); the replica cascode fed by a copy of the dummy sink, whose current
  the DC loop makes the cascode's; a two-stage servo that sets vdump until the replica cascode
  carries that copy alone; the extra sink's copy trimmed to 3.5 um for the drain voltage. The
  dump then takes 0.62 to 0.67 of the extra sink at the four corners, and M1 keeps 0.31 to
  0.43 mA at a '1' at 1 mA pp (operating points, schematic).

## Overload mode: a threshold that followed the supply
- Seen: the mode engaged near 130 uA of average at ss_cold (1.08 V) and near 190 uA at ff_cold
  (1.32 V); at ss_cold in the slow range the integrator's error at 100 uA was 1.2 mV from
  engaging.
- Cause: the pMOS mirror that copies the dummy replica into the error node, and the two
  replicas, sat at drain voltages that moved differently with the supply (channel-length
  modulation at l = 0.5 um).
- Fix: the error node's reference is a copy of the mirror's diode, so that at balance every
  pair in the comparison sees the same drain voltage; the threshold current back at 25 uA.
  The mode now engages between 150 uA (ss) and 190 uA (ff_cold), with 4 to 14 mV of error in
  hand at 125 uA at every corner.

## Overload mode: supply gain of 0.68 V/V with no mismatch
- Seen: with the mode's devices in, psrr with no mismatch read 0.68 V/V at ff_cold on the
  schematic (1.5e-7 before), and 0.44 to 0.85 V/V with the drawn ACG.
- Cause: idle, the dump's gate was held only by a 2 uA pull-down against the servo's output
  pMOS, whose Miller capacitor ends on a node that rides on the rail; 0.12 to 0.67 V/V of the
  supply reached vdump and went through the 180 um dump's overlap capacitance into d1 on the
  signal half alone, while the dummy dump's gate sat on ground.
- Fix: the servo's output pMOS driven hard off when idle (10 uA of offset into its replica), no
  Miller path to vdump (its 5 pF is the servo's dominant pole), and the dummy dump's gate on a
  twin of vdump's network (vdn, a new port of acg). Now 0.0017 to 0.0041 V/V with no mismatch on
  the schematic and 0.0027 to 0.0060 with the drawn ACG and core; the extra sink's gate, vx,
  is most of what is left (0.002 V/V), and was left alone.

## The ACG rail's resistor over its current density
- Seen: at ff_cold the kit's rsil model warned that XRA's current density exceeded its jmax; the
  warning was already there before the overload mode, which adds up to 2 mA of dump current.
- Cause: 10 um of rsil carried 1.2 mA dark at ff_cold; the model's limit is 0.1 mA/um.
- Fix: XRA 40 um wide at the same 1.4 squares (10 ohm); the warning is gone.

## Supply gain 0.061 V/V through the cascodes' gates
- Seen: with the overload mode's devices in, the worst of 48 fixed-seed samples of supply_gain
  read 0.0607 V/V (ff_cold, sample 3; 0.045 before the mode), over the 0.05 V/V that the margin
  work aims at.
- Cause: split by supply (each block's supply pin fed from its own AC source, sample 3's deck,
  slow range, 690 MHz), the ACG's rail carried 0.057 of it. With the cascodes' gates on a quiet
  source it fell to 0.0475: on the rail, d1 followed the ripple and M1, at 0.2 to 0.4 V of VDS,
  turned it into current through its output conductance, which M1's mismatch made differential.
  RB at 1.5 times MB's current was not the cause (0.0597 with the old RB and MB current).
- Fix: the cascodes' gates on their own copy of the rail, 100 kohm and 5 pF of nMOS gate in the
  bias block (320 kHz), a new acg port vcas. Worst sample 0.0494 V/V (ff_cold sample 6,
  `signoff sim signoff/daulux.toml psrr --corner tt,ss_hot,ss_cold,ff_cold`); the stretch goal of
  0.03 V/V is still missed, and this counts as one more recorded attempt at it.

## A pattern bit skipped in a long transient
- Seen: the first transition bench (one 240 us run, 20 ns steps outside the patterns) lost
  the '1' bit at 10.8 ns of the release pattern, in two runs that differed only in an idle
  source; one of them read an eye of -9.8 mV with one error where the other read 122.8 mV.
- Cause: the filesource does not hold the step at its points: with nothing else moving, ngspice
  stepped from 10.68 to 11.34 ns past the pattern's start, over the whole 400 ps bit.
- Fix: a pulse source on a resistor gives corners every 20 ps (fast) or 40 ps (slow) while a
  pattern runs, which keeps the steps there near 10 ps. Against the chain's 5 ps limit on the
  overload bench at 1 mA pp, tt: eyes 314.339 and 367.519 mV against 314.336 and 367.515.
  Later, for the sign-off's time (below, "A sign-off over its 30 minutes"), corners every 50
  ps (fast) or 100 ps (slow): the step up to 0.5 mA at tt, fast range, read an eye of 291.405
  mV against 291.817 with 9838 time points against 16540, in 103 s against 146 s.

## A filesource's value past its last point
- Seen: in the transition bench's run with no data, vagc rose to the rail 15 us after the step
  down and stayed there, the mode falsely latched; the same step in a fresh deck released.
- Cause: the pattern source, scaled to nothing, reached its file's last point inside the run;
  after the runs before it in the same deck its value then grew from 0 to 8 uA within 4 us.
  Earlier, in another deck, it held 34 uA after the point.
- Fix: no run reaches a pattern file's last point: a run with data ends 0.4 ns before it, the
  idle fast pattern is stretched twice in the slow runs, and a run with no data starts its
  pattern 1 s after the step.

## Equal times in the transition bench's waveforms
- Seen: the transition post refused the slow runs at ss_hot (0.5 mA) and ss_cold (1 mA): "time
  must increase".
- Cause: wrdata printed 10 digits, and near 21 us the steps that follow a breakpoint (under
  1e-15 s) printed as equal times.
- Fix: the bench prints 15 digits (set numdgt=15).

## Overload mode: attack
- Seen: benches/transition.sp, first cut (schematic, `signoff sim ... transition --schematic`):
  after a step of DC photocurrent from 0.1 to 0.5 mA, IN stayed above its band for 2.2 to 5.7 us
  (row agc_attack, limit 1 us), and 3.5 to 16 us after a step to 1 mA. V(IN) peaks at 3.2 to 5.0
  V with the bench's ideal photodiode while M1 is off; the DC loop's sinks, behind their 25 us
  pole, cannot take the step meanwhile.
- Attempts: (1) a pump of 100 uA on the DC loop's pre-filtered output, coupled into vagc by 20
  pF (`signoff run signoff/daulux.toml` before the changes below): 0.11 to 1.20 us, over the
  limit at ss_cold in both ranges; (2) the attack comparator at 1 : 2 in place of 1 : 3 (a lower
  built-in offset), tried on copies of the start-up run at four corners: no change, since the
  pump had run out of range; (3) the causes below removed: 0.10 to 0.94 us at 0.5 mA (`signoff
  sim signoff/daulux.toml transition ...`, four corners, with the dump replica's offset at 5
  uA); with the offset back at 10 uA (`make signoff`), 0.10 to 1.22 us, IN ringing between the
  attack's pump and the down pump; (4) the down pump at 10 uA in place of 40: 0.10 to 0.23 us
  (`signoff sim signoff/daulux.toml transition ...`, four corners).
- Cause: at ss_cold vagc had to reach 0.74 V (fast) and 1.0 V (slow) at 0.5 mA, since the dump's
  share had drifted to 0.61 to 0.68 ("Overload mode: the dump's share drifting at ss_cold"),
  while the pump's coupling gives about two thirds of pu's swing; and the start-up hold's pMOS
  on pd clamped pd at the rail, so that once vagc rose a few hundred mV pd's 20 pF loaded it
  too.
- Cause, last: the pump overshoots vagc (0.65 V against 0.47 V at ss_cold), IN dips, the DC
  loop's output swings the other way and the down pump, at 40 uA, took vagc back to 0.29 V: two
  or three cycles before IN stayed in its band.
- Fix: the dump's share near 0.55 and vagc-to-current at 6 kohm with wider devices, so that vagc
  needs 0.55 to 0.59 V at 0.5 mA at ss_cold; the hold charges pd through an nMOS to a threshold
  under the rail, so that pd floats up with vagc; the down pump at 10 uA, a quarter of the
  attack's overshoot rate. At 1 mA (the aim) the attack is then 0.11 to 0.74 us.

## Overload mode: start-up under light
- Seen: benches/startup_bright.sp (0.5 mA DC on IN through a 1 us supply ramp): settle_us 99,
  the whole run, at ss_hot, ss_cold and ff_cold (row agc_startup, limit 50 us); the outputs end
  16 to 22 mV from the operating point, the differential output near 35 mV against 21 mV.
- Cause: after the attack, whose pump stops once IN is back in range, the DC loop still carries
  0.1 to 0.3 mA above the level's threshold; the integrator then trims vagc at its slew, 1.2
  mV/us from a 0.12 uA tail, while the pump node's rest diode (10 to 70 nA from a pumped pu,
  through the 20 pF) pulled vagc back down: at ss_hot vagc stayed near 0.4 V for 100 us against
  0.63 V at the operating point. At ss_cold the pump had also run out of range (the attack's
  note).
- Attempts (copies of the start-up run with the change in the netlist, then the bench): (1) a
  boost comparator on the level (1 : 2 pair, 0.2 to 0.4 uA into vagc beyond 20 to 28 mV of
  error): vagc cycled between the boost and the slow integrator (the differential output between
  4 and 27 mV from 30 to 99 us at ss_cold) and the operating point at ss_cold fell into a second
  state (vagc 0.13 V at 0.5 mA); not adopted; (2) the attack comparator at 1 : 2: no change; (3)
  pd held by an nMOS and pu's rest diode four in series (adopted): 15 to 36 us at tt, ss_cold
  and ff_cold, ss_hot still ending 16 mV from the operating point; (4) the integrator's tail at
  0.5 uA, 5 mV/us (adopted): 13 to 17 us at every corner (`signoff sim signoff/daulux.toml
  startup_bright`).
- Fix: (3) and (4). The integrator's crossover rises with its tail; the loop's phase margin
  stays 69 deg or more (agc_pm). With the dump replica's offset back at 10 uA, ff_cold took 37
  us, through the attack's ringing (the attack's note); with the down pump at 10 uA, 10.7 to
  13.7 us at every corner (`signoff sim signoff/daulux.toml startup_bright`, four corners).

## Overload mode: the dump's share drifting at ss_cold
- Seen: at 0.5 mA of DC on IN, slow range, ss_cold, stab_agc read a loop gain of 0.005 at 0.1 Hz
  and no crossing (180 deg, which passes agc_pm for want of a crossing): vagc sat at 1.0 V. An
  operating point read the extra sink at 1.26 mA and the dump at 0.86 mA, where 0.5 mA of
  average needs about 0.8 mA of extra sink.
- Cause: KCL at IN with the DC loop balanced gives I_x - I_dump = I_avg - d, so with the dump a
  share k of the extra sink, I_x = (I_avg - d) / (1 - k). The dump's replica copies the extra
  sink's gate, not its drain: at ss_cold V(IN) falls to 0.12 V and the extra sink enters triode,
  so the replica overstates it, the dump grows, M1 carries more, IN falls further. Designed at
  0.58, k reached 0.68 (1 / (1 - k) from 2.4 to 3.1), and vagc's range ended at the V-to-I's
  drain, a pmos threshold under the rail.
- Fix: k near 0.55 (XNV 4.3 um with 10 uA of offset), which keeps M1's least current I0 - 1.5 d
  + (2k - 1)(I_avg - d) / (1 - k) at 0.12 to 0.24 mA at 1 mA pp (`make signoff`) and less
  sensitive to the drift; vagc-to-current at 6 kohm with twice the widths. With 5 uA of offset
  the idle dump turned on at 16 of 128 mismatch samples (8 to 25 uA), so the offset stays at 10
  uA.

## Overload mode: release at 1 mA
- Seen: 15 us after the step from 1 to 0.1 mA the specified PRBS7 gave 64 errors a range (every
  bit of one value) at tt, ss_hot and ss_cold in the first runs, with the eye still open.
- Cause: the extra sink, set for 1 mA, outlasts the light by more than the DC loop's sinks can
  take back, and falls only as fast as vagc releases.
- Attempts: (1) first cut: 128 bits at tt, ss_hot and ss_cold; (2) a down pump on the DC loop's
  pre-filtered output where the loop runs out the other way, coupled into vagc by 20 pF: 64 a
  range at tt and ss_hot, none at ss_cold and ff_cold; (3) the integrator at 5 mV/us and the
  down pump at 10 uA: error-free at tt and ff_cold, 64 a range at ss_hot, 32 (fast) and 64
  (slow) at ss_cold, where vagc starts from its rail (`signoff sim signoff/daulux.toml
  transition ...`, four corners).
- Fix: none yet at the slow corners; agc_aim_release_errors stands in signoff/pending. At 0.5 mA
  (the mode's range) the release is error-free at every corner.

## Overload mode's aim at the slow corners
- Seen: stab_agc_aim at 1 mA DC reads no crossing (pm 180) at ss_hot and ss_cold, with a loop
  gain of 0.006 to 0.024 at 0.1 Hz, where tt and ff_cold read 20 to 60; the step to 1 mA leaves
  18 to 35 bit errors in the fast range there.
- Cause: at 1 mA of average the dump must carry about 0.85 mA more than M1's dark current; at
  ss_cold its gate, driven by the servo's pmos, reaches the rail (1.067 V on 1.08 V), and at a
  VGS of 0.62 V the 120 um dump carries 0.84 mA. The servo then saturates and vagc follows the
  integrator to its rail.
- Attempts: (1) first cut: vagc 1.03 to 1.06 V; (2) vagc-to-current 6 kohm and the share lowered
  to 0.43 to 0.52 (operating points at 1 mA): vagc still 1.03 to 1.06 V at ss_hot and ss_cold;
  (3) 6 kohm with twice the V-to-I's widths and the share near 0.55 (`signoff sim
  signoff/daulux.toml stab_agc_aim`, four corners): vagc 1.01 to 1.04 V, loop gain 0.014 to
  0.019. The dump, not vagc's range, is the limit.
- Attempts (4): the dump 1.5 times wider, 180 um, with its replica and the dummy half's dump
  widened with it (design review R20): bw_fast fell from 1.942 to 1.868 GHz at ss_hot and noise
  rose from 17.15 to 17.59 pA/rtHz (over the margin's 1.84 and 17.5), and at 1 mA ss_cold vagc
  still reached the rail: IN had fallen to 0.12 V, where the extra sink and the DC loop's sinks
  went into triode and the replicas that read their gates overstated them; (5) the extra sink
  at 60 um as well: IN lower still, worse.
- Fix (6): M1's VGS rises by 0.1 V at 1 mA of average, so MB's bias is eased in the mode: XGV
  (design/agc.sp), 1/80 of the extra sink from vx, takes up to half of MB's 25 uA bias line,
  and G1 and IN rise together. The dump stays at 120 um. With every leaf but agc extracted, at
  ss_hot and ss_cold: stab_agc_aim's loop gain 23 to 75 at 0.1 Hz and its phase margin 68 to
  102 deg at every corner, no bit error after the step back from 1 mA; the share k printed by
  stab_agc 0.50 to 0.60 at 0.5 and 1 mA (0 to 0.27 at 0.25 mA, where the dump barely starts).

## Overload mode: idle across mismatch
- Seen: benches/idle.sp at 100 uA DC on the offset row's 16 samples, first cut: at sample 15 the
  extra sink and the dump carried 460 to 929 uA at every corner, at samples 5 and 13 6 to 41 uA
  (row agc_idle, limit 1 uA).
- Cause: that cut's attack compared the two sink gates, 46 mV apart in the dark at sample 15,
  tt, and its pump drove vagc directly, so the mode took the mismatch for light.
- Fix: the attack moved onto the DC loop's pre-filtered output through a 1 : 3 pair with its
  pump only coupled into vagc (attack note above), after which no sample engages; which of the
  changes made between the two runs removed it was not isolated. Later, with the dump replica's
  offset halved to 5 uA, 16 of 128 runs had 8 to 25 uA of idle dump (the share's note), so the
  offset stays at 10 uA.

## A sign-off over its 30 minutes
- Seen: with the overload mode's rows in, CI ran 1918 s, 1825 s of it in the spec check of
  signoff/daulux.toml, over the 30 minutes that CI is given.
- Cause: the transition bench ran both ranges, three transients each, in one run a corner and
  level: eight runs of 10 to 15 min, which signoff queues after the locked rows' benches, so
  that the last ended near 25 min in. Its patterns, with pulse corners every 20 ps, took most of
  the time points (14.6k of 16.5k in a step-up run at tt).
- Fix: one range a run (the rows' at = {range = [0, 1]}, so that the two ranges run side by
  side), pulse corners every 50 ps (fast) or 100 ps (slow), and the run with no data 120 us long
  at 100 ns steps at most (200 us at 50 ns); the overload bench's slow range at 10 ps steps at
  most (5 ps). `signoff run signoff/daulux.toml` on this machine (8 threads, while other runs
  shared it): the spec check in 1282 s, before the last two cuts; the transition runs 130 to 430
  s each, 3417 s of the 7700 s that the runs took together.

## Bias drawn: the rsil's own ring too close to its EXTBlock
- Seen: the kit's deck found EXTB.c (EXTBlock 0.31 from pSD) on all four sides of the rail's
  rsil, drawn by the generator with its guard ring.
- Cause: the generator's ring lies 0.23 um from the EXTBlock that it draws around the body.
- Fix: the rsil drawn without a ring, and a ring of the script's own 0.31 um clear of the
  EXTBlock.

## Bias drawn: generator cells that fail the deck at small widths
- Seen: M1.b and M2.b at both ends of the start-up's 0.3 x 50 um pull-down, M2.b in the 1 um
  start-up kick, M2.d on the heads of the rppd bars.
- Cause: at w = 0.3 um the generator draws full-length gate contacts and their via strip 0.16
  and 0.08 um from the drain's and source's contacts; on a 1 um finger full via strips come 0.1
  um from the gate strips; a 0.5 um rppd head has 0.133 um2 of metal2.
- Fix: the pull-down with gate contacts over 80% of its length and no via strip on them, the
  kick with 60% via strips, metal pads of the script's own on the small heads and terminals.

## Bias drawn: vpt shorted to vbp, cascode sources open
- Seen: the first LVS of bias found one net too few and 34 pmos gates of the core line on vbp.
- Cause: the first pmos row's gate track ran to column 28 of a 14-finger group, into the second
  row's; and the cascodes' sources had no via onto the pair's md and vn tracks that pass over them.
- Fix: the track ends at the group's last column; vias at the cascodes' source columns.

## Bias drawn: 2.7 ohm of metal in the ACG's rail
- Seen: with wire resistance extracted, the rail from the vdd port to the vda port read 2.6 to
  2.7 ohm above its rsil's 10 (the plan allows 1), with 2.8 um metal plates along each head.
- Cause: Magic's resistance extraction ties the rsil's terminal to one end of its 40 um head,
  0.92 ohm from the head's middle, so the current ran the head's length in the narrow plates.
- Fix: plates of metal2 to metal4 16 and 20 um wide over the body (1.9 ohm), and the rsil drawn
  as four 10 um strips in parallel, as the schematic now has it: 0.59 to 0.67 ohm.

## Bias drawn: line currents 3 to 6% high with wire resistance
- Seen: in bias_block on the extraction with wire resistance, the buffer line carried 4.74 mA
  at tt against 4.46 on the schematic, the core and DC loop lines 3% more.
- Cause: single vias (9 ohm each) between each diode's source and the vss strap, and between
  the pmos rows' sources and the supply, put the diodes' sources mV from the tails'.
- Fix: via arrays along the diodes' source columns and into the straps, the pmos rows' vdd
  track 0.8 um wide, a 2 um metal5 riser at the east edge, 4 um straps: 4.62 mA (3.5% high),
  the core and DC loop lines within 1.1%. What is left is the straps' own drop to the ports.

## Bias drawn: the gate cap's middle rows over 20 um from a substrate tie
- Seen: read part by part, LU.b (no N+Activ outside NWell over 20 um from a substrate tie) failed
  in bias and in the macro on two strips 49 by 2.06 um: the facing edges of the gate cap's two
  middle rows, 22.06 um from the nearest tie. signoff's DRC, which runs the kit's deck, passed:
  the deck reads the rule per whole shape of N+Activ, and each row's shape reaches the ring.
- Cause: the four rows of 10 um fingers had one ptap ring around them all and 1.04 um between
  rows, taken by the gate contacts of both facing rows.
- Fix: a substrate tie strip across the ring between the middle rows (the kit's subconn
  generator), tied to the four vss spines; those two rows keep their gate contacts on the outer
  side only (aeb45da). Measured part by part on the GDS that make build writes, with a KLayout
  script not kept in the project, the farthest N+Activ in bias is now 11.02 um from a tie.
  `signoff run signoff/bias.toml` on aeb45da: SIGNOFF PASS (rail_metal 0.831 ohm, extracted with
  wire resistance); `signoff run signoff/daulux_macro.toml --only drc,lvs`: both pass.

## Buffer loads' heads at their contacts' current
- Seen: drawing the buffer for a long run of equal bits at ff_cold, where one load carries
  3.3 mA with the specified 100 ohm across the outputs (5.4 mA with none): the kit's generator
  puts 11 contacts on a 4 um rppd head, 3.3 mA at the process specification's 0.3 mA a contact.
- Cause: the loads, rppd 4 um by 3 um, were sized for their resistance alone.
- Fix: 6 um by 4.63 um, the same resistance within 0.5% at every corner; 17 contacts a head,
  5.1 mA, and 14 vias a level above it.

## Buffer layout: metal 2 notches at the input climbs
- Seen: signoff's drc on the first drawing: M2.b at the metal 2 climbs from the pair's gate rows
  to the input lines, then again when the lines moved out to -+0.42 um.
- Cause: a climb beside a gate contact leaves a notch under 0.21 um against that contact's
  metal 2 cap; the far climbs' via pads came within 0.21 um of the other row's caps.
- Fix: each climb lands on a gate contact, which its 0.3 um metal 2 covers; the climbs' via
  pads 0.2 um tall, which the via's enclosure allows.

## Buffer tail rows that took one finger width only
- Seen: the planted fault drops a digit from the tail's width in the layout too (0.71 um
  fingers); the first drawing's drain and source straps, both inside an 8 um finger, found no
  via strips there.
- Cause: drain and source straps shared the finger's height, which a short finger lacks.
- Fix: drains on a metal 3 strap over the row's strips, sources down by metal 1 to a bus under
  the row, tied to metal 4 vss bars; the vss strap moved under the ring. The fault's copy now
  passes LVS (its generator's 0.71 um strips break M2 area rules, which no fault run checks).

## Buffer tail: a metal 1 bus over its current
- Seen: in the tail's second drawing, from its bars' places: vss bars every 3.5 um but none
  within 2.6 um of the tail-node bars, which left 17.5 um of a 0.8 um metal 1 bus between two
  bars, 1.15 mA in it at ff_cold against 0.8 mA.
- Cause: bars placed on a fixed pitch and dropped where they met the tail-node bars' pads.
- Fix: bars placed greedily at least 3.5 um apart and clear of those pads, at most 7.7 um
  apart: 0.5 mA at most in a bus.

## Buffer drawn: the chain's fast bandwidth below its aim
- Seen: `signoff sim signoff/daulux.toml ac --corner ss_hot` with the buffer extracted:
  bw_fast 1.904 GHz against 1.942 with its schematic (aim 1.93, margin row 1.84).
- Cause: the buffer's input capacitance at 1.75 GHz rose from 175 to 199 fF at ss_hot (block
  bench): the extracted devices, finger by finger, give 14 MHz of the loss (1.928 GHz with the
  wiring removed from the extraction), the wiring on the inputs 24 MHz (12.5 fF a side, 3 fF of
  it to the other input, which counts twice, and 3 fF to the own drain, which counts 1.9 times).
- Fix: partial: the two input lines 0.64 um apart instead of 0.4 and ended past the last
  climb, 3.15 to 2.09 fF between them; bw_fast 1.907 GHz. The aim stays missed while the
  buffer is drawn; the margin row holds.

## dc_cancel's drawing: notches beside the gate rows
- Seen: signoff/dc_cancel.toml's drc on the first cut of layout/dc_cancel.tcl: 72 M2.b (metal2
  space or notch, 0.21 um) at the gate stubs and the diode jogs, V1.a and V1.b at the dummies'
  ties, 26 Cnt.b where the cm pair's tail and the replica source shared a guard-ring side with a
  cell of another height; after the first fix, 4 more M2.b where a gate track's via sat on the
  ring's line, 0.07 um off the gate row.
- Cause: a stub on a group's centre column falls between two of the gate row's via1 pads
  (0.28 um wide, 0.045 um proud of the row), 0.15 um from each. The dummies' columns already
  carry the generator's via1 strips, and a second via1 overlapped them. A guard ring places its
  contacts by its cell's own height, so two rings of different heights that share a side put
  contacts over each other.
- Fix: gate stubs 0.4 um wide on the via of the finger next to the centre (towards the
  structure's axis), diode jogs widened over their via; dummies tied from metal2 up; the cm
  pair's tail and the replica source in rings of their own, each tied on its own supply track.

## dc_cancel's drawing: one finger left open
- Seen: lvs after the first clean DRC: 11 sg13_lv_nmos in the layout against 10 (parallel ones
  as one), ct with five channel terminals, and a net with one.
- Cause: the vg track over the cm loop's replica half ended at XCB2's centre, short of its
  second drain column; the two fingers of an nf = 2 group have separate drains, so one finger of
  XCB2 hung on a net of its own.
- Fix: every drain track runs to its group's last column.

## The 1.25 Mohm bars' own capacitance
- Seen: stab_dc with the drawn dc_cancel extracted: pm_dc 70.2 deg at ff_cold (slow range)
  against 77.5 deg with its schematic, 82.4 against 85.7 at ss_hot; L0 and the crossing
  unchanged (51.2 and 0.39 MHz at ff_cold).
- Cause: the kit's rppd model puts a bar's body capacitance, about 0.23 pF for 2400 um by
  0.5 um, at its two ends, where one device has it at dp and sgp and it costs nothing. Drawn as
  twenty 120 um strips, the same capacitance spreads along the bar; at the 0.4 MHz crossing
  w R C is 0.7, and the bar's current lags by about 7 deg, the phase of theta / sinh(theta)
  with theta^2 = j w R C.
- Fix: the schematic repeats the drawing's strips (and the pre-filter bars' three), so that
  schematic runs show it: pm_dc 71.5 deg at ff_cold on the schematic. pm_dc keeps 25 deg over
  its limit; nothing else changed.

## Overload mode: V(IN) past the supply before the attack
- Seen: the transition bench printed V(IN) peaking at 2.3 to 2.4 V at ss_hot and ss_cold (1.1
  to 1.6 V at tt and ff_cold) after the step from 0.1 to 0.5 mA, and 3.7 to 4.5 V after the
  step to 1 mA, for up to 0.2 us, with M1 carrying reverse current.
- Cause: once M1 is cut off, the step's excess current charges about 0.8 pF at IN at 0.2 to 0.7
  V/ns, and the attack, on the DC loop's pre-filtered output (1.6 MHz), acts only after 0.2 us.
- Attempts (step runs of 40 ns on copies of the schematic, four corners): (1) a pmos pair of IN
  against IDUM whose IN side's drain meets a 6 uA sink and drives XFP's gate: 0.51 to 0.70 V at
  0.5 mA, but the comparator's output rests high, and ngspice's gmin stepping failed at every
  corner; (2) the pair's IDUM side against 0.88 of the tail, resting at ground, into a pmos
  mirror on vx: 0.67 to 0.84 V, gmin stepping failing again where fq floated, and supply gain
  0.05 V/V (the next note); (3) with fq held at the rail by a 3 uA pull-up and 0.25 pF on vx:
  0.77 to 1.06 V; (4) the output stage at 8 um and x 8: 0.77 to 0.96 V at 0.5 mA, 1.8 to 2.6 V
  at 1 mA. A threshold at 0.8 of the tail, 0.1 V faster at ss_hot, failed gmin stepping in four
  of 32 operating points on the extracted chain, and a sink of 1 um length broke the ratio and
  never fired.
- Fix: (4), in design/agc.sp. The transition bench (four corners, ACG, core, bias, buffer and DC
  loop extracted) then reads 0.75 to 0.90 V at 0.5 mA (agc_vin_peak, at most 1.08 V); the step
  to 1 mA stays over the lowest supply, an aim that gates nothing.

## Overload mode: supply gain through vx
- Seen: psrr with 4 samples at ff_cold, 0.037 to 0.052 V/V once the fast attack was in, against
  0.044 worst of 12 samples before (supply_gain_margin, at most 0.05).
- Cause: vx's 1 pF had been removed to make the fast attack quick. Idle, vx is held at ground
  only by its bleed in triode, tens of kohm, and the pmos drains on it (the vagc-to-current
  mirror's and the attack's) couple the rail into it; the extra sink's overlap then puts vx's
  ripple on IN alone, differentially.
- Fix: 0.25 pF on vx (0.013 to 0.020 V/V on the same samples); 1 pF had slowed the attack to
  0.1 V/ns.

## Operating points that gmin stepping could not find
- Seen: with the fast attack in agc, runs of ac, noise and psrr failed the operating-point
  check at some corners ("Dynamic gmin stepping failed", source stepping completing).
- Cause: a high-gain node that rests high and turns a large current on (the comparator's output,
  or a mirror's diode left at zero current) starts at ground under gmin stepping, so that the
  fast attack fires along the way and the stepping folds.
- Fix: the comparator's output rests at ground, the mirror's diode node is held at the rail by a
  3 uA pull-up, and the shunt from each node to ground is 10 pS in place of 1 pS
  (signoff/daulux.toml, [spice]). Disabling gmin stepping was tried: source stepping alone then failed in one of
  64 operating points of the schematic, and in four of the design before the fast attack.

## Fingers merged into one instance read a third less gate capacitance
- Seen: design review R22's lever for run time, the extracted netlist with each device's
  fingers as one ng instance: the buffer's input capacitance at 1.75 GHz read 159 fF against
  227 fF finger by finger (signoff/cml_buffer.toml's row, tt).
- Cause: the kit's model divides the outer fringe capacitance (cfrw) by ng and sets the
  overlap by pre_layout, which signoff gives extracted devices as 0: one instance of 24 fingers
  at pre_layout 0 has 52 fF from gate to drain where 24 single fingers have 77 fF.
- Fix, first: none; the extractions stayed finger by finger. Then, for CI's time (design review
  R22): daulux/fingers.py merges only the devices whose gates carry no signal, and keeps finger
  by finger those on the signal's nets (the buffer's inputs; agc's in, idum and the fast
  attack's fb, fq and vx); acg and tia_core, all signal, are not merged. The chain's benches
  read those netlists (signoff/daulux.toml's extracted keys), the leaves' own sign-off and the
  macro's the finger-by-finger extraction.

## Agc drawn: dummies tied across their rows
- Seen: the first LVS of agc found vdd, vss, vx and vagc one net, and the rppd ends of the level
  and dump replicas on vss.
- Cause: every dummy was tied to its ring by a metal1 strip to the nearer side, and dummies
  inside a row (after XNR2, XLN, XPL1b) crossed the contacts of the devices beyond them; a test
  on the item's text, the same for both dummies of a row, also sent the east one west.
- Fix: only a row's first and last cells tie to the ring by metal1, found by position; a dummy
  inside a row takes a via down to its supply's track.

## Agc drawn: degeneration resistors under the sinks
- Seen: the replicas' rppd heads (XRNR, XRNR2 and XRLP, XRLN) under the sinks' source columns:
  first no track, their metal2 stubs meeting the sources' of the other net; then EXTB.b, the
  two 1.25 um bars 0.23 um apart (0.31), and Sal.d, XRA's SalBlock 0.15 um from XRLN (0.2).
- Cause: a head's stub rises into the channel where the row above drops its sources; the bars
  were pulled together to share those columns.
- Fix: each bar where no stub of another net drops, 3.2 um apart, XRA between them and XDR, and
  XDR 0.4 um further east.

## Agc drawn: the generator's narrow and multi-finger cells
- Seen: M2.b and V1.c on the 0.5 um fingers (XGV, XFU, XST, XDI), M2.b notches of 0.12 um beside
  the gate stubs of the multi-finger cells (XFN, XFP, XMV, XPV1, XMDR, XDR).
- Cause: below 1 um the gate strip's metal2 comes 0.15 um from the contacts' strips, and without
  its via the gate's metal1 is 0.16 um tall; the gate strip's via pads stand 0.045 um proud of it.
- Fix: below 1 um the script draws the contacts' vias at their far ends and the gate's via 0.05
  um higher on its own metal1 pad; a multi-finger gate strip is filled out to its pads' height.

## Agc drawn: the fast attack slowed by its wiring
- Seen: agc_block's fa_ramp_mv, the threshold on a 20 mV/ns ramp, 238.5 mV at tt and 300 at
  ss_hot (the ramp's end: vx never reached 0.2 V) on the first extraction against 188 and 255
  on the schematic; the step's delay 4.9 ns against 2.2 at tt.
- Cause: fb 20 fF, fs 16 and fq 18 fF of wiring: the pair's two rows each drained into its own
  channel, the nmos (XFK, XFN) sat in a group below, and the three nets ran on trunks 0.6 um
  apart over 20 to 30 um. fb has 2.5 uA to slew it (the tail's 20 uA less XFK's 17.5).
- Fix: the pair's lower row upside down, so that the drains and sources of the pair, the tail and
  the output stage all face the channel between the rows, with XFK and XFN beside the pair and
  their drains on that channel; the supplies take a track on each side of it, since the
  cross-quad puts vss under fb on one column and over it on the next; fb and fq keep the
  tracks beside theirs free. fb 8.3 fF, fs 8.0, fq 12.4; delay 3.2 ns at tt, fa_ramp_mv 169 to
  285 over the corners. Without fb's wiring the delay would be 2.4 ns: what is left is the
  stubs across the 7.6 um channel, XFN's gate trunk and the generator's own contact strips.

## Macro: metal 3 too narrow at the Y jog
- Seen: signoff's drc on the first assembly: four M3.a (metal 3 width, 0.2 um) where the
  0.2 um jogs between the core's outputs and the buffer's inputs met the input lines.
- Cause: a 0.2 um vertical ending in the middle of a 0.2 um horizontal leaves a step that the
  deck measures as narrower than 0.2 um.
- Fix: the jogs 0.3 um wide and run 0.1 um past the line's centre, the line started at the
  jog's far side.

## Macro: the Magic command that the script shadowed
- Seen: the first run with agc's wiring stopped at the pins: "wrong # args: should be port lab".
- Cause: a helper of the script named port replaced Magic's own port command, which the pins
  need (port make).
- Fix: the helper renamed aport.

## Macro: twins of unequal capacitance
- Seen: the first review of the macro's extraction (daulux/wirecap.py, agc from its drawing in
  progress): the wire of OUTP 2.09 fF over OUTN's, sgp 5.40 fF over sgn's, fp 2.34 fF under
  fn's, vdump 0.63 fF under vdn's (the plan allows 0.5 fF between twins).
- Cause: lines of unequal length (OUTP's riser and its port on dc_cancel both further west than
  OUTN's; sgp's extra run to its port on dc_cancel; vdump's start further south), OUTP's line
  0.8 um under vbg's metal 4 for 60 um, the east channel's risers 1 um apart.
- Fix: OUTN's riser 6 um east of OUTP's, the channel's tracks 2 um or more from other nets,
  the risers 2 um apart, and a dummy run past the port on the lighter twin, its length trimmed
  from the extraction (OUTN 15 um, sgn 70 um, fn 45 um, vdn 10 um less): every pair within
  0.05 fF. With agc's merged drawing and the macro's ground bands, IDUM's wire rose 1.88 fF over
  IN's, most of it to ground; IN's tap widened by 3.25 um of metal 4 under the north ground band:
  0.01 fF. The worst pair is now fp and fn, 0.29 fF.

## Macro: wires between blocks over their estimates
- Seen: the sink gates' wires 54.5 fF against 10 fF estimated, fp and fn 42.7 against 5, vdump
  and vdn 21.9 against 15.
- Cause: agc's ports for the DC loop (sgp, sgn, fp, fn) are on its east edge, 300 um from its
  inputs, which sit under the acg's west end; every floorplan that keeps IN, X, Y and OUTP
  short puts dc_cancel and agc's east edge apart by the acg's length. vdump and vdn leave the
  acg's east end and reach agc's ports near its west end.
- Fix: none in the drawing; each is a node of 2 pF or more (the sink gates 20 pF a side), so
  the estimates in design/daulux.sp are raised to the extraction.

## Macro: the masters' and the sinks' grounds apart
- Seen: make review-macro's .op with wire resistance (agc from its drawing in progress): the
  input sinks' ground 3.2 mV above the DC loop's masters' at tt with one south strap under
  both; after the fix 1.56 to 1.68 mV at tt and 1.80 to 1.93 mV at ff_cold (the plan allows
  0.3 mV, 1% of the sinks' degeneration).
- Cause: first, the acg's 1.4 mA ran along the strap under dc_cancel's masters to the pin. Then
  the leaves themselves: the acg's sink resistors reach its vss port through 8.9 and 9.6 ohm of
  its own metal, dc_cancel's master resistors reach its strap through 52 ohm (its extraction
  with wire resistance, each alone), about 1.5 and 1 mV at their currents.
- Fix: partial, in the macro: VSS as a star at the acg's vss trunks, dc_cancel's strap joined to
  them on a topmetal2 spine that carries dc_cancel's current alone, the rest of the macro on a
  link of its own. What is left is inside acg and dc_cancel: their sink and master resistors'
  ground ends want metal to their trunks as wide as the resistors.

## Macro: VDD at the buffer
- Seen: the same .op: the buffer loads' supply heads 13.1 mV under the VDD pin at tt (plan: 10).
- Cause: the core's 2.4 mA reached the pin through the buffer's own 4 um strap, and the macro's
  strap to the pin was 4 um of metal 5 carrying every block's current.
- Fix: the core fed under the buffer on metal 5 of its own, the strap to the pin 16 um with
  topmetal2 over it: 8.9 mV at tt, 10.4 mV at ff_cold, still 0.4 mV over there. What is left is
  the buffer's own: its loads' supply heads are 3.9 and 4.1 ohm of its metal from its vdd port
  (its extraction alone, with wire resistance), 10.4 mV at ff_cold's 2.75 mA a load; from the
  macro's pin they are 3.8 and 4.0 ohm.

## Macro: the ACG rail's metal
- Seen: the same run: 3.11 ohm from the rail's rsil to the acg's devices (joined), 7.88 ohm to
  its RD heads, 22.3 ohm to the farthest device (plan: 1 ohm).
- Cause: the acg's rail runs inside it on two 1 um metal 4 trunks the acg's length and reaches
  RD's heads on 0.4 um metal 3; the macro's own part, a 16 um metal 5 plate from bias's rail
  plate to the trunks' ends, is about 0.45 ohm by its geometry.
- Fix: none in the macro; the acg's trunks and heads want the width of the rail's current.

## Macro: agc's drawing against its schematic
- Seen: the macro's LVS once main had agc: one cap_cmim fewer in the layout (vx's 0.25 pF) and
  xagc/XFN and XFP at half their schematic width; signoff/agc.toml's own LVS fails the same way.
- Cause: agc was drawn from design/agc.sp as it stood before the change that gave vx its 0.25 pF
  and the fast attack's output stage 8 um and x 8; the merge kept the newer schematic and the
  older drawing.
- Fix: none in the macro, whose wiring does not depend on it: in a copy of the project with agc's
  schematic from its drawing's own commit, signoff/daulux_macro.toml gives SIGNOFF PASS. agc's
  drawing wants XCX and the wider XFN and XFP.

## Agc drawn: the fast attack's ramp found no crossing
- Seen: with XCX and the larger XFN and XFP drawn, agc_block's fa_ramp_mv gave no value at any
  corner (the measure out of interval), on the schematic as on the extraction.
- Cause: the ramp started 9 ns after the step, when vx, driven to 1.1 V by the step, was still
  at 0.41 to 0.53 V: its 0.25 pF falls back through the bleed, to 0.2 V in 22 to 30 ns and to
  10 mV in 43 to 63 ns. vx was over 0.2 V before the ramp began and never crossed it rising.
- Fix: the ramp starts 110 ns after the step (benches/agc_block.sp). fa_ramp_mv 164 to 264 mV on
  the schematic, 177 to 286 on the extraction; delay 3.0 and 3.8 ns at tt.

## Agc drawn: a .nodeset on nets that the extraction did not name
- Seen: idle, ac and noise with agc extracted stopped on ".nodeset syntax error", after
  "Nodeset on non-existent node - xdut.xagc.fb".
- Cause: benches/world.inc starts fb, fq and fs of the fast attack, but agc's extraction names
  only the nets labelled in its layout (its ports and vagc).
- Fix: layout/agc.tcl labels fb and fq on their trunks and fs on its track.

## Operating points found by source stepping read as failures
- Seen: signoff/daulux_macro.toml's ac at ss_cold (slow range) and ff_cold (fast range) on the
  whole extraction: "Dynamic gmin stepping failed", then "Source stepping completed" and the
  run's figures; daulux/opcheck.py refused the run, as it refused every failed gmin stepping.
- Cause: the check's pattern took a failed gmin stepping for a fallback, although ngspice then
  solves the same DC equations by source stepping; only a source stepping that fails too leaves
  a transient operating point, the case that the check is there to refuse. With the fast attack
  in agc, gmin stepping fails at a few corners of the macro's flat extraction even with the bench
  world's .nodeset (the note on gmin stepping above).
- Fix: opcheck accepts a failed gmin stepping that a completed source stepping follows, and
  still refuses a failed source stepping, a transient operating point and a log with no solved
  point (tests/test_opcheck.py, both orders of a good and a failed operating point in one log).

## The model's block benches stopped at the chain's starting guesses
- Seen: CI's run of signoff/daulux.toml gave model_bw no value at any corner: ngspice stopped on
  ".nodeset syntax error" in the model's first block deck, after "Nodeset on non-existent node -
  xdut.xagc.fb".
- Cause: the .nodeset for the fast attack's nets sat in benches/world.inc, which the model's
  block benches (benches/model_acg.sp, benches/model_core.sp) include too; they hold no agc.
- Fix: the .nodeset moved to benches/dut_nodeset.inc, which only the benches that hold the whole
  daulux cell include. model at tt: bw_error_pct 0.73 (model_bw met).

## Start-up under light: the fast attack alone through the hold
- Seen: CI's startup_bright at tt had not finished after 30 minutes (its patience), nor at a
  second corner. A run of 1.5 us took 45 s and 3,187 points, 3 us took 160 s and 11,386 points.
- Cause: from the supply's ramp on, the start-up hold keeps vagc, pu and pd at their rests for
  about 10 us, and the fast attack alone held IN under the 0.5 mA of light: with M1 starved, IN
  is a capacitor and the fast attack a comparator, a loop of high gain that cycles, here at 5 to
  9 ns with IN swinging 0.34 to 0.79 V and vx 0.47 to 0.78 V, for the whole hold, at steps of a
  few ps. In a step of light the same cycling lasts only until the pump and the integrator take
  over (0.2 to 0.3 us).
- Attempt (1): the fast attack ends the hold, a pmos from the rail into hc gated by fq (2 um by
  1 um, hc past the inverter's threshold in about 0.2 us). Under light the hold then ended at 1.3
  us and start-up settled in 17 us at tt in 58 s of CPU, but in the dark the fast attack's stir
  during the supply's ramp ended the hold too, the pump engaged and the dark start-up (the
  specification's row, at most 20 us) read 28.9 us at tt, ss_cold and ff_cold in the slow range.
- Fix (2): the hold keeps the fast attack off, an nmos on fb gated by hb (design/agc.sp, XHB;
  layout/agc.tcl, fk group, hb on a trunk of its own at 27.3 um). Start-up in the dark 6.7 to
  13.5 us, under light 10.7 to 14.6 us at the four corners (agc_startup, at most 50), the eight
  runs in 3 min 13 s on 8 cores (`signoff sim signoff/daulux.toml startup startup_bright`, drawn
  leaves extracted). V(IN)'s peak under light is printed as before, 5.7 to 6.4 V on the bench's
  ideal photodiode: it comes during the supply's ramp, before any attack can act, and IN then
  stays high until the hold ends.

## Supply gain margin with every leaf drawn
- Seen: CI's psrr with all six leaves extracted read 0.0559 V/V at ff_cold, sample 6, slow
  range (supply_gain_margin at most 0.05; 0.0537 with the leaves' fingers merged), against
  0.0442 with four leaves on their schematics.
- Cause: the peak sits at 560 to 630 MHz, where VDD rises to 1.17 of the source over the bond
  wire's 1 nH and the ACG's rail vda still passes 0.71 of the source through its 10 ohm and
  40 pF: its ripple reaches RB and RD, and the halves' mismatch makes it differential.
- Attempts on sample 6's deck (the merged extraction, the bias block's instances changed, slow
  range): the rail at 15 ohm, 0.0363 V/V; 60 pF of gate cap, 0.0369; both, 0.0244; three
  strips of the four (13.3 ohm), 0.0406. Each larger one redraws bias's north band and moves
  the macro's bias ports.
- Fix: three rsil strips (design/bias.sp, layout/bias.tcl): 13.3 ohm, a 300 MHz low-pass. psrr
  at ff_cold (`signoff sim signoff/daulux.toml psrr --corner ff_cold`, merged extraction): worst
  0.0493 V/V of the 12 samples, now sample 4 (sample 6 no longer the worst; the fixed seeds'
  draws need not fall on the same devices once a device is gone, which was not checked),
  supply_gain_margin met with 0.7 mV/V to spare.
  Cost: 3.7 mV more drop at the ACG's 1.1 mA, 12 mV more with the mode's 2.5 mA on top.

## Supply gain under the specified light
- Seen: the psrr bench with 100 uA DC on IN (PRBS7 at 200 uA pp's average) read 0.0706 to
  0.1359 V/V in the slow range over the four corners and 12 samples a corner (ss_cold sample 7
  worst) and 0.022 to 0.060 in the fast range, against 0.0079 to 0.0493 dark (`signoff sim
  signoff/daulux.toml psrr`, every leaf extracted, the design of CI's run of 70104f1). The
  dark runs alone had hidden it. The row is open in signoff/pending.
- Cause: under light the DC loop steers the two input sinks apart (0.32 and 0.22 mA at
  ss_cold), so their gm and output conductance differ, and a common-mode swing at their gates
  or drains becomes a differential current that meets the slow range's whole transimpedance.
  Two paths, split on scratch decks of the same netlists (slow range, nominal): the sink gates'
  common mode follows VDD at 0.046 V/V from 1 MHz up, since the 10 pF between the gates holds
  only their difference and above the bars' corner only the gates' wiring sets it; an ideal 1 nF
  from each gate to ground took tt from 0.077 to 0.046 and ss_cold from 0.108 to 0.060. V(IN)
  follows the ACG rail at about 0.2 V/V (the rail's ripple on G1, over 1 + gm_B R_B), and the
  sinks' output conductance differs by 60 to 75 uS at the slow corners, where the lit sink sits
  about 20 mV above saturation: with the gates held ideally the 12 samples still read up to
  0.081 at ss_cold and ss_hot. Near 1 MHz the DC loop's own peaking (slow range) raises both.
  The worst samples are those whose sinks run 8 to 11% above their mean current or whose IN
  sits 15 to 20 mV low, from mismatch in the masters and in MB's bias (not split further).
- Attempt 1, drawn: one of the eight floating units a side from each gate to vss (7.5 pF
  floating, 1.25 pF grounded), the bars at 22 strips (1.37 Mohm) to keep f_sg at 5.8 to 8.8 kHz
  (at 20 strips ff_cold read 9.7 kHz, over its 9.5). DRC and LVS of the leaf and the macro
  passed. Nominal slow corners 0.069 (ss_cold) and 0.072 V/V (ss_hot), from 0.108 and 0.100,
  but the worst sample 0.130 (ss_cold sample 2, the fixed seeds' draws fall on other devices in
  the new extraction), start-up 16.5 us at ss_cold, and agc_vin_peak 1132.5 mV at ss_hot, fast
  range (limit 1080, 999 before): with the gates' common mode held, the sinks no longer take
  part of a step of light at once. Not kept.
- Attempt 2, on the extraction edited by hand: a 16 kohm rppd in series with the floating cap a
  side, a zero near 1 MHz against the loop's peaking, with two grounded units a side: worst
  0.098 V/V, but the resistors' noise reaches the gates between the loop's crossing and their
  corner with the grounded cap: noise 17.50 pA/rtHz at ss_hot (noise_margin 17.5; 17.60 with
  one grounded unit). Not drawn.
- Attempt 3, on edited extractions: more grounded capacitance, 2.5 to 5 pF a side over the
  block's area budget: worst 0.095 to 0.101 on the old draws; the gates' common mode then starts
  slowly through the bars (1.25 pF more: start-up 17.7 us at ss_cold; 2.5 pF more: 21.1 us,
  over the 20 us limit). Not drawn.
- Attempt 4, drawn with attempt 1: MB's bias diode (bias, XDG) at eight fingers and 100 uA, its
  sigma VT from 2.9 to 1.4 mV, against IN's spread; agc's XGV four times wider for the mode's
  share. Worst sample 0.145 (ss_cold sample 8, whose sinks run 11% above their mean current), no
  better than without it. Not kept.
- Left: every one of these kept the sinks' output conductance at the slow corners, which alone
  reads up to 0.08 V/V over the samples; a fix needs the input sinks' headroom at ss_cold (20 to
  23 mV above saturation against the plan's 40 mV, design review "Revision 5") or their
  output resistance (longer sinks, with their masters and agc's replicas), neither tried. The
  design is as before; supply_gain, supply_gain_lit and supply_gain_margin stand in
  signoff/pending with 0.1359 V/V.

## Start-up after a short loss of supply
- Seen: the start-up bench's restarts (VDD from its operating point to 0 over 1 us, off 5 us or
  100 us, back over 1 us, 100 uA DC on IN throughout, the photodiode's junction to its cathode in
  the bench) read 22.88 us at ss_hot in the fast range after 5 us off and 21.91 us after 100 us
  (at most 20), against 7.16 us from a fresh start (`signoff sim signoff/daulux.toml startup
  --corner ss_hot` on the design before the fix below, extracted leaves; the other corners were
  not run on it).
- Cause: the start-up hold's capacitor hc (2.4 pF, filled by XHI at 0.1 uA) had no path to
  ground on a dead rail: XHI's drain junction to its n-well held it about a diode over the rail,
  and it kept that charge far longer than a short loss. On the return the inverter XHN, XHP read
  hc near its threshold, hb stayed low and the hold never acted on vagc, pu, pd or the fast
  attack, so the DC loop's slewing fired the attack as at an unheld power-up, and at ss_hot the
  mode let go slowly. The fresh-start runs had not shown it: they start with every node at zero.
- Fix: a re-arm in agc (design/agc.sp, XRD, XRC, XRS, XRP, XRK; layout/agc.tcl, groups rn and
  rp, XRS in a well of its own at vh). A store vh, filled from the rail through an nmos diode and
  cut off from it as the rail falls, drives XRK's gate through XRS once the rail is a pmos
  threshold under vh, and XRK empties hc; on the return XRP takes dg back to ground and hc ramps
  from zero as at a fresh start. Diagnostic runs of the 5 us loss (the bench's deck with agc's
  nodes written, drawn agc extracted): at ss_hot, fast range, hc was under 10 mV 0.5 us after
  the rail reached zero, dg sat at 0.35 to 0.42 V while off, hb held from the return for 10.9 us
  and the mode stayed idle (vx's peak after the return 1.7 mV, vagc's 18 mV); at ss_cold, slow
  range, hc was under 10 mV as the rail reached zero, dg sat at 0.57 V, the hold lasted 10.8 us
  and vx peaked at 0.3 mV after the return. At ss_hot vh fell from 0.97 to 0.42 V while the rail
  passed between XRP's threshold and XRS's, where both conduct, and to 0.34 V by the end of the
  5 us off; what was left still drove XRK. After 100 us off at ss_hot (slow range) vh had leaked
  under 0.1 V 19 us after the rail reached zero, with hc long empty: hc stayed at ground on the
  dead rail, and the hold lasted 10.9 us from the return with the mode idle (vx 1.8 mV, vagc
  19 mV). DRC and LVS of agc and of the macro pass. The start-up bench at the four corners: fresh
  starts 6.71 to 13.43 us, restarts 0.32 to 10.11 us (`signoff sim signoff/daulux.toml startup
  -j 4`, drawn agc extracted).

## Start-up after a slow fall of the supply
- Seen: the start-up bench's restarts after a slow fall (VDD from its operating point to 0 over
  20 us or 50 us, off 5 us, back over 1 us, 100 uA DC on IN throughout) read at ss_hot 30.0 us
  in the fast range after the 20 us fall (the whole run: the overload mode fired and the outputs
  ended 0.4 V from the operating point) and 13.03 us after the 50 us fall, 9.69 and 17.78 us in
  the slow range (at most 20; `signoff sim signoff/daulux.toml startup --corner ss_hot` on
  f55a7d1, extracted leaves; the other corners were not run on that design). The restarts after
  a 1 us fall met the limit, which is why the bench had not shown it.
- Cause: the re-arm (note above) lost its store on a slow fall. XRS, its gate on the rail and its
  source and well on vh, conducted below its threshold from the start of the fall into dg, which
  XRP held at ground until the rail was under XRP's own threshold; vh followed the rail down a
  few hundred mV over it and no longer turned XRK on once XRP let go. hc, held a diode over the
  rail by XHI's drain junction, came back at about 0.4 V, and the hold acted weakly or not at
  all. On a scratch deck of the hold, the re-arm and design/bias.sp alone (schematic, not kept
  in the project), hc at the return was 0.36, 0.43 and 0.39 V after falls of 10, 20 and 50 us
  at ss_hot.
- Fix, first cut (613600c): a level of the supply, ok, the rail while the rail is over about
  Vtn + |Vtp| and ground under it (tg the rail less a pmos diode's drop, XTN against a weak
  pull-up XTU, the inverter XTI, XTJ; 0.55 V at ss_hot to 0.86 V at ss_cold in a DC sweep of the
  supply), in place of the rail on the gates of XRS and XRP. On the scratch deck hc came back
  under 3 mV after falls of 0.5 us to 1 ms at the four corners. Sizes tried there: XTD at 1u by
  1u lagged a 1 us fall (hc 0.32 V at ss_hot), XTU 0.15 um wide lagged one too (0.49 V at 12 um
  long) and its gate contact met its drain's metal1 (DRC M1.b), and an nmos gate capacitor from
  the rail onto tg did not help (0.49 V). On the whole bench at the four corners (`signoff sim
  signoff/daulux.toml startup -j 4`, extracted leaves) the slow falls met the limit, but the
  restarts after a 1 us fall missed at ss_hot: 22.88 us after 5 us off and 21.32 us after
  100 us (fast range). With agc's nodes written, on the extraction tx and ok carried some 20 fF
  of wiring each: tx rose only to 0.12 V before the rail was gone, ok was still 0.25 V at the
  end of the fall, so XRS stayed shut and XRP stayed on, and hc kept 0.55 to 0.77 V. The scratch
  deck had no wiring on those nodes; with 30 fF on tx and 40 fF on ok it showed the same (hc
  0.40 V).
- Fix (a949de2): two switches, one for each way a rail falls. XRS is gated by the rail again, as
  in the re-arm before, for fast falls; XRO beside it in vh's well is gated by ok, for slow ones;
  the pull-down is XRP (the rail) in series with XRQ (ok), so that it lets go as either falls
  and never holds dg against a switch that has opened. On the scratch deck with the netlist as
  drawn: hc at the return at most 2 mV after falls of 0.5 us to 1 ms at the four corners, and
  empty with 30 fF on tx and 40 fF on ok as well. DRC and LVS of agc and of the macro pass. The
  start-up bench at the four corners (`signoff sim signoff/daulux.toml startup -j 4`, drawn agc
  extracted): fresh starts 6.72 to 13.43 us, restarts after a 1 us fall 0.32 to 10.11 us, after
  a 20 or 50 us fall 0.39 to 10.39 us (ss_cold, slow, 50 us); startup_bright 10.31 to 15.68 us.
  The level draws 0.9 to 2.7 uA.
