import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from daulux import eye, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAST, SLOW = 400e-12, 800e-12
A = 0.1
BITS = prbs.pattern()


def nrz(levels, bit_time, edge=1e-12):
    # arbitrary level per bit, linear edges at the bit starts
    time, value = [0.0], [0.0]
    for k, level in enumerate(levels):
        start = prbs.LEAD_TIME + k * bit_time
        time += [start, start + edge]
        value += [value[-1], level]
    time.append(prbs.LEAD_TIME + len(levels) * bit_time)
    value.append(value[-1])
    return np.array(time), np.array(value)


def lowpass(time, x, tau):
    # exact first order response to a piecewise linear input, 1 ps grid
    grid = np.arange(round(time[-1] * 1e12) + 1) * 1e-12
    x = np.interp(grid, time, x)
    h = np.diff(grid)
    decay = np.exp(-h / tau)
    ramp = tau * np.diff(x) / h
    y = np.empty_like(x)
    y[0] = x[0]
    for n in range(h.size):
        y[n + 1] = x[n + 1] - ramp[n] + (y[n] - x[n] + ramp[n]) * decay[n]
    return grid, y


def filtered(bit_time, tau):
    time, current = prbs.pwl(BITS, bit_time)
    # 1 kohm, so +-A
    return lowpass(time, (current - 100e-6) * 1e3, tau)


def worst_level(bit_time, tau):
    # an isolated bit after a settled run, 80 ps ramp then hold
    lag = tau / 80e-12 * np.expm1(80e-12 / tau) * np.exp(-bit_time / tau)
    return A * (1 - 2 * lag)


@pytest.fixture(scope="module")
def fast():
    return filtered(FAST, 100e-12)


@pytest.fixture(scope="module")
def slow():
    return filtered(SLOW, 200e-12)


def measure(time, v, bit_time=FAST, bits=BITS, polarity=1, **options):
    return eye.measure(time, v, bit_time, bits, 16, polarity, **options)


def test_lowpass_opening(fast):
    time, v = fast
    result = measure(time, v)
    assert result.opening == pytest.approx(2 * worst_level(FAST, 100e-12), rel=1e-6)
    assert result.opening == pytest.approx(0.18878, abs=1e-5)
    assert result.delay == pytest.approx(FAST, abs=1e-18)
    assert result.errors == 0


def test_lowpass_opening_slow(slow):
    time, v = slow
    result = measure(time, v, SLOW)
    assert result.opening == pytest.approx(2 * worst_level(SLOW, 200e-12), rel=1e-6)
    assert result.delay == pytest.approx(SLOW, abs=1e-18)
    assert result.errors == 0


def test_offset_moves_errors_not_opening(fast):
    time, v = fast
    small = measure(time, v + 0.03)
    assert small.opening == pytest.approx(2 * worst_level(FAST, 100e-12), rel=1e-6)
    assert small.errors == 0
    large = measure(time, v + 0.12)
    assert large.opening == pytest.approx(small.opening, rel=1e-9)
    assert large.errors == 127 - 64
    low = measure(time, v - 0.12)
    assert low.errors == 64


@pytest.mark.parametrize("shift, delay", [(-0.75, 0.25), (0.75, 1.75), (0.5, 1.5), (0.0, 1.0)])
def test_best_delay_early_and_late(fast, shift, delay):
    time, v = fast
    result = measure(time + shift * FAST, v)
    assert result.delay == pytest.approx(delay * FAST, abs=1e-18)
    assert result.opening == pytest.approx(2 * worst_level(FAST, 100e-12), rel=1e-6)
    assert result.errors == 0


def test_half_bit_late_needs_the_window(fast):
    time, v = fast
    full = measure(time + 0.5 * FAST, v)
    short = measure(time + 0.5 * FAST, v, latency=1)
    assert short.delay == pytest.approx(FAST, abs=1e-18)
    assert short.opening < 0.8 * full.opening


@pytest.mark.parametrize("roll", [-2, 2])
def test_misaligned_bits_close(fast, roll):
    time, v = fast
    result = measure(time, v, bits=np.roll(BITS, roll))
    assert result.opening < 0
    assert result.errors > 30


@pytest.mark.parametrize("roll, delay", [(-1, 2.0), (1, 0.0)])
def test_window_edges_absorb_one_bit(fast, roll, delay):
    time, v = fast
    result = measure(time, v, bits=np.roll(BITS, roll))
    assert result.delay == pytest.approx(delay * FAST, abs=1e-18)
    assert result.errors == 0


def clean_levels():
    return A * (2.0 * BITS - 1)


@pytest.mark.parametrize("changes, opening, errors", [
    ({}, 2.0, 0),
    ({"one": 0.3}, 1.3, 0),
    ({"zero": -0.4}, 1.4, 0),
    ({"one": 0.3, "zero": -0.4}, 0.7, 0),
    ({"one": -0.2}, 0.8, 1),
    ({"zero": 0.5}, 0.5, 1),
    ({"one": -0.2, "zero": 0.5}, -0.7, 2),
    ({"one": -0.2, "late_one": -0.3}, 0.7, 2),
    ({"one": 0.0}, 1.0, 1),
    ({"zero": 0.0}, 1.0, 0),
])
def test_planted_levels(changes, opening, errors):
    levels = clean_levels()
    where = {"one": 40 + np.argmax(BITS[40:] == 1), "zero": 90 + np.argmax(BITS[90:] == 0),
             "late_one": 142 - np.argmax(BITS[142::-1] == 1)}
    for name, level in changes.items():
        levels[where[name]] = level * A
    result = measure(*nrz(levels, FAST))
    assert result.opening == pytest.approx(opening * A, abs=1e-12)
    assert result.errors == errors


def test_uncounted_bits_ignored():
    levels = clean_levels()
    levels[[5, 15, 143, 150]] = -levels[[5, 15, 143, 150]]
    result = measure(*nrz(levels, FAST))
    assert result.opening == pytest.approx(2 * A, abs=1e-12)
    assert result.errors == 0


def test_counted_edges_included():
    levels = clean_levels()
    levels[[16, 142]] *= -0.2
    assert measure(*nrz(levels, FAST)).errors == 2


def test_flipped_sign_reads_closed_and_all_wrong(fast):
    time, v = fast
    flipped = measure(time, -v)
    assert flipped.opening < -0.19
    assert flipped.errors == 127
    square = measure(*nrz(-clean_levels(), FAST))
    assert square.opening == pytest.approx(-2 * A, abs=1e-12)
    assert square.errors == 127
    again = measure(time, -v, polarity=-1)
    assert again == measure(time, v)


def test_short_waveform_fails(fast):
    time, v = fast
    keep = time < 2e-9 + 143 * FAST
    with pytest.raises(ValueError, match="sampling needs"):
        measure(time[keep], v[keep])


def test_bad_arguments_fail(fast):
    time, v = fast
    with pytest.raises(ValueError):
        measure(time, v, polarity=0)
    with pytest.raises(ValueError):
        measure(time[::-1], v)
    with pytest.raises(ValueError):
        measure(time, v, bits=np.ones(151))
    with pytest.raises(ValueError):
        measure(time, v, bits=BITS[:100])


def write(path, time, v, common=0.6):
    rows = "".join(f" {t:.12e}  {common + x / 2:.12e}  {common - x / 2:.12e}\n"
                   for t, x in zip(time, v))
    path.write_text(" time            v(outp)            v(outn)\n" + rows)


def test_read_round_trip(tmp_path, fast):
    time, v = fast
    write(tmp_path / "eye.txt", time[:50], v[:50])
    read_time, outp, outn = eye.read(tmp_path / "eye.txt")
    assert np.allclose(read_time, time[:50], rtol=1e-11, atol=0)
    assert np.allclose(outp - outn, v[:50], rtol=0, atol=1e-12)


@pytest.mark.parametrize("name, message", [
    ("eye_empty.txt", "no waveform"),
    ("eye_header_only.txt", "no waveform"),
    ("eye_no_header.txt", "header"),
    ("eye_text.txt", ":4: not a number"),
    ("eye_columns.txt", ":4: 2 columns"),
    ("eye_time.txt", ":4: time does not increase"),
    ("eye_nan.txt", "not finite"),
])
def test_read_garbled_fails(name, message):
    with pytest.raises(ValueError, match=message):
        eye.read(CASES / name)


def test_read_missing_fails():
    with pytest.raises(FileNotFoundError):
        eye.read(CASES / "absent.txt")


def run(*args, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "daulux.eye", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


def values(lines):
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, fast, slow):
    folder = tmp_path_factory.mktemp("run")
    write(folder / "chain_fast.txt", *fast)
    write(folder / "chain_slow.txt", *slow)
    write(folder / "flipped.txt", fast[0], -fast[1])
    write(folder / "flipped_slow.txt", slow[0], -slow[1])
    return folder


def test_cli_eye(runs):
    code, lines = run("--file", "chain_fast.txt", "--rate", "2.5e9", "--name", "opening_mv",
                      folder=runs)
    assert code == 0
    assert [line.split(" = ")[0] for line in lines] == ["opening_mv", "delay_ps", "errors", "dj_ps"]
    found = values(lines)
    assert found["opening_mv"] == pytest.approx(2e3 * worst_level(FAST, 100e-12), abs=2e-3)
    assert found["delay_ps"] == 400
    assert found["errors"] == 0


def test_cli_absolute_path_and_polarity(runs):
    code, lines = run("--file", str(runs / "flipped.txt"), "--rate", "2.5e9", "--polarity", "-1")
    assert code == 0
    assert values(lines)["errors"] == 0
    code, lines = run("--file", str(runs / "flipped.txt"), "--rate", "2.5e9")
    found = values(lines)
    assert found["opening_mv"] < 0
    assert found["errors"] == 127


def test_cli_chain(runs):
    code, lines = run("--errors", "--file", "chain_fast.txt", "--rate", "2.5e9",
                      "--file", "flipped_slow.txt", "--rate", "1.25e9", folder=runs)
    assert code == 0
    found = values(lines)
    assert list(found)[:5] == ["errors_fast", "errors_slow", "errors", "eye_fast_mv", "eye_slow_mv"]
    assert found["errors_fast"] == 0
    assert found["errors_slow"] > 0
    assert found["errors"] == found["errors_slow"]
    assert found["eye_slow_mv"] < 0
    code, lines = run("--errors", "--file", "chain_fast.txt", "--rate", "2.5e9",
                      "--file", "chain_slow.txt", "--rate", "1.25e9", folder=runs)
    found = values(lines)
    assert (found["errors"], found["delay_slow_ps"]) == (0, 800)
    assert found["eye_slow_mv"] == pytest.approx(2e3 * worst_level(SLOW, 200e-12), abs=2e-3)


@pytest.mark.parametrize("fast_file, slow_file, worse", [
    ("chain_fast.txt", "flipped_slow.txt", "eye_slow_mv"),
    ("flipped.txt", "chain_slow.txt", "eye_fast_mv")])
def test_cli_chain_lesser_eye(runs, fast_file, slow_file, worse):
    code, lines = run("--errors", "--file", fast_file, "--rate", "2.5e9",
                      "--file", slow_file, "--rate", "1.25e9", folder=runs)
    assert code == 0
    found = values(lines)
    assert list(found)[7] == "eye_mv"
    assert found["eye_mv"] == found[worse] < 0
    assert found["eye_fast_mv"] != found["eye_slow_mv"]


def shifted_edges(bit_time, shifts, edge=20e-12):
    """+-A NRZ of the pattern whose k-th change of value crosses zero shifts[k % len] late."""
    time, value, level, changes = [0.0], [-A], -A, 0
    for k, bit in enumerate(BITS):
        target = A if bit > 0 else -A
        if target != level:
            middle = prbs.LEAD_TIME + k * bit_time + shifts[changes % len(shifts)]
            time += [middle - edge / 2, middle + edge / 2]
            value += [level, target]
            level, changes = target, changes + 1
    time.append(prbs.LEAD_TIME + BITS.size * bit_time)
    value.append(level)
    return np.array(time), np.array(value)


@pytest.mark.parametrize("shifts, spread", [((0.0,), 0.0), ((-5e-12, 5e-12), 10e-12),
                                            ((0.0, 12e-12, 3e-12), 12e-12), ((7e-12, -7e-12), 14e-12)])
def test_jitter_of_known_edges(shifts, spread):
    time, v = shifted_edges(FAST, shifts)
    found = measure(time, v)
    assert found.errors == 0
    assert found.jitter == pytest.approx(spread, abs=1e-15)
    # the same edges the other way up, read with the other polarity
    assert measure(time, -v, polarity=-1).jitter == pytest.approx(spread, abs=1e-15)


def test_jitter_of_intersymbol_interference(fast):
    time, v = fast
    found = measure(time, v)
    # a first-order response crosses later after a long run than after a lone bit
    assert 1e-12 < found.jitter < 0.25 * FAST


def test_jitter_of_a_closed_eye_reads_a_bit(fast):
    time, v = fast
    assert measure(time, v * 0 + 1e-3).jitter == FAST


@pytest.mark.parametrize("fast_shift, slow_shift", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_cli_chain_jitter_each_range(tmp_path, fast_shift, slow_shift):
    write(tmp_path / "f.txt", *shifted_edges(FAST, (-fast_shift, fast_shift)))
    write(tmp_path / "s.txt", *shifted_edges(SLOW, (-slow_shift, slow_shift)))
    code, lines = run("--errors", "--file", "f.txt", "--rate", "2.5e9", "--file", "s.txt",
                      "--rate", "1.25e9", folder=tmp_path)
    assert code == 0
    found = values(lines)
    assert found["dj_fast_ps"] == pytest.approx(2e12 * fast_shift, abs=0.01)
    assert found["dj_slow_ps"] == pytest.approx(2e12 * slow_shift, abs=0.01)


@pytest.mark.parametrize("args", [
    ["--file", "absent.txt", "--rate", "2.5e9"],
    ["--file", "eye_text.txt", "--rate", "2.5e9"],
    ["--file", "eye_empty.txt", "--rate", "2.5e9"],
    ["--file", "chain_fast.txt", "--rate", "0"],
    ["--file", "chain_fast.txt", "--rate", "inf"],
    ["--file", "chain_fast.txt", "--rate", "2.5e9", "--name", "opening mv"],
    ["--file", "chain_fast.txt"],
    ["--file", "chain_fast.txt", "--rate", "2.5e9", "--polarity", "2"],
    ["--errors", "--file", "chain_fast.txt", "--rate", "2.5e9"],
    ["--errors", "--file", "chain_slow.txt", "--rate", "1.25e9", "--file", "chain_fast.txt",
     "--rate", "2.5e9"],
    ["--file", "chain_fast.txt", "--rate", "1.25e9"],
    ["--unknown"],
])
def test_cli_failures(runs, args):
    for name in ("eye_text.txt", "eye_empty.txt"):
        (runs / name).write_bytes((CASES / name).read_bytes())
    code, lines = run(*args, folder=runs)
    assert code != 0
    assert lines and lines[-1].startswith("Error:")
