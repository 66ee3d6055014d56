"""Draw the datasheet's main curves: python3 doc/datasheet_plots.py SPEC OUT [--overload LOG].

SPEC is a signoff run's spec folder (make signoff writes build/signoff/daulux/spec), OUT the
folder that gets datasheet_zt.png, datasheet_noise.png, datasheet_supply.png and
datasheet_eyes.png. With --overload, LOG is the output of signoff sim that make overload keeps
(build/signoff/overload/sim.log), read by daulux.overload.parse, and OUT gets
datasheet_overload.png too: the eye against the photocurrent's amplitude. Run by make
datasheet-plots; the pictures in doc/ are its output and are not edited by hand. The corners,
sample count and limits come from signoff/daulux.limits.toml, the overload mode's eye limit and
the drawn blocks from signoff/daulux.toml; the curves from the ngspice wrdata tables the
benches write (header of names, scale first). Every input must be there and readable, or
nothing is drawn and the exit status is 1.
"""
import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from daulux import eye, overload, prbs  # noqa: E402

LIMITS = ROOT / "signoff" / "daulux.limits.toml"
CONFIG = ROOT / "signoff" / "daulux.toml"
RANGES = ("fast", "slow")
RATES = {"fast": 2.5e9, "slow": 1.25e9}
SIZE, DPI = (6.4, 3.6), 100
LIMIT = dict(color="black", linestyle="--", linewidth=1)
SOURCE = "signoff run signoff/daulux.toml, {} bench{}, every leaf extracted"
SIGNED = "make signoff (signoff/daulux.toml)"
OVERLOAD_RUN = "make overload"
OVERLOAD_FIGURE = "overload.eye_mv"
ZT_BAND = (1e6, 20e9)
SUPPLY_BAND = (1e6, 1e9)
# the psrr bench's runs: dark, and at 100 uA DC on IN (the specified input's average)
LIGHTS = {"dark": "", "lit": "_lit"}
LIGHT_COLOURS = {"dark": "tab:blue", "lit": "tab:red"}
ZT_AT = 10e6       # the ac bench reads Zt here and the -3 dB point from it
EYE_POINTS = 101   # per two-bit trace
COUNTED = prbs.FIRST_COUNTED + np.arange(prbs.PERIOD)

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                     "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5,
                     "savefig.dpi": DPI})


class InputError(Exception):
    pass


# ngspice wrdata table with wr_vecnames: a header (scale, name), then the scale and the vector,
# which takes two columns (real, imaginary) when ngspice kept it complex; a real one is wanted
def read_curve(path, scale, name):
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text table") from None
    if len(lines) < 3:
        raise InputError(f"{path}: no curve (a header and two rows at least)")
    (_, header), *rows = lines
    if header[:2] != [scale, name] or len(header) > 3:
        raise InputError(f"{path}: header {' '.join(header)!r}, expected {scale!r} and {name!r}")
    width = len(rows[0][1])
    if width not in (2, 3):
        raise InputError(f"{path}:{rows[0][0]}: {width} columns, expected 2 or 3")
    data = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise InputError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    if not np.isfinite(data).all():
        raise InputError(f"{path}: values not finite")
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise InputError(f"{path}:{rows[steps[0] + 1][0]}: {scale} does not increase")
    if width == 3 and np.abs(data[:, 2]).max() > 1e-9 * np.abs(data[:, 1]).max():
        raise InputError(f"{path}: {name} has an imaginary part; a real vector is expected")
    return data[:, 0], data[:, 1]


def read_positive(path, scale, name):
    x, y = read_curve(path, scale, name)
    if (y <= 0).any():
        raise InputError(f"{path}: {name} is not positive everywhere")
    return x, y


def read_eye(path):
    try:
        time, outp, outn = eye.read(path)
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise InputError(f"{error}" if str(path) in f"{error}" else f"{path}: {error}") from None
    return time, outp - outn


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        corners = [corner["name"] for corner in table["corner"]]
        specs = {spec["name"]: spec for spec in table["spec"]}
        limits = {name: float(specs[name][key]) for name, key in
                  [("zt_fast", "min"), ("bw_fast", "min"), ("zt_slow", "min"), ("bw_slow", "min"),
                   ("noise", "max"), ("supply_gain", "max")]}
        samples = int(specs["supply_gain"]["samples"])
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: no corners, supply_gain samples or limits ({error})") from None
    if not corners or samples < 1:
        raise InputError(f"{path}: no corners or no samples")
    return corners, limits, samples


def load(spec, corners, samples):
    data = {"ac": {}, "noise": {}, "psrr": {}, "eye": {}}
    for corner in corners:
        for rng in RANGES:
            data["ac"][rng, corner] = read_curve(spec / "ac" / corner / f"zt_{rng}.txt",
                                                 "frequency", "zt_db")
            for sample in range(1, samples + 1):
                for light, suffix in LIGHTS.items():
                    data["psrr"][rng, light, corner, sample] = read_positive(
                        spec / "psrr" / f"{corner}_sample_{sample}" / f"psrr_{rng}{suffix}.txt",
                        "frequency", "gain")
        data["noise"][corner] = read_positive(spec / "noise" / corner / "noise_density.txt",
                                           "frequency", "inoise_spectrum")
        # fast: the eye bench, with supply ripple; slow: the chain bench's slow run
        for rng, path in (("fast", spec / "eye" / corner / "eye.txt"),
                          ("slow", spec / "chain" / corner / "chain_slow.txt")):
            data["eye"][rng, corner] = eye_traces(path, 1 / RATES[rng])
    return data


# as the eye bench's measurement (polarity +1), then two bits around each counted bit's
# sampling instant, which falls at one bit: the found eye, x (ps), traces (mV), samples (mV)
def eye_traces(path, bit):
    time, v = read_eye(path)
    try:
        found = eye.measure(time, v, bit, prbs.pattern(), prbs.FIRST_COUNTED, 1)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    instants = prbs.LEAD_TIME + COUNTED * bit + found.delay
    window = np.linspace(-bit, bit, EYE_POINTS)
    if instants[0] - bit < time[0] or instants[-1] + bit > time[-1]:
        raise InputError(f"{path}: waveform spans {time[0]:g} to {time[-1]:g} s, the eye needs "
                         f"{instants[0] - bit:g} to {instants[-1] + bit:g} s")
    traces = np.interp(instants[:, None] + window, time, v) * 1e3
    return found, (window + bit) * 1e12, traces, np.interp(instants, time, v) * 1e3


def figure(title, bench, panels=1, caption=None):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, squeeze=False)
    fig.suptitle(title, fontsize=9)
    # a long caption (the overload run's netlists) wraps onto a second line
    fig.text(0.5, 0.008, textwrap.fill(caption or SOURCE.format(*bench), 125), ha="center",
             va="bottom", fontsize=6.5, color="0.3")
    return fig, list(axes[0])


def save(fig, out, name, source=SIGNED):
    path = out / name
    fig.tight_layout(rect=(0, 0.06, 1, 1), pad=0.6)
    fig.savefig(path, metadata={"Software": "doc/datasheet_plots.py", "Source": source})
    plt.close(fig)
    return path


def bandwidth(f, zt):
    # as the ac bench: Zt at 10 MHz, then its first fall through 3 dB less above 10 MHz
    at = np.interp(np.log(ZT_AT), np.log(f), zt)
    level = at - 20 * np.log10(np.sqrt(2))
    above = f >= ZT_AT
    fa, za = f[above], zt[above]
    under = np.flatnonzero(za < level)
    if not under.size or under[0] == 0:
        return at, None
    k = under[0]
    return at, float(np.interp(level, [za[k], za[k - 1]], [fa[k], fa[k - 1]]))


def draw_zt(data, corners, limits, out):
    fig, axes = figure(f"Transimpedance, corners {', '.join(corners)}", ("ac", ""), 2)
    for ax, rng in zip(axes, RANGES):
        zt_min, bw_min = limits[f"zt_{rng}"], limits[f"bw_{rng}"]
        top = 0
        for corner in corners:
            f, zt = data["ac"][rng, corner]
            at, bw = bandwidth(f, zt)
            top = max(top, zt.max())
            read = f"{at:.1f} dBohm, " + (f"{bw / 1e9:.2f} GHz" if bw else "no -3 dB")
            line, = ax.semilogx(f, zt, linewidth=1, label=f"{corner}: {read}")
            if bw:
                ax.plot(bw, at - 20 * np.log10(np.sqrt(2)), "o", color=line.get_color(),
                        markersize=3)
        ax.axhline(zt_min, **LIMIT)
        ax.axvline(bw_min * 1e9, **LIMIT)
        ax.set_xlim(*ZT_BAND)
        ax.set_ylim(zt_min - 15, top + 3)
        ax.set_title(f"{rng} range {RATES[rng] / 1e9:g} Gb/s, dots at -3 dB\n"
                     f"limits (dashed): {zt_min:g} dBohm at 10 MHz, {bw_min:g} GHz")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("Zt (dBohm)")
        ax.legend(loc="lower left", handlelength=1.5)
    return save(fig, out, "datasheet_zt.png")


def draw_noise(data, corners, limits, out):
    fig, (ax,) = figure(f"Input-referred noise, fast range, corners {', '.join(corners)}",
                        ("noise", ""))
    for corner in corners:
        f, density = data["noise"][corner]
        ax.loglog(f, density * 1e12, linewidth=1, label=corner)
    curves = data["noise"].values()
    band = min(f[0] for f, _ in curves), max(f[-1] for f, _ in curves)
    ax.axhline(limits["noise"], **LIMIT, label=f"limit on the RMS average to {hertz(band[1])}: "
                                                 f"{limits['noise']:g} pA/rtHz")
    ax.set_xlim(*band)
    ticks = [m * 10.0 ** e for e in range(-1, 6) for m in (1, 2, 5)]
    ax.set_yticks(ticks, [f"{t:g}" for t in ticks])
    ax.set_yticks([], minor=True)
    ax.set_ylim(min(d.min() for _, d in curves) * 0.8e12, max(d.max() for _, d in curves) * 1.25e12)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise density (pA/rtHz)")
    ax.legend(loc="upper right")
    return save(fig, out, "datasheet_noise.png")


def draw_supply(data, corners, limits, samples, out):
    fig, axes = figure(f"Supply gain, dark and at 100 uA DC on IN, {samples} mismatch samples a corner",
                       ("psrr", ""), 2)
    for ax, rng in zip(axes, RANGES):
        worst = {}
        for light in LIGHTS:
            peaks = {(corner, sample): data["psrr"][rng, light, corner, sample][1].max()
                     for corner in corners for sample in range(1, samples + 1)}
            worst[light] = max(peaks, key=peaks.get)
        # the lit condition's worst corner: its other samples in grey
        corner, bad = worst["lit"]
        for sample in range(1, samples + 1):
            if sample != bad:
                f, gain = data["psrr"][rng, "lit", corner, sample]
                ax.loglog(f, gain, color="0.65", linewidth=0.7)
        ax.plot([], [], color="0.65", linewidth=0.7, label=f"other samples at 100 uA, {corner}")
        top = limits["supply_gain"]
        low = np.inf
        for light in LIGHTS:
            where, sample = worst[light]
            f, gain = data["psrr"][rng, light, where, sample]
            peak = int(np.argmax(gain))
            name = "dark" if light == "dark" else "100 uA DC"
            ax.loglog(f, gain, color=LIGHT_COLOURS[light], linewidth=1.3,
                      label=f"{name}, {where} sample {sample}: {gain[peak]:.3g} V/V at {hertz(f[peak])}")
            top = max(top, gain[peak])
            low = min(low, min(data["psrr"][rng, light, c, s][1].min()
                               for c in corners for s in range(1, samples + 1)))
        ax.axhline(limits["supply_gain"], **LIMIT)
        ax.text(1.1e6, limits["supply_gain"] * 1.08, f"limit {limits['supply_gain']:g} V/V",
                va="bottom")
        ax.set_xlim(*SUPPLY_BAND)
        # two decades above the highest curve for the legend
        ax.set_ylim(low / 2, 100 * top)
        ax.set_title(f"{rng} range")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("supply gain (V/V)")
        ax.legend(loc="upper right", fontsize=6)
    return save(fig, out, "datasheet_supply.png")


def hertz(f):
    return f"{f / 1e9:.3g} GHz" if f >= 1e9 else f"{f / 1e6:.3g} MHz"


def draw_eyes(data, corners, out):
    worst = {rng: min(corners, key=lambda corner: data["eye"][rng, corner][0].opening)
             for rng in RANGES}
    fig, axes = figure(f"Differential output eyes at the worst of {', '.join(corners)}",
                       ("eye and chain", "es"), 2)
    for ax, rng in zip(axes, RANGES):
        corner = worst[rng]
        found, x, traces, at = data["eye"][rng, corner]
        bit = 1 / RATES[rng]
        ax.add_collection(LineCollection([np.column_stack((x, y)) for y in traces],
                                         colors="tab:blue", linewidths=0.5, alpha=0.35,
                                         antialiaseds=False))  # keeps the file small
        ones = prbs.pattern()[COUNTED] > 0
        low, high = at[~ones].max(), at[ones].min()
        ax.plot([bit * 1e12] * 2, [low, high], color="tab:red", linewidth=2)
        ax.set_xlim(0, 2 * bit * 1e12)
        pad = 0.08 * (traces.max() - traces.min())
        ax.set_ylim(traces.min() - pad, traces.max() + pad)
        bench = "eye bench, supply ripple" if rng == "fast" else "chain bench, no ripple"
        ax.set_title(f"{rng} range {RATES[rng] / 1e9:g} Gb/s, {bench}\nworst {corner}: "
                     f"inner opening {found.opening * 1e3:.1f} mV (red)")
        ax.set_xlabel(f"time within two bits (ps), sampled at {bit * 1e12:g} ps")
        ax.set_ylabel("v(outp) - v(outn) (mV)")
    path = save(fig, out, "datasheet_eyes.png")
    chosen = ", ".join(f"{rng} {worst[rng]} {data['eye'][rng, worst[rng]][0].opening * 1e3:.1f} mV"
                       for rng in RANGES)
    return path, chosen


# signoff sim names the first five cells that ran on their schematic
NAMED = re.compile(r"Schematic of (.+?)(?: and (\d+) more)?")


def read_overload(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror} (make overload writes it)") \
            from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text log") from None
    try:
        return overload.parse(text)
    except overload.OverloadError as error:
        raise InputError(f"{path}: {error}") from None


# the rows on the overload eye as (name, least mV, amplitude mA pp); the blocks with a layout;
# every block of the library
def read_overload_config(path=CONFIG):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        rows = [(spec["name"], float(spec["min"]), overload.milliamps(spec["at"]["amp"]))
                for spec in table["spec"] if spec.get("figure") == OVERLOAD_FIGURE]
        drawn = [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
        cells = list(table["library"]["cells"])
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"{path}: no limit or amplitude on the rows of {OVERLOAD_FIGURE} "
                         f"({error!r})") from None
    if not rows:
        raise InputError(f"{path}: no row on {OVERLOAD_FIGURE}")
    return rows, drawn, cells


# a; a and b; a, b and c (the overload document's words)
spoken = overload.spoken


def netlist_source(words, drawn, cells=()):
    """Which netlists a run simulated, from signoff sim's words on them ('Extracted netlists',
    'Configured netlists' where the configuration names a block's extraction itself): the blocks it names
    (the first five, and how many more) ran on their schematics; where it names all of the
    library's cells by count, every block did."""
    if words == "Extracted netlists":
        return f"on the extracted layout of {spoken(drawn)}"
    # signoff's words where a configuration's extracted keys name some blocks' netlists: every
    # drawn block then runs on its layout's extraction, as the configuration gives it
    if words == "Configured netlists":
        return f"on the extracted layout of {spoken(drawn)}, as signoff/daulux.toml gives them"
    found = NAMED.fullmatch(words)
    if not found:
        raise InputError(f"netlists {words!r}: neither a schematic nor an extracted run")
    named = found[1].split(", ")
    everything = bool(cells) and len(named) + int(found[2] or 0) == len(cells)
    extracted = [] if everything else [cell for cell in drawn if cell not in named]
    if extracted and found[2]:
        raise InputError(f"netlists {words!r}: cannot tell whether {spoken(extracted)} "
                         "ran extracted")
    if extracted:
        return (f"on the extracted layout of {spoken(extracted)}, the schematic of "
                + words.removeprefix("Schematic of "))
    return "on the schematic" + f", {spoken(drawn)} included" * bool(drawn)


def overload_caption(words, drawn, cells=()):
    return (f"{OVERLOAD_RUN} (signoff sim {overload.CONFIG} {overload.BENCH}), "
            + netlist_source(words, drawn, cells))


# per (corner, range): amplitudes (mA pp), eyes (mV) and bit errors
def overload_series(runs, corners=overload.CORNERS, amplitudes=overload.AMPLITUDES):
    amps = np.array([overload.milliamps(amp) for amp in amplitudes])
    return {(corner, rng): (amps,
                            np.array([runs[corner, amp][rng]["eye"] for amp in amplitudes]),
                            np.array([runs[corner, amp][rng]["errors"] for amp in amplitudes]))
            for corner in corners for rng in RANGES}


# on a tie, the smaller amplitude and the first curve
def least_eyes(series):
    least = {key: (float(eyes.min()), float(amps[np.argmin(eyes)]))
             for key, (amps, eyes, _) in series.items()}
    return least, min(least, key=lambda key: least[key][0])


# also returns the curves, error marks and limits as plotted
def draw_overload(series, rows, caption, out):
    corners = list(dict.fromkeys(corner for corner, _ in series))
    least, worst = least_eyes(series)
    fig, (ax,) = figure(f"Eye opening against photocurrent amplitude, PRBS7, corners "
                        f"{', '.join(corners)}", None, caption=caption)
    plotted = {"curves": {}, "errors": {}, "limits": {}}
    for (corner, rng), (amps, eyes, errors) in series.items():
        colour = f"C{corners.index(corner)}"
        line, = ax.plot(amps, eyes, color=colour, linestyle="-" if rng == "fast" else "--",
                        linewidth=1, marker="o", markersize=2.5, label=f"{corner} {rng}")
        plotted["curves"][corner, rng] = line.get_xydata()
        bad = errors > 0
        if bad.any():
            mark, = ax.plot(amps[bad], eyes[bad], "x", color=colour, markersize=7,
                            markeredgewidth=1.5)
            plotted["errors"][corner, rng] = mark.get_xydata()
    amps = next(iter(series.values()))[0]
    for value in sorted({value for _, value, _ in rows}):
        names = ", ".join(f"{name} ({amp:g} mA pp)" for name, limit, amp in rows
                          if limit == value)
        line = ax.axhline(value, **LIMIT)
        ax.text(amps[0], value, f"{names}: at least {value:g} mV", va="bottom", fontsize=7)
        plotted["limits"][value] = line.get_ydata()[0]
    every = np.concatenate([eyes for _, eyes, _ in series.values()] + [list(plotted["limits"])])
    low, high = min(0.0, every.min()), every.max()
    ax.set_ylim(low - 0.08 * (high - low), high + 0.08 * (high - low))
    ax.set_xlim(0, amps[-1] * 1.04)
    ax.set_xticks(amps, [f"{amp:g}" for amp in amps])
    corner, rng = worst
    ax.set_title(f"fast {RATES['fast'] / 1e9:g} Gb/s solid, slow {RATES['slow'] / 1e9:g} Gb/s "
                 "dashed, 127 bits a run; "
                 + ("x: bit errors" if plotted["errors"] else "no bit error in any run")
                 + f"\nleast eye {least[worst][0]:.1f} mV ({corner} {rng}, "
                 f"{least[worst][1]:g} mA pp)")
    ax.set_xlabel("photocurrent amplitude (mA peak to peak)")
    ax.set_ylabel("inner eye opening (mV)")
    ax.legend(loc="best", ncol=len(corners), fontsize=6.5)
    path = save(fig, out, "datasheet_overload.png", source=OVERLOAD_RUN)
    errors = [f"{corner} {rng} at {amp:g} ({count})" for (corner, rng), (amps, _, counts)
              in series.items() for amp, count in zip(amps, counts) if count]
    summary = (f"least eye {corner} {rng} {least[worst][0]:.1f} mV at {least[worst][1]:g} mA pp; "
               f"bit errors: {', '.join(errors) or 'none'}")
    return path, summary, plotted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_plots.py",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, metavar="SPEC_FOLDER")
    parser.add_argument("out", type=Path, metavar="OUT_FOLDER")
    parser.add_argument("--overload", type=Path, metavar="LOG",
                        help="make overload's saved output (build/signoff/overload/sim.log), "
                             "for datasheet_overload.png")
    options = parser.parse_args(argv)
    spec, out = options.spec, options.out
    try:
        if not spec.is_dir():
            raise InputError(f"{spec}: no such run folder")
        if not out.is_dir():
            raise InputError(f"{out}: no such output folder")
        corners, limits, samples = read_limits()
        data = load(spec, corners, samples)
        if options.overload:
            runs, words = read_overload(options.overload)
            rows, drawn, cells = read_overload_config()
            try:
                caption = overload_caption(words, drawn, cells)
            except InputError as error:
                raise InputError(f"{options.overload}: {error}") from None
            series = overload_series(runs)
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {draw_zt(data, corners, limits, out)}")
    print(f"wrote {draw_noise(data, corners, limits, out)}")
    print(f"wrote {draw_supply(data, corners, limits, samples, out)}")
    path, chosen = draw_eyes(data, corners, out)
    print(f"wrote {path} (worst: {chosen})")
    if options.overload:
        path, summary, _ = draw_overload(series, rows, caption, out)
        print(f"wrote {path} ({caption}; {summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
