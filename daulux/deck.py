"""Run a control-mode ngspice deck against signoff's models and cells, from a command bench.

The deck is a bench template (title, includes, the top instance, a .control block that
prints 'name = number'). Its includes are inlined, the leaf cells' own copies dropped, and
$SIGNOFF_HEADER and $SIGNOFF_NETLIST included in their place. The printed values are
passed on; any ngspice error, or no value at all, exits 1 with 'Error: ...'.

The other command benches (loopgain, opreview) take from here what they share: ngspice's
numbers, the reading and expansion of a netlist, the ngspice runner and the report.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_MOS = r"sg13_\w*[np]mos\w*"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# a number as ngspice prints it
NUMBER = r"[-+]?[\d.]+(?:e[-+]?\d+)?"
FAILURES = re.compile(r"\berror\b|timestep too small|transient op|no such vector"
                      r"|is not available|singular matrix|aborted|interrupted", re.IGNORECASE)
VALUE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)


class DeckError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise DeckError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def code_tokens(line):
    # inline comments and spaced '='
    code = re.split(r"\s[$;]", " " + line)[0]
    code = re.sub(r"\s*=\s*", "=", code)
    return code.split()


def instance_target(tokens):
    # subcircuit or model name: last bare token before params:
    bare = []
    for token in tokens[1:]:
        if token.lower() == "params:":
            break
        if "=" not in token:
            bare.append(token)
    if len(bare) < 2:
        return None, []
    return bare[-1].lower(), bare[:-1]


def subckt_names(text):
    return {tokens[1].lower() for tokens in map(code_tokens, logical_lines(text))
            if len(tokens) > 1 and tokens[0].lower() == ".subckt"}


def expand(path, root, drop, title=True, depth=0, control=False):
    """Template text with its includes inlined, less models and the cells' own copies."""
    if depth > 20:
        raise DeckError(f"includes nest too deep at {path}")
    text = path.read_text().replace("${ROOT}", str(root)).replace("$ROOT", str(root))
    lines = logical_lines(text)
    if title:
        lines = lines[1:]
    output = []
    skipping = 0
    for line in lines:
        tokens = code_tokens(line)
        word = tokens[0].lower() if tokens else ""
        if skipping:
            skipping += (word == ".subckt") - (word == ".ends")
            continue
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() in drop:
            skipping = 1
        elif word in (".include", ".inc") and len(tokens) > 1:
            name = Path(tokens[1].strip("'\""))
            if not name.is_absolute():
                name = path.parent / name
            if not name.is_file():
                raise DeckError(f"include {name} not found")
            output.append(expand(name, root, drop, False, depth + 1, control))
        elif word in (".lib", ".end"):
            continue
        elif word == ".control" and not control:
            raise DeckError(f"{path} has a .control block; the tool writes its own")
        else:
            output.append(line)
    return "\n".join(output)


def hierarchy(text):
    """Each subcircuit's instances, and the top level's, as (instance, target) pairs."""
    children = {}
    top = []
    stack = []
    for tokens in map(code_tokens, logical_lines(text)):
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt" and len(tokens) > 1:
            stack.append(tokens[1].lower())
            children.setdefault(stack[-1], [])
        elif word == ".ends" and stack:
            stack.pop()
        elif word.startswith("x"):
            target, _ = instance_target(tokens)
            if target:
                (children[stack[-1]] if stack else top).append((word, target))
    return children, top


def instances_where(text, wanted):
    """Dotted path and target of every instance below the top level whose target is wanted."""
    children, top = hierarchy(text)
    found = []

    def walk(instances, prefix, seen):
        for name, target in instances:
            path = prefix + [name]
            if wanted(target):
                found.append((".".join(path), target))
            elif target in children and target not in seen:
                walk(children[target], path, seen | {target})

    walk(top, [], set())
    return found


def instance_paths(text, cell):
    """Dotted paths of every instance of CELL below the top level."""
    return [path for path, _ in instances_where(text, lambda target: target == cell)]


def included(template, header, netlist, root=ROOT, control=True):
    """The deck's lines with the header and the cells in place of its own models and copies."""
    body = expand(Path(template).resolve(), Path(root).resolve(),
                  subckt_names(Path(netlist).read_text()), control=control)
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body]


def run_ngspice(deck, minutes=60):
    """Run a deck in batch mode in its folder; its log lands beside it. Returns the output."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, timeout=60 * minutes,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise DeckError(f"ngspice did not run: {problem}")
    log.write_text(done.stdout + done.stderr)
    check_log(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode}, see {log}")
    return done.stdout


# a singular first Newton step that ngspice's gmin stepping then resolves, as long chains of
# extracted resistor strips give: the operating point that follows is a converged one
RESOLVED = re.compile(r"singular matrix:.*\n\s*\nNote: Starting dynamic gmin stepping\n"
                      r"Note: Dynamic gmin stepping completed\n", re.IGNORECASE)


def check_log(text):
    for line in RESOLVED.sub("", text).splitlines():
        if FAILURES.search(line):
            raise DeckError(f"ngspice: {line.strip()}")


def signoff_paths(parser):
    """The options that a command bench takes from signoff's environment."""
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and options (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf cell subcircuits (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="working folder (default $SIGNOFF_DIR)")


def require(options, *files):
    for name in ("header", "netlist", "dir"):
        if getattr(options, name) is None:
            raise DeckError(f"no --{name} and no SIGNOFF_{name.upper()}")
    for path in (*files, options.header, options.netlist):
        if not Path(path).is_file():
            raise DeckError(f"{path} not found")
    options.dir = options.dir.resolve()
    options.dir.mkdir(parents=True, exist_ok=True)


def report(work, lines=print):
    """Run WORK, which returns (name, value) figures; print them, or 'Error: ...' and exit 1."""
    try:
        figures = work()
    except DeckError as problem:
        print(f"Error: {problem}", flush=True)
        return 1
    for name, value in figures:
        lines(f"{name} = {value:.6g}")
    return 0


def template_command(prog, doc, work, argv=None):
    """main() of a command bench that takes one template deck and signoff's paths."""
    parser = argparse.ArgumentParser(prog=prog, description=doc,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("template", type=Path)
    signoff_paths(parser)
    options = parser.parse_args(argv)
    return report(lambda: work(options))


def template_values(template, header, netlist, folder):
    """Run a template deck with the header and cells in FOLDER; its printed figures."""
    name = Path(template).stem
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"deck {name}", *included(template, header, netlist), ".end", ""]))
    values = VALUE.findall(run_ngspice(deck))
    if not values:
        raise DeckError(f"{deck.with_suffix('.log')} prints no 'name = number'")
    return [(key, float(value)) for key, value in values]


def run(options):
    require(options, options.template)
    return template_values(options.template, options.header, options.netlist, options.dir)


def main(argv=None):
    return template_command("python3 -m daulux.deck", __doc__, run, argv)


if __name__ == "__main__":
    sys.exit(main())
