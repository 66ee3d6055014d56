"""The check that the benches' top netlist and the macro's LVS schematic instantiate the same
blocks on the same nets."""
import pathlib

import pytest

from daulux import toplines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_loads_left_out_and_order_free(capsys):
    assert toplines.main([str(CASES / "toplines_loads.sp"), str(CASES / "toplines_bare.sp")]) == 0


def test_swapped_nets_found(capsys):
    assert toplines.main([str(CASES / "toplines_loads.sp"), str(CASES / "toplines_swapped.sp")]) == 1
    out = capsys.readouterr().out
    assert "only in" in out and "xa n1 A VSS blk" in out


@pytest.mark.parametrize("case, words", [
    ("toplines_garbled.sp", "no complete .subckt"),
    ("toplines_missing.sp", "No such file"),
])
def test_unreadable_fails(capsys, case, words):
    assert toplines.main([str(CASES / "toplines_bare.sp"), str(CASES / case)]) == 1
    assert words in capsys.readouterr().out


def test_project_tops_agree():
    assert toplines.compare(ROOT / "design" / "daulux.sp", ROOT / "design" / "daulux_macro.sp") == []
