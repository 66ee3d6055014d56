"""The model bench: four block runs at one corner, the model fitted from them and composed, and
the chain's own ac deck for the transistor bandwidth.

Block runs (benches/model_*.sp, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that the
drawn blocks are their extracted netlists), each range in turn:
  acg     Ai = i_core / i_pd, the differential current into the core per photodiode amp;
          Gs = i_core / v_sg per differential sink-gate volt; Sa = i_core per supply volt;
          the noise of i_core; X's level for the core run.
  core    Zc = v_Y / i_core; Sc = v_Y per supply volt; the noise of v_Y; Y's level.
  buffer  the DC transfer (a tanh), Ab = v_out / v_Y, Sb = v_out per supply volt, its noise;
          the output level for the DC loop's run.
  dc      H = v_sg / v_out through the DC loop's pre-filter, pair, masters and gate filter.
The model composes them (model/):
  Zt(f) = Ai Zc Ab, its magnitude fitted as a two-pole response (Zt0, f0, Q) from 10 MHz
  to 1.2 times its own -3 dB point (the excess phase, a delay, is left out);
  L(f) = H Gs Zc Ab, the DC loop's gain: L0 its magnitude at 1 kHz, f_hp its unity crossing,
  and Zt(f) times 1 / (1 + L0 / (1 + j f/f_p)), f_p = f_hp / sqrt(L0^2 - 1), the model's
  transimpedance with the loop closed: 1 / (1 + L0) of DC is left at the output;
  S_in(f) = N_acg / |Ai|^2 + N_core / |Ai Zc|^2 + N_buf / |Ai Zc Ab|^2, each block's own
  devices only, averaged over 1.75 GHz as the noise bench does;
  offset and supply gain as sigmas: each matched pair's sensitivity, from the same block runs
  with 1 mV in series with one half's gates or one half's resistor 1% longer, times the
  kit's mismatch coefficients (model/mismatch.py); offsets in the forward path divided by
  1 + L0, the DC loop's own referred to its input. The supply gain's sensitivities take each
  block's own supply response; the common-mode current that the ACG feeds the core, turned
  differential by the core's mismatch, is left out (its nominal path is under 0.011 V/V).
Nothing is fitted to the chain's own answer; the chain's ac deck (benches/ac.sp) runs last,
and bw_error_pct compares its fast-range bandwidth with the model's.

Prints the model's figures as 'name = number' and writes model_params.json in $SIGNOFF_DIR
for the long records (make records).
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from daulux import deck, records
from daulux import noise as daulux_noise
from model import limiter, mismatch, noise, response

RANGES = {"fast": 0, "slow": 1}
GRID = "dec 20 1k 20g"
SUPPLY_GRID = "dec 10 1meg 1g"
NOISE_GRID = "dec 20 1meg 10g"
NOISE_BAND = 1.75e9
F_REF = 10e6
FIT_SPAN = 1.2
SWEEP = (-0.3, 0.3, 0.005)   # vdp, half the differential input of the buffer
# matched pairs: (block run, name, cell, kind, terminals of the p half). MOS: (drain or source,
# gate, source or drain); resistors: the two nets. Kind "mos" takes 1 mV in series with the
# gates, "res" 1% more length on every bar.
PAIRS = [
    ("acg", "acg_m1", "acg", "mos", ("d1p", "g1p", "inp")),
    ("acg", "acg_mb", "acg", "mos", ("g1p", "bgp", "vss")),
    ("acg", "acg_ms", "acg", "mos", ("inp", "sgp", "snp")),
    ("acg", "acg_rd", "acg", "res", ("vdd", "outp")),
    ("acg", "acg_rb", "acg", "res", ("vdd", "g1p")),
    ("acg", "acg_rs", "acg", "res", ("snp", "vss")),
    ("core", "core_m1", "tia_core", "mos", ("an", "inp", "t1")),
    ("core", "core_m2", "tia_core", "mos", ("outp", "an", "t2")),
    ("core", "core_r1", "tia_core", "res", ("vdd", "an")),
    ("core", "core_r2", "tia_core", "res", ("vdd", "outp")),
    ("core", "core_rfs", "tia_core", "res", ("outp", "inn")),
    ("core", "core_rff", "tia_core", "res", ("outp", "fap")),
    ("buffer", "buf_m", "cml_buffer", "mos", ("outn", "inp", "tail")),
    ("buffer", "buf_r", "cml_buffer", "res", ("vdd", "outp")),
    ("dc", "dc_pair", "dc_cancel", "mos", ("dsn", "fp", "tail")),
    ("dc", "dc_master", "dc_cancel", "mos", ("dp", "dp", "sdp")),
    ("dc", "dc_rmaster", "dc_cancel", "res", ("sdp", "vss")),
    ("dc", "dc_shift", "dc_cancel", "res", ("dsp", "dp")),
    ("dc", "dc_source", "dc_cancel", "mos", ("dsp", "vg", "vdd")),
]
UNIT = {"mos": 1e-3, "res": 0.01}
# the ACG run's own devices: the block, its rail and MB bias, the sink-gate replicas
ACG_SIDE = {"xacg", "xbias", "xdp", "xdn", "xrdp", "xrdn", "xrp", "xrn"}


# rppd's relative mismatch of sheet resistance, 1.5 % um per bar (smm_rsh of the kit's rppd
# in resistors_mod_mismatch.lib); the kit's width and length terms are left out
A_R_RPPD = 0.015 * 1e-6


class ModelError(deck.DeckError):
    pass


# --- the netlist's matched pairs -------------------------------------------------------------

def _cell_span(lines, cell):
    start = next((k for k, line in enumerate(lines)
                  if deck.code_tokens(line)[:2] == [".subckt", cell]), None)
    if start is None:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    end = next((k for k in range(start, len(lines))
                if deck.code_tokens(lines[k])[:1] in ([".ends"], [".ENDS"])), None)
    if end is None:
        raise ModelError(f"subcircuit {cell} has no .ends")
    return start, end


def perturb(text, name, cell, kind, nets):
    """The netlist with a parameter mm_NAME on one half of a pair, and that half's gate area.

    mos: every finger of CELL with that gate and those two channel nets (either way round)
    gets its gate through a source of mm_NAME volts; res: every bar between the two nets
    gets its length times 1 + mm_NAME. Returns (text, sum of w l in m^2, device kind:
    nmos, pmos or res)."""
    lines = deck.logical_lines(text)
    start, end = _cell_span(lines, cell)
    area = 0.0
    found = 0
    for k in range(start + 1, end):
        tokens = deck.code_tokens(lines[k])
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        model = next((t for t in tokens[1:] if "=" not in t and re.fullmatch(deck.KIT_MOS, t)), None)
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        if kind == "mos" and model:
            d, g, s = tokens[1:4]
            if g == nets[1] and {d, s} == {nets[0], nets[2]}:
                tokens[2] = f"{g}__mm_{name}"
                device = "pmos" if "pmos" in model else "nmos"
                area += deck.spice_number(params["w"]) * deck.spice_number(params["l"])
                found += 1
        elif kind == "res" and "rppd" in tokens and {tokens[1], tokens[2]} == set(nets):
            length = deck.spice_number(params["l"])
            tokens = [f"l={{{length!r}*(1+mm_{name})}}" if t.startswith("l=") else t for t in tokens]
            area += deck.spice_number(params["w"]) * length
            device = "res"
            found += 1
        else:
            continue
        lines[k] = " ".join(tokens)
    if not found:
        raise ModelError(f"{name}: no device of {cell} on {' '.join(nets)}")
    if kind == "mos":
        lines.insert(end, f"vmm_{name} {nets[1]}__mm_{name} {nets[1]} dc {{mm_{name}}}")
    return "\n".join(lines), area, device


def sigma_of(device, area):
    """Sigma of the pair's difference, in the unit of its perturbation (1 mV or 1%)."""
    side = np.sqrt(area)
    if device == "res":
        return mismatch.sigma_pair(mismatch.sigma_rel_resistor(side, side, A_R_RPPD)) / UNIT["res"]
    coefficient = mismatch.A_VT_PMOS if device == "pmos" else mismatch.A_VT_NMOS
    return mismatch.sigma_pair(mismatch.sigma_vt(side, side, coefficient)) / UNIT["mos"]


# --- running ngspice and reading its files ----------------------------------------------------

def read_table(path):
    """wrdata with wr_singlescale and wr_vecnames: frequency, then re and im of each vector."""
    try:
        lines = Path(path).read_text().split("\n", 1)
        if len(lines) < 2 or not lines[1].strip():
            raise ModelError(f"{path}: no rows under the header")
        rows = np.loadtxt(lines[1].splitlines(), ndmin=2)
    except (OSError, ValueError) as problem:
        raise ModelError(f"{path}: {problem}")
    if rows.shape[0] < 2 or rows.shape[1] < 3 or rows.shape[1] % 2 == 0 or not np.isfinite(rows).all():
        raise ModelError(f"{path}: not a table of complex vectors")
    return rows[:, 0], [rows[:, k] + 1j * rows[:, k + 1] for k in range(1, rows.shape[1], 2)]


def read_noise(path):
    """ascii raw of a noise1 plot: the frequencies, the vectors' names and their densities
    (V/rtHz), one row a frequency and one column a name."""
    try:
        names, rows = daulux_noise.read_points(path)
    except daulux_noise.NoiseError as problem:
        raise ModelError(str(problem))
    table = np.array(rows)
    if names[0] != "frequency" or len(names) < 2:
        raise ModelError(f"{path}: not an ascii raw file of a noise plot")
    if len(rows) < 2 or not np.isfinite(table).all():
        raise ModelError(f"{path}: too few points or a value that is not finite")
    return table[:, 0], names, table


def block_noise(names, table, blocks):
    """Power density of the sources in the named top-level instances, summed (V^2/Hz).

    A device's own vector is left out where it has sources of its own (daulux.noise's
    device_totals); duplicated source names count each time, as ngspice lists them."""
    sources = [name[len("onoise_"):] for name in names
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = daulux_noise.device_totals(sources)
    total = np.zeros(table.shape[0])
    for column, name in enumerate(names):
        source = name[len("onoise_"):]
        if not name.startswith("onoise_") or name == "onoise_spectrum" or source in devices:
            continue
        path = source.split(".")
        if len(path) > 1 and path[1] in blocks:
            total += table[:, column] ** 2
    return total


def run_deck(options, template, params, control, tag):
    text = "\n".join(deck.included(template, options.header, options.netlist_text_path, control=False))
    lines = [f"model block {tag}", text]
    lines += [f".param {key}={value!r}" for key, value in params.items()]
    lines += [".control", "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
              *control, ".endc", ".end", ""]
    path = options.dir / f"{tag}.sp"
    path.write_text("\n".join(lines))
    output = deck.run_ngspice(path)
    return dict((key, float(value)) for key, value in deck.VALUE.findall(output))


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no {', '.join(missing)} printed")
    return [values[name] for name in names]


# --- the four block runs --------------------------------------------------------------------

# what each block run reads: the levels it prints at the operating point, its output (the
# figure that the pairs' offsets move), its AC transfers (the source parameter set to 1, the
# vector, the grid) and its noise (output, input source). Each AC vector goes to
# BLOCK_VECTOR_RANGE.txt; the supply's, for every pair too.
RUNS = {
    "acg": {"levels": {"vx_p": "v(xp)", "vx_n": "v(xn)"}, "output": "v(isense)",
            "ac": [("iac", "ai", "v(isense)", GRID),
                   ("sg_ac", "gs", "v(isense)/(v(sgp)-v(sgn))", GRID),
                   ("supply_ac", "sup", "v(isense)", SUPPLY_GRID)],
            "noise": ("v(isense)", "ipd")},
    "core": {"levels": {"vy_p": "v(yp)", "vy_n": "v(yn)"}, "output": "v(yp)-v(yn)",
             "ac": [("iac", "zc", "(v(yp)-v(yn))/((i(vsxp)-i(vsxn))/2)", GRID),
                    ("supply_ac", "sup", "v(yp)-v(yn)", SUPPLY_GRID)],
             "noise": ("v(yp,yn)", "iinp")},
    "buffer": {"levels": {"vo_p": "v(outp)", "vo_n": "v(outn)"}, "output": "v(outp)-v(outn)",
               "ac": [("iac", "ab", "(v(outp)-v(outn))/(v(inp)-v(inn))", GRID),
                      ("supply_ac", "sup", "v(outp)-v(outn)", SUPPLY_GRID)],
               "noise": ("v(outp,outn)", "vdp")},
    "dc": {"levels": {}, "output": "v(sgp)-v(sgn)",
           "ac": [("iac", "h", "(v(sgp)-v(sgn))/(v(senp)-v(senn))", GRID)], "noise": None},
}


def ac_run(source, name, vector, grid, path):
    return [f"alterparam {source}=1", "reset", f"ac {grid}", f"let {name} = {vector}",
            f"wrdata {path} {name}", f"alterparam {source}=0"]


def control_for(block, r, pairs):
    """The analyses of one block run in range r (0 fast, 1 slow), nominal then each pair."""
    run = RUNS[block]
    # the buffer has no range pin: its two runs differ only in the core's output level
    c = ([] if block == "buffer" else [f"alterparam range={r}", "reset"]) + ["op"]
    c += [f"let {name} = {vector}" for name, vector in run["levels"].items()]
    c += [f"let base = {run['output']}", "print " + " ".join([*run["levels"], "base"])]
    if block == "buffer":
        c += [f"dc vdp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "let vout = v(outp)-v(outn)",
              f"wrdata buffer_dc_{r}.txt vout"]
    for source, name, vector, grid in run["ac"]:
        c += ac_run(source, name, vector, grid, f"{block}_{name}_{r}.txt")
    if run["noise"]:
        output, source = run["noise"]
        c += ["reset", f"noise {output} {source} {NOISE_GRID} 1", "setplot previous",
              f"write {block}_noise_{r}.raw"]
    supply = next((item for item in run["ac"] if item[0] == "supply_ac"), None)
    for name, kind in pairs:
        c += [f"alterparam mm_{name}={UNIT[kind]!r}", "reset", "op",
              f"let d_{name} = {run['output']}", f"print d_{name}"]
        if supply:
            c += ac_run("supply_ac", f"s_{name}", supply[2], SUPPLY_GRID, f"{block}_mm_{name}_{r}.txt")
        c += [f"alterparam mm_{name}=0"]
    return c


def block_run(options, block, levels):
    """One block's deck for both ranges; returns printed values by range."""
    pairs = [(name, kind) for run, name, cell, kind, nets in PAIRS if run == block]
    template = deck.ROOT / "benches" / f"model_{block}.sp"
    out = {}
    for label, r in RANGES.items():
        params = dict(levels.get(label, {}))
        params.update({f"mm_{name}": 0.0 for name, _ in pairs})
        values = run_deck(options, template, params, control_for(block, r, pairs), f"{block}_{r}")
        out[label] = values
    return out


# --- the model ------------------------------------------------------------------------------

def on_grid(f_to, f_from, x):
    """Complex samples x(f_from) at f_to, real and imaginary parts linear in log f."""
    log_to, log_from = np.log(f_to), np.log(f_from)
    return np.interp(log_to, log_from, x.real) + 1j * np.interp(log_to, log_from, x.imag)


def compose(options):
    base = Path(options.netlist).read_text()
    sigmas = {}
    text = base
    for run, name, cell, kind, nets in PAIRS:
        text, area, device = perturb(text, name, cell, kind, nets)
        sigmas[name] = sigma_of(device, area)
    options.netlist_text_path = options.dir / "model_cells.sp"
    options.netlist_text_path.write_text(text + "\n" + "\n".join(
        f".param mm_{name}=0" for _, name, _, _, _ in PAIRS) + "\n")

    acg = block_run(options, "acg", {})
    levels = {label: {"vxp": need(acg[label], "vx_p")[0], "vxn": need(acg[label], "vx_n")[0]}
              for label in RANGES}
    core = block_run(options, "core", levels)
    levels = {label: {"vyp": need(core[label], "vy_p")[0], "vyn": need(core[label], "vy_n")[0]}
              for label in RANGES}
    buffer = block_run(options, "buffer", levels)
    levels = {label: {"vop": need(buffer[label], "vo_p")[0], "von": need(buffer[label], "vo_n")[0]}
              for label in RANGES}
    dc = block_run(options, "dc", levels)

    figures, params = [], {}
    d = options.dir
    for label, r in RANGES.items():
        f, (ai,) = read_table(d / f"acg_ai_{r}.txt")
        f1, (gs,) = read_table(d / f"acg_gs_{r}.txt")
        f2, (zc,) = read_table(d / f"core_zc_{r}.txt")
        f3, (ab,) = read_table(d / f"buffer_ab_{r}.txt")
        f4, (h,) = read_table(d / f"dc_h_{r}.txt")
        if not (len(f) == len(f1) == len(f2) == len(f3) == len(f4) and np.allclose([f1, f2, f3, f4], f)):
            raise ModelError("the block runs' frequency grids differ")
        zt = response.compose(f, ai, zc, ab)
        # the magnitude's two-pole fit, from 10 MHz to 1.2 times the composed -3 dB point
        f_max = FIT_SPAN * response.bw_from_samples(f, zt, F_REF)
        band = (f >= F_REF) & (f <= f_max)
        zt0, f0, q = response.fit_magnitude(f[band], zt[band], f_max)
        loop = response.compose(f, h, gs, zc, ab)
        low = f <= F_REF
        f_hp = response.loop_corner(f[low], loop[low])
        l0 = abs(loop[0])

        sweep = np.loadtxt(d / f"buffer_dc_{r}.txt", skiprows=1, ndmin=2)
        gain, vlim, vin0, vout0 = limiter.fit_tanh(2 * sweep[:, 0], sweep[:, 1])

        # each run counts its own block's devices; RD's copy in the core run is the ACG's
        fn, names, table = read_noise(d / f"acg_noise_{r}.raw")
        n_acg = block_noise(names, table, ACG_SIDE)
        fn2, names2, table2 = read_noise(d / f"core_noise_{r}.raw")
        n_core = block_noise(names2, table2, {"xcore", "xbias"})
        fn3, names3, table3 = read_noise(d / f"buffer_noise_{r}.raw")
        n_buf = block_noise(names3, table3, {"xbuf", "xbias"})
        if not (np.allclose(fn2, fn) and np.allclose(fn3, fn)):
            raise ModelError("the noise runs' frequency grids differ")
        ai_n, zc_n, ab_n = (on_grid(fn, f, x) for x in (ai, zc, ab))
        s_in = noise.total(noise.refer(n_acg, ai_n), noise.refer(n_core, ai_n * zc_n),
                           noise.refer(n_buf, ai_n * zc_n * ab_n))
        in_avg = noise.average_density(fn, s_in, NOISE_BAND)
        # the rms noise at the decision point, referred to the input by the mid-band Zt: the
        # input density shaped by the composed |Zt(f) / Zt(10 MHz)|^2 to 10 GHz, whose fall
        # above the band is steeper than the two-pole fit's
        shape = abs(ai_n * zc_n * ab_n / zt[np.argmin(abs(f - F_REF))]) ** 2
        i_rms = noise.rms(fn, s_in * shape, fn[-1])

        # offset: forward pairs divided by 1 + L0, the DC loop's referred to its input
        # each run's output change to the chain's output, at DC
        printed = {"acg": acg[label], "core": core[label], "buffer": buffer[label], "dc": dc[label]}
        to_output = {"acg": abs(zc[0] * ab[0]) / (1 + l0), "core": abs(ab[0]) / (1 + l0),
                     "buffer": 1 / (1 + l0), "dc": l0 / (1 + l0) / abs(h[0])}
        contributions = []
        for run, name, cell, kind, nets in PAIRS:
            moved, base = need(printed[run], f"d_{name}", "base")
            contributions.append(((moved - base) * to_output[run], sigmas[name]))
        offset_2sigma = mismatch.two_sigma(contributions)

        # supply gain: the nominal response plus 2 sigma of the pairs' changes, 1 MHz to 1 GHz
        fs, (sa,) = read_table(d / f"acg_sup_{r}.txt")
        _, (sc,) = read_table(d / f"core_sup_{r}.txt")
        _, (sb,) = read_table(d / f"buffer_sup_{r}.txt")
        zc_s, ab_s = on_grid(fs, f, zc), on_grid(fs, f, ab)
        nominal = sa * zc_s * ab_s + sc * ab_s + sb
        spread = np.zeros(len(fs))
        for run, name, cell, kind, nets in PAIRS:
            if run == "dc":
                continue
            _, (s,) = read_table(d / f"{run}_mm_{name}_{r}.txt")
            base_s = {"acg": sa, "core": sc, "buffer": sb}[run]
            down = {"acg": zc_s * ab_s, "core": ab_s, "buffer": 1.0}[run]
            spread += (abs((s - base_s) * down) * sigmas[name]) ** 2
        supply_2sigma = float(np.max(abs(nominal) + 2 * np.sqrt(spread)))

        bw = response.bw_two_pole(f0, q)
        zt_ref = abs(response.zt(F_REF, zt0, f0, q, f_hp, l0))
        figures += [(f"zt_{label}_dbohm", 20 * np.log10(zt_ref)), (f"f0_{label}_ghz", f0 / 1e9),
                    (f"q_{label}", q), (f"bw_{label}_ghz", bw / 1e9),
                    (f"peaking_{label}_db", response.peaking_db(q)),
                    (f"l0_{label}", l0), (f"f_hp_{label}_khz", f_hp / 1e3),
                    (f"buffer_gain_{label}", gain), (f"buffer_vlim_{label}_mv", 1e3 * vlim),
                    (f"offset_2sigma_{label}_mv", 1e3 * offset_2sigma),
                    (f"supply_gain_2sigma_{label}", supply_2sigma)]
        figures += [(f"i_rms_{label}_na", 1e9 * i_rms),
                    (f"out_cm_{label}_v", sum(need(buffer[label], "vo_p", "vo_n")) / 2)]
        # the model's PRBS7 eye and mean for the chain bench's pattern (make records compares)
        eye7, mean7 = records.model_prbs7({"zt0": zt0, "f0": f0, "q": q, "f_hp": f_hp, "l0": l0,
                                           "gain": gain, "vlim": vlim}, records.RATES[label])
        figures += [(f"eye_prbs7_{label}_mv", 1e3 * eye7), (f"mean_prbs7_{label}_mv", 1e3 * mean7)]
        if label == "fast":
            figures += [("noise_pa", 1e12 * in_avg)]
        params[label] = {"zt0": zt0, "zt_ref": zt_ref, "f0": f0, "q": q, "f_hp": f_hp, "l0": l0, "gain": gain,
                         "vlim": vlim, "in_avg": in_avg, "i_rms": i_rms,
                         "offset_2sigma": offset_2sigma, "supply_2sigma": supply_2sigma}
    return figures, params


def chain_bandwidth(options):
    """The chain's own ac deck, benches/ac.sp, on the same cells: the transistors' answer."""
    values = dict(deck.template_values(deck.ROOT / "benches" / "ac.sp", options.header,
                                       options.netlist, options.dir))
    return need(values, "bw_fast_ghz", "bw_slow_ghz", "zt_fast_dbohm", "zt_slow_dbohm")


def run(options):
    deck.require(options)
    try:
        figures, params = compose(options)
    except ValueError as problem:
        # a fit or a crossing that the block runs do not allow: no figure, the bench fails
        raise ModelError(f"the model cannot be composed: {problem}")
    bw_fast, bw_slow, zt_fast, zt_slow = chain_bandwidth(options)
    model = dict(figures)
    figures += [("chain_bw_fast_ghz", bw_fast), ("chain_bw_slow_ghz", bw_slow),
                ("chain_zt_fast_dbohm", zt_fast), ("chain_zt_slow_dbohm", zt_slow),
                ("bw_slow_error_pct", abs(100 * (model["bw_slow_ghz"] / bw_slow - 1))),
                ("bw_error_pct", abs(100 * (model["bw_fast_ghz"] / bw_fast - 1)))]
    params["chain"] = {"bw_fast_ghz": bw_fast, "bw_slow_ghz": bw_slow}
    (options.dir / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.modelbench", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    deck.signoff_paths(parser)
    options = parser.parse_args(argv)
    return deck.report(lambda: run(options))


if __name__ == "__main__":
    sys.exit(main())
