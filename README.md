# Daulux

A dual-rate optical receiver front end on IHP SG13G2 (sg13_lv MOS, 1.2 V): an advanced
common-gate (ACG) transimpedance amplifier that turns the current of a 0.5 pF photodiode into a
differential voltage, at least 60 dBohm over 1.75 GHz for 2.5 Gb/s (fast range) or 66 dBohm over
0.9 GHz for 1.25 Gb/s (slow range), from a 1.08 to 1.32 V rail shared with logic, -20 to 85 C.
Every block is transistors from the kit: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

```
             VDD
  PD 0.5 pF   |        RB   RD                                               100 ohm diff
  IN ---+--[acg: M1 common gate, MB boost AC-coupled to IN]--X--[tia_core]--Y--[cml_buffer]--+-- OUTP
        |     sink ^                                          |  two nMOS pairs, Rf         +-- OUTN
  IDUM -+--[acg: dummy half]---------------------------------X' crossed, RANGE switches     | 150 fF
  0.5 pF      sink ^                                             the fast Rf in             |
              +--- sink gates <--[dc_cancel: RC pre-filter, pair, masters, RC at the gates]--+
  IBIAS 100 uA --> [bias: nMOS and pMOS mirror lines, decoupled] --> tails, MB bias, DC loop
```

The ACG's boost (MB and RB per half, MB's gate AC-coupled to the input) multiplies the input
stage's transconductance by 1 + gm_B R_B, about 4.9, which keeps the input pole of the 0.5 pF
photodiode far above the band. The DC loop steers the two input sinks differentially, so it
adds no device at the input and cancels the photodiode's average current.

## Results

All figures below come from `signoff run signoff/daulux.toml` on this commit (the run that CI
makes), on the **schematic** with estimated wire loads (no block is drawn yet), at the corners of
the specification: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C), ff_cold
(1.32 V, -20 C). Worst is the worst over the corners (and over the fixed-seed samples where the
row has them). None comes from an extracted layout or from the model.

| row | limit | worst | corner of the worst | source |
|---|---|---|---|---|
| zt_fast, dBohm | >= 60 | 63.63 | ss_hot | schematic |
| bw_fast, GHz | >= 1.75 | 2.01 | ss_hot | schematic |
| zt_slow, dBohm | >= 66 | 69.49 | ss_hot | schematic |
| bw_slow, GHz | >= 0.9 | 1.26 | ss_hot | schematic |
| noise, pA/rtHz (averaged to 1.75 GHz) | <= 22 | 16.01 | ss_hot | schematic |
| noise_stretch (goal, gates nothing) | <= 15 | 16.01, missed | ss_hot | schematic |
| supply_gain, V/V (12 samples a corner) | <= 0.1 | 0.059 | ss_cold sample 5 | schematic |
| supply_gain_stretch (goal, gates nothing) | <= 0.03 | 0.059, missed | ss_cold sample 5 | schematic |
| eye, mV (fast, 50 mV ripple on VDD) | >= 60 | 224.9 | ss_hot | schematic |
| offset, mV (16 samples a corner) | <= 15 | 4.88 | ss_hot sample 10 | schematic |
| power, mW | <= 24 | 10.58 | tt | schematic |
| function_tt, bit errors | 0 | 0 | tt | schematic |
| function, bit errors | 0 | 0 | every corner | schematic |
| pm_fast, deg | >= 45 | 66.1 | ff_cold | schematic |
| pm_slow, deg | >= 45 | 119.2 | ff_cold | schematic |
| pm_dc, deg | >= 45 | 71.3 | ff_cold | schematic |
| pm_acg, deg | >= 45 | 78.4 | ff_cold | schematic |
| startup, us | <= 20 | 5.28 | ss_cold | schematic |
| model_bw, % | <= 10 | not measured | - | the model is not built (signoff/pending) |

The verdict of that run is SIGNOFF OPEN: every binding row is met on the schematic, and what is
not built yet (the drawn ACG and TIA core, the model and its bench, the datasheet, the layout and
model faults) stands in signoff/pending. The design review's runs and their results are in
doc/design_review.rst; the design failures met so far are in doc/failures.md.

## Set-up

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice and
the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

    signoff run signoff/daulux.toml     # the main job: sign-off of the whole chain
    make test                           # the tests of the measurement code (pytest)

`.ci/run` installs what the project uses (make, patch, and numpy and pytest in a venv), runs
`make build` and `make test`, then `signoff run` on each configuration in signoff/, prints
signoff/pending and each verdict, and fails on SIGNOFF FAIL or ERROR.

While designing: `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `make review-op`
and `make review-rb` are design-review runs (R6, R8).

## Layout of the project

- design/: acg.sp, tia_core.sp, dc_cancel.sp, cml_buffer.sp, bias.sp (one block a file) and
  daulux.sp, the top, which wires them with estimated wire loads.
- benches/: one ngspice deck per bench (ac, noise, psrr, eye, offset, power, chain, startup,
  stab_core, stab_dc, stab_acg with acg_input, review_op), world.inc (photodiode, supply, load),
  and the PRBS7 pattern files with their generator benches/prbs.py.
- daulux/: measurement code the benches call: eye opening and bit errors (eye.py), the input-
  referred noise integral (noise.py), settling (settle.py), operating-point checks (opcheck.py,
  opreview.py), loop gain by double injection (loopgain.py), and a deck runner (deck.py).
- tests/: pytest cases with known answers; tests/cases/ holds the inputs the project writes,
  tests/faults/ the planted fault.
- signoff/: daulux.toml, the locked limits' copy daulux.limits.toml, and pending.
- doc/: design_review.rst, failures.md.
