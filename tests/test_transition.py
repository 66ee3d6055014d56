"""The transition post on made-up runs whose attack, release, errors and input are known.

Each range's runs are written as benches/transition.sp writes them: the timeline as ngspice
prints it (tests/cases/transition_timeline.txt is one), and wrdata files of time, v(outp),
v(outn), v(in), i(vm1s) and vagc. vagc moves as an exponential of known time constant, so its
settling (10% band) reads tau ln 10 and the release (90% of the way) tau ln 10 too; V(IN) leaves
its band at a known time after the step, so the attack reads that time and one 20 ns sample.
"""
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from daulux import prbs, transition

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP, SETTLE, HOLD, FALL = 1e-6, 20e-6, 15e-6, 200e-6
LOW, HIGH = 0.03, 0.45
RATES = {"fast": 2.5e9, "slow": 1.25e9}
FILE = {"fast": 62.4e-9, "slow": 122.8e-9}
HEADER = "time v(outp) v(outn) v(in) i(vm1s) v(xdut.xagc.vagc)"


def bits_wave(time, start, rate, amplitude, polarity=1):
    """+-amplitude per bit of the pattern file that starts at start, 0 before its bits."""
    bit = 1 / rate
    index = np.floor((time - start - prbs.LEAD_TIME) / bit).astype(int)
    pattern = prbs.pattern()
    inside = (index >= 0) & (index < pattern.size)
    levels = np.where(pattern[np.clip(index, 0, pattern.size - 1)] > 0, 1.0, -1.0)
    return np.where(inside, polarity * amplitude * levels, 0.0)


def run_file(path, time, diff, vin, m1, vagc):
    rows = np.column_stack([time, 0.9 + diff / 2, 0.9 - diff / 2, vin, m1, vagc])
    np.savetxt(path, rows, header=HEADER, comments="")


def grid(stop, data_start, data_stop, rate):
    # coarse away from the data, 1/16 bit while it runs, off the bit edges
    coarse = np.arange(0, stop, 20e-9)
    fine = np.arange(data_start, data_stop, 1 / rate / 16) + 1 / rate / 32
    return np.unique(np.concatenate([coarse, fine, [stop]]))


def write_range(folder, name, tau_attack=1e-6, tau_release=30e-6, amplitude=0.1,
                polarity=1, vin_peak=3.7, vin_dip=0.25, m1_dip=40e-6, vin_spike=0.5e-6,
                vin_held=0.0):
    rate = RATES[name]
    (folder / f"transition_{name}.txt").write_text(
        f"const.t_step = {STEP}\nconst.t_settle = {SETTLE}\nconst.t_hold = {HOLD}\n"
        f"const.t_file = {FILE[name]}\nconst.t_fall = {FALL}\n"
        f"op2.vagc_low = {LOW}\nop2.vagc_high = {HIGH}\n")
    first, last = transition.counted_span(0, rate)
    for run, start, stop in (("up", STEP + SETTLE, STEP + SETTLE + FILE[name] - 0.4e-9),
                             ("release", STEP + HOLD, STEP + HOLD + FILE[name] - 0.4e-9)):
        time = grid(stop, start, stop, rate)
        diff = bits_wave(time, start, rate, amplitude, polarity)
        counted = (time >= start + first) & (time <= start + last)
        # V(IN) 0.3 V with a dip inside the counted bits and a larger one after them
        vin = np.full(time.size, 0.3)
        vin[np.flatnonzero(counted)[100]] -= vin_dip
        vin[np.flatnonzero(time > start + last)[2]] -= 0.2
        m1 = np.full(time.size, 300e-6)
        m1[np.flatnonzero(counted)[200]] -= m1_dip
        if run == "up":
            after = np.clip(time - STEP, 0, None)
            vagc = np.where(time < STEP, LOW, HIGH - (HIGH - LOW) * np.exp(-after / tau_attack))
            # the step's spike on IN (held from vin_spike to vin_held after the step, on the
            # 20 ns grid) and M1's cut-off, before the data
            held = (time >= STEP + vin_spike) & (time <= STEP + max(vin_spike, vin_held))
            held[np.searchsorted(time, STEP + vin_spike)] = True
            vin[held] = vin_peak
            m1[np.searchsorted(time, STEP + 0.5e-6)] = -13e-6
        else:
            vagc = np.full(time.size, HIGH)
        run_file(folder / f"transition_{run}_{name}.txt", time, diff, vin, m1, vagc)
    time = np.arange(0, STEP + FALL, 50e-9)
    after = np.clip(time - STEP, 0, None)
    vagc = np.where(time < STEP, HIGH, LOW + (HIGH - LOW) * np.exp(-after / tau_release))
    run_file(folder / f"transition_fall_{name}.txt", time, np.zeros(time.size),
             np.full(time.size, 0.3), np.full(time.size, 300e-6), vagc)


def write_runs(folder, fast=None, slow=None):
    (folder / "run.log").write_bytes((CASES / "opcheck_good_tran.log").read_bytes())
    write_range(folder, "fast", **(fast or {}))
    write_range(folder, "slow", **(slow or {}))


def post(folder, signoff_range=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_RANGE"}
    if signoff_range is not None:
        env["SIGNOFF_RANGE"] = signoff_range
    done = subprocess.run([sys.executable, "-m", "daulux.transition", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_attack_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    vagc = np.where(time < 1e-6, LOW, HIGH - (HIGH - LOW) * np.exp(-(time - 1e-6) / 2e-6))
    found = transition.attack_time(time, vagc, 1e-6, 20e-6, HIGH, HIGH - LOW)
    assert found == pytest.approx(2e-6 * math.log(10), abs=2e-9)


def test_attack_counts_a_late_excursion_and_reads_unsettled_as_the_span():
    time = np.linspace(0, 20e-6, 20001)
    vagc = np.where(time < 1e-6, LOW, HIGH - (HIGH - LOW) * np.exp(-(time - 1e-6) / 0.5e-6))
    vagc[(time > 9e-6) & (time < 9.5e-6)] += 0.1
    assert transition.attack_time(time, vagc, 1e-6, 20e-6, HIGH, HIGH - LOW) == pytest.approx(
        8.5e-6, abs=2e-9)
    # overshoot above the band counts as much as lagging below it
    vagc = np.where(time < 1e-6, LOW, HIGH + 0.2)
    assert transition.attack_time(time, vagc, 1e-6, 20e-6, HIGH, HIGH - LOW) == 19e-6


def test_release_either_way():
    time = np.linspace(0, 300e-6, 30001)
    falling = np.where(time < 1e-6, HIGH, LOW + (HIGH - LOW) * np.exp(-(time - 1e-6) / 40e-6))
    assert transition.release_time(time, falling, 1e-6, LOW) == pytest.approx(
        40e-6 * math.log(10), rel=1e-4)
    rising = HIGH + LOW - falling
    assert transition.release_time(time, rising, 1e-6, HIGH) == pytest.approx(
        40e-6 * math.log(10), rel=1e-4)


def test_release_never_reached_reads_the_run():
    time = np.linspace(0, 100e-6, 1001)
    vagc = np.where(time < 1e-6, HIGH, LOW + (HIGH - LOW) * np.exp(-(time - 1e-6) / 80e-6))
    assert transition.release_time(time, vagc, 1e-6, LOW) == pytest.approx(99e-6)


def test_counted_span():
    assert transition.counted_span(21e-6, 2.5e9) == pytest.approx((21e-6 + 8.4e-9, 21e-6 + 59.2e-9))
    assert transition.counted_span(0, 1.25e9) == pytest.approx((14.8e-9, 116.4e-9))


def test_timeline_as_ngspice_prints_it():
    found = transition.read_timeline(CASES / "transition_timeline.txt")
    assert (found["t_step"], found["t_settle"], found["t_hold"]) == (1e-6, 20e-6, 15e-6)
    assert (found["vagc_low"], found["vagc_high"]) == (0.02935925205, 0.449243)


@pytest.mark.parametrize("name, words", [("transition_timeline_garbled.txt", "unparsed line"),
                                         ("absent.txt", "cannot read")])
def test_timeline_refused(name, words):
    with pytest.raises(transition.TransitionError, match=words):
        transition.read_timeline(CASES / name)


def test_timeline_missing_a_value(tmp_path):
    text = (CASES / "transition_timeline.txt").read_text()
    (tmp_path / "timeline.txt").write_text(text.replace("op2.vagc_high", "op2.vagc_top"))
    with pytest.raises(transition.TransitionError, match="has no vagc_high"):
        transition.read_timeline(tmp_path / "timeline.txt")


def test_post_figures(tmp_path):
    write_runs(tmp_path, fast={"tau_attack": 1e-6, "tau_release": 30e-6},
               slow={"tau_attack": 0.5e-6, "tau_release": 50e-6, "amplitude": 0.05,
                     "vin_spike": 0.3e-6, "vin_held": 2.31e-6})
    done, found = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert found["errors_up_fast"] == found["errors_release_fast"] == found["errors"] == 0
    assert found["eye_up_fast_mv"] == pytest.approx(200, abs=1e-3)
    assert found["eye_release_slow_mv"] == pytest.approx(100, abs=1e-3)
    assert found["attack_fast_us"] == pytest.approx(0.52, abs=1e-6)
    assert found["attack_slow_us"] == pytest.approx(2.32, abs=1e-6)
    assert found["settle_fast_us"] == pytest.approx(math.log(10), abs=0.03)
    assert found["settle_slow_us"] == pytest.approx(0.5 * math.log(10), abs=0.03)
    assert found["release_fast_us"] == pytest.approx(30 * math.log(10), abs=0.05)
    assert found["release_slow_us"] == pytest.approx(50 * math.log(10), abs=0.05)
    # the dip inside the counted bits, not the larger one after them
    assert found["vin_min_up_fast_mv"] == pytest.approx(50, abs=1e-6)
    assert found["vin_max_release_slow_mv"] == pytest.approx(300, abs=1e-6)
    assert found["m1_min_release_fast_ua"] == pytest.approx(260, abs=1e-6)
    assert found["vin_peak_fast_mv"] == pytest.approx(3700, abs=1e-6)
    assert found["vin_dip_fast_mv"] == pytest.approx(300, abs=1e-6)
    assert found["m1_least_slow_ua"] == pytest.approx(-13, abs=1e-6)


@pytest.mark.parametrize("fast, slow", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_worst_range_in_either_order(tmp_path, fast, slow):
    write_runs(tmp_path, fast={"tau_attack": fast, "tau_release": 60e-6 * fast / 1e-6,
                               "vin_held": 2 * fast + 10e-9, "vin_peak": 1 + fast / 1e-6},
               slow={"tau_attack": slow, "tau_release": 60e-6 * slow / 1e-6, "vin_held": 2 * slow + 10e-9,
                     "vin_peak": 1 + slow / 1e-6})
    done, found = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert found["attack_us"] == pytest.approx(2.02, abs=1e-6)
    assert found["release_us"] == pytest.approx(60 * math.log(10), abs=0.05)
    assert found["vin_peak_mv"] == pytest.approx(2000, abs=1e-6)


def test_inverted_data_are_all_errors_and_add_up(tmp_path):
    write_runs(tmp_path, slow={"polarity": -1})
    done, found = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert (found["errors_up_fast"], found["errors_up_slow"]) == (0, 127)
    assert found["errors_up"] == 127 and found["errors_release"] == 127
    assert found["errors"] == 254
    assert found["eye_up_slow_mv"] == pytest.approx(-200, abs=1e-3)


def test_one_range_a_run_as_the_rows_set_it(tmp_path):
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_good_tran.log").read_bytes())
    write_range(tmp_path, "slow", polarity=-1)
    done, found = post(tmp_path, "1")
    assert done.returncode == 0, done.stdout
    assert found["errors_up_slow"] == found["errors_up"] == 127
    assert not any(name.endswith("_fast") or "_fast_" in name for name in found)
    # the fast range's run left no files: read as a failure, not as no errors
    done, found = post(tmp_path, "0")
    assert done.returncode == 1 and "cannot read" in done.stdout


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "transition_fall_slow.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "transition_up_fast.txt").write_text(HEADER + "\n1 2 x 4 5 6\n"),
     "not a number"),
    (lambda folder: (folder / "transition_release_fast.txt").write_text(
        "time v(outp) v(outn)\n0 1 1\n1 1 1\n"), "no column v(in)"),
    (lambda folder: (folder / "transition_fast.txt").write_text("op2.vagc_low = 0.03\n"),
     "has no t_step"),
    (lambda folder: (folder / "run.log").write_bytes((CASES / "opcheck_fallback.log").read_bytes()),
     "Error:"),
])
def test_damaged_run_fails(tmp_path, damage, words):
    write_runs(tmp_path)
    damage(tmp_path)
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:") and words in done.stdout


def test_mode_that_does_not_engage_fails(tmp_path):
    write_runs(tmp_path)
    text = (tmp_path / "transition_slow.txt").read_text()
    (tmp_path / "transition_slow.txt").write_text(text.replace(f"vagc_high = {HIGH}",
                                                               f"vagc_high = {LOW + 0.002}"))
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "the mode does not engage" in done.stdout


def test_short_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "transition_up_fast.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "waveform spans" in done.stdout


def test_unsettled_attack_and_release_read_their_spans_with_a_note(tmp_path):
    write_runs(tmp_path, slow={"tau_attack": 30e-6, "tau_release": 500e-6})
    done, found = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert found["settle_slow_us"] == pytest.approx(20)
    assert found["release_slow_us"] == pytest.approx(200, abs=0.06)
    assert "settle slow: vagc still outside the band" in done.stdout
    assert "release slow: vagc has not fallen 90% of the way" in done.stdout
    assert "settle fast" not in done.stdout and "release fast" not in done.stdout
    assert "attack fast:" not in done.stdout and "attack slow:" not in done.stdout


def test_attack_counts_the_input_above_its_band_only():
    time = np.linspace(0, 20e-6, 20001)
    vin = np.full(time.size, 0.3)
    vin[(time > 1.5e-6) & (time < 2e-6)] = 3.0
    vin[(time > 5e-6) & (time < 9e-6)] = 0.1
    assert transition.attack_time(time, vin, 1e-6, 20e-6, 0.3, 0.15, band=1.0,
                                  above_only=True) == pytest.approx(1e-6, abs=2e-9)
    # both ways, the dip after the attack counts
    assert transition.attack_time(time, vin, 1e-6, 20e-6, 0.3, 0.15, band=1.0) == pytest.approx(
        8e-6, abs=2e-9)


def test_input_overloaded_to_the_pattern_reads_the_span_with_a_note(tmp_path):
    write_runs(tmp_path, fast={"vin_held": 30e-6})
    done, found = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert found["attack_fast_us"] == pytest.approx(20)
    assert found["attack_slow_us"] == pytest.approx(0.52, abs=1e-6)
    assert "attack fast: IN still above its band" in done.stdout
