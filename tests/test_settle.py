import pathlib
import subprocess
import sys

import numpy as np
import pytest

from daulux import settle

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIME = np.linspace(0, 30e-6, 3001)
RAMP = 1e-6
LEVEL = 0.9


def exponential(tau=2e-6, start=0.2):
    return np.where(TIME < RAMP, start, start * np.exp(-(TIME - RAMP) / tau))


def write_run(folder, diff, op_shift=0.0):
    (folder / "run.log").write_bytes((CASES / "opcheck_good_tran.log").read_bytes())
    for name in settle.RANGES:
        rows = np.column_stack([TIME, LEVEL + diff / 2, LEVEL - diff / 2])
        np.savetxt(folder / f"startup_{name}.txt", rows, header="time v(outp) v(outn)", comments="")
        op = [[1.2, LEVEL + diff[-1] / 2 + op_shift, LEVEL - diff[-1] / 2]]
        np.savetxt(folder / f"startup_op_{name}.txt", op, header="supply_source v(outp) v(outn)", comments="")


def post(folder):
    return subprocess.run([sys.executable, "-m", "daulux.settle", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_exponential_known_answer():
    # 0.2 exp(-t / 2 us) falls to the 15 mV band after 2 us ln(0.2 / 0.015)
    found = settle.settle_time(TIME, exponential())
    assert found == pytest.approx(2e-6 * np.log(0.2 / 0.015), abs=2 * (TIME[1] - TIME[0]))


def test_late_excursion_counts():
    diff = exponential()
    diff[(TIME > 18e-6) & (TIME < 18.5e-6)] += 0.05
    assert settle.settle_time(TIME, diff) == pytest.approx(17.5e-6, abs=0.02e-6)


def test_never_settled_reads_large():
    diff = 0.1 * np.sin(2 * np.pi * TIME / 3e-6)
    assert settle.settle_time(TIME, diff) > 28e-6


def test_within_band_from_the_ramp_end_is_zero():
    assert settle.settle_time(TIME, exponential(tau=0.1e-6, start=0.01)) == 0


def test_run_shorter_than_ramp_fails():
    with pytest.raises(settle.SettleError):
        settle.settle_time(TIME[TIME < 0.5e-6], exponential()[TIME < 0.5e-6])


def test_post_prints_three_figures(tmp_path):
    write_run(tmp_path, exponential())
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    found = figures(done.stdout)
    assert set(found) == {"settle_fast_us", "settle_slow_us", "settle_us"}
    assert found["settle_us"] == pytest.approx(2 * np.log(0.2 / 0.015), abs=0.02)


def test_end_away_from_operating_point_reads_whole_run(tmp_path):
    write_run(tmp_path, np.zeros_like(TIME), op_shift=0.3)
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["settle_us"] == pytest.approx(29, abs=0.01)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, exponential())
    (tmp_path / "startup_slow.txt").unlink()
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error: cannot read")


def test_fallback_log_fails(tmp_path):
    write_run(tmp_path, exponential())
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_fallback.log").read_bytes())
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:")
