import argparse
import os
import sys
from pathlib import Path

import numpy as np

from daulux.opcheck import OperatingPointError, check_log

BAND = 15e-3
RANGES = ("fast", "slow")
# the start-up bench's restarts, each range's startup_RANGE_RUN.txt: falls over 1 us with 5 us and
# 100 us off, and falls over 20 us and 50 us with 5 us off
RESTARTS = ("off5", "off100", "fall20", "fall50")
SUPPLY = "v(supply_source)"


class SettleError(Exception):
    pass


# wrdata with wr_singlescale and wr_vecnames: {column name: values}
def read_columns(path):
    try:
        lines = Path(path).read_text(errors="replace").split("\n")
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error.strerror}") from None
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SettleError(f"{path}: a value is not a number") from None
    if not rows.size or rows.ndim != 2 or rows.shape[1] != len(names) or not np.isfinite(rows).all():
        raise SettleError(f"{path}: no table of {len(names)} named columns")
    return dict(zip(names, rows.T))


def column(columns, name, path):
    if name not in columns:
        raise SettleError(f"{path} has no column {name}")
    return columns[name]


# seconds after start until diff stays within band of its last value
def settle_time(time, diff, band=BAND, start=1e-6):
    time, diff = np.asarray(time, float), np.asarray(diff, float)
    if time.size < 2 or time.shape != diff.shape or np.any(np.diff(time) <= 0):
        raise SettleError("time must increase and match the waveform")
    if time[-1] <= start:
        raise SettleError(f"the run ends at {time[-1]:g} s, before the ramp ends at {start:g} s")
    outside = np.flatnonzero(np.abs(diff - diff[-1]) > band)
    if not outside.size:
        return 0.0
    # the band holds from the sample after the last one outside it
    return max(time[outside[-1] + 1] - start, 0.0)


# the end of the supply's last ramp up: the sample after the last one more than 1 mV under the
# supply's final value
def ramp_end(time, supply, path):
    below = np.flatnonzero(np.asarray(supply, float) < supply[-1] - 1e-3)
    if not below.size or below[-1] + 1 >= len(time):
        raise SettleError(f"{path}: the supply never ramps up to its final value")
    return time[below[-1] + 1]


# a run that ends away from the operating point never settled: it reads as the whole run
def settle_run(folder, name, run="", band=BAND):
    wave_path = folder / f"startup_{name}{'_' + run if run else ''}.txt"
    op_path = folder / f"startup_op_{name}.txt"
    wave, op = read_columns(wave_path), read_columns(op_path)
    time = column(wave, "time", wave_path)
    outp, outn = column(wave, "v(outp)", wave_path), column(wave, "v(outn)", wave_path)
    start = ramp_end(time, column(wave, SUPPLY, wave_path), wave_path)
    away = max(abs(outp[-1] - column(op, "v(outp)", op_path)[0]), abs(outn[-1] - column(op, "v(outn)", op_path)[0]))
    found = settle_time(time, outp - outn, band, start)
    if away > band:
        print(f"start-up {name}{' ' + run if run else ''}: the outputs end {away * 1e3:.1f} mV from the operating point")
        found = time[-1] - start
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.settle",
                                     description="Operating point check, then the settling times of both ranges' "
                                                 "fresh starts and of the restarts asked for.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--band", type=float, default=BAND, help="volts either side of the final value")
    parser.add_argument("--restart", action="append", default=[], choices=RESTARTS,
                        help="a restart run of each range, read beside the fresh start (repeatable)")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        check_log(folder / "run.log")
        fresh = {name: settle_run(folder, name, "", args.band) for name in RANGES}
        restart = {(run, name): settle_run(folder, name, run, args.band) for run in args.restart for name in RANGES}
    except (OperatingPointError, SettleError) as error:
        print(f"Error: {error}")
        return 1
    for name in RANGES:
        print(f"settle_{name}_us = {fresh[name] * 1e6:.4f}")
    for run, name in restart:
        print(f"restart_{run}_{name}_us = {restart[run, name] * 1e6:.4f}")
    if restart:
        print(f"restart_us = {max(restart.values()) * 1e6:.4f}")
    print(f"settle_us = {max(*fresh.values(), *restart.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
