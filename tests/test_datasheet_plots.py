import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from daulux import prbs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet_plots.py"
PNGS = ("datasheet_zt.png", "datasheet_noise.png", "datasheet_supply.png", "datasheet_eyes.png")
LIMITS = tomllib.loads((ROOT / "signoff" / "daulux.limits.toml").read_text())
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
SAMPLES = next(spec["samples"] for spec in LIMITS["spec"] if spec["name"] == "supply_gain")


def table(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def pattern(path, rate, swing):
    # PRBS7 into 1 kohm with its 80 ps edges: +-swing/2 differential around 0.7 V
    time, current = prbs.pwl(prbs.pattern(), 1 / rate)
    v = (current - 100e-6) / 100e-6 * swing / 2
    table(path, ("time", "v(outp)", "v(outn)"), time, 0.7 + v / 2, 0.7 - v / 2)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # a small run folder with every bench and corner; ss_cold's eyes are the smallest
    spec = tmp_path_factory.mktemp("run") / "spec"
    f = np.logspace(6, np.log10(20e9), 60)
    for n, corner in enumerate(CORNERS):
        for rng, zt, pole in (("fast", 63 + n, 2.2e9), ("slow", 71 + n, 1.2e9)):
            db = zt - 10 * np.log10(1 + (f / pole) ** 4)
            if corner == CORNERS[0]:
                # ngspice may keep the vector complex: real and imaginary columns
                table(spec / "ac" / corner / f"zt_{rng}.txt", ("frequency", "zt_db", "zt_db"),
                      f, db, 0 * f)
            else:
                table(spec / "ac" / corner / f"zt_{rng}.txt", ("frequency", "zt_db"), f, db)
            for sample in range(1, SAMPLES + 1):
                fs = np.logspace(6, 9, 40)
                table(spec / "psrr" / f"{corner}_sample_{sample}" / f"psrr_{rng}.txt",
                      ("frequency", "gain"), fs, 1e-3 * (1 + sample / 4 + n) * (1 + fs / 1e8))
        fn = np.logspace(4, np.log10(1.75e9), 50)
        table(spec / "noise" / corner / "noise_density.txt", ("frequency", "inoise_spectrum"),
              fn, 12e-12 * (1 + (1e6 / fn) ** 2 + (fn / 2e9) ** 2) ** 0.5)
        swing = 0.25 if corner == "ss_cold" else 0.3
        pattern(spec / "eye" / corner / "eye.txt", 2.5e9, swing)
        pattern(spec / "chain" / corner / "chain_slow.txt", 1.25e9, swing + 0.1)
    return spec


def plot(spec, out):
    out.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), str(out)],
                          capture_output=True, text=True, timeout=300)


def broken(run, tmp_path, change):
    spec = tmp_path / "spec"
    shutil.copytree(run, spec)
    change(spec)
    done = plot(spec, tmp_path / "out")
    assert done.returncode != 0
    assert not list((tmp_path / "out").iterdir())
    return done.stderr


def test_every_png_is_written(run, tmp_path):
    done = plot(run, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(PNGS)
    for name, line in zip(PNGS, lines):
        png = tmp_path / name
        assert line.startswith(f"wrote {png}")
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 10e3 < png.stat().st_size < 120e3
    assert "fast ss_cold 250.0 mV, slow ss_cold 350.0 mV" in lines[-1]


def test_missing_file_is_an_error(run, tmp_path):
    def remove(spec):
        (spec / "psrr" / f"{CORNERS[-1]}_sample_{SAMPLES}" / "psrr_slow.txt").unlink()
    message = broken(run, tmp_path, remove)
    assert message.startswith("Error: ") and "psrr_slow.txt: cannot read" in message


@pytest.mark.parametrize("bench, name, text, reason", [
    ("ac", "zt_fast.txt", "frequency zt_db\n1e6 63\n2e6 not-a-number\n", "not a number"),
    ("noise", "noise_density.txt", "frequency inoise_spectrum\n1e4 1e-11\n", "no curve"),
    ("ac", "zt_slow.txt", "frequency gain\n1e6 63\n2e6 63\n", "header"),
    ("eye", "eye.txt", "time v(outp) v(outn)\n0 0.7 0.7\n1e-9 0.7\n2e-9 0.7 0.7\n", "columns"),
])
def test_garbled_file_is_an_error(run, tmp_path, bench, name, text, reason):
    def garble(spec):
        (spec / bench / CORNERS[1] / name).write_text(text)
    message = broken(run, tmp_path, garble)
    assert message.startswith("Error: ") and name in message and reason in message
