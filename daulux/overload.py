"""Input overload: PRBS7 from the specified amplitude to 2.5 mA peak to peak, with the input's state.

python3 -m daulux.overload OUT [--schematic] [-j CORES] runs the overload bench
(benches/overload.sp) once with `signoff sim`, at every corner of the sign-off and at each
amplitude of AMPLITUDES, and writes OUT as Markdown. For each corner and range: the largest
amplitude of the list with no error there and at every smaller amplitude (an error-free
amplitude above a failing one is reported as non-monotonic), and at each amplitude the errors,
the eye, V(IN)'s least and greatest value and its shift from the dark value, M1's least current
and X's common mode against its dark value. A run that fails, a missing run, or a figure that
is missing or does not parse stops the script with exit 1, and OUT is not written; signoff
sim's own output is kept in build/signoff/overload/sim.log.
"""
import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "signoff/daulux.toml"
BENCH = "overload"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# photocurrent peak to peak, ascending, from the specified 200 uA; the overload mode engages
# above about 0.3 mA pp (150 uA of average) and aims at 2 mA pp
AMPLITUDES = ("200u", "400u", "600u", "800u", "1m", "1.25m", "1.5m", "2m", "2.5m")
RANGES = ("fast", "slow")
# each range's figures, as the bench and daulux.eye print them with the range in the name.
# signoff sim lists 30 figures of a run and words the rest as 'and N more'; the bench and its
# post print 30
FIGURES = ("eye", "vin_dark", "vin_min", "vin_max", "vin_shift", "xcm_dark", "xcm", "m1_min", "idd")
UNITS = {"m1_min": "ua", "idd": "ma"}
OUT_DIR = "build/signoff/overload"
GENERATOR = "make overload (python3 -m daulux.overload)"
SCALE = {"u": 1e-3, "m": 1.0}

LINE = re.compile(rf"^{BENCH} (\w+) amp=(\S+): (.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+); runs in (\S+)$")
NUMBER = re.compile(r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?", re.IGNORECASE)


class OverloadError(Exception):
    pass


def milliamps(word):
    return float(word[:-1]) * SCALE[word[-1]]


def printed_name(figure, name):
    return f"{figure}_{name}_{UNITS.get(figure, 'mv')}"


def parse(text, corners=CORNERS, amplitudes=AMPLITUDES):
    """Per (corner, amplitude) {range: {'errors': count, figure: value}}, and signoff's
    netlist words."""
    runs, netlists = {}, None
    for line in filter(str.strip, text.splitlines()):
        if found := NETLISTS.match(line):
            netlists = found[1]
            continue
        # signoff's verdicts on the rows that use the bench, taken over the whole sweep
        if line.startswith("row "):
            continue
        found = LINE.match(line)
        if not found or found[1] not in corners or found[2] not in amplitudes:
            raise OverloadError(f"unparsed line: {line}")
        printed = dict(word.split("=", 1) for word in found[3].split(", ") if "=" in word)
        ranges = {}
        for name in RANGES:
            value = printed.get(f"errors_{name}")
            if value is None or not re.fullmatch(r"\d+", value):
                raise OverloadError(f"no error count for the {name} range in: {line}")
            ranges[name] = {"errors": int(value)}
            for figure in FIGURES:
                key = printed_name(figure, name)
                value = printed.get(key)
                if value is None or not NUMBER.fullmatch(value):
                    raise OverloadError(f"no number {key} in: {line}")
                ranges[name][figure] = float(value)
        if (found[1], found[2]) in runs:
            raise OverloadError(f"{found[1]} at {found[2]} printed twice")
        runs[found[1], found[2]] = ranges
    if missing := [f"{corner} {amp}" for corner in corners for amp in amplitudes
                   if (corner, amp) not in runs]:
        raise OverloadError(f"no result for {', '.join(missing)}")
    if netlists is None:
        raise OverloadError("signoff printed no line on the netlists it used")
    return runs, netlists


def largest(counts):
    """Largest amplitude before the first error (None if the first has errors), and the
    error-free amplitudes above the first error (non-monotonic), from (amplitude, errors)
    pairs in ascending order."""
    clean = None
    for index, (amp, count) in enumerate(counts):
        if count:
            return clean, [later for later, more in counts[index + 1:] if not more]
        clean = amp
    return clean, []


def results(runs, corners=CORNERS, amplitudes=AMPLITUDES):
    return {(corner, name): largest([(amp, runs[corner, amp][name]["errors"])
                                     for amp in amplitudes])
            for corner in corners for name in RANGES}


def worded(amp, amplitudes=AMPLITUDES):
    if amp is None:
        return f"below {milliamps(amplitudes[0]):g}"
    return f"{milliamps(amp):g}" + " (no failure in the list)" * (amp == amplitudes[-1])


def table(title, words, runs, cell, corners, amplitudes):
    lines = ["", f"## {title}", "", words, "",
             "| amplitude | " + " | ".join(f"{corner} {name}" for corner in corners
                                           for name in RANGES) + " |",
             "|---" * (2 * len(corners) + 1) + "|"]
    for amp in amplitudes:
        lines.append(f"| {milliamps(amp):g} | " + " | ".join(
            cell(runs[corner, amp][name]) for corner in corners for name in RANGES) + " |")
    return lines


def drawn_cells(path=CONFIG):
    """The blocks with a layout in the configuration, and those of them with an extracted key."""
    try:
        with open(path, "rb") as file:
            cells = tomllib.load(file).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OverloadError(f"{path}: cannot read its cells: {error}") from None
    return ([cell["name"] for cell in cells if "layout" in cell],
            [cell["name"] for cell in cells if "layout" in cell and "extracted" in cell])


def spoken(names):
    """a; a and b; a, b and c."""
    return " and ".join(filter(None, [", ".join(names[:-1]), names[-1]])) if names else ""


def document(runs, netlists, command, minutes, schematic, corners=CORNERS,
             amplitudes=AMPLITUDES):
    found = results(runs, corners, amplitudes)
    rank = {None: -1, **{amp: index for index, amp in enumerate(amplitudes)}}
    drawn, merged = drawn_cells()
    named = spoken(drawn) or "none"
    if schematic:
        source = (f"This run used every block's **schematic** (`--schematic`), {named} "
                  "included, with the estimated wire loads of design/daulux.sp; it is no "
                  "figure of the extracted layouts.")
    else:
        source = (f"The blocks with a layout in {CONFIG} ({named}) ran as their "
                  "capacitance-only extraction"
                  + (f", {spoken(merged)} with the fingers of the devices on non-signal gates "
                     "merged (the configuration's extracted keys)" if merged else "")
                  + "; the wires between the blocks are design/daulux.sp's estimates.")
    lines = ["# Input overload", "",
             f"Generated by {GENERATOR} from `{command}` ({minutes:.0f} min); do not edit by hand.",
             "", "The chain receives PRBS7 from the 0.5 pF photodiode at 2.5 Gb/s (fast range) and "
             "1.25 Gb/s (slow range), the current swinging between 0 and the amplitude with 80 ps "
             "edges, from the settled DC point at its average (benches/overload.sp). Bit errors "
             "are counted by `python3 -m daulux.eye --errors` over one pattern period (127 bits) "
             "a range, deciding at 0 V differential at the best sampling instant. Above about "
             "0.3 mA pp (150 uA of average) the overload mode engages: an extra sink on IN and "
             "a dump behind M1 take the excess.", "",
             "The input's figures are read over the counted bits as they reach IN. Dark values "
             "come from the operating point of the same range with no photocurrent. IN's shift "
             "is the greatest of |V(IN) - V(IN) dark|. M1's current comes from a replica in the "
             "bench (M1's size, its terminals copying the chain's), read through its source: its terminal "
             "current, which counts the charging of the source's capacitance too, so that M1 cut "
             "off reads a few uA below zero.", "",
             f"Netlists, as signoff sim names them: {netlists}. {source}", "",
             "## Largest error-free amplitude", "",
             "mA peak to peak; every smaller amplitude of the list was error-free too.", "",
             "| range | " + " | ".join(corners) + " | worst |", "|---" * (len(corners) + 2) + "|"]
    for name in RANGES:
        least = min(rank[found[corner, name][0]] for corner in corners)
        worst = [corner for corner in corners if rank[found[corner, name][0]] == least]
        lines.append(f"| {name} | " + " | ".join(worded(found[corner, name][0], amplitudes)
                                                 for corner in corners)
                     + f" | {worded(found[worst[0], name][0], amplitudes)} at {', '.join(worst)} |")
    odd = [f"{corner} {name}: error-free again at "
           + ", ".join(f"{milliamps(amp):g}" for amp in above) + " mA"
           for (corner, name), (_, above) in found.items() if above]
    if odd:
        verdict = "; ".join(odd)
    elif any(first != amplitudes[-1] for first, _ in found.values()):
        verdict = ("none; above its first failing amplitude, every corner and range failed at "
                   "every amplitude of the list.")
    else:
        verdict = "none; no corner or range failed at any amplitude of the list."
    lines += ["", "Non-monotonic: " + verdict]
    tables = [
        ("Bit errors", "Errors in 127 bits, per amplitude (mA peak to peak).",
         lambda r: str(r["errors"])),
        ("Eye", "Inner eye height at the best sampling instant, mV (negative: closed).",
         lambda r: f"{r['eye']:.1f}"),
        ("V(IN)", "Least to greatest V(IN) over the counted bits, mV; the dark value below "
         "the table.", lambda r: f"{r['vin_min']:.0f} to {r['vin_max']:.0f}"),
        ("IN's shift", "Greatest |V(IN) - V(IN) dark| over the counted bits, mV.",
         lambda r: f"{r['vin_shift']:.1f}"),
        ("M1's least current", "Least current of M1 (its replica) over the counted bits, uA.",
         lambda r: f"{r['m1_min']:.0f}"),
        ("X's common mode", "(V(xp) + V(xn))/2 averaged over the counted bits, mV, and its "
         "change from dark.", lambda r: f"{r['xcm']:.0f} ({r['xcm'] - r['xcm_dark']:+.0f})"),
        ("Supply current", "The supply's current averaged over the counted bits, mA.",
         lambda r: f"{r['idd']:.2f}"),
    ]
    for title, words, cell in tables:
        lines += table(title, words, runs, cell, corners, amplitudes)
        if title == "V(IN)":
            first = amplitudes[0]
            lines += ["", "Dark V(IN), mV: " + ", ".join(
                f"{corner} {name} {runs[corner, first][name]['vin_dark']:.0f}"
                for corner in corners for name in RANGES) + "."]
    lines += ["", "## Not run", "",
              "- Amplitudes between those of the list: the overload lies between the largest "
              "error-free amplitude and the next one.",
              "- Longer patterns than PRBS7, and more than 127 bits a range: an error-free run "
              "bounds the bit-error ratio only near 1e-2.",
              "- Mismatch, supply and temperature crossings other than the four corners" +
              ("." if schematic else ", and the resistance of the extracted wiring (capacitance "
               "only)."),
              "- Steps into and out of overload: every run here starts settled at its average "
              "(the transition bench, benches/transition.sp, steps the light).",
              "- Layout of the DC loop, buffer, bias and the overload mode's control, which are "
              "not drawn."]
    return "\n".join(lines) + "\n"


def read_run(returncode, stdout, stderr="", corners=CORNERS, amplitudes=AMPLITUDES):
    """parse() of signoff sim's output. signoff sim also exits 1 when a row that uses the bench
    misses somewhere in the sweep; every run printed whole is then still a result."""
    try:
        return parse(stdout, corners, amplitudes)
    except OverloadError as error:
        if not returncode:
            raise
        failed = [line for line in stdout.splitlines()
                  if LINE.match(line) and "errors_fast=" not in line]
        tail = "\n".join(failed or (stdout + stderr).splitlines()[-5:])
        raise OverloadError(f"signoff sim exited {returncode} ({error}):\n{tail}") from None


def simulate(corners=CORNERS, amplitudes=AMPLITUDES, schematic=False, cores=3):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners),
               "--at", "amp=" + ",".join(amplitudes), "-j", str(cores), "--out", OUT_DIR]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    Path(OUT_DIR, "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr, " ".join(command), minutes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.overload", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", type=Path)
    parser.add_argument("--schematic", action="store_true",
                        help="every block's schematic, the drawn ones too")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="cores (default 3)")
    options = parser.parse_args(argv)
    try:
        returncode, stdout, stderr, command, minutes = simulate(schematic=options.schematic,
                                                               cores=options.cores)
        runs, netlists = read_run(returncode, stdout, stderr)
        text = document(runs, netlists, command, minutes, options.schematic)
    except OverloadError as error:
        print(f"Error: {error}")
        return 1
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
