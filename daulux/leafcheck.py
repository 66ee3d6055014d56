"""Check that each leaf keeps its devices in the macro: python -m daulux.leafcheck MACRO LEAF...

Magic extracts each leaf twice, flat: from its own GDS (build/gds/LEAF.gds) and as the cell LEAF
inside the macro's GDS, which reads the leaves' GDS and renames their cells; a layer that Magic
dropped on the way, or two leaves' cells merged under one name, changes a count. Prints each
leaf's device count by kind, both ways, and exits 1 on any difference or on an extraction that
gives no device.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SCRIPT = """gds read {gds}
load {cell}
extract no all
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


class LeafError(Exception):
    pass


def devices(text):
    """Device count by model from a flat extracted netlist."""
    counts = Counter()
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0][0] in "XxMmRrCcDdQq":
            continue
        bare = [t for t in tokens[1:] if "=" not in t]
        if len(bare) < 2:
            raise LeafError(f"'{line.strip()}' names no device model")
        counts[bare[-1]] += 1
    if not counts:
        raise LeafError("no device in the extraction")
    return counts


def extract(gds, cell):
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / f"{cell}.spice"
        script = Path(work) / "extract.tcl"
        script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, out=out))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                              cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=600)
        if not out.exists():
            raise LeafError(f"Magic wrote no netlist of {cell} from {gds}: {done.stdout[-400:]}")
        return devices(out.read_text())


def compare(leaf, own, macro):
    """Sentences for every model whose count differs."""
    return [f"{leaf}: {model} {own.get(model, 0)} in its own GDS, {macro.get(model, 0)} in the macro"
            for model in sorted(set(own) | set(macro)) if own.get(model, 0) != macro.get(model, 0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("macro")
    parser.add_argument("leaves", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of the leaves' own GDS")
    args = parser.parse_args(argv)
    bad = []
    try:
        for leaf in args.leaves:
            own = extract(Path(args.gds) / f"{leaf}.gds", leaf)
            macro = extract(args.macro, leaf)
            counts = ", ".join(f"{m} {n}" for m, n in sorted(own.items()))
            print(f"{leaf}: {sum(own.values())} devices ({counts}); in the macro {sum(macro.values())}")
            bad += compare(leaf, own, macro)
    except (LeafError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}")
        return 1
    if bad:
        print("Error: the macro changed a leaf")
        for sentence in bad:
            print(f"  {sentence}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
