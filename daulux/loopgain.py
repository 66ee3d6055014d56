"""Loop gain and phase margin by double injection (Middlebrook), as a command bench.

Each break cuts a net at the MOS gates inside one cell. A voltage run and a current run inject
at every break at once, weighted by the breaks' signs, and Middlebrook's combination of their
two ratios gives the return ratio T. From T come the low-frequency gain, the phase margin at
the crossing, the unity-gain frequency and the closed-loop corner. The operating point is found
first with the gates held at the mean of their cell's breaks, so that a reversed loop cannot
latch, and is given to both runs as .nodeset.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daulux.deck import (KIT_MOS, NUMBER, ROOT, DeckError, code_tokens, expand, instance_paths,
                         instance_target, logical_lines, report, require, run_ngspice,
                         signoff_paths, spice_number, subckt_names)


class LoopError(DeckError):
    pass


@dataclass(frozen=True)
class Break:
    cell: str
    net: str
    sign: int


def parse_break(text):
    parts = text.split(":")
    if len(parts) != 3 or not parts[0] or not parts[1]:
        raise LoopError(f"break point '{text}' is not CELL:NET:SIGN")
    try:
        sign = int(float(parts[2]))
    except ValueError:
        sign = 0
    if sign not in (1, -1):
        raise LoopError(f"break point '{text}' needs a sign of +1 or -1")
    return Break(parts[0].lower(), parts[1].lower(), sign)


def rewrite_cells(text, breaks, device=KIT_MOS, dc_open=False):
    """Cut each break net at the gates inside its cell and add the injection sources.

    With dc_open, the gates get the mean of their cell's break nets instead: the loop is open
    to a difference between the breaks, so the operating point is the balanced one even where
    the loop's sign is reversed and the closed circuit would latch."""
    pattern = re.compile(device, re.IGNORECASE)
    pending = {}
    for index, point in enumerate(breaks, 1):
        if (point.cell, point.net) in pending:
            raise LoopError(f"break point {point.cell}:{point.net} given twice")
        pending[(point.cell, point.net)] = index
    gates = {key: 0 for key in pending}
    cells_seen = set()
    nets = {}
    output = []
    stack = []
    for line in logical_lines(text):
        tokens = code_tokens(line)
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt" and len(tokens) > 1:
            stack.append(tokens[1].lower())
            cells_seen.add(stack[-1])
        elif word == ".ends" and stack:
            cell = stack.pop()
            own = [net for (break_cell, net) in pending if break_cell == cell and not stack]
            for net in own:
                if dc_open:
                    mean = " + ".join(f"v({other})" for other in own)
                    output.append(f"bbreak_{net} {net}_break 0 v=({mean})/{len(own)}")
                else:
                    output += injection_lines(net, pending[(cell, net)])
        if stack:
            nets.setdefault(stack[0], set()).update(t.lower() for t in tokens)
        if len(stack) == 1 and word[:1] in ("x", "m"):
            cell = stack[0]
            target, nodes = instance_target(tokens)
            if target and pattern.fullmatch(target) and len(nodes) >= 3:
                key = (cell, nodes[1].lower())
                if key in pending:
                    tokens[2] = f"{nodes[1]}_break"
                    gates[key] += 1
                    line = " ".join(tokens)
        output.append(line)
    for (cell, net), count in gates.items():
        if cell not in cells_seen:
            raise LoopError(f"no subcircuit {cell} in the cells netlist")
        if count == 0:
            raise LoopError(f"no device in {cell} has its gate on net {net}")
        for added in (f"{net}_break", f"{net}_probe"):
            if added in nets[cell]:
                raise LoopError(f"net {added} already exists in {cell}")
    return "\n".join(output) + "\n"


def injection_lines(net, index):
    # forward side (gates) on NET_break; the current goes into the return side
    return [f"vbreak_{net} {net}_break {net} dc 0 ac {{loop_voltage_{index}}}",
            f"ibreak_{net} 0 {net} dc 0 ac {{loop_current_{index}}}",
            f"eprobe_{net} {net}_probe 0 {net} 0 1"]


def read_wrdata(path, count):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as problem:
        raise LoopError(f"cannot read {path}: {problem}")
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * count:
        raise LoopError(f"{path} holds {data.shape} values, not {count} vectors")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(count)]


def simulate(name, workdir, parts, settings, amplitudes, vectors, op=()):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    table = workdir / f"{name}.txt"
    table.unlink(missing_ok=True)
    params = [f".param {key}={value}" for key, value in settings + amplitudes]
    reads = []
    if op:
        reads = ["setplot op1"] + [f"let op_{key} = {expression}" for key, expression in op]
        reads += [f"print op_{key}" for key, _ in op]
    deck.write_text("\n".join(
        [f"loop gain {name}", *parts, *params, ".control", "set num_threads=1", "run", *reads,
         "setplot ac1", "set wr_singlescale", "set wr_vecnames",
         f"wrdata {table} " + " ".join(vectors),
         # without quit, batch mode runs the deck's analyses again after the block
         "quit", ".endc", ".end", ""]))
    stdout = run_ngspice(deck)
    values = {}
    for key, _ in op:
        found = re.findall(rf"^op_{key} = (\S+)\s*$", stdout, re.MULTILINE)
        if len(found) != 1:
            raise LoopError(f"{log} does not print op_{key} once")
        values[key] = spice_number(found[0])
    return read_wrdata(table, len(vectors)) + (values,)


NODE = re.compile(rf"^([a-z_][\w.]*) = ({NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)


def balanced_nodeset(name, workdir, parts, settings):
    """.nodeset lines from an operating point with the loop open to the breaks' difference."""
    deck = workdir / f"{name}_balanced.sp"
    params = [f".param {key}={value}" for key, value in settings]
    deck.write_text("\n".join([f"balanced operating point {name}", *parts, *params, ".control",
                               "set num_threads=1", "op", "print all", "quit", ".endc", ".end",
                               ""]))
    nodes = NODE.findall(run_ngspice(deck))
    if not nodes:
        raise LoopError(f"{deck.with_suffix('.log')} prints no node voltage")
    return [f".nodeset v({node})={value}" for node, value in nodes]


def measure(name, workdir, parts, settings, breaks, paths, gains=(), op=()):
    """Return frequency, ratio T from a voltage and a current injection (signed sums over the
    breaks), each gain's ratio to the forward voltage, and the op values of the voltage run."""
    vectors = []
    for point in breaks:
        base = f"{paths[point.cell]}.{point.net}"
        vectors += [f"v({base}_break)", f"v({base}_probe)",
                    f"i(v.{paths[point.cell]}.vbreak_{point.net})"]
    for _, plus, minus in gains:
        # ground has no vector: the forward voltage stands in and is zeroed below
        vectors += [f"v({plus})", f"v({minus})" if minus != "0" else vectors[0]]
    runs = {}
    for kind in ("voltage", "current"):
        amplitudes = []
        for index, point in enumerate(breaks, 1):
            amplitudes.append((f"loop_voltage_{index}", point.sign if kind == "voltage" else 0))
            amplitudes.append((f"loop_current_{index}", point.sign if kind == "current" else 0))
        runs[kind] = simulate(f"{name}_{kind}", workdir, parts, settings, amplitudes, vectors,
                              op if kind == "voltage" else ())
    frequency = runs["voltage"][0]
    if not np.allclose(frequency, runs["current"][0]):
        raise LoopError("the two injections ran at different frequencies")

    def sums(kind):
        forward = returned = into_forward = into_return = 0
        for index, point in enumerate(breaks):
            v_break, v_probe, i_source = runs[kind][1][3 * index:3 * index + 3]
            injected = point.sign if kind == "current" else 0
            forward = forward + point.sign * v_break
            returned = returned + point.sign * v_probe
            into_forward = into_forward - point.sign * i_source
            into_return = into_return + point.sign * (injected + i_source)
        return forward, returned, into_forward, into_return

    forward, returned, _, _ = sums("voltage")
    _, _, into_forward, into_return = sums("current")
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -returned / forward
        # 1/Ti: zero where the forward side is an ideal gate, and then T = Tv
        t_current_inverse = into_forward / into_return
        # Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), divided through by Ti
        ratio = (t_voltage - t_current_inverse) / (1 + (t_voltage + 2) * t_current_inverse)
    if not np.all(np.isfinite(ratio)):
        raise LoopError(f"{name}: the return ratio is not finite (no signal at a break?)")
    # a forward gain is read in the voltage run: the output's answer to the gates' voltage
    count = 3 * len(breaks)
    gain = {}
    for index, (key, _, _) in enumerate(gains):
        plus, minus = runs["voltage"][1][count + 2 * index:count + 2 * index + 2]
        if gains[index][2] == "0":
            minus = 0
        gain[key] = (plus - minus) / forward
    return frequency, ratio, gain, runs["voltage"][2]


def margins(frequency, ratio, at=()):
    """Figures of one return ratio: l0, pm, ugf, corner, |T| and phase at given frequencies."""
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    # lowest-frequency phase in [-270, 90): a reversed loop lags, never leads
    phase += (phase[0] + 270) % 360 - 270 - phase[0]
    logf = np.log(frequency)
    logm = np.log(magnitude)
    figures = {"l0": magnitude[0]}
    if magnitude[-1] >= 1:
        raise LoopError(f"|T| = {magnitude[-1]:.3g} at the highest frequency "
                        f"{frequency[-1]:.3g} Hz; extend the .ac sweep")
    crossings = []
    for i in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        part = logm[i] / (logm[i] - logm[i + 1])
        crossings.append((180 + phase[i] + part * (phase[i + 1] - phase[i]),
                          math.exp(logf[i] + part * (logf[i + 1] - logf[i]))))
    if crossings:
        figures["pm"], unity = min(crossings)
        figures["ugf"] = unity / 1e6
    else:
        figures["pm"] = 180.0
        figures["no_crossing"] = 1
    low = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(low) and low[0] > 0:
        i = low[0] - 1
        level = logm[0] - 0.5 * math.log(2)
        part = (logm[i] - level) / (logm[i] - logm[i + 1])
        figures["corner"] = magnitude[0] * math.exp(logf[i] + part * (logf[i + 1] - logf[i])) / 1e3
    for name, where in at:
        if not frequency[0] <= where <= frequency[-1]:
            raise LoopError(f"{where:g} Hz is outside the .ac sweep")
        figures[name] = math.exp(np.interp(math.log(where), logf, logm))
        figures[name + "_deg"] = float(np.interp(math.log(where), logf, phase))
    return figures


UNITS = {"pm": "deg", "ugf": "mhz", "corner": "khz"}


def figure_name(prefix, key, mode, label):
    if key in UNITS:
        base, unit = key, UNITS[key]
    elif key.endswith("_deg"):
        base, unit = key[:-4], "deg"
    else:
        base, unit = key, ""
    return prefix + "_".join(part for part in (base, mode, label, unit) if part)


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m daulux.loopgain",
        description="Loop gain and phase margin by double injection (Middlebrook). "
                    "Prints 'name = number' lines; exits 1 with 'Error: ...' on any failure.")
    parser.add_argument("template", type=Path,
                        help="bench deck: title, xdut, .include of the top cell, .ac dec N f1 f2")
    parser.add_argument("breaks", nargs="+", metavar="CELL:NET:SIGN",
                        help="cut the MOS gates on NET inside subckt CELL; signs weight the sums")
    parser.add_argument("--cm", action="store_true",
                        help="also the common-mode loop: the same breaks, every sign +1")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=V1,V2",
                        help="settings run one by one, written as .param after the template")
    parser.add_argument("--label", metavar="L1,L2", help="figure suffix of each setting")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=FREQ",
                        help="also |T| as NAME and its phase as NAME_deg at FREQ (e.g. t10m=10meg)")
    parser.add_argument("--gain", action="append", default=[], metavar="NAME=P,N",
                        help="also |v(P) - v(N)| over the forward voltage at each --at frequency")
    parser.add_argument("--op", action="append", default=[], metavar="NAME=EXPR",
                        help="also an ngspice expression of the operating point, for each setting")
    parser.add_argument("--prefix", default="", help="prefix of every figure name")
    parser.add_argument("--device", default=KIT_MOS, metavar="REGEX",
                        help=f"model names of MOS instances (default {KIT_MOS})")
    signoff_paths(parser)
    parser.add_argument("--root", type=Path, default=ROOT, help="value of $ROOT in the template")
    return parser.parse_args(argv)


def settings_of(options):
    columns = []
    for item in options.param:
        name, _, values = item.partition("=")
        if not name or not values:
            raise LoopError(f"--param {item} is not NAME=V1,V2")
        columns.append([(name, value) for value in values.split(",")])
    labels = options.label.split(",") if options.label else []
    count = len(columns[0]) if columns else max(len(labels), 1)
    if any(len(column) != count for column in columns):
        raise LoopError("every --param needs the same number of values")
    if labels and len(labels) != count:
        raise LoopError(f"--label needs {count} names")
    if count > 1 and not labels:
        raise LoopError("several settings need --label")
    if len(set(labels)) != len(labels) or not all(re.fullmatch(r"\w+", l) for l in labels):
        raise LoopError("labels must be distinct words")
    return [(labels[i] if labels else "", [column[i] for column in columns])
            for i in range(count)]


def run(options):
    require(options, options.template)
    breaks = [parse_break(text) for text in options.breaks]
    at = []
    for item in options.at:
        name, _, where = item.partition("=")
        if not re.fullmatch(r"\w+", name) or not where:
            raise LoopError(f"--at {item} is not NAME=FREQ")
        at.append((name, spice_number(where)))
    gains = []
    for item in options.gain:
        name, _, nodes = item.partition("=")
        nodes = nodes.split(",")
        if not re.fullmatch(r"\w+", name) or len(nodes) != 2 or not all(nodes):
            raise LoopError(f"--gain {item} is not NAME=P,N")
        gains.append((name, nodes[0], nodes[1]))
    if gains and not at:
        raise LoopError("--gain needs an --at frequency")
    op = []
    for item in options.op:
        name, _, expression = item.partition("=")
        if not re.fullmatch(r"\w+", name) or not expression.strip():
            raise LoopError(f"--op {item} is not NAME=EXPR")
        op.append((name, expression.strip()))
    settings = settings_of(options)
    workdir = options.dir

    cells_text = options.netlist.read_text()
    cells = workdir / "loopgain_cells.sp"
    cells.write_text(rewrite_cells(cells_text, breaks, options.device))
    opened = workdir / "loopgain_cells_dc_open.sp"
    body = expand(options.template.resolve(), options.root.resolve(), subckt_names(cells_text))
    if not re.search(r"^\s*\.ac\s", body, re.IGNORECASE | re.MULTILINE):
        raise LoopError(f"{options.template} has no .ac analysis")
    paths = {}
    for cell in {point.cell for point in breaks}:
        found = instance_paths(cells_text + "\n" + body, cell)
        if len(found) != 1:
            raise LoopError(f"subckt {cell} is instantiated {len(found)} times, not once")
        paths[cell] = found[0]
    parts = [f".include {options.header.resolve()}", f".include {cells}", body]
    balanced = [f".include {options.header.resolve()}", f".include {opened}", body]

    modes = [("", breaks)]
    if options.cm:
        modes.append(("cm", [Break(p.cell, p.net, 1) for p in breaks]))
    lines = []
    for mode, points in modes:
        worst = []
        opened.write_text(rewrite_cells(cells_text, points, options.device, dc_open=True))
        for label, values in settings:
            name = "_".join(part for part in ("loopgain", mode or "main", label) if part)
            # the small-signal point is the balanced one, whatever the loop's sign
            nodeset = balanced_nodeset(name, workdir, balanced, values)
            frequency, ratio, gain, values_op = measure(
                name, workdir, parts + nodeset, values, points, paths,
                gains if not mode else (), op if not mode else ())
            figures = margins(frequency, ratio, at)
            for key, response in gain.items():
                for where_name, where in at:
                    figures[f"{key}_{where_name}"] = math.exp(np.interp(
                        math.log(where), np.log(frequency), np.log(np.abs(response))))
            figures.update(values_op)
            worst.append(figures["pm"])
            lines += [(figure_name(options.prefix, key, mode, label), value)
                      for key, value in figures.items()]
        if len(settings) > 1:
            lines.append((figure_name(options.prefix, "pm", mode, ""), min(worst)))
    return lines


def main(argv=None):
    options = arguments(argv)
    return report(lambda: run(options))


if __name__ == "__main__":
    sys.exit(main())
