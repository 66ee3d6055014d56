import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
import warnings
from pathlib import Path

import numpy as np
import pytest

from daulux import overload, prbs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet_plots.py"
PNGS = ("datasheet_zt.png", "datasheet_noise.png", "datasheet_supply.png", "datasheet_eyes.png")
LIMITS = tomllib.loads((ROOT / "signoff" / "daulux.limits.toml").read_text())
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
SAMPLES = next(spec["samples"] for spec in LIMITS["spec"] if spec["name"] == "supply_gain")
PLOTS = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(PLOTS)
with warnings.catch_warnings():
    # matplotlib 3.10's calls into a newer pyparsing
    warnings.simplefilter("ignore", DeprecationWarning)
    PLOTS.loader.exec_module(plots)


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
                for suffix, scale in (("", 1), ("_lit", 3)):
                    table(spec / "psrr" / f"{corner}_sample_{sample}" / f"psrr_{rng}{suffix}.txt",
                          ("frequency", "gain"), fs,
                          scale * 1e-3 * (1 + sample / 4 + n) * (1 + fs / 1e8))
        fn = np.logspace(4, np.log10(1.75e9), 50)
        table(spec / "noise" / corner / "noise_density.txt", ("frequency", "inoise_spectrum"),
              fn, 12e-12 * (1 + (1e6 / fn) ** 2 + (fn / 2e9) ** 2) ** 0.5)
        swing = 0.25 if corner == "ss_cold" else 0.3
        pattern(spec / "eye" / corner / "eye.txt", 2.5e9, swing)
        pattern(spec / "chain" / corner / "chain_slow.txt", 1.25e9, swing + 0.1)
    return spec


def plot(spec, out, *options):
    out.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), str(out), *options],
                          capture_output=True, text=True, timeout=300)


def broken(run, tmp_path, change, *options):
    spec = tmp_path / "spec"
    shutil.copytree(run, spec)
    change(spec)
    done = plot(spec, tmp_path / "out", *options)
    assert done.returncode == 1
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
    assert not (tmp_path / "datasheet_overload.png").exists()


def test_missing_file_is_an_error(run, tmp_path):
    def remove(spec):
        (spec / "psrr" / f"{CORNERS[-1]}_sample_{SAMPLES}" / "psrr_slow.txt").unlink()
    message = broken(run, tmp_path, remove)
    assert message.startswith("Error: ") and "psrr_slow.txt: cannot read" in message


def test_missing_lit_run_is_an_error(run, tmp_path):
    def remove(spec):
        (spec / "psrr" / f"{CORNERS[0]}_sample_1" / "psrr_fast_lit.txt").unlink()
    message = broken(run, tmp_path, remove)
    assert message.startswith("Error: ") and "psrr_fast_lit.txt: cannot read" in message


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


# make overload's saved output: signoff sim's line for each corner and amplitude, its rows'
# verdicts and its words on the netlists
SCHEMATIC = "Schematic of acg, tia_core, cml_buffer, dc_cancel, agc and 1 more"
EXTRACTED = "Schematic of cml_buffer, dc_cancel, agc, bias"
AMPS = [overload.milliamps(amp) for amp in overload.AMPLITUDES]
# (corner, amplitude, range): bit errors and the eye where a run fails
FAILED = {("ss_cold", "2.5m", "fast"): (7, -30.0), ("tt", "2m", "slow"): (1, 90.0)}


def known_eye(corner, rng, amp):
    # fast 300, slow 400 mV, 10 mV more a corner, 20 mV less a mA pp
    return (300 if rng == "fast" else 400) + 10 * overload.CORNERS.index(corner) \
        - 20 * overload.milliamps(amp)


def known_run(corner, amp, rng):
    return FAILED.get((corner, amp, rng), (0, known_eye(corner, rng, amp)))


def overload_text(words=SCHEMATIC, skip=(), figures=overload.FIGURES):
    lines = []
    for corner in overload.CORNERS:
        for amp in overload.AMPLITUDES:
            if (corner, amp) in skip:
                continue
            printed = []
            for rng in overload.RANGES:
                errors, eye = known_run(corner, amp, rng)
                printed += [f"{overload.printed_name(figure, rng)}="
                            + (f"{eye:g}" if figure == "eye" else "1.5") for figure in figures]
                printed.append(f"errors_{rng}={errors}")
            lines.append(f"overload {corner} amp={amp}: " + ", ".join(printed))
    lines.append("row agc_eye, met on the schematic: 50 mV (at least 100) at ss_cold amp=2.5m; "
                 "72 values from -30 to 410")
    lines.append(f"Not a sign-off. {words}; runs in build/signoff/overload/spec")
    return "\n".join(lines) + "\n"


def overload_log(folder, text=None):
    path = folder / "sim.log"
    path.write_text(overload_text() if text is None else text)
    return path


def test_overload_png_is_written(run, tmp_path):
    log = overload_log(tmp_path)
    done = plot(run, tmp_path / "out", "--overload", str(log))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    png = tmp_path / "out" / "datasheet_overload.png"
    assert len(lines) == len(PNGS) + 1 and lines[-1].startswith(f"wrote {png} (")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10e3 < png.stat().st_size < 120e3
    assert "(make overload (signoff sim signoff/daulux.toml overload), on the schematic, acg, " \
           "tia_core, bias, cml_buffer, dc_cancel and agc included; least eye ss_cold fast -30.0 mV at 2.5 mA pp; bit errors: " \
           "tt slow at 2 (1), ss_cold fast at 2.5 (7))" in lines[-1]


def test_overload_curves_are_the_logs_eyes(tmp_path):
    runs, words = plots.read_overload(overload_log(tmp_path))
    rows, drawn, cells = plots.read_overload_config()
    series = plots.overload_series(runs)
    caption = plots.overload_caption(words, drawn, cells)
    _, _, plotted = plots.draw_overload(series, rows, caption, tmp_path)
    assert list(plotted["curves"]) == [(corner, rng) for corner in overload.CORNERS
                                       for rng in overload.RANGES]
    for (corner, rng), xy in plotted["curves"].items():
        expected = [known_run(corner, amp, rng)[1] for amp in overload.AMPLITUDES]
        assert xy[:, 0] == pytest.approx(AMPS)
        assert xy[:, 1] == pytest.approx(expected)
    assert known_eye("ff_cold", "slow", "200u") == 426
    assert plotted["curves"]["ff_cold", "slow"][0] == pytest.approx([0.2, 426])
    # every run with bit errors is marked, and no other
    assert {key: xy.tolist() for key, xy in plotted["errors"].items()} == {
        ("tt", "slow"): [[2.0, 90.0]], ("ss_cold", "fast"): [[2.5, -30.0]]}
    assert plotted["limits"] == {100.0: 100.0}


def test_no_errors_no_marks(tmp_path):
    runs, _ = plots.read_overload(overload_log(tmp_path))
    series = {key: (amps, eyes, 0 * errors)
              for key, (amps, eyes, errors) in plots.overload_series(runs).items()}
    _, summary, plotted = plots.draw_overload(series, [("agc_eye", 100.0, 1.0)], "run", tmp_path)
    assert plotted["errors"] == {} and summary.endswith("bit errors: none")


def curves(*eyes):
    return {("tt", rng): (np.array([0.2, 0.4]), np.array(pair, dtype=float), np.zeros(2))
            for rng, pair in zip(overload.RANGES, eyes)}


@pytest.mark.parametrize("eyes, least, worst", [
    (((5, 3), (4, 6)), {("tt", "fast"): (3, 0.4), ("tt", "slow"): (4, 0.2)}, ("tt", "fast")),
    (((4, 6), (5, 3)), {("tt", "fast"): (4, 0.2), ("tt", "slow"): (3, 0.4)}, ("tt", "slow")),
    # a tie: the smaller amplitude, the first curve
    (((2, 2), (2, 7)), {("tt", "fast"): (2, 0.2), ("tt", "slow"): (2, 0.2)}, ("tt", "fast")),
])
def test_least_eye_in_either_order(eyes, least, worst):
    assert plots.least_eyes(curves(*eyes)) == (least, worst)


@pytest.mark.parametrize("rows", [[("a", 100.0, 1.0), ("b", 120.0, 2.0)],
                                  [("b", 120.0, 2.0), ("a", 100.0, 1.0)]])
def test_unequal_limits_each_drawn(rows, tmp_path):
    _, _, plotted = plots.draw_overload(curves((5, 3), (4, 6)), rows, "run", tmp_path)
    assert plotted["limits"] == {100.0: 100.0, 120.0: 120.0}


def test_overload_rows_and_drawn_blocks(tmp_path):
    blocks = ["acg", "tia_core", "bias", "cml_buffer", "dc_cancel", "agc"]
    assert plots.read_overload_config() == (
        [("agc_eye", 100.0, 1.0), ("agc_aim_eye", 100.0, 2.0)], blocks,
        ["acg", "tia_core", "dc_cancel", "cml_buffer", "bias", "agc"])
    config = tmp_path / "daulux.toml"
    config.write_text('[library]\ncells = ["acg", "bias"]\n'
                      '[[cell]]\nname = "acg"\nlayout = "a.gds"\n[[cell]]\nname = "bias"\n'
                      '[[spec]]\nname = "e"\nfigure = "overload.eye_mv"\nmin = 80\n'
                      'at = {amp = "1.5m"}\n[[spec]]\nname = "x"\nfigure = "overload.errors"\n'
                      'max = 0\nat = {amp = "1m"}\n')
    assert plots.read_overload_config(config) == ([("e", 80.0, 1.5)], ["acg"], ["acg", "bias"])
    config.write_text(config.read_text().replace("min = 80\n", ""))
    with pytest.raises(plots.InputError, match="no limit or amplitude"):
        plots.read_overload_config(config)
    config.write_text('[library]\ncells = ["acg"]\n'
                      '[[spec]]\nname = "x"\nfigure = "overload.errors"\nmax = 0\n')
    with pytest.raises(plots.InputError, match="no row on overload.eye_mv"):
        plots.read_overload_config(config)


@pytest.mark.parametrize("words, source", [
    (SCHEMATIC, "on the schematic, acg and tia_core included"),
    ("Schematic of tia_core, acg", "on the schematic, acg and tia_core included"),
    (EXTRACTED, "on the extracted layout of acg and tia_core, the schematic of cml_buffer, "
                "dc_cancel, agc, bias"),
    ("Extracted netlists", "on the extracted layout of acg and tia_core"),
    ("Schematic of tia_core, cml_buffer", "on the extracted layout of acg, the schematic of "
                                          "tia_core, cml_buffer"),
])
def test_schematic_or_extracted(words, source):
    assert plots.netlist_source(words, ["acg", "tia_core"]) == source
    assert plots.overload_caption(words, ["acg", "tia_core"]) == \
        f"make overload (signoff sim signoff/daulux.toml overload), {source}"


@pytest.mark.parametrize("words, message", [
    ("Schematic of tia_core, cml_buffer, dc_cancel, agc, bias and 1 more",
     "cannot tell whether acg"),
    ("Reduced netlists", "neither a schematic nor an extracted run"),
])
def test_unclear_netlists_are_an_error(words, message):
    with pytest.raises(plots.InputError, match=message):
        plots.netlist_source(words, ["acg", "tia_core"])


def test_missing_overload_log_is_an_error(run, tmp_path):
    message = broken(run, tmp_path, lambda spec: None, "--overload", str(tmp_path / "sim.log"))
    assert message.startswith("Error: ") and "sim.log: cannot read" in message
    assert "make overload writes it" in message


@pytest.mark.parametrize("text, reason", [
    (overload_text(skip=[("ff_cold", "2.5m")]), "no result for ff_cold 2.5m"),
    (overload_text().replace("eye_fast_mv=290,", "eye_fast_mv=open,"), "no number eye_fast_mv"),
    (overload_text().replace("errors_slow=1\n", "errors_slow=\n"), "no error count for the slow"),
    (overload_text().replace("Not a sign-off.", "Signed off."), "unparsed line"),
    (overload_text().rsplit("Not a sign-off", 1)[0], "no line on the netlists"),
    # the bench before it printed the supply current
    (overload_text(figures=[f for f in overload.FIGURES if f != "idd"]), "no number idd_fast_ma"),
    (overload_text(words="Reduced netlists"), "neither a schematic nor an extracted run"),
    (overload_text(words="Schematic of cml_buffer, agc, bias, dc_cancel and 1 more"),
     "cannot tell whether acg and tia_core ran extracted"),
    ("", "no result"),
])
def test_garbled_overload_log_is_an_error(run, tmp_path, text, reason):
    assert text != overload_text()
    log = overload_log(tmp_path, text)
    message = broken(run, tmp_path, lambda spec: None, "--overload", str(log))
    assert message.startswith(f"Error: {log}: ") and reason in message


def test_overload_log_not_text_is_an_error(run, tmp_path):
    log = tmp_path / "sim.log"
    log.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    message = broken(run, tmp_path, lambda spec: None, "--overload", str(log))
    assert message == f"Error: {log}: not a text log\n"


def test_make_target_needs_the_overload_log(run, tmp_path):
    # the Makefile's datasheet-plots in a folder of its own: the script, the run, the log
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet_plots.py").symlink_to(SCRIPT)
    shutil.copytree(run, tmp_path / "build" / "signoff" / "daulux" / "spec")
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}:{os.environ['PATH']}")
    command = ["make", "-s", "-f", str(ROOT / "Makefile"), "-C", str(tmp_path), "datasheet-plots"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300, env=env)
    assert done.returncode != 0
    assert "build/signoff/overload/sim.log: cannot read" in done.stderr
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["datasheet_plots.py"]
    (tmp_path / "build" / "signoff" / "overload").mkdir()
    overload_log(tmp_path / "build" / "signoff" / "overload")
    done = subprocess.run(command, capture_output=True, text=True, timeout=300, env=env)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == sorted(
        PNGS + ("datasheet_overload.png", "datasheet_plots.py"))


SIX = ["acg", "tia_core", "bias", "cml_buffer", "dc_cancel", "agc"]


@pytest.mark.parametrize("words, cells, source", [
    # five named and one more of six cells: every block ran on its schematic
    ("Schematic of acg, tia_core, cml_buffer, dc_cancel, agc and 1 more", SIX,
     "on the schematic, acg, tia_core, bias, cml_buffer, dc_cancel and agc included"),
    ("Schematic of agc", SIX,
     "on the extracted layout of acg, tia_core, bias, cml_buffer and dc_cancel, the schematic of agc"),
    ("Extracted netlists", SIX,
     "on the extracted layout of acg, tia_core, bias, cml_buffer, dc_cancel and agc"),
    ("Configured netlists", SIX,
     "on the extracted layout of acg, tia_core, bias, cml_buffer, dc_cancel and agc, as "
     "signoff/daulux.toml gives them"),
])
def test_schematic_or_extracted_all_drawn(words, cells, source):
    assert plots.netlist_source(words, SIX, cells) == source


def test_one_more_of_seven_cells_is_unclear():
    with pytest.raises(plots.InputError, match="cannot tell whether bias ran extracted"):
        plots.netlist_source("Schematic of acg, tia_core, cml_buffer, dc_cancel, agc and 1 more",
                             SIX, SIX + ["spare"])


@pytest.mark.parametrize("names, words", [([], ""), (["a"], "a"), (["a", "b"], "a and b"),
                                          (["a", "b", "c"], "a, b and c")])
def test_spoken_lists(names, words):
    assert plots.spoken(names) == words
