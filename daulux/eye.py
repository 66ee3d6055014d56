import argparse
import os
import sys
from typing import NamedTuple

import numpy as np

from daulux import prbs

COLUMNS = 3


class Eye(NamedTuple):
    opening: float
    delay: float
    errors: int
    jitter: float


def read(path):
    with open(path) as file:
        lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform (a header and two rows at least)")
    (_, header), *rows = lines
    if len(header) != COLUMNS or _numeric(header):
        raise ValueError(f"{path}: first line is not a header of {COLUMNS} names")
    data = np.empty((len(rows), COLUMNS))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != COLUMNS:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {COLUMNS}")
        if not _numeric(fields):
            raise ValueError(f"{path}:{number}: not a number: {' '.join(fields)}")
        data[row] = [float(field) for field in fields]
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: values not finite")
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise ValueError(f"{path}:{rows[steps[0] + 1][0]}: time does not increase")
    return data.T


def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def measure(time, v, bit_time, bits, first, polarity, count=prbs.PERIOD,
            lead=prbs.LEAD_TIME, latency=2, steps=64):
    time, v = np.asarray(time, float), np.asarray(v, float)
    if polarity not in (1, -1):
        raise ValueError("polarity must be +1 or -1")
    if time.shape != v.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase and match the voltage")
    ones = np.asarray(bits)[first:first + count] > 0
    if ones.size != count or ones.all() or not ones.any():
        raise ValueError(f"need {count} bits from bit {first}, both ones and zeros")
    delays = np.arange(round(latency * steps) + 1) * bit_time / steps
    starts = lead + (first + np.arange(count)) * bit_time
    instants = delays[:, None] + starts
    if instants[0, 0] < time[0] or instants[-1, -1] > time[-1]:
        raise ValueError(f"waveform spans {time[0]:g} to {time[-1]:g} s, "
                         f"sampling needs {instants[0, 0]:g} to {instants[-1, -1]:g} s")
    samples = polarity * np.interp(instants, time, v)
    openings = _inner(samples, ones)
    # timing ignores the sign, as clock recovery would
    best = int(np.argmax(np.maximum(openings, _inner(-samples, ones))))
    wrong = np.where(ones, samples[best] <= 0, samples[best] > 0)
    jitter = _jitter(time, polarity * v, starts + delays[best], ones, bit_time)
    return Eye(float(openings[best]), float(delays[best]), int(np.count_nonzero(wrong)), jitter)


def _jitter(time, v, instants, ones, bit_time):
    """Peak-to-peak spread of the zero crossings against the bit grid: each change of value
    between two counted bits is looked for between their sampling instants, and its crossing
    nearest the middle taken. A change with no crossing there (a closed eye) reads a whole bit."""
    phases = []
    for k in np.flatnonzero(ones[1:] != ones[:-1]) + 1:
        lo, hi = instants[k - 1], instants[k]
        inside = (time > lo) & (time < hi)
        t = np.concatenate([[lo], time[inside], [hi]])
        x = np.interp(t, time, v)
        cross = np.flatnonzero(np.signbit(x[:-1]) != np.signbit(x[1:]))
        if not cross.size:
            return float(bit_time)
        at = t[cross] - x[cross] * (t[cross + 1] - t[cross]) / (x[cross + 1] - x[cross])
        phases.append(at[np.argmin(np.abs(at - (lo + hi) / 2))] - hi)
    return float(np.ptp(phases))


def _inner(samples, ones):
    return samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)


def measure_file(path, rate, polarity, first, count, latency):
    if not 0 < rate < np.inf:
        raise ValueError(f"rate must be positive, not {rate:g}")
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    time, outp, outn = read(path)
    return measure(time, outp - outn, 1 / rate, prbs.pattern(), first, polarity,
                   count=count, latency=latency)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def main(argv=None):
    parser = _Parser(
        prog="python3 -m daulux.eye",
        description="Inner eye opening and bit errors of a PRBS7 run, from an ngspice wrdata "
                    "file of time, v(outp), v(outn). Relative paths are looked up in $SIGNOFF_DIR. "
                    "Bits are sampled where the eye opens widest in either sense; the opening and "
                    "the decisions at 0 V keep the given polarity.",
        epilog="eye:   --file eye.txt --rate 2.5e9 [--name opening_mv] prints NAME, delay_ps, "
               "errors.  chain: --errors --file fast.txt --rate 2.5e9 --file slow.txt --rate 1.25e9 "
               "(fast first) prints errors_fast, errors_slow, errors, eye_fast_mv, eye_slow_mv, "
               "delay_fast_ps, delay_slow_ps, eye_mv (the lesser opening), dj_fast_ps, dj_slow_ps "
               "(the zero crossings' peak-to-peak spread against the bit grid, a whole bit where "
               "the eye is closed).")
    parser.add_argument("--file", action="append", required=True, help="wrdata file")
    parser.add_argument("--rate", action="append", type=float, required=True, help="bit rate, b/s")
    parser.add_argument("--name", default="opening_mv", help="name of the opening line")
    parser.add_argument("--errors", action="store_true", help="chain form, two files")
    parser.add_argument("--polarity", type=int, default=1, choices=(1, -1),
                        help="+1: more current into IN gives positive v(outp) - v(outn)")
    parser.add_argument("--first", type=int, default=prbs.FIRST_COUNTED, help="first counted bit")
    parser.add_argument("--count", type=int, default=prbs.PERIOD, help="counted bits")
    parser.add_argument("--latency", type=float, default=2, help="delay window, in bits")
    try:
        args = parser.parse_args(argv)
        if not args.name.isidentifier():
            raise ValueError(f"bad name {args.name!r}")
        wanted = 2 if args.errors else 1
        if len(args.file) != wanted or len(args.rate) != wanted:
            raise ValueError(f"need {wanted} --file and {wanted} --rate")
        if args.errors and args.rate[0] <= args.rate[1]:
            raise ValueError("the fast file and rate come first")
        eyes = [measure_file(path, rate, args.polarity, args.first, args.count, args.latency)
                for path, rate in zip(args.file, args.rate)]
    except Exception as error:
        print(f"Error: {error}")
        return 1
    if args.errors:
        fast, slow = eyes
        lines = [("errors_fast", fast.errors), ("errors_slow", slow.errors),
                 ("errors", fast.errors + slow.errors),
                 ("eye_fast_mv", f"{fast.opening * 1e3:.3f}"),
                 ("eye_slow_mv", f"{slow.opening * 1e3:.3f}"),
                 ("delay_fast_ps", f"{fast.delay * 1e12:.2f}"),
                 ("delay_slow_ps", f"{slow.delay * 1e12:.2f}"),
                 ("eye_mv", f"{min(fast.opening, slow.opening) * 1e3:.3f}"),
                 ("dj_fast_ps", f"{fast.jitter * 1e12:.2f}"), ("dj_slow_ps", f"{slow.jitter * 1e12:.2f}")]
    else:
        eye, = eyes
        lines = [(args.name, f"{eye.opening * 1e3:.3f}"), ("delay_ps", f"{eye.delay * 1e12:.2f}"),
                 ("errors", eye.errors), ("dj_ps", f"{eye.jitter * 1e12:.2f}")]
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
