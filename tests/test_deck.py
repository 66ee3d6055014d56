"""The deck runner, the parts that the command benches share, and the operating-point review's
device walk, on small known circuits."""
import argparse
import pathlib
import re
import subprocess
import sys

import pytest

from daulux import deck
from daulux.opreview import mos_paths, shortfall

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


# the parts that the command benches share, each on an input with a known answer

@pytest.mark.parametrize("text, value", [
    ("1.5meg", 1.5e6), ("1MEG", 1e6), ("1m", 1e-3), ("10k", 1e4), ("-2.5m", -2.5e-3),
    ("3u", 3e-6), ("4.7pF", 4.7e-12), ("2e-3", 2e-3), ("-7.25e+2", -725.0), (" 5n ", 5e-9),
])
def test_spice_number(text, value):
    assert deck.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "k1", "1 k", "--1"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(deck.DeckError, match="is not a number"):
        deck.spice_number(text)


def test_printed_values_are_read_by_name():
    stdout = "gin_ms = 18.3786\nf1_ghz = -6.8e-01\nnote = abc\nv(in) = 0.4\n  pm = 3\n"
    assert deck.VALUE.findall(stdout) == [("gin_ms", "18.3786"), ("f1_ghz", "-6.8e-01")]


def test_continuation_comments_and_spaced_equals():
    lines = deck.logical_lines("xr a b\n+ rppd w = 2u   $ note\n+l=7.7u\n* c\n")
    assert lines == ["xr a b rppd w = 2u   $ note l=7.7u", "* c"]
    assert deck.code_tokens("xr a b rppd w = 2u $ note") == ["xr", "a", "b", "rppd", "w=2u"]
    assert deck.code_tokens("xr a b rppd w=2u ; note") == ["xr", "a", "b", "rppd", "w=2u"]


@pytest.mark.parametrize("line, target, nodes", [
    ("xm1 d g s b sg13_lv_nmos w=1u l=0.13u", "sg13_lv_nmos", ["d", "g", "s", "b"]),
    ("xl1 a b 0 Leaf params: n=2", "leaf", ["a", "b", "0"]),
    ("xlone a", None, []),
])
def test_instance_target(line, target, nodes):
    assert deck.instance_target(deck.code_tokens(line)) == (target, nodes)


def test_instance_paths_of_a_known_tree():
    text = (CASES / "deck_cells.sp").read_text() + "\nxdut a b tree\nxtop a b divider\n"
    assert deck.subckt_names(text) == {"divider", "leaf", "tree"}
    assert deck.instance_paths(text, "leaf") == ["xdut.xl1", "xdut.xl2"]
    assert deck.instance_paths(text, "divider") == ["xtop"]
    assert deck.instance_paths(text, "ideal_nmos") == ["xdut.xl1.xm1", "xdut.xl2.xm1", "xdut.xm3"]
    assert deck.instance_paths(text, "nowhere") == []


def write_tree(tmp_path, body):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "load.inc").write_text("rload out 0 1k\n.include more.inc\n")
    (tmp_path / "parts" / "more.inc").write_text("cload out 0 1p\n")
    template = tmp_path / "bench.sp"
    template.write_text(body)
    return template


def test_expand_inlines_includes_and_drops_the_cells_copies(tmp_path):
    template = write_tree(tmp_path, "\n".join([
        "title line", ".lib models.lib tt", ".include parts/load.inc",
        ".include $ROOT/parts/more.inc", ".subckt divider top mid", "rup top mid 3k",
        ".subckt inner a", ".ends", ".ends", "xdut top mid divider", ".end", ""]))
    text = deck.expand(template, tmp_path, {"divider"})
    assert text.splitlines() == ["rload out 0 1k", "cload out 0 1p", "cload out 0 1p",
                                 "xdut top mid divider"]


def test_expand_keeps_a_control_block_only_when_asked(tmp_path):
    template = write_tree(tmp_path, "title\n.control\nop\n.endc\n")
    with pytest.raises(deck.DeckError, match="has a .control block"):
        deck.expand(template, tmp_path, set())
    assert deck.expand(template, tmp_path, set(), control=True).splitlines() == [
        ".control", "op", ".endc"]


@pytest.mark.parametrize("body, words", [
    ("title\n.include parts/none.inc\n", "not found"),
    ("title\n.include bench.sp\n", "nest too deep"),
])
def test_expand_refuses(tmp_path, body, words):
    template = write_tree(tmp_path, body)
    with pytest.raises(deck.DeckError, match=words):
        deck.expand(template, tmp_path, set())


def test_included_puts_the_header_and_cells_first(tmp_path):
    lines = deck.included(CASES / "deck_divider.sp", CASES / "loopgain_header.sp",
                          CASES / "deck_cells.sp", root=ROOT)
    assert lines[0] == f".include {CASES / 'loopgain_header.sp'}"
    assert lines[1] == f".include {CASES / 'deck_cells.sp'}"
    assert "xdut top mid divider" in lines[2] and "print mid_v" in lines[2]


def test_run_ngspice_returns_the_output_and_keeps_the_log(tmp_path):
    source = tmp_path / "divider.sp"
    source.write_text("divider\nvtop top 0 dc 2\nrup top mid 1k\nrdown mid 0 3k\n"
                      ".control\nop\nprint v(mid)\n.endc\n.end\n")
    stdout = deck.run_ngspice(source, minutes=1)
    found = re.findall(rf"^v\(mid\) = ({deck.NUMBER})", stdout, re.MULTILINE)
    assert [float(value) for value in found] == [pytest.approx(1.5, rel=1e-9)]
    assert "v(mid)" in (tmp_path / "divider.log").read_text()


def test_run_ngspice_refuses_an_error(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text((CASES / "deck_broken.sp").read_text().replace(
        "xdut top mid divider", "rdut top 0 1k"))
    with pytest.raises(deck.DeckError, match="ngspice"):
        deck.run_ngspice(source, minutes=1)
    assert (tmp_path / "broken.log").is_file()


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "singular matrix:  check node a", "Transient op started"])
def test_check_log_refuses_failures(line):
    with pytest.raises(deck.DeckError, match="ngspice: "):
        deck.check_log(f"Circuit: x\n{line}\nmore\n")


def test_check_log_takes_a_singular_step_that_gmin_stepping_resolved():
    deck.check_log("Warning: singular matrix:  check nodes a and b\n\nNote: Starting dynamic gmin "
                   "stepping\nNote: Dynamic gmin stepping completed\nmid = 2.5e-01\n")


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check nodes a and b\n\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n",
    "Warning: singular matrix:  check nodes a and b\nmid = 2.5e-01\n",
    "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node c\n",
])
def test_check_log_refuses_a_singular_matrix_left_standing(text):
    with pytest.raises(deck.DeckError, match="singular"):
        deck.check_log(text)


def test_check_log_passes_a_clean_log():
    deck.check_log("Circuit: x\nNo. of Data Rows : 1\nmid = 2.5e-01\n")


def test_report_prints_six_digits_or_the_error(capsys):
    printed = []
    assert deck.report(lambda: [("a", 1234567.0), ("b", -0.5)], printed.append) == 0
    assert printed == ["a = 1.23457e+06", "b = -0.5"]

    def failing():
        raise deck.DeckError("no signal")

    capsys.readouterr()
    assert deck.report(failing, printed.append) == 1
    assert capsys.readouterr().out == "Error: no signal\n"
    assert len(printed) == 2


def test_require_needs_every_path(tmp_path):
    options = argparse.Namespace(header=CASES / "loopgain_header.sp",
                                 netlist=CASES / "deck_cells.sp", dir=None)
    with pytest.raises(deck.DeckError, match="no --dir and no SIGNOFF_DIR"):
        deck.require(options)
    options.dir = tmp_path / "work"
    with pytest.raises(deck.DeckError, match="not found"):
        deck.require(options, tmp_path / "none.sp")
    deck.require(options, CASES / "deck_divider.sp")
    assert options.dir.is_dir() and options.dir.is_absolute()


# review margin: VDS over VDSAT + 50 mV, either sign convention
@pytest.mark.parametrize("vds, vdsat, ids, left", [
    (0.30, 0.20, 1e-4, 0.05),
    (0.20, 0.30, 1e-4, -0.15),
    (-0.30, -0.20, -1e-4, 0.05),
    (0.24, 0.20, 1e-4, -0.01),
])
def test_shortfall(vds, vdsat, ids, left):
    assert shortfall(vds, vdsat, ids) == pytest.approx(left, abs=1e-12)


def test_shortfall_skips_an_idle_dummy():
    assert shortfall(0.0, 0.1, 1e-12) is None
    assert shortfall(0.0, 0.1, 1e-6) == pytest.approx(-0.15)
