"""Loop gain by double injection on small circuits whose return ratio is known by hand.

The cells are in tests/cases/loopgain_cells.sp: a two-pole loop, a loop whose break sees a
finite impedance on both sides (where voltage injection alone reads wrong), and a
differential loop with a different common-mode gain.
"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from daulux.loopgain import Break, LoopError, margins, parse_break, rewrite_cells

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICE = "ideal_nmos|loaded_nmos"


def run(tmp_path, bench, *args):
    command = [sys.executable, "-m", "daulux.loopgain", str(CASES / bench), *args,
               "--header", str(CASES / "loopgain_header.sp"),
               "--netlist", str(CASES / "loopgain_cells.sp"),
               "--dir", str(tmp_path), "--device", DEVICE, "--root", str(ROOT)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("Error"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def two_pole_margin(gain, f2):
    frequency = np.logspace(3, 12, 200001)
    ratio = gain / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / f2))
    index = np.nonzero(np.abs(ratio) < 1)[0][0]
    return 180 + math.degrees(np.angle(ratio[index]))


def test_one_pole_loop(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1")
    assert done.returncode == 0, done.stdout
    assert figures["l0"] == pytest.approx(100, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(100, 1e15), abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(100, rel=0.01)


def test_second_pole_takes_margin(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1", "--param", "f2=30meg")
    assert done.returncode == 0, done.stdout
    expected = two_pole_margin(100, 30e6)
    assert 10 < expected < 40
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)


def test_reversed_loop_reads_minus_90(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1", "--param", "fbsign=-1")
    assert done.returncode == 0, done.stdout
    assert figures["pm_deg"] == pytest.approx(-90, abs=1.5)


def test_loaded_break_needs_both_injections(tmp_path):
    # T = 50 / (1 + jf/10 MHz): crossing at 499.9 MHz, phase -88.85 deg
    done, figures = run(tmp_path, "loopgain_bench.sp", "loaded:inp:1")
    assert done.returncode == 0, done.stdout
    assert figures["l0"] == pytest.approx(50, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(91.15, abs=0.3)
    assert figures["ugf_mhz"] == pytest.approx(499.9, rel=0.01)


def test_differential_and_common_mode(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "diffloop:inp:1", "diffloop:inn:-1", "--cm")
    assert done.returncode == 0, done.stdout
    assert figures["l0"] == pytest.approx(25, rel=1e-3)
    assert figures["l0_cm"] == pytest.approx(75, rel=1e-3)


@pytest.mark.parametrize("values, labels", [("1e15,30meg", "a,b"), ("30meg,1e15", "b,a")])
def test_worst_setting_in_either_order(tmp_path, values, labels):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1",
                        "--param", f"f2={values}", "--label", labels)
    assert done.returncode == 0, done.stdout
    assert figures["pm_a_deg"] > 80
    assert figures["pm_b_deg"] < 40
    assert figures["pm_deg"] == figures["pm_b_deg"]


def test_no_crossing_reads_180(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1", "--param", "gain=0.5")
    assert done.returncode == 0, done.stdout
    assert figures["pm_deg"] == 180
    assert figures["no_crossing"] == 1


def test_forward_gain_and_op_values(tmp_path):
    done, figures = run(tmp_path, "loopgain_bench.sp", "twopole:out:1", "--at", "t10k=10k",
                        "--gain", "a=xdut.xtwo.first,0", "--op", "twice=2*50")
    assert done.returncode == 0, done.stdout
    assert figures["a_t10k"] == pytest.approx(100, rel=2e-4)
    # the 1 Mohm load on out divides the 1 kohm source: T = 100 x 1M / (1M + 1k)
    assert figures["t10k"] == pytest.approx(100 * 1e6 / (1e6 + 1e3), rel=2e-4)
    assert figures["twice"] == 100


def test_relative_include(tmp_path):
    done, figures = run(tmp_path, "loopgain_relative.sp", "twopole:out:1")
    assert done.returncode == 0, done.stdout
    assert figures["l0"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("bench, args, words", [
    ("loopgain_broken.sp", ["twopole:out:1"], "ngspice"),
    ("loopgain_short.sp", ["twopole:out:1"], "extend the .ac sweep"),
    ("loopgain_bench.sp", ["twopole:nowhere:1"], "no device in twopole"),
    ("loopgain_bench.sp", ["nocell:out:1"], "no subcircuit nocell"),
    ("loopgain_bench.sp", ["twopole:out"], "CELL:NET:SIGN"),
    ("loopgain_bench.sp", ["twopole:out:2"], "+1 or -1"),
    ("loopgain_missing.sp", ["twopole:out:1"], "not found"),
])
def test_refused(tmp_path, bench, args, words):
    done, _ = run(tmp_path, bench, *args)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:") and words in done.stdout


def test_margin_of_a_known_ratio():
    frequency = np.logspace(3, 10, 2001)
    ratio = 10 / (1 + 1j * frequency / 1e6) ** 2
    figures = margins(frequency, ratio)
    expected = 180 - 2 * math.degrees(math.atan(math.sqrt(9)))
    assert figures["pm"] == pytest.approx(expected, abs=0.2)


def test_rewrite_cuts_only_the_named_gates():
    text = (CASES / "loopgain_cells.sp").read_text()
    cut = rewrite_cells(text, [Break("twopole", "out", 1)], DEVICE)
    assert "xm1 first out_break 0 0 ideal_nmos" in cut
    assert "vbreak_out out_break out" in cut
    assert "xm1 first inp 0 0 loaded_nmos" in cut


def test_parse_break():
    assert parse_break("ACG:sgp:-1") == Break("acg", "sgp", -1)
    with pytest.raises(LoopError):
        parse_break("acg::1")


def test_dc_open_copy_drives_the_gates_with_the_breaks_mean():
    # the operating point for the small-signal runs: open to the breaks' difference only.
    # A latching reversed loop is not built among these cases; the planted DC-loop fault is.
    text = (CASES / "loopgain_cells.sp").read_text()
    cut = rewrite_cells(text, [Break("diffloop", "inp", 1), Break("diffloop", "inn", -1)],
                        DEVICE, dc_open=True)
    assert "bbreak_inp inp_break 0 v=(v(inp) + v(inn))/2" in cut
    assert "bbreak_inn inn_break 0 v=(v(inp) + v(inn))/2" in cut
    assert "vbreak_" not in cut and "ibreak_" not in cut
