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
# a restart's supply: settled, off from 3 us to 8 us, back at 9 us; its run lasts 39 us
RESTART_TIME = np.linspace(0, 39e-6, 3901)
RETURN = 9e-6


def exponential(tau=2e-6, start=0.2, time=TIME, ramp=RAMP):
    return np.where(time < ramp, start, start * np.exp(-(time - ramp) / tau))


def fresh_supply(time=TIME):
    return np.clip(time / RAMP, 0, 1) * 1.2


def restart_supply(time=RESTART_TIME):
    return 1.2 * np.clip(np.maximum(3e-6 - time, time - 8e-6) / RAMP, 0, 1)


def write_wave(path, time, diff, supply):
    rows = np.column_stack([time, LEVEL + diff / 2, LEVEL - diff / 2, supply])
    np.savetxt(path, rows, header="time v(outp) v(outn) v(supply_source)", comments="")


# every range's fresh start is diff; every restart settles as restart (1 us at 0.2 V by default)
def write_run(folder, diff, op_shift=0.0, restart=None):
    if restart is None:
        restart = exponential(tau=1e-6, time=RESTART_TIME, ramp=RETURN)
    (folder / "run.log").write_bytes((CASES / "opcheck_good_tran.log").read_bytes())
    for name in settle.RANGES:
        write_wave(folder / f"startup_{name}.txt", TIME, diff, fresh_supply())
        for run in settle.RESTARTS:
            write_wave(folder / f"startup_{name}_{run}.txt", RESTART_TIME, restart, restart_supply())
        op = [[1.2, LEVEL + diff[-1] / 2 + op_shift, LEVEL - diff[-1] / 2]]
        np.savetxt(folder / f"startup_op_{name}.txt", op, header="supply_source v(outp) v(outn)", comments="")


# the start-up bench's post; restarts=False is startup_bright's, fresh starts alone
def post(folder, restarts=True):
    flags = [word for run in settle.RESTARTS for word in ("--restart", run)] if restarts else []
    return subprocess.run([sys.executable, "-m", "daulux.settle", "--dir", str(folder), *flags], cwd=ROOT,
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


def test_ramp_end_is_the_last_return_to_the_final_supply():
    assert settle.ramp_end(TIME, fresh_supply(), "fresh") == pytest.approx(RAMP, abs=0.011e-6)
    assert settle.ramp_end(RESTART_TIME, restart_supply(), "restart") == pytest.approx(RETURN, abs=0.011e-6)


def test_supply_that_never_returns_fails():
    with pytest.raises(settle.SettleError):
        settle.ramp_end(RESTART_TIME, np.where(RESTART_TIME < 3e-6, 1.2, 0.0), "off")


def test_post_prints_each_run_and_the_worst(tmp_path):
    write_run(tmp_path, exponential())
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    found = figures(done.stdout)
    assert set(found) == {"settle_fast_us", "settle_slow_us", "restart_us", "settle_us"} | {
        f"restart_{run}_{name}_us" for run in settle.RESTARTS for name in settle.RANGES}
    assert found["settle_fast_us"] == pytest.approx(2 * np.log(0.2 / 0.015), abs=0.02)
    # a restart reads from the end of the supply's return at 9 us, not from the run's start
    assert found["restart_us"] == pytest.approx(np.log(0.2 / 0.015), abs=0.02)
    assert found["settle_us"] == found["settle_fast_us"]


def test_fresh_starts_alone_print_three_figures(tmp_path):
    write_run(tmp_path, exponential(), restart=exponential(tau=6e-6, time=RESTART_TIME, ramp=RETURN))
    done = post(tmp_path, restarts=False)
    assert done.returncode == 0, done.stdout
    found = figures(done.stdout)
    assert set(found) == {"settle_fast_us", "settle_slow_us", "settle_us"}
    assert found["settle_us"] == pytest.approx(2 * np.log(0.2 / 0.015), abs=0.02)


def test_slow_restart_is_the_start_up_figure(tmp_path):
    write_run(tmp_path, exponential(), restart=exponential(tau=6e-6, time=RESTART_TIME, ramp=RETURN))
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    found = figures(done.stdout)
    # the band is about the run's last value, 0.2 exp(-30 / 6) at 30 us past the return
    assert found["restart_us"] == pytest.approx(6 * np.log(0.2 / (0.015 + 0.2 * np.exp(-5))), abs=0.02)
    assert found["settle_us"] == found["restart_us"]


def test_restart_away_from_operating_point_reads_its_whole_run(tmp_path):
    write_run(tmp_path, exponential(), restart=np.full_like(RESTART_TIME, 0.1))
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert "start-up fast off5: the outputs end" in done.stdout
    assert figures(done.stdout)["restart_us"] == pytest.approx(30, abs=0.01)


def test_end_away_from_operating_point_reads_whole_run(tmp_path):
    write_run(tmp_path, np.zeros_like(TIME), op_shift=0.3)
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    found = figures(done.stdout)
    # the fresh run, 30 us from 1 us; the restarts, 30 us from their return at 9 us
    assert found["settle_fast_us"] == pytest.approx(29, abs=0.01)
    assert found["restart_us"] == pytest.approx(30, abs=0.01)


# a fresh start's table, or a restart's
@pytest.mark.parametrize("missing", ["startup_slow.txt", "startup_slow_off100.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, exponential())
    (tmp_path / missing).unlink()
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error: cannot read")


def test_run_without_supply_column_fails(tmp_path):
    write_run(tmp_path, exponential())
    rows = np.column_stack([TIME, LEVEL + exponential() / 2, LEVEL - exponential() / 2])
    np.savetxt(tmp_path / "startup_fast.txt", rows, header="time v(outp) v(outn)", comments="")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "no column v(supply_source)" in done.stdout


def test_fallback_log_fails(tmp_path):
    write_run(tmp_path, exponential())
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_fallback.log").read_bytes())
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:")
