"""The wires between blocks read from an extraction, on a two-block top with known capacitors."""
import pathlib

from daulux import wirecap

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "wirecap"


def run(macro="macro.spice"):
    return wirecap.main([str(CASES / macro), str(CASES / "top.sp"), str(CASES / "est.sp"),
                         "--leaves", str(CASES)])


def test_known_wires():
    rows = wirecap.table(CASES / "macro.spice", CASES / "top.sp", CASES / "est.sp", CASES)
    # a: 7 + 1 in the macro; in the leaves xa's q (1) and xb's p (none)
    total, leaves, wire, estimate = rows["a"]
    assert round(total, 6) == 8.0 and round(leaves, 6) == 1.0 and round(wire, 6) == 7.0
    assert round(estimate, 6) == 5.0
    # b: 1 + 3.5 in the macro; xa's r (0.5) and xb's q (1)
    total, leaves, wire, estimate = rows["b"]
    assert round(total, 6) == 4.5 and round(leaves, 6) == 1.5 and round(wire, 6) == 3.0


def test_table_printed(capsys):
    assert run() == 0
    out = capsys.readouterr().out
    assert "| a | 8.00 | 1.00 | 7.00 | 5 | over |" in out
    assert "| b | 4.50 | 1.50 | 3.00 | 5 | within |" in out


def test_garbled_and_missing_fail(capsys):
    assert run("garbled.spice") == 1
    assert capsys.readouterr().out.startswith("Error:")
    assert run("none.spice") == 1


def test_leaf_with_wire_resistance_refused(tmp_path, capsys):
    for name in ("macro.spice", "top.sp", "est.sp"):
        (tmp_path / name).write_text((CASES / name).read_text())
    text = (CASES / "blk.spice").read_text().replace(".ends", "Rw0 q q__1 2.5\n.ends")
    (tmp_path / "blk.spice").write_text(text)
    assert wirecap.main([str(tmp_path / "macro.spice"), str(tmp_path / "top.sp"),
                         str(tmp_path / "est.sp"), "--leaves", str(tmp_path)]) == 1
    assert "wire resistors" in capsys.readouterr().out


def test_floating_net_tie_is_no_wire(tmp_path):
    for name in ("macro.spice", "top.sp", "est.sp"):
        (tmp_path / name).write_text((CASES / name).read_text())
    text = (CASES / "blk.spice").read_text().replace(".ends", "Rfloat0 net_0_1 0 1e15\n.ends")
    (tmp_path / "blk.spice").write_text(text)
    rows = wirecap.table(tmp_path / "macro.spice", tmp_path / "top.sp", tmp_path / "est.sp",
                         tmp_path)
    assert round(rows["a"][0], 6) == 8.0
