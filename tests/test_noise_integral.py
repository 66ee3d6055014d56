import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from daulux import noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_resistor")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / "noise_resistor.sp")], cwd=folder,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done.stdout


def test_average_is_resistor_noise(resistor_run):
    _, log = resistor_run
    ohms = float(re.search(r"(?m)^\.param r=(\d+)k$", (CASES / "noise_resistor.sp").read_text())[1]) * 1e3
    found = re.findall(r"(?m)^in_avg_pa = (\S+)$", log)
    assert len(found) == 1, log
    assert float(found[0]) == pytest.approx(1e12 * math.sqrt(4 * BOLTZMANN * KELVIN / ohms), rel=0.01)


def test_resistor_holds_all_noise(resistor_run):
    folder, _ = resistor_run
    shares = noise.shares(noise.read_raw(folder / noise.TOTALS))
    assert list(shares) == ["rtest"]
    assert shares["rtest"] == pytest.approx(100, rel=1e-6)


def test_post_prints_shares_as_text(resistor_run):
    folder, _ = resistor_run
    done = subprocess.run([sys.executable, "-m", "daulux.noise", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert "100.000 % rtest" in done.stdout
    assert "=" not in done.stdout


def test_osdi_shares_add_sources_not_device_totals():
    shares = noise.shares(noise.read_raw(CASES / "noise_totals_osdi.raw"))
    assert list(shares) == ["n.x1.xm1.nsg13_lv_nmos", "n.x1.xrl.nr1"]
    assert sum(shares.values()) == pytest.approx(100, rel=1e-6)
    assert shares["n.x1.xm1.nsg13_lv_nmos"] == pytest.approx(63.795, abs=1e-3)


def test_missing_totals_fail(tmp_path):
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_good.log").read_bytes())
    done = subprocess.run([sys.executable, "-m", "daulux.noise", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.startswith("Error: cannot read")
