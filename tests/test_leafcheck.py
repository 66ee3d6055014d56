"""The check that a leaf keeps its devices in the macro, on small netlists."""
import pathlib

import pytest

from daulux import leafcheck

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_counts_by_model():
    counts = leafcheck.devices((CASES / "leaf_netlist.spice").read_text())
    assert counts == {"sg13_lv_nmos": 2, "rppd": 1, "cap_cmim": 1}


def test_a_lost_device_is_named():
    own = leafcheck.devices((CASES / "leaf_netlist.spice").read_text())
    macro = own.copy()
    macro["rppd"] -= 1
    assert leafcheck.compare("leaf", own, macro) == ["leaf: rppd 1 in its own GDS, 0 in the macro"]
    assert leafcheck.compare("leaf", own, own.copy()) == []


@pytest.mark.parametrize("text", [(CASES / "leaf_garbled.spice").read_text(), "* nothing\n.end\n"])
def test_garbled_or_empty_fails(text):
    with pytest.raises(leafcheck.LeafError):
        leafcheck.devices(text)


def test_missing_gds_fails(tmp_path, capsys):
    assert leafcheck.main([str(tmp_path / "none.gds"), "leaf", "--gds", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")
