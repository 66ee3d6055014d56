"""Run a control-mode ngspice deck against signoff's models and cells, from a command bench.

The deck is a bench template (title, includes, the top instance, a .control block that
prints 'name = number'). Its includes are inlined, the leaf cells' own copies dropped, and
$SIGNOFF_HEADER and $SIGNOFF_NETLIST included in their place. The printed values are
passed on; any ngspice error, or no value at all, exits 1 with 'Error: ...'.
"""
import re
import sys
from pathlib import Path

from daulux.loopgain import (NUMBER, ROOT, LoopError, expand, require, run_ngspice,
                             subckt_names, template_command)

VALUE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)


def included(template, header, netlist, root=ROOT, control=True):
    """The deck's lines with the header and the cells in place of its own models and copies."""
    body = expand(Path(template).resolve(), Path(root).resolve(),
                  subckt_names(Path(netlist).read_text()), control=control)
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body]


def run(options):
    require(options, options.template)
    name = options.template.stem
    deck = options.dir / f"{name}.sp"
    deck.write_text("\n".join([f"deck {name}",
                               *included(options.template, options.header, options.netlist),
                               ".end", ""]))
    values = VALUE.findall(run_ngspice(deck))
    if not values:
        raise LoopError(f"{deck.with_suffix('.log')} prints no 'name = number'")
    return [(key, float(value)) for key, value in values]


def main(argv=None):
    return template_command("python3 -m daulux.deck", __doc__, run, argv)


if __name__ == "__main__":
    sys.exit(main())
