# Daulux: dual-rate optical receiver front end, IHP SG13G2

Daulux turns the current of a 0.5 pF photodiode into a differential voltage for an optical link
at 2.5 Gb/s (fast range, at least 60 dBohm) or 1.25 Gb/s (slow range, at least 66 dBohm), from a
1.08 to 1.32 V rail shared with logic, -20 to 85 C. The input stage is an advanced common-gate
(ACG) amplifier: a common-gate device whose gate is driven by a local boost amplifier AC-coupled
to the input, which multiplies its transconductance by 1 + gm_B R_B (gm_B R_B 2.9 to 3.8) and keeps the
photodiode's input pole far above the band. A shunt-feedback core with two feedback resistors,
switched by RANGE, a CML buffer into the 100 ohm load, and a DC loop that cancels the
photodiode's average current through the two input sinks complete the chain. Every device is
from the kit (sg13_lv MOS, rppd and rsil resistors, cap_cmim); the ACG and the TIA core are
drawn and their extracted layouts are in every figure below.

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
| transimpedance, fast | 10 MHz | 63.13 | 63.35 | 64.59 | >= 60 | dBohm | extracted, ac |
| -3 dB bandwidth, fast | from the 10 MHz value | 1.785 | 2.123 | 2.486 | >= 1.75 | GHz | extracted, ac |
| peaking, fast | above 10 MHz | 1.63 | 2.10 | 2.65 | | dB | extracted, ac |
| transimpedance, slow | 10 MHz | 70.95 | 71.97 | 72.85 | >= 66 | dBohm | extracted, ac |
| -3 dB bandwidth, slow | | 0.990 | 1.132 | 1.290 | >= 0.9 | GHz | extracted, ac |
| input-referred noise, fast | RMS average over 0 to 1.75 GHz | 14.01 | 15.38 | 17.19 | <= 22 (goal 15) | pA/rtHz | extracted, noise |
| supply to differential output | 1 MHz to 1 GHz, both ranges, 12 samples a corner | 0.0029 | 0.034 (tt, worst sample) | 0.0452 | <= 0.1 (goal 0.03) | V/V | extracted, psrr |
| eye opening, fast | PRBS7 200 uA pp, 80 ps edges, 50 mV pp 250 MHz ripple on VDD | 223.0 | 231.3 | 256.6 | >= 60 | mV | extracted, eye |
| eye opening, fast, no ripple | PRBS7 200 uA pp at 2.5 Gb/s | 236.1 | 236.1 | 263.8 | | mV | extracted, chain |
| eye opening, slow, no ripple | PRBS7 200 uA pp at 1.25 Gb/s | 320.8 | 378.3 | 428.2 | | mV | extracted, chain |
| bit errors | PRBS7 200 uA pp, both ranges | 0 | 0 | 0 | 0 | bits | extracted, chain |
| output offset | dark, DC loop settled, no trim, 16 samples a corner | 0.05 | | 2.72 | <= 15 | mV | extracted, offset |
| supply power | fast range, dark, tt | | 10.48 | | <= 24 | mW | extracted, power |
| start-up | 1 us supply ramp, 100 uA on IN, to within 15 mV | 6.36 | 6.92 | 12.09 | <= 20 | us | extracted, startup |
| phase margin, core loop, fast | | 64.96 | 72.21 | 80.27 | >= 45 | deg | extracted, stab_core |
| phase margin, core loop, slow | | 123.94 | 123.94 | 128.87 | >= 45 | deg | extracted, stab_core |
| phase margin, DC loop | worst of both ranges | 78.43 | 82.16 | 86.40 | >= 45 | deg | extracted, stab_dc |
| phase margin, ACG boost loop | | 78.91 | 83.34 | 89.73 | >= 45 | deg | extracted, stab_acg |
| DC loop low-frequency corner, fast | closed loop | 54 | 89 | 135 | | kHz | extracted, stab_dc |
| DC loop low-frequency corner, slow | closed loop | 132 | 240 | 389 | | kHz | extracted, stab_dc |
| output common mode | dark | 0.650 | 0.733 | 0.826 | | V | model bench (buffer block run) |
| output swing, limited | differential, 2 x the fitted tanh swing | 0.325 | 0.391 | 0.444 | | V pp | model bench (buffer DC sweep) |
| model bandwidth error, fast | model against the chain's ac | 0.20 | 0.20 | 1.03 | <= 10 | % | model bench |
| input overload, fast | largest PRBS7 amplitude with no bit error | 0.40 | 0.45 | 0.50 | | mA pp | overload |
| input overload, slow | largest PRBS7 amplitude with no bit error | 0.45 | 0.50 | 0.50 | | mA pp | overload |
| sensitivity at BER 1e-12, fast | 0.7 A/W, infinite extinction ratio | | 19.4 | 19.4 | | uA pp | model, make records |
| sensitivity at BER 1e-12, slow | 0.7 A/W, infinite extinction ratio | | 8.6 | 8.8 | | uA pp | model, make records |

The output common mode and swing are the buffer's, from the model bench's block run of the
buffer at the core's output level (the DC loop acts differentially and leaves them). The DC
loop's corners are stab_dc's closed-loop corners (its loop gain's unity crossing); the model's
fitted high-pass corners agree within 5% (model bench, f_hp: 1 to 2% at tt, ss_hot and
ss_cold, 4 to 5% at ff_cold).

### Input overload

The largest PRBS7 photocurrent, peak to peak, that the chain receives with no bit error in
one pattern period, from `make overload` (doc/overload.md; amplitudes 0.2, 0.3, 0.35, 0.4,
0.45, 0.5, 0.6, 0.8 and 1 mA, the current swinging from 0 to the amplitude and starting settled
at its average; extracted ACG and core):

| range | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|
| fast, 2.5 Gb/s | 0.45 | 0.40 | 0.40 | 0.50 | 0.40 mA pp |
| slow, 1.25 Gb/s | 0.50 | 0.45 | 0.45 | 0.50 | 0.45 mA pp |

The overload lies between each figure and the next amplitude of the list, so the input range
is 2 to 2.5 times the specified 200 uA pp. Reception ends abruptly (fast range at ss_hot: an
eye of 269 mV at 0.4 mA and 5 mV at 0.45 mA), and the chain's mean output grows with the
amplitude (fast range at tt: 8 mV at 0.2 mA, 30 mV at 0.5 mA, 77 mV at 1 mA): the DC loop
cancels the photodiode's average, amplitude / 2, through the input sinks, and what limits it
is not analysed yet (design review C5).

### Sensitivity (estimate)

From the model (`make records`, doc/records.md; estimates): at a bit error rate of 1e-12
(Q = 7.03), 2 (Q i_rms + V_os / Zt) over the model eye's ISI fraction, with i_rms the input
noise shaped by the composed block response to 10 GHz and V_os the model's 2 sigma offset:

| range | tt | worst corner | unit |
|---|---|---|---|
| fast, 2.5 Gb/s | 19.4 (-18.6 dBm) | 19.4 (-18.6 dBm), ff_cold | uA pp (dBm average optical, 0.7 A/W) |
| slow, 1.25 Gb/s | 8.6 (-22.1 dBm) | 8.8 (-22.0 dBm), ff_cold | uA pp (dBm average optical, 0.7 A/W) |

The noise term is 13.4 of the fast range's 19.4 uA pp at tt, the offset term 4.2, the ISI
fraction (0.905) the rest. The model's PRBS 2^15-1 eye at 200 uA pp is 223 to 248 mV in the
fast range and 320 to 413 mV in the slow range, with a droop of at most 0.5% and 2.8% over
the pattern's 15-bit runs.

### Offset and supply gain from the model against the samples

The model bench has no mismatch samples; it takes each matched pair's sensitivity from its
block runs (1 mV in series with one half's gates, one half's resistor 1% longer) and the kit's
mismatch coefficients (3.9 mV um nMOS, 2.2 mV um pMOS, 1.5 % um rppd, per device). Its 2 sigma
output offset is 3.03 to 3.18 mV over the corners and ranges, against a worst of 2.54 to 2.72
mV in the offset bench's 16 samples a corner. Its supply gain, the mismatch-free response plus
2 sigma, worst over 1 MHz to 1 GHz, is 0.032 (tt), 0.023 (ss_hot), 0.039 (ss_cold) and 0.043
V/V (ff_cold), against the psrr bench's worst sample of 0.034, 0.025, 0.040 and 0.045.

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

The curves are drawn by doc/datasheet_plots.py (`make datasheet-plots`) from the data of the
`make signoff` run.

## Layout

| block | drawn by | area | picture |
|---|---|---|---|
| acg | layout/acg.tcl | 7790 um2 | ![acg](acg_layout.png) |
| tia_core | layout/tia_core.tcl | 3712 um2 | ![tia_core](tia_core_layout.png) |

Both from the kit's device generators, each matched pair a cross-quad with dummy fingers, the
two halves' wiring mirrored so that each net and its twin carry the same capacitance; zero DRC
errors in the kit's deck and an LVS match (signoff/acg.toml, signoff/tia_core.toml). The DC
loop, the buffer and the bias (with the ACG's rail filter, 40 pF of nMOS gate capacitance,
about 3,200 um2) are not drawn yet: their figures are the schematic's with estimated wire loads.

## What is not covered

Not run: the chain on PRBS 2^15-1 on transistors (the model's estimate is in doc/records.md),
mismatch samples in the eye, chain, startup and stability benches (nominal at each corner),
the crossings of the specification's ranges beyond doc/crossings.md, and any extraction of the
DC loop, buffer and bias.
