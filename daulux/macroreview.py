"""The drawn macro's grounds, supply and rail, with wire resistance: a command bench.

    python3 -m daulux.macroreview benches/macro_op.sp   (signoff sets $SIGNOFF_NETLIST etc.)

From the macro's extraction with wire resistance ($SIGNOFF_NETLIST, a flat subcircuit daulux
whose nets come in pieces NET__*) it names the pieces: the ground ends of the DC loop's
masters' degeneration (resistors on xdc_sdp, xdc_sdn), those of the input sinks' (xacg_snp,
xacg_snn), and the supply heads of the buffer's loads (resistors between VDD and OUTP or OUTN
pieces). One .op of the template prints their voltages, and it prints:
  vss_diff_p_mv, vss_diff_n_mv   the sinks' ground less the masters' ground, each half
  vss_diff_mv                    the larger of the two in magnitude
  vdd_drop_mv                    VDD at the pin less the lowest buffer load head
and from the netlist's wire resistors alone, the ACG rail's metal (vda) between the rail
resistor's ends (the rsil devices) and the devices that draw from it, each group joined:
  rail_rd_ohm                        to the heads of the acg's RD, its loads at the rail's end
  rail_acg_ohm, rail_acg_worst_ohm   to all the acg's devices on it; to the farthest alone
  rail_agc_ohm                       to agc's replica cascodes
"""
import re
import sys
from pathlib import Path

import numpy

from daulux import deck
from daulux.deck import DeckError, code_tokens, logical_lines

NUMBER = deck.NUMBER


def netlist_lines(path):
    """The token lists of the one subcircuit in an extracted netlist, and its name."""
    name, lines = None, []
    for line in logical_lines(Path(path).read_text()):
        tokens = code_tokens(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            name = tokens[1]
        elif word == ".ends":
            break
        elif name is not None:
            lines.append(tokens)
    if name is None or not lines:
        raise DeckError(f"{path}: no subcircuit")
    return name, lines


def piece(node, net):
    return node == net or node.startswith(net + "__")


def devices(lines):
    """(model, terminals) of each subcircuit instance."""
    out = []
    for tokens in lines:
        if tokens[0][0] in "xX":
            model, nets = deck.instance_target(tokens)
            if model is None:
                raise DeckError(f"'{' '.join(tokens)}' names no model")
            out.append((model, nets))
    return out


def resistor_ends(devs, inner, outer):
    """Pieces of net OUTER at the far end of the resistors whose other end is on net INNER."""
    ends = []
    for model, nets in devs:
        if model in ("rppd", "rsil", "rhigh") and len(nets) >= 2:
            a, b = nets[:2]
            if piece(a, inner) and piece(b, outer):
                ends.append(b)
            elif piece(b, inner) and piece(a, outer):
                ends.append(a)
    return sorted(set(ends))


def wires(lines, net):
    """The wire resistors among the pieces of NET: [(a, b, ohm)]."""
    out = []
    for tokens in lines:
        if tokens[0][0] in "rR" and len(tokens) >= 4 and piece(tokens[1], net) and piece(tokens[2], net):
            out.append((tokens[1], tokens[2], deck.spice_number(tokens[3])))
    return out


def resistance(edges, a, b):
    """Resistance between node sets A and B of a resistor network, each set joined."""
    a, b = set(a), set(b)
    if not a or not b or a & b:
        raise DeckError("the rail's ends are missing or overlap")
    nodes = sorted({n for e in edges for n in e[:2]} | a | b)
    group = {n: ("A" if n in a else "B" if n in b else n) for n in nodes}
    names = sorted(set(group.values()))
    index = {n: i for i, n in enumerate(names)}
    size = len(names)
    g = numpy.zeros((size, size))
    for x, y, ohm in edges:
        i, j = index[group[x]], index[group[y]]
        if i == j:
            continue
        if ohm <= 0:
            raise DeckError(f"a wire of {ohm} ohm")
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    # A at 1 V, B at 0 V: the current out of A
    free = [i for n, i in index.items() if n not in ("A", "B")]
    ia, ib = index["A"], index["B"]
    v = numpy.zeros(size)
    v[ia] = 1.0
    if free:
        m = g[numpy.ix_(free, free)]
        rhs = -g[numpy.ix_(free, [ia])][:, 0]
        try:
            v[free] = numpy.linalg.solve(m, rhs)
        except numpy.linalg.LinAlgError as error:
            raise DeckError(f"the rail's network is not connected: {error}") from error
    current = g[ia] @ v
    if not current > 0:
        raise DeckError("no path between the rail's ends")
    return 1.0 / current


def rail(lines, devs):
    """The rail's metal in ohm: (RD heads, acg devices, worst acg device, agc devices)."""
    edges = wires(lines, "vda")
    ends = sorted({n for model, nets in devs if model == "rsil" for n in nets if piece(n, "vda")})
    def users(prefixes):
        out = set()
        for model, nets in devs:
            if model == "rsil" or not any(piece(n, "vda") for n in nets):
                continue
            if any(n.startswith(p) for n in nets for p in prefixes):
                out |= {n for n in nets if piece(n, "vda")}
        return sorted(out - set(ends))
    acg = users(("xacg_", "xp", "xn"))
    agc = users(("xagc_",))
    if not acg:
        raise DeckError("no acg device on the rail")
    heads = sorted({n for model, nets in devs if model == "rppd"
                    and any(piece(m, "xp") or piece(m, "xn") for m in nets[:2])
                    for n in nets[:2] if piece(n, "vda")})
    if not heads:
        raise DeckError("no RD head on the rail")
    worst = max(resistance(edges, ends, [n]) for n in acg)
    return (resistance(edges, ends, heads), resistance(edges, ends, acg), worst,
            resistance(edges, ends, agc) if agc else None)


def node_names(lines):
    devs = devices(lines)
    names = {
        "master_p": resistor_ends(devs, "xdc_sdp", "VSS"),
        "master_n": resistor_ends(devs, "xdc_sdn", "VSS"),
        "sink_p": resistor_ends(devs, "xacg_snp", "VSS"),
        "sink_n": resistor_ends(devs, "xacg_snn", "VSS"),
        "load": resistor_ends(devs, "OUTP", "VDD") + resistor_ends(devs, "OUTN", "VDD"),
    }
    for key, nodes in names.items():
        if not nodes:
            raise DeckError(f"no {key.replace('_', ' ')} piece in the netlist")
    return names, devs


def voltages(text):
    """{node: volts} from ngspice's print lines 'v(xdut.node) = number'."""
    out = {}
    for name, value in re.findall(rf"^v\(([\w.]+)\)\s*=\s*({NUMBER})", text, re.MULTILINE | re.IGNORECASE):
        out[name.lower()] = float(value)
    return out


def figures(v, names):
    def mean(key):
        return sum(v[f"xdut.{n.lower()}"] for n in names[key]) / len(names[key])
    dp = (mean("sink_p") - mean("master_p")) * 1e3
    dn = (mean("sink_n") - mean("master_n")) * 1e3
    drop = (v["vdd"] - min(v[f"xdut.{n.lower()}"] for n in names["load"])) * 1e3
    return [("vss_diff_p_mv", dp), ("vss_diff_n_mv", dn), ("vss_diff_mv", max(abs(dp), abs(dn))),
            ("vdd_drop_mv", drop)]


def flat_names(text):
    """Probes into the leaves (xdut.xagc.fb) as the flat extraction names them (xdut.xagc_fb)."""
    return re.sub(r"\b(xdut\.x\w+)\.(\w+)", r"\1_\2", text)


def run(options):
    deck.require(options, options.template)
    name, lines = netlist_lines(options.netlist)
    names, devs = node_names(lines)
    heads, acg, worst, agc = rail(lines, devs)
    probes = ["vdd"] + [f"xdut.{n.lower()}" for nodes in names.values() for n in nodes]
    body = [flat_names(line) for line in deck.included(options.template, options.header, options.netlist)]
    control = [".control", "op"] + [f"print v({p})" for p in probes] + [".endc"]
    path = Path(options.dir) / "macro_op.sp"
    path.write_text("\n".join(["deck macro_op", *body, *control, ".end", ""]))
    v = voltages(deck.run_ngspice(path))
    missing = [p for p in probes if p not in v]
    if missing:
        raise DeckError(f"ngspice printed no v({missing[0]})")
    out = figures(v, names) + [("rail_rd_ohm", heads), ("rail_acg_ohm", acg), ("rail_acg_worst_ohm", worst)]
    if agc is not None:
        out.append(("rail_agc_ohm", agc))
    return out


def main(argv=None):
    return deck.template_command("python3 -m daulux.macroreview", __doc__, run, argv)


if __name__ == "__main__":
    sys.exit(main())
