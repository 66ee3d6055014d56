"""Run a control-mode ngspice deck against signoff's models and cells, from a command bench.

The deck is a bench template (title, includes, the top instance, a .control block that
prints 'name = number'). Its includes are inlined, the leaf cells' own copies dropped, and
$SIGNOFF_HEADER and $SIGNOFF_NETLIST included in their place. The printed values are
passed on; any ngspice error, or no value at all, exits 1 with 'Error: ...'.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from daulux.loopgain import ROOT, LoopError, check_log, expand, subckt_names

VALUE = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE | re.IGNORECASE)


def run(template, header, netlist, workdir, root=ROOT):
    for path in (template, header, netlist):
        if not Path(path).is_file():
            raise LoopError(f"{path} not found")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    body = expand(Path(template).resolve(), Path(root).resolve(),
                  subckt_names(Path(netlist).read_text()), control=True)
    name = Path(template).stem
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text("\n".join([f"deck {name}", f".include {Path(header).resolve()}",
                               f".include {Path(netlist).resolve()}", body, ".end", ""]))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, timeout=3600,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise LoopError(f"ngspice did not run: {problem}")
    log.write_text(done.stdout + done.stderr)
    check_log(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with {done.returncode}, see {log}")
    values = VALUE.findall(done.stdout)
    if not values:
        raise LoopError(f"{log} prints no 'name = number'")
    return [(key, float(value)) for key, value in values]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.deck", description=__doc__)
    parser.add_argument("template", type=Path)
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "dir"):
            if getattr(options, name) is None:
                raise LoopError(f"no --{name} and no SIGNOFF_{name.upper()}")
        values = run(options.template, options.header, options.netlist, options.dir)
    except LoopError as problem:
        print(f"Error: {problem}", flush=True)
        return 1
    for key, value in values:
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
