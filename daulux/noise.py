import argparse
import os
import re
import sys
from pathlib import Path

from daulux.opcheck import OperatingPointError, check_log

TOTALS = "noise_totals.raw"
PREFIX = "onoise_total_"


class NoiseError(Exception):
    pass


# ngspice ascii raw file: the vectors' names (they may repeat) and one row of values a point
def read_points(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    head, found, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(.+?)\t[^\t\n]+$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)$", head)
    numbers = values.split()
    if not found or not names or not points or len(numbers) != int(points[1]) * (len(names) + 1):
        raise NoiseError(f"{path}: not an ascii raw file")
    try:
        rows = [[float(number) for number in numbers[k + 1:k + 1 + len(names)]]
                for k in range(0, len(numbers), len(names) + 1)]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return names, rows


# one point: (vector name, value) pairs
def read_raw(path):
    names, rows = read_points(path)
    if len(rows) != 1:
        raise NoiseError(f"{path}: not a one-point ascii raw file")
    return [(re.sub(r"^[vi]\((.*)\)$", r"\1", name), value) for name, value in zip(names, rows[0])]


# the names that are a device's own total where the device also lists its sources: that
# total is wrong for osdi models, so the sources' powers are summed instead
def device_totals(names):
    return {name for name in names if any(other.startswith(name + "_") for other in names)}


def shares(vectors):
    totals = [value for name, value in vectors if name == PREFIX.rstrip("_")]
    parts = [(name[len(PREFIX):], value) for name, value in vectors if name.startswith(PREFIX)]
    if not totals or not totals[0] or not parts:
        raise NoiseError("no integrated output noise by device; run .noise with a summary count")
    devices = device_totals({name for name, _ in parts})
    found = {}
    for name, value in parts:
        if name not in devices:
            device = max((one for one in devices if name.startswith(one + "_")), key=len, default=name)
            found[device] = found.get(device, 0) + 100 * (value / totals[0]) ** 2
    return dict(sorted(found.items(), key=lambda item: -item[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.noise",
                                     description="Operating point check, then each device's share of the output noise power.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--count", type=int, default=15, help="devices listed")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        check_log(folder / "run.log")
        found = shares(read_raw(folder / TOTALS))
    except (OperatingPointError, NoiseError) as error:
        print(f"Error: {error}")
        return 1
    # text lines, not figures: device names hold dots
    for name, percent in list(found.items())[:args.count]:
        print(f"noise share {percent:7.3f} % {name}")
    print(f"noise share {sum(list(found.values())[args.count:]):7.3f} % in {max(len(found) - args.count, 0)} other devices")
    print(f"noise shares add up to {sum(found.values()):.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
