"""A leaf's extracted netlist with each device's fingers as one instance.

python3 -m daulux.fingers IN OUT [--keep NET ...] reads the netlist that `signoff extract`
writes (Magic's extraction, a kit MOS a finger) and writes it again with the fingers of each
device as one instance: every sg13_lv MOS whose gate, bulk, length and pair of source and
drain nets are the same is one device, written with the sum of the widths and junctions and
ng the count of fingers (a finger drawn the other way round joins its group, its junctions
swapped). A device whose gate is one of the --keep nets stays finger by finger: the kit's
model divides the outer fringe capacitance by ng, so that one instance of 24 fingers reads
about a third less gate-to-drain capacitance than its 24 fingers, which matters where a gate
carries signal. Every other line (resistors, capacitors, wiring capacitance) is kept as it is.
A device's mismatch draw, from its whole area, has the sigma that its fingers' draws have
together. Prints how many fingers became how many instances.
Exits 1 with 'Error: ...' for a missing file, a netlist with no subcircuit, a MOS line it
cannot read or a --keep net that no gate has.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_lv_[np]mos")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FingersError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found or found[2].lower() not in SCALE:
        raise FingersError(f"{text!r} is not a number")
    return float(found[1]) * SCALE[found[2].lower()]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.fullmatch(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise FingersError(f"cannot read {word!r} in: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise FingersError(f"no {key} in: {line}")
    if "ng" in parameters or "m" in parameters:
        raise FingersError(f"already more than one finger: {line}")
    return words[0], *words[1:5], words[5], parameters


def merge(text, keep=()):
    """(netlist, fingers, instances) with each device's fingers as one instance."""
    if not re.search(r"(?im)^\.subckt\s", text):
        raise FingersError("no subcircuit")
    out, groups, gates = [], {}, set()
    fingers = kept = 0
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = mos
        fingers += 1
        gates.add(gate)
        if gate in keep:
            out.append(line)
            kept += 1
            continue
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
        if key not in groups:
            groups[key] = {"words": [name, drain, gate, source, bulk, model], "l": parameters["l"],
                           "w": 0.0, "count": 0, "rest": {k: v for k, v in parameters.items()
                                                          if k not in JUNCTIONS + ("w", "l")},
                           "junctions": dict.fromkeys(JUNCTIONS, 0.0), "at": len(out)}
            out.append(None)
        group = groups[key]
        swap = SWAPPED if drain != group["words"][1] else {}
        for item in JUNCTIONS:
            group["junctions"][swap.get(item, item)] += value(parameters.get(item, "0"))
        group["w"] += value(parameters["w"])
        group["count"] += 1
    missing = sorted(set(keep) - gates)
    if missing:
        raise FingersError(f"no gate on {', '.join(missing)}")
    for group in groups.values():
        words = group["words"] + [f"w={group['w']:.6g}", f"l={group['l']}", f"ng={group['count']}"]
        words += [f"{item}={group['junctions'][item]:.6g}" for item in JUNCTIONS]
        words += [f"{k}={v}" for k, v in group["rest"].items()]
        out[group["at"]] = " ".join(words)
    return "\n".join(out) + "\n", fingers, len(groups) + kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.fingers", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", type=Path, help="the extracted netlist, a MOS a finger")
    parser.add_argument("out", type=Path, help="the netlist to write")
    parser.add_argument("--keep", nargs="*", default=[], metavar="NET",
                        help="gate nets whose devices stay finger by finger")
    options = parser.parse_args(argv)
    try:
        merged, fingers, instances = merge(options.netlist.read_text(), set(options.keep))
    except OSError as error:
        print(f"Error: cannot read {options.netlist}: {error.strerror}")
        return 1
    except FingersError as error:
        print(f"Error: {options.netlist}: {error}")
        return 1
    options.out.write_text(merged)
    print(f"{options.out}: {fingers} fingers as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
