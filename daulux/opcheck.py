import os
import re
import sys
from pathlib import Path

# ngspice goes on after these, with whatever it found
FALLBACKS = re.compile(
    r"Transient op (?:started|finished|failed)"
    r"|source stepping failed"
    r"|DC solution failed"
    r"|operating point could not be simulated"
    r"|op simulation\(s\) aborted",
    re.IGNORECASE,
)
# A gmin stepping that fails and hands over to a source stepping that completes has found the
# operating point all the same (the DC equations solved, by another homotopy); a source stepping
# that fails as well leaves ngspice a transient op, which FALLBACKS refuses. The kit's resistor
# model writes warnings into the log between and inside these lines, so they are read as words
STEPPING = re.compile(r"(gmin|source) stepping (failed|completed)", re.IGNORECASE)


def unrescued_gmin(text):
    """The first gmin stepping that failed with no source stepping completing after it, or None."""
    steps = [(found[1].lower(), found[2].lower(), found) for found in STEPPING.finditer(text)]
    for index, (kind, outcome, found) in enumerate(steps):
        if kind == "gmin" and outcome == "failed":
            later = next((step for step in steps[index + 1:] if step[0] == "source"), None)
            if later is None or later[1] != "completed":
                return found
    return None


# .op and control-mode op print the first; a transient's own op prints the second
SOLVED = re.compile(r"^(?:No\. of Data Rows : 1|Initial Transient Solution)\s*$", re.MULTILINE)


class OperatingPointError(Exception):
    pass


def check_log(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8", errors="replace")
    except OSError as error:
        raise OperatingPointError(f"cannot read {path}: {error.strerror}") from None
    if "\ufffd" in text or "\0" in text:
        raise OperatingPointError(f"{path} is not a text log")
    found = min(filter(None, (FALLBACKS.search(text), unrescued_gmin(text))), key=lambda match: match.start(),
                default=None)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise OperatingPointError(f"{path}: {line}")
    if not SOLVED.search(text):
        raise OperatingPointError(f"{path} shows no converged operating point")


def log_path(argv):
    if argv:
        return Path(argv[0])
    if "SIGNOFF_DIR" not in os.environ:
        raise OperatingPointError("give a log, or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]) / "run.log"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        check_log(log_path(argv))
    except OperatingPointError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
