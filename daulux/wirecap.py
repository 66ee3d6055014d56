"""The macro's wires between blocks against their estimates: python -m daulux.wirecap MACRO TOP EST.

MACRO is the macro's capacitance-only extraction (signoff extract, build/extracted/daulux.spice),
TOP its LVS schematic (design/daulux_macro.sp), which names each leaf's ports, and EST the
benches' top (design/daulux.sp), whose cparasitic instances are the estimated wire loads. Each
leaf's own extraction is read from --leaves (build/extracted/LEAF.spice). A net's capacitance
is every capacitor on it, coupling ones counted in full; its wire is its capacitance in the
macro less the same ports' capacitance in the leaves' own extractions, so what the drawing
between the blocks adds. Prints a table of the estimated nets with each p net's difference
from its n twin; exits 1 on a netlist that cannot be read or a net that is missing.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

from daulux.deck import DeckError, code_tokens, instance_target, logical_lines, spice_number

TWINS = [("IN", "IDUM"), ("xp", "xn"), ("yp", "yn"), ("OUTP", "OUTN"), ("sgp", "sgn"),
         ("fp", "fn"), ("vdump", "vdn")]


class CapError(Exception):
    pass


def float_tie(tokens):
    """signoff's tie of a floating net (a dummy's) to ground, Rfloat... NET 0 1e15: no wire."""
    return (len(tokens) >= 4 and tokens[0].lower().startswith("rfloat") and tokens[2] == "0"
            and tokens[3].lower() in ("1e15", "1e+15"))


def subckts(path):
    """{name: (ports, lines)} of a netlist's subcircuits, lines as token lists."""
    out, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        tokens = code_tokens(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            current = tokens[1]
            out[current] = (tokens[2:], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            out[current][1].append(tokens)
    if not out:
        raise CapError(f"{path}: no subcircuit")
    return out


def capacitance(lines):
    """Each net's capacitance from a subcircuit's capacitor lines, in farads."""
    total = defaultdict(float)
    for tokens in lines:
        if tokens[0][0] not in "cC":
            continue
        if len(tokens) < 4:
            raise CapError(f"'{' '.join(tokens)}' is no capacitor line")
        a, b = tokens[1], tokens[2]
        try:
            value = spice_number(tokens[3])
        except DeckError as error:
            raise CapError(str(error)) from error
        if a != b:
            total[a] += value
            total[b] += value
    return total


def estimates(path):
    """{net: farads} of the cparasitic loads in a top netlist."""
    (ports, lines), = subckts(path).values()
    out = {}
    for tokens in lines:
        if instance_target(tokens)[0] == "cparasitic":
            value = [t.split("=", 1)[1] for t in tokens if t.lower().startswith("c=")]
            if not value:
                raise CapError(f"'{' '.join(tokens)}' has no c=")
            out[tokens[1]] = spice_number(value[0])
    if not out:
        raise CapError(f"{path}: no wire load")
    return out


def leaf_share(top, leaves):
    """{top net: farads} of the leaves' own extractions on the nets that TOP joins them by."""
    (ports, lines), = subckts(top).values()
    share = defaultdict(float)
    for tokens in lines:
        cell, nets = instance_target(tokens)
        if cell is None:
            continue
        path = Path(leaves) / f"{cell}.spice"
        if not path.exists():
            raise CapError(f"no extraction of {cell} in {leaves}")
        leaf_ports, leaf_lines = subckts(path)[cell]
        if any(t[0][0] in "rR" and not float_tie(t) for t in leaf_lines):
            raise CapError(f"{path} has wire resistors: a leaf's nets in pieces, not its capacitance-only extraction")
        if len(leaf_ports) != len(nets):
            raise CapError(f"{cell}: {len(leaf_ports)} ports against {len(nets)} nets")
        caps = capacitance(leaf_lines)
        for port, net in zip(leaf_ports, nets):
            share[net] += caps.get(port, 0.0)
    return share


def table(macro, top, est, leaves):
    (ports, lines), = subckts(macro).values()
    caps = capacitance(lines)
    share = leaf_share(top, leaves)
    loads = estimates(est)
    rows = {}
    for net, estimate in loads.items():
        if net not in caps:
            raise CapError(f"{net} is not in {macro}")
        rows[net] = (caps[net] * 1e15, share[net] * 1e15, (caps[net] - share[net]) * 1e15, estimate * 1e15)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("macro")
    parser.add_argument("top")
    parser.add_argument("est")
    parser.add_argument("--leaves", default="build/extracted")
    args = parser.parse_args(argv)
    try:
        rows = table(args.macro, args.top, args.est, args.leaves)
    except (CapError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    twin = {}
    for p, n in TWINS:
        if p in rows and n in rows:
            twin[p] = twin[n] = rows[p][2] - rows[n][2]
    print("| net | macro, fF | leaves, fF | wire, fF | estimate, fF | wire over estimate | twin difference, fF |")
    print("|---|---|---|---|---|---|---|")
    for net, (total, leaf, wire, estimate) in rows.items():
        over = "over" if wire > estimate else "within"
        diff = f"{twin[net]:+.2f}" if net in twin else ""
        print(f"| {net} | {total:.2f} | {leaf:.2f} | {wire:.2f} | {estimate:.0f} | {over} | {diff} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
