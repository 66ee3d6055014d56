"""Operating point of the whole chain, dark and lit, with every MOS out of saturation listed.

Run from a command bench: it inlines the bench template (no .control), includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one .op per photodiode current and prints
  m1_ua_SET, vin_v_SET, vx_v_SET   M1's current, V(IN) and V(X) on the signal half
  triode_SET                       how many MOS have |VDS| below |VDSAT|
and a line 'out of saturation: PATH vds=... vdsat=...' for each. The Rf switches and the
range inverters of the core are left out: they work out of saturation by design.
Exits 1 with 'Error: ...' when a run fails or a device's values are missing.
"""
import re
import sys

from daulux.deck import included
from daulux.loopgain import (KIT_MOS, NUMBER, LoopError, hierarchy, require, run_ngspice,
                             spice_number, template_command)

# devices that work out of saturation by design: Rf switches, range inverters
SKIP = r"xdut\.xcore\.x(sw|i)\w*"


def mos_paths(text, device=KIT_MOS):
    """Instance path and model of every kit MOS below the top level's instances."""
    pattern = re.compile(device, re.IGNORECASE)
    children, top = hierarchy(text)
    found = []

    def walk(instances, prefix):
        for name, target in instances:
            if pattern.fullmatch(target):
                found.append((".".join(prefix + [name]), target))
            elif target in children:
                walk(children[target], prefix + [name])

    walk(top, [])
    return found


def run(options, settings=(("dark", "0"), ("lit", "100u")), skip=SKIP):
    require(options, options.template)
    cells = options.netlist.read_text()
    parts = included(options.template, options.header, options.netlist, control=False)
    devices = [(path, model) for path, model in mos_paths(cells + "\n" + parts[-1])
               if not re.fullmatch(skip, path)]
    if not devices:
        raise LoopError("no kit MOS found below the top level")
    names = {path: f"@n.{path}.n{model}" for path, model in devices}
    figures = []
    for label, current in settings:
        deck = options.dir / f"opreview_{label}.sp"
        prints = ["print v(in) v(xdut.xp) @n.xdut.xacg.xm1p.nsg13_lv_nmos[ids]"]
        prints += [f"print {name}[vds] {name}[vdss]" for name in names.values()]
        deck.write_text("\n".join([f"operating point {label}", *parts,
                                   f".param iin={current}", ".control", "set num_threads=1",
                                   "op", *prints, "quit", ".endc", ".end", ""]))
        stdout = run_ngspice(deck, minutes=10)

        def value(vector):
            found = re.findall(rf"^{re.escape(vector)} = ({NUMBER})\s*$", stdout,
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
                print(f"out of saturation at {label}: {path} vds={vds:.3f} vdsat={vdsat:.3f}")
        figures.append((f"triode_{label}", triode))
    return figures


def main(argv=None):
    return template_command("python3 -m daulux.opreview", __doc__, run, argv)


if __name__ == "__main__":
    sys.exit(main())
