"""The overload mode's transition: errors after each step, the attack and the release.

python3 -m daulux.transition reads what benches/transition.sp writes in $SIGNOFF_DIR, for each
range: transition_RANGE.txt (the timeline and vagc at ilow and ihigh, as ngspice prints them)
and the wrdata files of its three runs, transition_up_, _release_ and _fall_RANGE.txt (time,
v(outp), v(outn), v(in), i(vm1s), v(xdut.xagc.vagc)).

- errors_up, eye_up_mv: the PRBS7 about ihigh, t_settle after the step up; errors_release,
  eye_release_mv: the specified PRBS7 about ilow, t_hold after the step down. Both as
  python3 -m daulux.eye counts them, on the time of the pattern's file.
- attack_us: from the step up until V(IN) stays under its value at the step (ilow's settled
  point) plus 0.15 V, up to the pattern: the time that the input stays overloaded, M1 starved
  and IN charged by the photocurrent. Still above there, it reads t_settle, with a note.
  vin_dip_mv: V(IN)'s least value over the same span, where an attack's overshoot shows.
- settle_us: from the step up until vagc stays within 10% of its swing (ihigh's operating
  point less ilow's) of ihigh's operating point, up to the pattern; t_settle, with a note, if
  never: the level integrator's slow trim after the attack.
- release_us: from the step down (the run with no data) until vagc has fallen 90% of the way
  from its value at the step to ilow's operating point; the whole run, with a note, if never.
- vin_min_mv, vin_max_mv, m1_min_ua over each pattern's counted bits as they reach the input;
  vin_peak_mv and m1_least_ua from the step up until the pattern.
Each figure per range; errors_up, errors_release, attack_us, release_us and vin_peak_mv also over
the ranges read. --range (default: the run's SIGNOFF_RANGE, 0 fast and 1 slow, as the rows' at sets it;
both where it is not set) names the range that the run simulated.
A missing or garbled file, or a failed operating point in run.log, exits 1 with 'Error: ...'.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from daulux import eye, prbs
from daulux.opcheck import OperatingPointError, check_log
from daulux.settle import SettleError, column, read_columns

RATES = {"fast": 2.5e9, "slow": 1.25e9}
# SIGNOFF_RANGE as the rows' at = {range = [0, 1]} sets it
RANGE_OF = {"0": "fast", "1": "slow"}
TIMELINE = ("t_step", "t_settle", "t_hold", "t_file", "t_fall", "vagc_low", "vagc_high")
# the settling band and the release's share, of vagc's swing; the input's band for the attack
BAND = 0.1
IN_BAND = 0.15
# a swing under this is no mode to time
LEAST_SWING = 10e-3
VAGC = "v(xdut.xagc.vagc)"
# ngspice prints a vector of another plot with the plot's name first
LINE = re.compile(r"^(?:\w+\.)?(\w+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


class TransitionError(Exception):
    pass


def read_timeline(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TransitionError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in filter(str.strip, text.splitlines()):
        found = LINE.match(line.strip())
        if not found:
            raise TransitionError(f"{path}: unparsed line: {line.strip()}")
        values[found[1]] = float(found[2])
    if missing := [name for name in TIMELINE if name not in values]:
        raise TransitionError(f"{path} has no {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in TIMELINE):
        raise TransitionError(f"{path}: a value is not finite")
    return values


def attack_time(time, vagc, step, end, final, swing, band=BAND, above_only=False):
    """Seconds from step until the wave (vagc or V(IN)) stays within band x swing of final, or
    with above_only under final + band x swing, up to end. A run still outside at end reads
    end - step."""
    time, vagc = _checked(time, vagc)
    inside = (time >= step) & (time < end)
    if not inside.any():
        raise TransitionError(f"no sample from the step at {step:g} s to {end:g} s")
    span_time, span = time[inside], vagc[inside]
    excess = span - final if above_only else np.abs(span - final)
    outside = np.flatnonzero(excess > band * abs(swing))
    if not outside.size:
        return 0.0
    if outside[-1] == span.size - 1:
        return end - step
    return span_time[outside[-1] + 1] - step


def release_time(time, vagc, step, final, share=1 - BAND):
    """Seconds from step until vagc has moved share of the way from its value at step to final;
    the whole run after step if it never does."""
    time, vagc = _checked(time, vagc)
    if not time[0] <= step < time[-1]:
        raise TransitionError(f"the run spans {time[0]:g} to {time[-1]:g} s, not the step at {step:g} s")
    start = float(np.interp(step, time, vagc))
    target = start + share * (final - start)
    after = np.flatnonzero(time > step)
    reached = after[(vagc[after] - target) * np.sign(final - start) >= 0]
    if not reached.size:
        return time[-1] - step
    i = reached[0]
    # linear between the sample before and the first one past the target
    t0, t1, v0, v1 = time[i - 1], time[i], vagc[i - 1], vagc[i]
    if v1 == v0 or time[i - 1] < step:
        return max(t1 - step, 0.0)
    return t0 + (target - v0) / (v1 - v0) * (t1 - t0) - step


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise TransitionError("time must increase and match the waveform")
    return time, values


def counted_span(start, rate):
    """The counted bits' span at the input, for a pattern file that starts at start."""
    bit = 1 / rate
    first = start + prbs.LEAD_TIME + prbs.FIRST_COUNTED * bit
    return first, first + prbs.PERIOD * bit


def burst(columns, path, start, rate):
    """Errors, eye and the input's figures over the counted bits of the pattern at start."""
    time = column(columns, "time", path)
    diff = column(columns, "v(outp)", path) - column(columns, "v(outn)", path)
    try:
        found = eye.measure(time - start, diff, 1 / rate, prbs.pattern(), prbs.FIRST_COUNTED, 1)
    except ValueError as error:
        raise TransitionError(f"{path}: {error}") from None
    first, last = counted_span(start, rate)
    span = (time >= first) & (time <= last)
    vin, m1 = column(columns, "v(in)", path)[span], column(columns, "i(vm1s)", path)[span]
    return {"errors": found.errors, "eye_mv": found.opening * 1e3,
            "vin_min_mv": vin.min() * 1e3, "vin_max_mv": vin.max() * 1e3,
            "m1_min_ua": m1.min() * 1e6}


def measure_range(folder, name):
    timeline = read_timeline(folder / f"transition_{name}.txt")
    step = timeline["t_step"]
    swing = timeline["vagc_high"] - timeline["vagc_low"]
    if abs(swing) < LEAST_SWING:
        raise TransitionError(f"{name}: vagc moves {swing * 1e3:.1f} mV from ilow to ihigh; "
                              "the mode does not engage")
    runs = {}
    for run in ("up", "release", "fall"):
        path = folder / f"transition_{run}_{name}.txt"
        runs[run] = (read_columns(path), path)
    figures = {}
    up, path = runs["up"]
    data = step + timeline["t_settle"]
    for key, value in burst(up, path, data, RATES[name]).items():
        figures[f"{key}_up"] = value
    time = column(up, "time", path)
    before = (time >= step) & (time < data)
    figures["vin_peak_mv"] = column(up, "v(in)", path)[before].max() * 1e3
    figures["m1_least_ua"] = column(up, "i(vm1s)", path)[before].min() * 1e6
    vin = column(up, "v(in)", path)
    figures["attack_us"] = attack_time(time, vin, step, data, float(np.interp(step, time, vin)),
                                       IN_BAND, band=1.0, above_only=True) * 1e6
    figures["vin_dip_mv"] = vin[before].min() * 1e3
    if figures["attack_us"] >= timeline["t_settle"] * 1e6:
        print(f"attack {name}: IN still above its band when the pattern starts")
    figures["settle_us"] = attack_time(time, column(up, VAGC, path), step, data,
                                       timeline["vagc_high"], swing) * 1e6
    if figures["settle_us"] >= timeline["t_settle"] * 1e6:
        print(f"settle {name}: vagc still outside the band when the pattern starts")
    release, path = runs["release"]
    for key, value in burst(release, path, step + timeline["t_hold"], RATES[name]).items():
        figures[f"{key}_release"] = value
    fall, path = runs["fall"]
    time = column(fall, "time", path)
    figures["release_us"] = release_time(time, column(fall, VAGC, path), step,
                                         timeline["vagc_low"]) * 1e6
    if figures["release_us"] >= (time[-1] - step) * 1e6:
        print(f"release {name}: vagc has not fallen 90% of the way by the run's end")
    return figures


def name_of(key, name):
    """errors_up + fast -> errors_up_fast; eye_mv_up + fast -> eye_up_fast_mv."""
    parts = key.split("_")
    units = [part for part in parts if part in ("mv", "ua", "us")]
    rest = [part for part in parts if part not in units]
    return "_".join(rest + [name] + units)


ORDER = ("errors_up", "errors_release", "eye_mv_up", "eye_mv_release", "attack_us",
         "settle_us", "release_us", "vin_min_mv_up", "vin_max_mv_up", "m1_min_ua_up", "vin_min_mv_release",
         "vin_max_mv_release", "m1_min_ua_release", "vin_peak_mv", "vin_dip_mv", "m1_least_ua")


def lines(results):
    """'name = value' lines: each range's figures, then the totals and worst over ranges."""
    out = []
    for name, figures in results.items():
        for key in ORDER:
            value = figures[key]
            out.append((name_of(key, name), str(value) if key.startswith("errors")
                        else f"{value:.4f}" if key.endswith("_us") else f"{value:.3f}"))
    for key in ("errors_up", "errors_release"):
        out.append((key, str(sum(figures[key] for figures in results.values()))))
    out.append(("errors", str(sum(figures[key] for figures in results.values()
                                  for key in ("errors_up", "errors_release")))))
    for key in ("attack_us", "release_us"):
        out.append((key, f"{max(figures[key] for figures in results.values()):.4f}"))
    out.append(("vin_peak_mv", f"{max(figures['vin_peak_mv'] for figures in results.values()):.3f}"))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daulux.transition", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--range", choices=("fast", "slow", "both"),
                        default=RANGE_OF.get(os.environ.get("SIGNOFF_RANGE", ""), "both"),
                        help="the range that the run simulated")
    options = parser.parse_args(argv)
    folder = Path(options.dir)
    names = list(RATES) if options.range == "both" else [options.range]
    try:
        check_log(folder / "run.log")
        results = {name: measure_range(folder, name) for name in names}
    except (OperatingPointError, SettleError, TransitionError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in lines(results):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
