import os
import pathlib
import subprocess
import sys

import pytest

from daulux.opcheck import OperatingPointError, check_log

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["opcheck_good.log", "opcheck_good_tran.log"])
def test_converged(name):
    check_log(CASES / name)


@pytest.mark.parametrize("name, words", [
    ("opcheck_fallback.log", "Transient op started"),
    ("opcheck_failed.log", "gmin stepping failed"),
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
