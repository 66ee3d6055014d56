"""The macro's review of its grounds, supply and rail, on a small extracted stand-in."""
import pathlib

import pytest

from daulux import macroreview
from daulux.deck import DeckError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "macroreview"


def lines():
    return macroreview.netlist_lines(CASES / "rail.spice")[1]


def test_rail_known_answer():
    ls = lines()
    heads, acg, worst, agc = macroreview.rail(ls, macroreview.devices(ls))
    # rsil ends vda__1 and vda__2 joined: 1 || 1 = 0.5 to vda__3, then 0.5 to the RD head
    assert heads == pytest.approx(1.0)
    # the acg's two devices joined: 0.5 + (0.5 || 3.0)
    assert acg == pytest.approx(0.5 + 1 / (1 / 0.5 + 1 / 3.0))
    assert worst == pytest.approx(3.5)
    assert agc == pytest.approx(0.5)


def test_pieces_named():
    names, _ = macroreview.node_names(lines())
    assert names["master_p"] == ["VSS__1"] and names["master_n"] == ["VSS__2"]
    assert names["sink_p"] == ["VSS__3"] and names["sink_n"] == ["VSS__4"]
    assert names["load"] == ["VDD__1", "VDD__2"]


def test_figures_from_voltages():
    names, _ = macroreview.node_names(lines())
    v = {"vdd": 1.2, "xdut.vss__1": 0.001, "xdut.vss__2": 0.002, "xdut.vss__3": 0.0015,
         "xdut.vss__4": 0.0012, "xdut.vdd__1": 1.195, "xdut.vdd__2": 1.19}
    out = dict(macroreview.figures(v, names))
    assert out["vss_diff_p_mv"] == pytest.approx(0.5)
    assert out["vss_diff_n_mv"] == pytest.approx(-0.8)
    assert out["vss_diff_mv"] == pytest.approx(0.8)
    assert out["vdd_drop_mv"] == pytest.approx(10.0)


def test_printed_voltages_read():
    text = "v(vdd) = 1.200000e+00\nv(xdut.vss__1) = 1.0e-03\n"
    assert macroreview.voltages(text) == {"vdd": 1.2, "xdut.vss__1": 0.001}


def test_leaf_probes_flattened():
    line = ".nodeset v(xdut.xagc.fb)=0 v(xdut.xagc.fq)={vdd} v(vdd)=1"
    assert macroreview.flat_names(line) == ".nodeset v(xdut.xagc_fb)=0 v(xdut.xagc_fq)={vdd} v(vdd)=1"


def test_garbled_fails():
    ls = macroreview.netlist_lines(CASES / "garbled.spice")[1]
    with pytest.raises(DeckError):
        macroreview.rail(ls, macroreview.devices(ls))


def test_open_rail_fails():
    edges = [("a", "b", 1.0), ("c", "d", 1.0)]
    with pytest.raises(DeckError):
        macroreview.resistance(edges, ["a"], ["d"])


def test_no_netlist_fails(tmp_path, capsys):
    assert macroreview.main([str(ROOT_TEMPLATE), "--header", str(tmp_path / "h"), "--netlist",
                             str(tmp_path / "n"), "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")


ROOT_TEMPLATE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "macro_op.sp"
