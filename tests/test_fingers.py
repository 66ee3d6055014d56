import pathlib
import subprocess
import sys

import pytest

from daulux.fingers import FingersError, merge, value

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv" in line}


def test_fingers_merged():
    text, fingers, instances = merge((CASES / "fingers_leaf.spice").read_text())
    assert (fingers, instances) == (7, 3)
    merged = devices(text)
    assert sorted(merged) == ["X0", "X2", "X4"]
    # X1 was drawn the other way round: its source junction joins X0's drain side
    words = dict(word.split("=") for word in merged["X0"][6:])
    assert value(words["w"]) == pytest.approx(8e-6) and words["ng"] == "2"
    assert value(words["ad"]) == pytest.approx(2e-12)
    assert value(words["as"]) == pytest.approx(1e-12)
    assert words["pre_layout"] == "0"
    tail = dict(word.split("=") for word in merged["X4"][6:])
    assert tail["ng"] == "3" and value(tail["w"]) == pytest.approx(6e-6)
    # the capacitor and the wiring capacitance stay as they are
    assert "X7 outp outn cap_cmim l=5u w=5u" in text and "C0 outp vss 2.5f" in text


def test_fingers_kept():
    text, fingers, instances = merge((CASES / "fingers_leaf.spice").read_text(), {"inp", "inn"})
    assert (fingers, instances) == (7, 5)
    assert sorted(devices(text)) == ["X0", "X1", "X2", "X3", "X4"]


@pytest.mark.parametrize("name, keep, words", [
    ("fingers_ng.spice", set(), "already more than one finger"),
    ("fingers_leaf.spice", {"nokeep"}, "no gate on nokeep"),
])
def test_fingers_refused(name, keep, words):
    with pytest.raises(FingersError, match=words):
        merge((CASES / name).read_text(), keep)


def test_fingers_no_subcircuit():
    with pytest.raises(FingersError, match="no subcircuit"):
        merge("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "daulux.fingers", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_fingers_command(tmp_path):
    result = run(str(CASES / "fingers_leaf.spice"), str(tmp_path / "out.spice"), "--keep", "inp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "7 fingers as 4 instances" in result.stdout
    assert (tmp_path / "out.spice").read_text().count("sg13_lv_nmos") == 4


def test_fingers_command_missing(tmp_path):
    result = run(str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"))
    assert result.returncode == 1 and result.stdout.startswith("Error: cannot read")
