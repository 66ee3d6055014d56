# Daulux: dual-rate optical receiver front end, IHP SG13G2

Daulux turns the current of a 0.5 pF photodiode into a differential voltage for an optical link
at 2.5 Gb/s (fast range, at least 60 dBohm) or 1.25 Gb/s (slow range, at least 66 dBohm), from a
1.08 to 1.32 V rail shared with logic, -20 to 85 C. The input stage is an advanced common-gate
(ACG) amplifier: a common-gate device whose gate is driven by a local boost amplifier AC-coupled
to the input, which multiplies its transconductance by 1 + gm_B R_B (gm_B R_B 2.6 to 3.4) and keeps the
photodiode's input pole far above the band. A shunt-feedback core with two feedback resistors,
switched by RANGE, a CML buffer into the 100 ohm load, and a DC loop that cancels the
photodiode's average current through the two input sinks complete the chain. Every device is
from the kit (sg13_lv MOS, rppd and rsil resistors, cap_cmim); all six blocks are drawn, and
their extracted layouts are in every figure below. Beyond the specification, an overload mode
receives PRBS7 up to 2 mA pp with no new pin ("Input overload and the overload mode"). One
macro, 336 by 410 um, holds the six blocks ("The macro").

## Block diagram

```
             VDD ---[13 ohm, 40 pF]--- vda (the ACG's rail)
  PD 0.5 pF   |        RB   RD                                               100 ohm diff
  IN ---+--[acg: M1 common gate, MB boost AC-coupled to IN]--X--[tia_core]--Y--[cml_buffer]--+-- OUTP
        |     sink ^                                          |  two nMOS pairs, Rf         +-- OUTN
  IDUM -+--[acg: dummy half]---------------------------------X' crossed, RANGE switches     | 150 fF
  0.5 pF      sink ^                                             the fast Rf in             |
              +--- sink gates <--[dc_cancel: RC pre-filter, pair, masters, RC at the gates]--+
  IBIAS 100 uA --> [bias: nMOS and pMOS mirror lines, decoupled] --> tails, MB bias, DC loop
  overload mode: [agc: level from the DC loop's sinks, integrator, attack and down pumps,
                  fast attack of IN against IDUM]
                   --> extra sink on IN (and its idle twin on IDUM), dump from M1's drain to vda
```

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | photodiode anode; the photocurrent flows into the pin |
| IDUM | input | dummy input; carries a capacitance matched to the photodiode's 0.5 pF |
| OUTP, OUTN | output | differential output into 100 ohm differential and 150 fF a side |
| RANGE | input | CMOS level: 0 fast (2.5 Gb/s), 1 slow (1.25 Gb/s); buffered inside |
| IBIAS | input | 100 uA pushed into the pin from the bench, into an nMOS diode |
| VDD | supply | 1.08 to 1.32 V, shared with logic |
| VSS | supply | ground and substrate |

Set RANGE before data arrive. A change from fast to slow under light briefly engages the overload
mode at the slow corners, and the output then settles over several microseconds, a time that this
datasheet does not give.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| bias current into IBIAS | | 100 | | uA |
| photodiode capacitance (and the matched dummy on IDUM) | | 0.5 | | pF |
| photocurrent, PRBS7 peak to peak (the specified input) | | 200 | | uA |
| photocurrent in the overload mode, PRBS7 peak to peak (beyond the specification) | | | 1.0 (aim 2.0) | mA |
| load | 100 ohm differential, 150 fF a side | | | |

## Electrical characteristics

Over the sign-off corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, slow MOS, high resistance and
capacitance), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C, fast MOS, low resistance and
capacitance); min and max over those corners and, where a row has them, over its fixed-seed
mismatch samples; typ at tt. Sources: **extracted leaves**: `signoff run signoff/daulux.toml` in
CI's clean-clone run of commit 70104f1, with every block on its capacitance-only extracted layout
(bias, cml_buffer, dc_cancel and agc with the fingers of the devices on non-signal gates merged,
design review R22) and the wires between the blocks at their estimates in design/daulux.sp,
raised to the macro's extraction where it read more; **whole macro**: `signoff run
signoff/daulux_macro.toml` in the same run, on the macro's own extraction; **model**: the model
bench of the same run, or `make records` where it says so (estimates, on the revision 4 chain);
**overload**: `make overload` on the same design (doc/overload.md; its blocks extracted as the
chain's benches run them); **start-up run**: `signoff sim signoff/daulux.toml startup` and the
same of startup_bright, at those corners on the design of a949de2, its leaves extracted as
above, whose agc re-arms the start-up hold on a loss of supply (70104f1's did not).

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| transimpedance, fast | 10 MHz | 63.19 | 63.28 | 64.13 | >= 60 | dBohm | extracted leaves, ac |
| -3 dB bandwidth, fast | from the 10 MHz value | 1.881 | 2.215 | 2.523 | >= 1.75 (margin row 1.84, aim 1.93) | GHz | extracted leaves, ac |
| -3 dB bandwidth, fast, whole macro | the same | 1.931 | 2.268 | 2.576 | >= 1.84 (the macro's row) | GHz | whole macro, ac |
| peaking, fast | above 10 MHz | 1.16 | 1.57 | 1.91 | (aim 3) | dB | extracted leaves, ac |
| transimpedance, slow | 10 MHz | 71.87 | 72.74 | 73.12 | >= 66 | dBohm | extracted leaves, ac |
| -3 dB bandwidth, slow | | 0.974 | 1.097 | 1.217 | >= 0.9 | GHz | extracted leaves, ac |
| input-referred noise, fast | RMS average over 0 to 1.75 GHz | 14.21 | 15.49 | 17.36 | <= 22 (margin row 17.5, goal 15) | pA/rtHz | extracted leaves, noise |
| supply to differential output, dark | 1 MHz to 1 GHz, both ranges, 12 samples a corner | 0.0079 | 0.0414 (tt, worst sample) | 0.0493 | <= 0.1 (margin row 0.05, goal 0.03) | V/V | extracted leaves, psrr |
| supply to differential output, 100 uA DC on IN | the same, at the specified input's average photocurrent | 0.0706 | 0.0860 (tt, worst sample) | 0.1359, **missed** | <= 0.1 (margin row 0.05, goal 0.03) | V/V | extracted leaves with estimated wires, psrr (lit runs); the whole macro misses at every corner (below the table) |
| eye opening, fast | PRBS7 200 uA pp, 80 ps edges, 50 mV pp 250 MHz ripple on VDD | 220.2 | 237.0 | 250.4 | >= 60 | mV | extracted leaves, eye |
| eye opening, fast, no ripple | PRBS7 200 uA pp at 2.5 Gb/s | 229.9 | 243.3 | 258.6 | | mV | extracted leaves, chain |
| eye opening, slow, no ripple | PRBS7 200 uA pp at 1.25 Gb/s | 320.5 | 374.7 | 425.7 | | mV | extracted leaves, chain |
| bit errors | PRBS7 200 uA pp, both ranges | 0 | 0 | 0 | 0 | bits | extracted leaves, chain |
| deterministic jitter, fast | PRBS7 200 uA pp, no ripple | 25.5 | 27.1 | 45.1 | | ps pp | extracted leaves, chain |
| deterministic jitter, slow | the same | 10.4 | 15.2 | 25.3 | | ps pp | extracted leaves, chain |
| deterministic jitter, fast, with ripple | the eye row's runs | 34.3 | 35.0 | 57.5 | | ps pp | extracted leaves, eye |
| output offset | dark, DC loop settled, no trim, 16 samples a corner | 0.34 | | 2.41 | <= 15 | mV | extracted leaves, offset |
| supply power | fast range, dark, tt, the overload mode idle | | 11.65 | | <= 24 (margin row 16) | mW | extracted leaves, power |
| start-up | 1 us supply ramp, 100 uA on IN, to within 15 mV; the worst of the fresh start and the restarts below | 6.72 | 7.68 | 13.43 | <= 20 | us | extracted leaves, startup (start-up run) |
| start-up after a loss of supply | VDD from its operating point to 0 over 1 us (off 5 or 100 us) or over 20 or 50 us (off 5 us), back over 1 us, 100 uA on IN, to within 15 mV | 0.32 | 6.25 | 10.39 | <= 20 (row startup_restart) | us | extracted leaves, startup (start-up run) |
| phase margin, core loop, fast | | 60.78 | 63.44 | 67.43 | >= 45 | deg | extracted leaves, stab_core |
| phase margin, core loop, slow | | 115.74 | 122.88 | 133.35 | >= 45 | deg | extracted leaves, stab_core |
| phase margin, DC loop | worst of both ranges | 70.63 | 75.86 | 82.65 | >= 45 | deg | extracted leaves, stab_dc |
| phase margin, ACG boost loop | | 89.55 | 95.28 | 103.74 | >= 45 | deg | extracted leaves, stab_acg |
| DC loop low-frequency corner, fast | closed loop | 51 | 86 | 126 | | kHz | extracted leaves, stab_dc |
| DC loop low-frequency corner, slow | closed loop | 138 | 255 | 396 | | kHz | extracted leaves, stab_dc |
| output common mode | dark | 0.676 | 0.746 | 0.835 | | V | model bench (buffer block run) |
| output swing, limited | differential, 2 x the fitted tanh swing | 0.325 | 0.383 | 0.439 | | V pp | model bench (buffer DC sweep) |
| model bandwidth error, fast | model against the chain's ac | 0.15 | 0.72 | 1.35 | <= 10 | % | model bench |
| input overload, fast | largest PRBS7 amplitude with no bit error, overload mode | 2.5 or more | 2.5 or more | 2.5 or more | | mA pp | overload |
| input overload, slow | largest PRBS7 amplitude with no bit error, overload mode | 2.5 or more | 2.5 or more | 2.5 or more | | mA pp | overload |
| sensitivity at BER 1e-12, fast | 0.7 A/W, infinite extinction ratio | 16.2 | 19.2 | 19.5 | | uA pp | model, make records (revision 4 chain) |
| sensitivity at BER 1e-12, slow | 0.7 A/W, infinite extinction ratio | 7.3 | 8.4 | 8.6 | | uA pp | model, make records (revision 4 chain) |

The supply gain at 100 uA DC on IN, the specified input's average photocurrent, misses the
specification's 0.1 V/V in the slow range. On the extracted leaves joined by the estimated wire
loads of design/daulux.sp the samples read ss_hot 0.092 to 0.122, ss_cold 0.100 to 0.136, tt
0.071 to 0.086 and ff_cold 0.076 to 0.098 (the fast range 0.022 to 0.060). Those wire loads
leave out the macro wiring's coupling of the sink gates to VDD: on the whole macro's extraction
the slow range misses 0.1 V/V under light at every corner, tt and ff_cold included. Under light
the DC loop carries the average in the two input sinks, whose currents then differ, and a
common-mode swing at their gates or at IN becomes a differential current. The figures come from
the psrr bench's lit runs (`signoff sim signoff/daulux.toml psrr`, 12 samples a corner, on the
same design); the row stands in signoff/pending.

Deterministic jitter is the peak-to-peak spread of the differential output's zero crossings
against the bit grid (daulux/eye.py), over the counted bits of one PRBS7 period; the chain and
eye benches are nominal at each corner (no mismatch samples). At the largest amplitude that the
sign-off runs, 2.0 mA pp, error-free at every corner in both ranges (overload bench, the mode
engaged): 20.4 to 35.4 ps pp fast and 18.7 to 30.4 ps pp slow; at 1.0 mA pp 34.7 to 46.7 and
31.2 to 37.6 ps pp. `make overload` finds no error up to 2.5 mA pp, its list's largest, and does
not print the jitter.

The output common mode and swing are the buffer's, from the model bench's block run of the
buffer at the core's output level (the DC loop acts differentially and leaves them). The DC
loop's corners are stab_dc's closed-loop corners (its loop gain's unity crossing); the model's
fitted high-pass corners agree within 5% (model bench, f_hp: fast 0.6 to 3.9%, slow 1.1 to
4.9%, the most at ff_cold).

### Input overload and the overload mode

Beyond the specification, the overload mode (the agc block) receives strong light with no new
pin: above about 150 uA of average photocurrent it turns on an extra sink on IN and a dump
behind M1, set by a level integrator, with an attack pump where the DC loop runs out and a fast
attack of IN against IDUM that drives the extra sink within a few ns of a step of light. Idle at
the specified input, it carries at most 0.0011 uA at 100 uA DC over 16 mismatch samples a
corner in each range and puts 23.1 to 24.9 fF of drain on IN (and its twin on IDUM; idle bench,
extracted leaves).

Largest PRBS7 amplitude, peak to peak, that the chain receives with no bit error in one pattern
period, from `make overload` (doc/overload.md; amplitudes 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5,
2.0 and 2.5 mA, the current swinging from 0 to the amplitude and starting settled at its
average; every block extracted as in the chain's benches):

| range | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|
| fast, 2.5 Gb/s | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 mA pp or more, no error in the list |
| slow, 1.25 Gb/s | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 mA pp or more, no error in the list |

The eye's least value over the list is 229.8 mV (ss_hot, fast, 0.2 mA pp, the specified input);
V(IN)'s shift from dark stays within 98.5 mV up to 2.5 mA pp, and M1's least current falls to 4
to 13 uA at 0.4 to 0.6 mA pp at ss_hot and ss_cold, where the mode is just engaging, and to 175
to 277 uA at 2.5 mA pp there.

Before the mode the chain lost bits above 0.40 to 0.50 mA pp (design review C5): M1 turns off at
the '1' bits once the amplitude passes 4 I0 / 3 = 0.4 mA.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| eye opening at 1.0 mA pp | PRBS7 from the settled point, lesser range | 267.1 | 317.1 | 364.5 | mV | extracted leaves, overload |
| eye opening at 2.0 mA pp | the same | 281.7 | 333.3 | 378.8 | mV | extracted leaves, overload |
| V(IN) from its dark value at 1.0 mA pp | over the counted bits, worse range | 35.2 | 43.2 | 51.8 | mV | extracted leaves, overload |
| V(IN) from its dark value at 2.0 mA pp | the same | 57.4 | 66.3 | 71.1 | mV | extracted leaves, overload |
| M1's least current at 1.0 / 2.0 mA pp | worse range | 99.6 / 265.9 | 120.3 / 335.3 | 120.3 / 338.9 | uA | extracted leaves, overload |
| supply current at 1.0 mA pp | fast range | 8.03 | 10.05 | 11.34 | mA | extracted leaves, overload |
| supply current at 2.0 mA pp | fast range | 8.56 | 10.65 | 11.95 | mA | extracted leaves, overload |
| supply current, dark | fast range, tt | | 9.71 | | mA | extracted leaves, power (11.65 mW) |
| attack, 0.1 to 0.5 mA DC step | until V(IN) stays within 0.15 V of its value before the step, each range | 0.123 | 0.211 to 0.255 | 0.492 | us | extracted leaves, transition |
| attack, 0.1 to 1 mA DC step | the same | 0.261 | 0.364 to 0.369 | 0.521 | us | extracted leaves, transition |
| V(IN)'s peak, 0.1 to 0.5 mA DC step | from the step to the pattern, ideal photodiode | 780 | 828 to 832 | 999 | mV | extracted leaves, transition (row at most 1,080) |
| V(IN)'s peak, 0.1 to 1 mA DC step | the same | 1,922 | 2,225 | 2,798 | mV | extracted leaves, transition (aim 1,080, missed) |
| release, 0.5 or 1 mA back to 0.1 mA | vagc 90% of the way down | 0.43 | | over 120 | us | extracted leaves, transition |
| bit errors 20 us after a step to 0.5 or 1 mA | PRBS7 at 2 x the new average, each range | 0 | 0 | 0 | bits | extracted leaves, transition |
| bit errors 15 us after the step back from 0.5 or 1 mA | the specified 200 uA pp, gain still reduced | 0 | 0 | 0 | bits | extracted leaves, transition |
| start-up under 0.5 mA DC | 1 us supply ramp, to within 15 mV | 10.3 | 15.7 | 15.7 | us | extracted leaves, startup_bright (start-up run) |
| V(IN)'s peak at start-up under 0.5 mA DC | during the supply's ramp, ideal photodiode | 5.71 | 5.96 | 6.41 | V | extracted leaves, startup_bright (start-up run) |
| phase margin of the mode's loop | 0.25 and 0.5 mA DC, both ranges | 64.1 | 80.5 | 90.8 | deg | extracted leaves, stab_agc |
| phase margin of the mode's loop at 1 mA | both ranges | 70.7 | 79.1 | 100.7 | deg | extracted leaves, stab_agc_aim |
| the dump's share k at 0.5 / 1 mA | dump over extra sink, both ranges | 0.51 / 0.55 | 0.52 / 0.57 | 0.55 / 0.58 | | extracted leaves, stab_agc, stab_agc_aim |

The release is the level integrator's slew, about 5 mV/us of vagc; the 120 us runs read it only
where the down pump acts (0.43 to 0.70 us in the slow range at tt and ff_cold), and elsewhere as
longer than the run. V(IN)'s peaks are on the bench's ideal photodiode; a real one
forward-biases near VDD + 0.6 V. At start-up under light the peak comes during the supply's
ramp, before any attack can act, and IN stays high while the start-up hold keeps the mode and
the fast attack at rest (about 10 us). A loss of supply re-arms the hold, which acts the same
once the supply returns, after a fall over 1 us or over 20 or 50 us (the restart row's falls).

### Sensitivity (estimate)

From the model (`make records`, doc/records.md; estimates): at a bit error rate of 1e-12
(Q = 7.03), 2 (Q i_rms + V_os / Zt) over the model eye's ISI fraction, with i_rms the input
noise shaped by the composed block response to 10 GHz and V_os the model's 2 sigma offset:

| range | tt | worst corner | unit |
|---|---|---|---|
| fast, 2.5 Gb/s | 19.2 (-18.6 dBm) | 19.5 (-18.6 dBm), ff_cold | uA pp (dBm average optical, 0.7 A/W) |
| slow, 1.25 Gb/s | 8.4 (-22.2 dBm) | 8.6 (-22.1 dBm), ss_hot | uA pp (dBm average optical, 0.7 A/W) |

The noise term is 14.1 of the fast range's 19.2 uA pp at tt, the offset term 4.2, the ISI
fraction (0.954) the rest. The model's PRBS 2^15-1 eye at 200 uA pp is 224 to 244 mV in the
fast range and 320 to 414 mV in the slow range, with a droop of at most 0.5% and 2.9% over
the pattern's 15-bit runs.

### Offset and supply gain from the model against the samples

The model bench has no mismatch samples; it takes each matched pair's sensitivity from its
block runs (1 mV in series with one half's gates, one half's resistor 1% longer) and the kit's
mismatch coefficients (3.9 mV um nMOS, 2.2 mV um pMOS, 1.5 % um rppd, per device). Its 2 sigma
output offset is 3.04 to 3.21 mV over the corners and ranges, against a worst of 2.24 to 2.41 mV
in the offset bench's 16 samples a corner with every leaf extracted (before the leaves were
drawn, 3.63 to 3.80 mV, when the model read 15 to 20% low); its pairs do not include the mode's
cascode and dump behind M1, and no run has split what moved the samples. Its supply gain, the
mismatch-free response plus 2 sigma, worst over 1 MHz to 1 GHz and both ranges, is 0.027 (tt),
0.022 (ss_hot), 0.031 (ss_cold) and 0.035 V/V (ff_cold), against the psrr bench's worst sample
of 0.041, 0.033, 0.038 and 0.049 dark: the model reads 20 to 30% low there. Its block runs are
dark (no DC on IN), so it has no term for the input sinks' difference under light.

## Curves

Zt against frequency in both ranges at the four corners (ac bench, extracted leaves):

![Zt against frequency](datasheet_zt.png)

Input-referred noise density, fast range (noise bench); the 22 pA/rtHz limit applies to its RMS
average to 1.75 GHz:

![input noise density](datasheet_noise.png)

Supply to differential output, dark and at 100 uA DC on IN, the worst sample of each at the
four corners, with the other samples of the lit condition's worst corner (psrr bench):

![supply gain](datasheet_supply.png)

Eyes at the worst corner of each range: fast with supply ripple (eye bench), slow from the chain
bench:

![eyes](datasheet_eyes.png)

Eye against the photocurrent's amplitude, 0.2 to 2.5 mA pp, at the worst corner of each range
(overload bench, `make overload`):

![eye against amplitude](datasheet_overload.png)

The curves are drawn by doc/datasheet_plots.py (`make datasheet-plots`): Zt, noise, supply
gain and the eyes from the data of CI's run of commit cc7442a (signoff/daulux.toml's spec
folder; the design of 70104f1, whose run the tables quote, with the psrr bench's lit runs), the
eye against amplitude from `make overload` on the same design (drawn from 70104f1's data; not
redrawn).

## The macro

![the macro](daulux_layout.png)

layout/daulux.tcl assembles the six drawn blocks into one cell, daulux, 336 by 410 um: 137,760
um2 (the plan's budget 0.15 mm2). IN and IDUM on the west edge, OUTP and OUTN on the east,
RANGE and IBIAS on the south; VDD and VSS straps; the ACG rail vda from bias to the acg and to
agc's replica cascodes alone; one ground for the DC loop's masters and the input sinks. Its
abstract is lef/daulux.lef. Pins, from the LEF (rectangles in um from the cell's lower left):

| pin | layer | x1, y1 | x2, y2 | edge |
|---|---|---|---|---|
| IN | Metal5 | 0, 186.6 | 21.47, 187.0 | west |
| IDUM | Metal5 | 0, 193.0 | 23.87, 193.4 | west |
| OUTP | Metal3 | 311.11, 190.25 | 336, 190.85 | east |
| OUTN | Metal3 | 317.11, 189.15 | 336, 189.75 | east |
| RANGE | Metal4 | 71.85, 0 | 72.15, 8.7 | south |
| IBIAS | Metal4 | 277.08, 0 | 277.38, 78.875 | south |
| VDD | Metal5 | 335.4, 169.96 | 336, 186.26 | east |
| VSS | Metal5 | 136, 0 | 144, 8 | south |

On the whole macro's extraction (leaves and wires, finger by finger; signoff/daulux_macro.toml in
CI's run of commit 70104f1, SIGNOFF PASS with DRC, LVS and the LEF check):

| corner | bw_fast, GHz (at least 1.84) | zt_fast, dBohm | peaking, fast, dB | bw_slow, GHz | zt_slow, dBohm |
|---|---|---|---|---|---|
| tt | 2.268 | 63.28 | 1.45 | 1.128 | 72.74 |
| ss_hot | 1.931 | 63.24 | 1.04 | 1.005 | 71.87 |
| ss_cold | 2.024 | 64.13 | 1.60 | 1.013 | 72.81 |
| ff_cold | 2.576 | 63.19 | 1.80 | 1.247 | 73.12 |

The macro reads 2.1 to 3.2% more fast bandwidth than the chain's benches, whose wires between the
blocks are design/daulux.sp's estimates, raised where the macro's extraction read more and kept
where it read less (IN and IDUM 8.2 fF extracted against 20 fF estimated).

## Layout of the blocks

| block | drawn by | area | picture |
|---|---|---|---|
| acg | layout/acg.tcl | 10,533 um2 | ![acg](acg_layout.png) |
| tia_core | layout/tia_core.tcl | 3,712 um2 | ![tia_core](tia_core_layout.png) |
| bias | layout/bias.tcl | 12,444 um2 | ![bias](bias_layout.png) |
| cml_buffer | layout/cml_buffer.tcl | 1,673 um2 | ![cml_buffer](cml_buffer_layout.png) |
| dc_cancel | layout/dc_cancel.tcl | 16,680 um2 | ![dc_cancel](dc_cancel_layout.png) |
| agc | layout/agc.tcl | 51,987 um2 | ![agc](agc_layout.png) |

All from the kit's device generators, each matched pair a cross-quad with dummy fingers, the two
halves' wiring mirrored so that each net and its twin carry the same capacitance; zero DRC errors
in the kit's deck and an LVS match for each (its signoff/BLOCK.toml, SIGNOFF PASS in CI's run).
The ACG holds the overload mode's devices (the cascode and the dump behind M1, the extra sink on
IN and their twins on the dummy half).

## What is not covered

Not run on the drawn design: `make records`, `make crossings` and `make review-op` (their figures above are the revision 4 chain's,
with four blocks on their schematics); the overload mode's benches with mismatch samples (its
idle rows have them) and its release past 120 us; the chain on PRBS 2^15-1 on transistors (the
model's estimate is in doc/records.md); mismatch samples in the eye, chain, startup and stability
benches (nominal at each corner); the crossings of the specification's ranges beyond
doc/crossings.md; wire resistance in the chain's benches (the macro's review, `make
review-macro`, reads it at the operating point; three of its budgets are over, signoff/pending).
