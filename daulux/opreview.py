"""Operating point of the whole chain, dark and lit, with every MOS out of saturation listed.

Run from a command bench: it inlines the bench template (no .control), includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one .op per photodiode current and prints
  m1_ua_SET, vin_v_SET, vx_v_SET   M1's current, V(IN) and V(X) on the signal half
  triode_SET                       how many MOS have |VDS| below |VDSAT|
and a line 'out of saturation: PATH vds=... vdsat=...' for each, switches and diodes aside.
Exits 1 with 'Error: ...' when a run fails or a device's values are missing.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from daulux.loopgain import (KIT_MOS, ROOT, LoopError, check_log, code_tokens, expand,
                             instance_target, logical_lines, spice_number, subckt_names)

# devices that work out of saturation by design: Rf switches, range inverters
SKIP = r"xdut\.xcore\.x(sw|i)\w*"
NUMBER = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"


def mos_paths(text, device=KIT_MOS):
    """Instance path and model of every kit MOS below the top level's instances."""
    pattern = re.compile(device, re.IGNORECASE)
    children, top, stack = {}, [], []
    for tokens in map(code_tokens, logical_lines(text)):
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt" and len(tokens) > 1:
            stack.append(tokens[1].lower())
            children.setdefault(stack[-1], [])
        elif word == ".ends" and stack:
            stack.pop()
        elif word[:1] == "x":
            target, _ = instance_target(tokens)
            if target:
                (children[stack[-1]] if stack else top).append((word, target))
    found = []

    def walk(instances, prefix):
        for name, target in instances:
            if pattern.fullmatch(target):
                found.append((".".join(prefix + [name]), target))
            elif target in children:
                walk(children[target], prefix + [name])

    walk(top, [])
    return found


def run(template, header, netlist, workdir, settings, skip=SKIP):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (template, header, netlist):
        if not Path(path).is_file():
            raise LoopError(f"{path} not found")
    cells = Path(netlist).read_text()
    body = expand(Path(template).resolve(), ROOT, subckt_names(cells))
    devices = [(path, model) for path, model in mos_paths(cells + "\n" + body)
               if not re.fullmatch(skip, path)]
    if not devices:
        raise LoopError("no kit MOS found below the top level")
    names = {path: f"@n.{path}.n{model}" for path, model in devices}
    figures, notes = [], []
    for label, current in settings:
        deck = workdir / f"opreview_{label}.sp"
        prints = ["print v(in) v(xdut.xp) @n.xdut.xacg.xm1p.nsg13_lv_nmos[ids]"]
        prints += [f"print {name}[vds] {name}[vdss]" for name in names.values()]
        deck.write_text("\n".join([f"operating point {label}", f".include {Path(header).resolve()}",
                                   f".include {Path(netlist).resolve()}", body,
                                   f".param iin={current}", ".control", "set num_threads=1",
                                   "op", *prints, "quit", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, timeout=600,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (workdir / f"opreview_{label}.log").write_text(done.stdout + done.stderr)
        check_log(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LoopError(f"ngspice exited with {done.returncode} at {label}")

        def value(vector):
            found = re.findall(rf"^{re.escape(vector)} = {NUMBER}\s*$", done.stdout,
                               re.MULTILINE | re.IGNORECASE)
            if len(found) != 1:
                raise LoopError(f"{vector} is not printed once at {label}")
            return spice_number(found[0])

        figures += [(f"m1_ua_{label}", 1e6 * value("@n.xdut.xacg.xm1p.nsg13_lv_nmos[ids]")),
                    (f"vin_v_{label}", value("v(in)")), (f"vx_v_{label}", value("v(xdut.xp)"))]
        triode = 0
        for path, name in names.items():
            vds, vdsat = value(f"{name}[vds]"), value(f"{name}[vdss]")
            if abs(vds) < abs(vdsat):
                triode += 1
                notes.append(f"out of saturation at {label}: {path} vds={vds:.3f} vdsat={vdsat:.3f}")
        figures.append((f"triode_{label}", triode))
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.opreview", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("template", type=Path)
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "dir"):
            if getattr(options, name) is None:
                raise LoopError(f"no --{name} and no SIGNOFF_{name.upper()}")
        figures, notes = run(options.template, options.header, options.netlist, options.dir,
                             [("dark", "0"), ("lit", "100u")])
    except LoopError as problem:
        print(f"Error: {problem}", flush=True)
        return 1
    for note in notes:
        print(note)
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
