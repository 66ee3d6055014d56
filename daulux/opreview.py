"""Operating point of the whole chain in both ranges, dark and lit, with every MOS listed
that has less than MARGIN of VDS above its VDSAT.

Run from a command bench: it inlines the bench template (no .control), includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one .op per range and photodiode current, and
prints for each setting SET (fast_dark, fast_lit, slow_dark, slow_lit)
  m1_ua_SET, vin_v_SET, vx_v_SET   M1's current, V(IN) and V(X) on the signal half
  triode_SET                       how many MOS have |VDS| below |VDSAT|
  short_SET                        how many have |VDS| below |VDSAT| + MARGIN
and a line 'short at SET: PATH vds=... vdsat=... margin=...' for each short one. The Rf
switches and the range inverters of the core work out of saturation by design, and a
device that carries no current (a dummy finger) has no saturation to keep: both are left
out. M1's current is read through a device probe, so a drawn acg needs --schematic.
Exits 1 with 'Error: ...' when a run fails or a device's values are missing.
"""
import re
import sys

from daulux.deck import (KIT_MOS, NUMBER, DeckError, included, instances_where, require, run_ngspice,
                         spice_number, template_command)

# devices that work out of saturation by design: Rf switches, range inverters
SKIP = r"xdut\.xcore\.x(sw|i)\w*"
MARGIN = 0.05
IDLE = 1e-9
SETTINGS = (("fast_dark", 0, "0"), ("fast_lit", 0, "100u"), ("slow_dark", 1, "0"),
            ("slow_lit", 1, "100u"))


def mos_paths(text, device=KIT_MOS):
    """Instance path and model of every kit MOS below the top level's instances."""
    return instances_where(text, re.compile(device, re.IGNORECASE).fullmatch)


def shortfall(vds, vdsat, ids, margin=MARGIN, idle=IDLE):
    """VDS left above VDSAT + margin (negative when short); None for a device with no current."""
    if abs(ids) < idle:
        return None
    return abs(vds) - abs(vdsat) - margin


def run(options, settings=SETTINGS, skip=SKIP):
    require(options, options.template)
    cells = options.netlist.read_text()
    parts = included(options.template, options.header, options.netlist, control=False)
    devices = [(path, model) for path, model in mos_paths(cells + "\n" + parts[-1])
               if not re.fullmatch(skip, path)]
    if not devices:
        raise DeckError("no kit MOS found below the top level")
    names = {path: f"@n.{path}.n{model}" for path, model in devices}
    figures = []
    for label, selected, current in settings:
        deck = options.dir / f"opreview_{label}.sp"
        prints = ["print v(in) v(xdut.xp)"]
        prints += [f"print {name}[vds] {name}[vdss] {name}[ids]" for name in names.values()]
        deck.write_text("\n".join([f"operating point {label}", *parts,
                                   f".param range={selected} iin={current}", ".control",
                                   "set num_threads=1",
                                   "op", *prints, "quit", ".endc", ".end", ""]))
        stdout = run_ngspice(deck, minutes=10)

        def value(vector):
            found = re.findall(rf"^{re.escape(vector)} = ({NUMBER})\s*$", stdout,
                               re.MULTILINE | re.IGNORECASE)
            if len(found) != 1:
                raise DeckError(f"{vector} is not printed once at {label}")
            return spice_number(found[0])

        figures += [(f"m1_ua_{label}", 1e6 * value("@n.xdut.xacg.xm1p.nsg13_lv_nmos[ids]")),
                    (f"vin_v_{label}", value("v(in)")), (f"vx_v_{label}", value("v(xdut.xp)"))]
        triode = short = 0
        for path, name in names.items():
            vds, vdsat = value(f"{name}[vds]"), value(f"{name}[vdss]")
            left = shortfall(vds, vdsat, value(f"{name}[ids]"))
            if left is None or left >= 0:
                continue
            short += 1
            triode += abs(vds) < abs(vdsat)
            print(f"short at {label}: {path} vds={vds:.3f} vdsat={vdsat:.3f} "
                  f"margin={1e3 * (abs(vds) - abs(vdsat)):.0f} mV")
        figures += [(f"triode_{label}", triode), (f"short_{label}", short)]
    return figures


def main(argv=None):
    return template_command("python3 -m daulux.opreview", __doc__, run, argv)


if __name__ == "__main__":
    sys.exit(main())
