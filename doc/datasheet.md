# Daulux: dual-rate optical receiver front end, IHP SG13G2

Daulux turns the current of a 0.5 pF photodiode into a differential voltage for an optical link
at 2.5 Gb/s (fast range, at least 60 dBohm) or 1.25 Gb/s (slow range, at least 66 dBohm), from a
1.08 to 1.32 V rail shared with logic, -20 to 85 C. The input stage is an advanced common-gate
(ACG) amplifier: a common-gate device whose gate is driven by a local boost amplifier AC-coupled
to the input, which multiplies its transconductance by 1 + gm_B R_B (gm_B R_B 2.6 to 3.4) and keeps the
photodiode's input pole far above the band. A shunt-feedback core with two feedback resistors,
switched by RANGE, a CML buffer into the 100 ohm load, and a DC loop that cancels the
photodiode's average current through the two input sinks complete the chain. Every device is
from the kit (sg13_lv MOS, rppd and rsil resistors, cap_cmim); the ACG and the TIA core are
drawn and their extracted layouts are in every figure below. Beyond the specification, an
overload mode receives PRBS7 up to 2 mA pp with no new pin ("Input overload and the overload
mode").

## Block diagram

```
             VDD ---[10 ohm, 40 pF]--- vda (the ACG's rail)
  PD 0.5 pF   |        RB   RD                                               100 ohm diff
  IN ---+--[acg: M1 common gate, MB boost AC-coupled to IN]--X--[tia_core]--Y--[cml_buffer]--+-- OUTP
        |     sink ^                                          |  two nMOS pairs, Rf         +-- OUTN
  IDUM -+--[acg: dummy half]---------------------------------X' crossed, RANGE switches     | 150 fF
  0.5 pF      sink ^                                             the fast Rf in             |
              +--- sink gates <--[dc_cancel: RC pre-filter, pair, masters, RC at the gates]--+
  IBIAS 100 uA --> [bias: nMOS and pMOS mirror lines, decoupled] --> tails, MB bias, DC loop
  overload mode: [agc: level from the DC loop's sinks, integrator, attack and down pumps]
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
mismatch samples; typ at tt. Sources: **extracted**: `signoff run signoff/daulux.toml` (the
run of `make signoff` on this commit), with the ACG and the TIA core on their capacitance-only
extracted layouts and the DC loop, buffer and bias on the schematic with estimated wire loads
between the blocks; **model**: the model bench of the same run, or `make records` where it says
so (estimates); **overload**: `make overload`.

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| transimpedance, fast | 10 MHz | 63.22 | 63.29 | 64.13 | >= 60 | dBohm | extracted, ac |
| -3 dB bandwidth, fast | from the 10 MHz value | 1.942 | 2.284 | 2.596 | >= 1.75 (margin row 1.84) | GHz | extracted, ac |
| peaking, fast | above 10 MHz | 1.08 | 1.49 | 1.85 | (aim 3) | dB | extracted, ac |
| transimpedance, slow | 10 MHz | 71.90 | 72.78 | 73.20 | >= 66 | dBohm | extracted, ac |
| -3 dB bandwidth, slow | | 1.001 | 1.123 | 1.240 | >= 0.9 | GHz | extracted, ac |
| input-referred noise, fast | RMS average over 0 to 1.75 GHz | 14.06 | 15.35 | 17.15 | <= 22 (margin row 17.5, goal 15) | pA/rtHz | extracted, noise |
| supply to differential output | 1 MHz to 1 GHz, both ranges, 12 samples a corner | 0.0040 | 0.034 (tt, worst sample) | 0.0442 | <= 0.1 (margin row 0.05, goal 0.03) | V/V | extracted, psrr |
| eye opening, fast | PRBS7 200 uA pp, 80 ps edges, 50 mV pp 250 MHz ripple on VDD | 220.6 | 239.1 | 249.9 | >= 60 | mV | extracted, eye |
| eye opening, fast, no ripple | PRBS7 200 uA pp at 2.5 Gb/s | 230.0 | 246.2 | 259.4 | | mV | extracted, chain |
| eye opening, slow, no ripple | PRBS7 200 uA pp at 1.25 Gb/s | 320.8 | 375.1 | 426.4 | | mV | extracted, chain |
| bit errors | PRBS7 200 uA pp, both ranges | 0 | 0 | 0 | 0 | bits | extracted, chain |
| output offset | dark, DC loop settled, no trim, 16 samples a corner | 0.11 | | 3.80 | <= 15 | mV | extracted, offset |
| supply power | fast range, dark, tt, the overload mode idle | | 11.64 | | <= 24 (margin row 16) | mW | extracted, power |
| start-up | 1 us supply ramp, 100 uA on IN, to within 15 mV | 6.55 | 7.27 | 12.65 | <= 20 | us | extracted, startup |
| phase margin, core loop, fast | | 61.09 | 63.88 | 67.80 | >= 45 | deg | extracted, stab_core |
| phase margin, core loop, slow | | 129.19 | 135.46 | 141.95 | >= 45 | deg | extracted, stab_core |
| phase margin, DC loop | worst of both ranges | 77.46 | 80.93 | 85.71 | >= 45 | deg | extracted, stab_dc |
| phase margin, ACG boost loop | | 89.35 | 95.09 | 103.38 | >= 45 | deg | extracted, stab_acg |
| DC loop low-frequency corner, fast | closed loop | 52 | 87 | 129 | | kHz | extracted, stab_dc |
| DC loop low-frequency corner, slow | closed loop | 141 | 260 | 404 | | kHz | extracted, stab_dc |
| output common mode | dark | 0.650 | 0.733 | 0.826 | | V | model bench (buffer block run) |
| output swing, limited | differential, 2 x the fitted tanh swing | 0.325 | 0.391 | 0.444 | | V pp | model bench (buffer DC sweep) |
| model bandwidth error, fast | model against the chain's ac | 0.02 | 0.86 | 1.58 | <= 10 | % | model bench |
| input overload, fast | largest PRBS7 amplitude with no bit error, overload mode | 2.5 or more | 2.5 or more | 2.5 or more | | mA pp | overload |
| input overload, slow | largest PRBS7 amplitude with no bit error, overload mode | 2.5 or more | 2.5 or more | 2.5 or more | | mA pp | overload |
| sensitivity at BER 1e-12, fast | 0.7 A/W, infinite extinction ratio | 16.2 | 19.2 | 19.5 | | uA pp | model, make records |
| sensitivity at BER 1e-12, slow | 0.7 A/W, infinite extinction ratio | 7.3 | 8.4 | 8.6 | | uA pp | model, make records |

The output common mode and swing are the buffer's, from the model bench's block run of the
buffer at the core's output level (the DC loop acts differentially and leaves them). The DC
loop's corners are stab_dc's closed-loop corners (its loop gain's unity crossing); the model's
fitted high-pass corners agree within 5% (model bench, f_hp: fast 0.6 to 3.9%, slow 1.1 to
4.9%, the most at ff_cold).

### Input overload and the overload mode

Beyond the specification, the overload mode (the agc block) receives strong light with no new
pin: above about 150 uA of average photocurrent it turns on an extra sink on IN and a dump
behind M1, set by a level integrator, with an attack pump where the DC loop runs out. Idle at
the specified input, it carries at most 0.0011 uA at 100 uA DC over 16 mismatch samples a
corner and puts 23.1 to 24.9 fF of drain on IN (and its twin on IDUM; idle bench).

Largest PRBS7 amplitude, peak to peak, that the chain receives with no bit error in one pattern
period, from `make overload` (doc/overload.md; amplitudes 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0
and 2.5 mA, the current swinging from 0 to the amplitude and starting settled at its average;
extracted ACG and core):

| range | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|
| fast, 2.5 Gb/s | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 mA pp or more, no error in the list |
| slow, 1.25 Gb/s | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 or more | 2.5 mA pp or more, no error in the list |

The eye's least value over the list is 207.4 mV (ss_cold, fast, 1.25 mA pp), where the mode's
range ends at the slow corners; V(IN)'s shift from dark passes 150 mV from 1.25 mA pp at
ss_hot and at 2.0 mA pp at tt and ff_cold (a row holds it at 1.0 mA pp only), and M1's least
current falls to 6 to 12 uA at 0.4 to 0.6 mA pp at ss_hot and ss_cold, where the mode is just
engaging, and to 35 to 82 uA at 2.5 mA pp there.

Before the mode the chain lost bits above 0.40 to 0.50 mA pp (design review C5): M1 turns off at
the '1' bits once the amplitude passes 4 I0 / 3 = 0.4 mA.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| eye opening at 1.0 mA pp | PRBS7 from the settled point, lesser range | 258.9 | 316.9 | 363.7 | mV | extracted, overload |
| eye opening at 2.0 mA pp | the same | 252.1 | 324.4 | 375.9 | mV | extracted, overload |
| V(IN) from its dark value at 1.0 mA pp | over the counted bits, worse range | 67.6 | 80.4 | 100.5 | mV | extracted, overload |
| V(IN) from its dark value at 2.0 mA pp | the same | 138.4 | 170.8 | 170.8 | mV | extracted, overload |
| supply current at 1.0 mA pp | fast range (slow: 0.3 to 0.4 mA more) | 8.23 | 10.20 | 11.48 | mA | extracted, overload |
| supply current at 2.0 mA pp | fast range | 8.93 | 11.22 | 12.46 | mA | extracted, overload |
| supply current, dark | fast range, tt | | 9.70 | | mA | extracted, power (11.64 mW) |
| attack, 0.1 to 0.5 mA DC step | until V(IN) stays within 0.15 V of its value before the step, each range | 0.098 | 0.150 | 0.226 | us | extracted, transition |
| attack, 0.1 to 1 mA DC step | the same | 0.105 | 0.157 | 0.744 | us | extracted, transition |
| release, 0.5 or 1 mA back to 0.1 mA | vagc 90% of the way down | 0.30 | | over 120 | us | extracted, transition |
| bit errors 20 us after a step to 0.5 or 1 mA | PRBS7 at 2 x the new average, each range | 0 | 0 | 0 | bits | extracted, transition |
| bit errors 15 us after the step back from 0.5 mA | the specified 200 uA pp, gain still reduced | 0 | 0 | 0 | bits | extracted, transition |
| bit errors 15 us after the step back from 1 mA | the same | 0 | 0 | 64 | bits | extracted, transition (ss_hot, ss_cold) |
| start-up under 0.5 mA DC | 1 us supply ramp, to within 15 mV | 10.7 | 10.7 | 13.7 | us | extracted, startup_bright |
| phase margin of the mode's loop | 0.25 and 0.5 mA DC, both ranges | 69.5 | 81.5 | 104.3 | deg | extracted, stab_agc |

The release is the level integrator's slew, about 5 mV/us of vagc; the 120 us runs read it only
where a fast path acts (0.30 to 0.60 us at tt and ff_cold in one range each), and elsewhere as
longer than the run. At 1 mA of average the mode runs out of range at ss_hot and ss_cold (the
dump's gate at the rail): the 2 mA pp pattern is still received, but the release after 1 mA
errs there (signoff/pending; doc/failures.md, "Overload mode's aim at the slow corners").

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
output offset is 3.04 to 3.21 mV over the corners and ranges, against a worst of 3.63 to 3.80
mV in the offset bench's 16 samples a corner: the model reads 15 to 20% low since the overload
mode's devices went in (before them, 3.03 to 3.18 mV against 2.54 to 2.72); its pairs do not
include the mode's cascode and dump behind M1, and no run has split the difference between
them. Its supply gain, the mismatch-free response plus 2 sigma, worst over 1 MHz to 1 GHz, is
0.032 (tt), 0.026 (ss_hot), 0.036 (ss_cold) and 0.043 V/V (ff_cold), against the psrr bench's
worst sample of 0.034, 0.027, 0.031 and 0.044.

## Curves

Zt against frequency in both ranges at the four corners (ac bench, extracted ACG and core):

![Zt against frequency](datasheet_zt.png)

Input-referred noise density, fast range (noise bench); the 22 pA/rtHz limit applies to its RMS
average to 1.75 GHz:

![input noise density](datasheet_noise.png)

Supply to differential output at the worst corner of each range, every mismatch sample (psrr
bench):

![supply gain](datasheet_supply.png)

Eyes at the worst corner of each range: fast with supply ripple (eye bench), slow from the chain
bench:

![eyes](datasheet_eyes.png)

Eye against the photocurrent's amplitude, 0.2 to 2.5 mA pp, at the worst corner of each range
(overload bench, `make overload`):

![eye against amplitude](datasheet_overload.png)

The curves are drawn by doc/datasheet_plots.py (`make datasheet-plots`) from the data of the
`make signoff` and `make overload` runs.

## Layout

| block | drawn by | area | picture |
|---|---|---|---|
| acg | layout/acg.tcl | 10533 um2 | ![acg](acg_layout.png) |
| tia_core | layout/tia_core.tcl | 3712 um2 | ![tia_core](tia_core_layout.png) |

Both from the kit's device generators, each matched pair a cross-quad with dummy fingers, the
two halves' wiring mirrored so that each net and its twin carry the same capacitance; zero DRC
errors in the kit's deck and an LVS match (signoff/acg.toml, signoff/tia_core.toml). The ACG
holds the overload mode's devices (the cascode and the dump behind M1, the extra sink on IN and
their twins on the dummy half). The DC loop, the buffer, the bias and the agc block are not
drawn yet: their figures are the schematic's with estimated wire loads.

## What is not covered

Not run: the overload mode's benches with mismatch samples (its idle rows have them) and its
release past 120 us; the chain on PRBS 2^15-1 on transistors (the model's estimate is in
doc/records.md); mismatch samples in the eye, chain, startup and stability benches (nominal
at each corner); the crossings of the specification's ranges beyond doc/crossings.md; and any
extraction of the DC loop, buffer, bias and agc.
