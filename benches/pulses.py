#!/usr/bin/env python3
"""Pulse counts, pulse widths and CSA steps from a bench's wrdata file.

Benches write `wrdata pulses.dat v(hit) v(xch.csa_out)` (and v(xch.ready) for startup) with
wr_singlescale and wr_vecnames set, and this script prints the figures as `name = number`. Any missing, garbled or incomplete input is an
error with a non-zero exit, never a zero.
"""

import argparse
import bisect
import math
import os
import sys

BASELINE_SPAN = 0.5e-6
STEP_SPAN = 1.0e-6
RAMP_SPAN = (0.3e-6, 0.8e-6)
RESPONSE_SPAN = 10e-6


class MeasureError(Exception):
    pass


def read_waves(path, names, scale="time", least_rows=2):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in [scale, *names]:
        matches = [i for i, word in enumerate(header) if word in (name, f"v({name})") or word.endswith(f".{name})")]
        if len(matches) != 1:
            raise MeasureError(f"{path} has no single column for {name} (header: {' '.join(header)})")
        columns[name] = matches[0]
    waves = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        for name, column in columns.items():
            try:
                value = float(row[column])
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{row[column]}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is not finite")
            waves[name].append(value)
    time = waves[scale]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return waves


def crossing(time, wave, index, level):
    """Time at which the wave passes level between samples index - 1 and index."""
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, wave, level):
    """(rise, fall) of each pulse above level; fall is None for a pulse still high at the end.

    A wave that starts high counts as a pulse that rose at the first sample."""
    found = []
    rise = time[0] if wave[0] > level else None
    for index in range(1, len(time)):
        high_before, high_now = wave[index - 1] > level, wave[index] > level
        if high_now and not high_before:
            rise = crossing(time, wave, index, level)
        elif high_before and not high_now:
            found.append((rise, crossing(time, wave, index, level)))
            rise = None
    if rise is not None:
        found.append((rise, None))
    return found


def step_mv(time, wave, at):
    """Baseline before `at` less the least value in the microsecond after it, in mV."""
    before = [v for t, v in zip(time, wave) if at - BASELINE_SPAN <= t < at]
    after = [v for t, v in zip(time, wave) if at <= t <= at + STEP_SPAN]
    if not before or not after:
        raise MeasureError(f"the waveform does not cover the step at {at:g} s")
    return 1000 * (sum(before) / len(before) - min(after))


def settled_step_mv(time, wave, at):
    """Baseline before `at` less the constant-current return extrapolated back to `at`, in mV.

    MP2 returns a large step as a straight ramp, so a line fitted from 0.3 to 0.8 us after the
    event and taken back to it gives the step without the ringing of the first 100 ns."""
    before = [v for t, v in zip(time, wave) if at - BASELINE_SPAN <= t < at]
    ramp = [(t - at, v) for t, v in zip(time, wave) if at + RAMP_SPAN[0] <= t <= at + RAMP_SPAN[1]]
    if not before or len(ramp) < 3:
        raise MeasureError(f"the waveform does not cover the step at {at:g} s")
    mean_t = sum(t for t, _ in ramp) / len(ramp)
    mean_v = sum(v for _, v in ramp) / len(ramp)
    spread = sum((t - mean_t) ** 2 for t, _ in ramp)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in ramp) / spread
    return 1000 * (sum(before) / len(before) - (mean_v - slope * mean_t))


def deviation_mv(time, wave, start, stop, span=1e-6):
    """Largest distance of the wave from its own moving average over span, from start to stop, in mV.

    An oscillation shows in full, while a slow settling moves the average with the wave."""
    if start - span / 2 < time[0] or stop + span / 2 > time[-1] or stop <= start:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s with {span / 2:g} s on each side")
    area = [0.0]
    for index in range(1, len(time)):
        area.append(area[-1] + 0.5 * (wave[index] + wave[index - 1]) * (time[index] - time[index - 1]))

    def integral(t):
        index = bisect.bisect_left(time, t)
        if index == 0:
            return area[0]
        t0, t1 = time[index - 1], time[index]
        v0 = wave[index - 1]
        v = v0 + (wave[index] - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v0
        return area[index - 1] + 0.5 * (v0 + v) * (t - t0)

    worst = 0.0
    for t, v in zip(time, wave):
        if start <= t <= stop:
            average = (integral(t + span / 2) - integral(t - span / 2)) / span
            worst = max(worst, abs(v - average))
    return 1000 * worst


def sort_into(found, windows):
    """Pulses in each (start, end) window by rising edge, and the number outside every window."""
    counts = [0] * len(windows)
    outside = 0
    for rise, _ in found:
        hits = [i for i, (start, end) in enumerate(windows) if start <= rise < end]
        if hits:
            counts[hits[0]] += 1
        else:
            outside += 1
    return counts, outside


def events(waves, level, first, period, count):
    time, hit = waves["time"], waves["hit"]
    if time[-1] < first + count * period:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the last window closes")
    found = pulses(time, hit, level)
    windows = [(first + k * period, first + (k + 1) * period) for k in range(count)]
    counts, outside = sort_into(found, windows)
    figures = [("counted_once", sum(1 for n in counts if n == 1) - outside)]
    for rise, fall in found:
        if fall is None:
            raise MeasureError(f"the pulse that rose at {rise:g} s has not ended when the run stops")
        figures.append(("pulse_width_us", 1e6 * (fall - rise)))
    settled = settled_step_mv(time, waves["csa_out"], first)
    figures.append(("csa_step_mv", settled))
    figures.append(("csa_overshoot_mv", step_mv(time, waves["csa_out"], first) - settled))
    return figures


def startup(waves, level, ramp_end, event, delay):
    """A supply ramp, a small event `delay` after READY rises and a large one at `event`.

    counted_once is 1 when the large event's window holds exactly one pulse and no pulse lies
    outside both windows; small_counted is 1 when the small event's window holds exactly one."""
    time, hit, ready = waves["time"], waves["hit"], waves["ready"]
    if time[-1] < event + RESPONSE_SPAN:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the last window closes")
    rises = [rise for rise, _ in pulses(time, ready, 0.5 * max(ready)) if rise > time[0]]
    if not rises:
        raise MeasureError("READY never rises")
    release = rises[0]
    small = (release + delay, release + delay + RESPONSE_SPAN)
    if small[1] > event:
        raise MeasureError(f"READY rises at {release:g} s, too late for the small event's window before {event:g} s")
    found = pulses(time, hit, level)
    counts, outside = sort_into(found, [small, (event, event + RESPONSE_SPAN)])
    figures = [("counted_once", int(counts[1] == 1) - outside),
               ("small_counted", int(counts[0] == 1)),
               ("release_us", 1e6 * release),
               ("csa_out_swing_mv", deviation_mv(time, waves["csa_out"], ramp_end, release))]
    for rise, fall in found:
        if fall is None:
            raise MeasureError(f"the pulse that rose at {rise:g} s has not ended when the run stops")
        figures.append(("pulse_width_us", 1e6 * (fall - rise)))
    return figures


def selftest(waves, level, reference, small, large, end, charge):
    time, hit = waves["time"], waves["hit"]
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {end:g} s")
    if not reference < small[0] < small[1] < large[0] < large[1] < end:
        raise MeasureError("the windows are out of order")
    names = ["reference", "small_rise", "small_fall", "large_rise", "large_fall"]
    bounds = [reference, *small, *large, end]
    counts, outside = sort_into(pulses(time, hit, level), list(zip(bounds, bounds[1:])))
    figures = [(f"{name}_hits", count) for name, count in zip(names, counts)]
    figures.append(("outside_hits", outside))
    reference_step = step_mv(time, waves["csa_out"], reference)
    if reference_step <= 0:
        raise MeasureError(f"the reference event gives no CSA step ({reference_step:g} mV)")
    for name, at in (("small", small[0]), ("large", large[0])):
        figures.append((f"injected_{name}_fc", charge * step_mv(time, waves["csa_out"], at) / reference_step))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pulses.dat"))
    parser.add_argument("--level", type=float, help="logic threshold of HIT in V (default: half of SIGNOFF_DVDD)")
    commands = parser.add_subparsers(dest="command", required=True)
    chain = commands.add_parser("events", help="a train of equal events, one window each")
    chain.add_argument("first", type=float)
    chain.add_argument("period", type=float)
    chain.add_argument("count", type=int)
    start = commands.add_parser("startup", help="a supply ramp, a small event after READY and a large event")
    ramp = start.add_mutually_exclusive_group(required=True)
    ramp.add_argument("--ramp-end", type=float, help="time at which AVDD reaches its level")
    ramp.add_argument("--ramp-start", type=float, help="time at which AVDD starts a ramp of SIGNOFF_RAMP seconds")
    start.add_argument("--event", type=float, required=True, help="time of the large event")
    start.add_argument("--delay", type=float, required=True, help="small event's delay after READY rises")
    test = commands.add_parser("selftest", help="a detector reference event, then both test lines")
    test.add_argument("--reference", type=float, required=True, help="time of the detector event")
    test.add_argument("--charge", type=float, required=True, help="its charge in fC")
    test.add_argument("--small", type=float, nargs=2, required=True, metavar=("RISE", "FALL"))
    test.add_argument("--large", type=float, nargs=2, required=True, metavar=("RISE", "FALL"))
    test.add_argument("--end", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        level = args.level
        if level is None:
            if "SIGNOFF_DVDD" not in os.environ:
                raise MeasureError("no --level and no SIGNOFF_DVDD")
            level = float(os.environ["SIGNOFF_DVDD"]) / 2
        if args.command == "startup":
            ramp_end = args.ramp_end
            if ramp_end is None:
                if "SIGNOFF_RAMP" not in os.environ:
                    raise MeasureError("--ramp-start and no SIGNOFF_RAMP")
                ramp_end = args.ramp_start + float(os.environ["SIGNOFF_RAMP"])
            waves = read_waves(args.data, ["hit", "csa_out", "ready"])
            figures = startup(waves, level, ramp_end, args.event, args.delay)
        elif args.command == "events":
            waves = read_waves(args.data, ["hit", "csa_out"])
            figures = events(waves, level, args.first, args.period, args.count)
        else:
            waves = read_waves(args.data, ["hit", "csa_out"])
            figures = selftest(waves, level, args.reference, args.small, args.large, args.end, args.charge)
    except MeasureError as error:
        print(f"pulses.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
