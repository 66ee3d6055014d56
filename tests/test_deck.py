"""The deck runner and the operating-point review's device walk, on small known circuits."""
import pathlib
import subprocess
import sys

import pytest

from daulux.opreview import mos_paths

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(tmp_path, deck, netlist="deck_cells.sp"):
    command = [sys.executable, "-m", "daulux.deck", str(CASES / deck),
               "--header", str(CASES / "loopgain_header.sp"),
               "--netlist", str(CASES / netlist), "--dir", str(tmp_path)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_divider_prints_its_value(tmp_path):
    done = run(tmp_path, "deck_divider.sp")
    assert done.returncode == 0, done.stdout
    assert done.stdout.strip() == "mid_v = 0.25"


@pytest.mark.parametrize("deck, netlist, words", [
    ("deck_broken.sp", "deck_cells.sp", "ngspice"),
    ("deck_missing.sp", "deck_cells.sp", "not found"),
    ("deck_divider.sp", "deck_missing_cells.sp", "not found"),
])
def test_refused(tmp_path, deck, netlist, words):
    done = run(tmp_path, deck, netlist)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:") and words in done.stdout


def test_every_mos_of_the_tree_once():
    text = (CASES / "deck_cells.sp").read_text() + "\nxdut a b tree\n"
    found = mos_paths(text, "ideal_nmos")
    assert sorted(found) == [("xdut.xl1.xm1", "ideal_nmos"), ("xdut.xl2.xm1", "ideal_nmos"),
                             ("xdut.xm3", "ideal_nmos")]
