"""The model's long records, written as a table of estimates: python3 -m daulux.records SPEC OUT.

SPEC is the folder of a `signoff sim signoff/daulux.toml model chain` run (make records). For
each corner and range it reads the model's parameters (model/CORNER/model_params.json, fitted by
daulux.modelbench from block runs) and the chain's PRBS7 run (chain/CORNER), and works out:
  - the model's PRBS 2^15-1 eye at 200 uA peak to peak, with the droop of the DC loop's return
    over the pattern's longest run of equal bits (15 bits),
    100 L0/(1 + L0) (1 - exp(-w_c T_run)), w_c the closed loop's pole (model/records.py);
  - the model's PRBS7 eye and mean output for the chain's own pattern file, against the chain's
    (the check that the model's limiting and DC loop are right: the loop leaves
    1/(1 + L0) of the average current), both measured by daulux.eye;
  - the sensitivity at a bit error rate of 1e-12: 2 (Q i_rms + V_os / Zt) divided by the model
    eye's share of its ISI-free height, in uA peak to peak and in dBm of average optical power
    at 0.7 A/W (model/records.py). V_os is the model's 2 sigma offset.
Every figure is an estimate from the model; OUT says so and names the run.
"""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from daulux import eye, prbs
from model import records

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RATES = {"fast": 2.5e9, "slow": 1.25e9}
AMPLITUDE = 200e-6
SAMPLES_PER_BIT = 16
BER = 1e-12
RESPONSIVITY = 0.7


# what the records read of each range in model_params.json
PARAMS = ("zt0", "zt_ref", "f0", "q", "f_hp", "l0", "gain", "vlim", "i_rms", "offset_2sigma")


class RecordError(Exception):
    pass


def _number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and not math.isnan(x)


def chain_means(run_log):
    text = Path(run_log).read_text(errors="replace")
    found = dict(re.findall(r"^(mean_(?:fast|slow)_mv) = ([-+\d.e]+)\s*$", text, re.MULTILINE))
    if set(found) != {"mean_fast_mv", "mean_slow_mv"}:
        raise RecordError(f"{run_log}: no mean_fast_mv and mean_slow_mv")
    return {"fast": float(found["mean_fast_mv"]), "slow": float(found["mean_slow_mv"])}


def model_prbs7(p, rate):
    """The model's answer to the chain's own PRBS7 current (benches' pattern, lead and edges)."""
    bits = prbs.pattern()
    time, current = prbs.pwl(bits, 1 / rate)
    t = np.arange(0, time[-1], 1 / rate / SAMPLES_PER_BIT)
    v = records.respond(t, np.interp(t, time, current), p["zt0"], p["f0"], p["q"], p["f_hp"],
                        p["l0"], p["gain"], p["vlim"])
    opened = eye.measure(t, v, 1 / rate, bits, prbs.FIRST_COUNTED, 1)
    start = prbs.LEAD_TIME + prbs.FIRST_COUNTED / rate
    counted = (t >= start) & (t < start + prbs.PERIOD / rate)
    return opened.opening, float(np.mean(v[counted]))


def model_prbs15(p, rate):
    bits = records.prbs(15)
    t, i = records.waveform(bits, rate, AMPLITUDE, samples_per_bit=SAMPLES_PER_BIT)
    v = records.respond(t, i, p["zt0"], p["f0"], p["q"], p["f_hp"], p["l0"], p["gain"], p["vlim"])
    opening, _ = records.eye_opening(t, v, rate, bits, skip_bits=2)
    # the same bits through a response with no ISI: the limited mid-band level
    ideal = 2 * p["vlim"] * np.tanh(abs(p["zt0"]) * AMPLITUDE / 2 / p["vlim"])
    droop = records.droop_pct(p["f_hp"], p["l0"], records.longest_run(bits), rate)
    return opening, ideal, droop


def corner_rows(spec, corner):
    params_file = spec / "model" / corner / "model_params.json"
    try:
        params = json.loads(params_file.read_text())
    except (OSError, ValueError) as problem:
        raise RecordError(f"{params_file}: {problem}")
    for label in RATES:
        p = params.get(label) if isinstance(params, dict) else None
        if not isinstance(p, dict):
            raise RecordError(f"{params_file}: no {label} range")
        bad = [key for key in PARAMS if not _number(p.get(key))]
        if bad:
            raise RecordError(f"{params_file}: {label} has no number for {', '.join(bad)}")
    chain = spec / "chain" / corner
    means = chain_means(chain / "run.log")
    rows = []
    for label, rate in RATES.items():
        p = params[label]
        opening15, ideal, droop = model_prbs15(p, rate)
        model7, mean7 = model_prbs7(p, rate)
        chain7 = eye.measure_file(str(chain / f"chain_{label}.txt"), rate, 1, prbs.FIRST_COUNTED,
                                  prbs.PERIOD, 2).opening
        fraction = opening15 / ideal
        if not 0 < fraction <= 1:
            raise RecordError(f"{corner} {label}: the model's PRBS15 eye is closed ({opening15:g} V)")
        q = records.q_of_ber(BER)
        i_pp = records.sensitivity(p["i_rms"], p["offset_2sigma"], p["zt_ref"], q, fraction)
        rows.append({"corner": corner, "range": label, "zt_dbohm": 20 * np.log10(p["zt_ref"]),
                     "f0_ghz": p["f0"] / 1e9, "q": p["q"], "f_hp_khz": p["f_hp"] / 1e3,
                     "eye15_mv": 1e3 * opening15, "droop_pct": droop,
                     "eye7_model_mv": 1e3 * model7, "eye7_chain_mv": 1e3 * chain7,
                     "mean7_model_mv": 1e3 * mean7, "mean7_chain_mv": means[label],
                     "i_rms_na": 1e9 * p["i_rms"], "offset_2sigma_mv": 1e3 * p["offset_2sigma"],
                     "isi_fraction": fraction, "sens_uapp": 1e6 * i_pp,
                     "sens_dbm": records.optical_dbm(i_pp, RESPONSIVITY)})
    return rows


def table(rows):
    head = ("| corner | range | Zt, dBohm | f0, GHz | Q | f_hp, kHz | PRBS15 eye, mV | droop, % "
            "| PRBS7 eye model / chain, mV | mean model / chain, mV | i_rms, nA | 2 sigma offset, mV "
            "| eye / ISI-free | sensitivity, uA pp | sensitivity, dBm |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['range']} | {r['zt_dbohm']:.2f} | {r['f0_ghz']:.3f} | "
                     f"{r['q']:.3f} | {r['f_hp_khz']:.1f} | {r['eye15_mv']:.1f} | {r['droop_pct']:.2f} | "
                     f"{r['eye7_model_mv']:.1f} / {r['eye7_chain_mv']:.1f} | "
                     f"{r['mean7_model_mv']:.2f} / {r['mean7_chain_mv']:.2f} | {r['i_rms_na']:.0f} | "
                     f"{r['offset_2sigma_mv']:.2f} | {r['isi_fraction']:.3f} | {r['sens_uapp']:.2f} | "
                     f"{r['sens_dbm']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m daulux.records SPEC OUT")
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    try:
        rows = [row for corner in CORNERS for row in corner_rows(spec, corner)]
    except (RecordError, ValueError, OSError) as problem:
        print(f"Error: {problem}")
        return 1
    worst = {label: max((r for r in rows if r["range"] == label), key=lambda r: r["sens_uapp"])
             for label in RATES}
    text = f"""# Long records from the model

Generated by make records (`signoff sim signoff/daulux.toml model chain`, then
`python3 -m daulux.records`); do not edit by hand. **Every figure here is an estimate from the
model** (model/, fitted by the model bench from block runs at each corner, with the ACG and the
TIA core extracted), except the chain's PRBS7 eye and mean, which come from the chain bench on
the same cells (extracted ACG and core, schematic DC loop, buffer and bias).

- PRBS15 eye: PRBS 2^15-1 at 200 uA peak to peak, 80 ps edges, inner eye height of the model's
  output with the buffer's tanh limiting; droop: the DC loop's return 1 / (1 + L(s)),
  L(s) = L0 / (1 + s/w_p) crossing unity at f_hp, over the longest run of equal bits (15),
  100 L0/(1 + L0) (1 - exp(-w_c 15 T)), w_c = (1 + L0) w_p.
- PRBS7 eye and mean: the chain bench's pattern (its lead, edges and counted period) through the
  model, measured as the chain's own eye by daulux.eye, against the chain's run at the corner.
- Sensitivity at a BER of 1e-12 (Q = {records.q_of_ber(BER):.3f}): 2 (Q i_rms + V_os / Zt) divided
  by the model eye's share of its ISI-free height (eye / ISI-free), where i_rms is the input
  noise shaped by the composed |Zt(f) / Zt(10 MHz)|^2 to 10 GHz and V_os the model's 2 sigma
  offset; in
  dBm of average optical power at {RESPONSIVITY} A/W with an infinite extinction ratio.

{table(rows)}

Worst sensitivity: fast range {worst['fast']['sens_uapp']:.2f} uA pp ({worst['fast']['sens_dbm']:.1f} dBm) at
{worst['fast']['corner']}; slow range {worst['slow']['sens_uapp']:.2f} uA pp ({worst['slow']['sens_dbm']:.1f} dBm) at
{worst['slow']['corner']}.

Not run here: mismatch samples (the offset is the model's 2 sigma from its sensitivities), supply
ripple, and the chain on PRBS 2^15-1 (too long for transistors).
"""
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
