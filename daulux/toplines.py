"""Check that two top netlists have the same instance lines: python -m daulux.toplines A B.

design/daulux.sp (the benches' top, with estimated wire loads) and design/daulux_macro.sp (the
drawn macro's LVS schematic, without them) must instantiate the same blocks on the same nets,
in any order (design review R21). The wire loads, instances of the kit's cparasitic, are left
out of the comparison. Exits 1 and says what differs, or that a file has no subcircuit or no
instance, which the comparison cannot pass.
"""
import argparse
import sys
from pathlib import Path

from daulux.deck import code_tokens, instance_target, logical_lines

LOAD = "cparasitic"


class TopError(Exception):
    pass


def instances(path):
    """The subcircuit's name, its ports and its instance lines (tokens) but wire loads."""
    text = Path(path).read_text()
    head, lines, ended = None, [], False
    for line in logical_lines(text):
        tokens = code_tokens(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if head is not None:
                raise TopError(f"{path}: a second .subckt")
            head = (tokens[1], tuple(tokens[2:]))
        elif word == ".ends":
            ended = True
        elif head is not None and not ended and word.startswith("x"):
            if instance_target(tokens)[0] != LOAD:
                lines.append(tuple([tokens[0].lower()] + tokens[1:]))
        elif head is not None and not ended:
            raise TopError(f"{path}: '{line.strip()}' is not an instance line")
    if head is None or not ended:
        raise TopError(f"{path}: no complete .subckt")
    if not lines:
        raise TopError(f"{path}: no instance line")
    return head, sorted(lines)


def compare(a, b):
    """Differences between two top netlists, as sentences; none if they agree."""
    (name_a, ports_a), lines_a = instances(a)
    (name_b, ports_b), lines_b = instances(b)
    out = []
    if name_a != name_b or ports_a != ports_b:
        out.append(f"subcircuit {name_a} {' '.join(ports_a)} against {name_b} {' '.join(ports_b)}")
    for line in lines_a:
        if line not in lines_b:
            out.append(f"only in {a}: {' '.join(line)}")
    for line in lines_b:
        if line not in lines_a:
            out.append(f"only in {b}: {' '.join(line)}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("a")
    parser.add_argument("b")
    args = parser.parse_args(argv)
    try:
        out = compare(args.a, args.b)
    except (TopError, OSError) as error:
        print(f"Error: {error}")
        return 1
    if out:
        print("Error: the top netlists differ")
        for sentence in out:
            print(f"  {sentence}")
        return 1
    print(f"{args.a} and {args.b}: the same instance lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
