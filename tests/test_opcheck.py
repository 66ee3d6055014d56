import os
import pathlib
import subprocess
import sys

import pytest

from daulux.opcheck import OperatingPointError, check_log

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["opcheck_good.log", "opcheck_good_tran.log",
                                  "opcheck_source_stepping.log"])
def test_converged(name):
    check_log(CASES / name)


@pytest.mark.parametrize("name, words", [
    ("opcheck_fallback.log", "Transient op started"),
    ("opcheck_failed.log", "gmin stepping failed"),
    ("opcheck_source_stepping_failed.log", "Dynamic gmin stepping failed"),
    ("opcheck_no_analysis.log", "no converged operating point"),
    ("opcheck_garbled.log", "not a text log"),
    ("opcheck_missing.log", "cannot read"),
])
def test_refused(name, words):
    with pytest.raises(OperatingPointError, match=words):
        check_log(CASES / name)


def run(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "daulux.opcheck", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_passes_quietly(tmp_path):
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_good.log").read_bytes())
    done = run(folder=tmp_path)
    assert done.returncode == 0 and done.stdout == ""


def test_post_fails_with_error_line(tmp_path):
    (tmp_path / "run.log").write_bytes((CASES / "opcheck_fallback.log").read_bytes())
    done = run(folder=tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:")


def test_post_without_log():
    done = run()
    assert done.returncode == 1
    assert done.stdout.startswith("Error:")


def test_post_reads_given_path():
    assert run(str(CASES / "opcheck_good_tran.log")).returncode == 0
    assert run(str(CASES / "opcheck_failed.log")).returncode == 1


def test_gmin_failing_twice_is_refused_where_the_second_has_no_source_stepping(tmp_path):
    # the first op handed over to a completed source stepping, the second did not
    good = (CASES / "opcheck_source_stepping.log").read_text()
    failed = (CASES / "opcheck_source_stepping_failed.log").read_text()
    for text in (good + failed, failed + good):
        log = tmp_path / "run.log"
        log.write_text(text)
        with pytest.raises(OperatingPointError):
            check_log(log)
    log.write_text(good + good)
    check_log(log)
