"""Readers of the datasheet's run folders; each raises DataError rather than return nothing."""

import csv
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pulses  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
SIGNOFF_RUN = "make signoff (signoff run signoff/channel.toml)"


class DataError(Exception):
    pass


def run_folder(root, bench, corner):
    """Folder of one bench at one corner under a `signoff sim --out ROOT` run."""
    return os.path.join(root, "spec", bench, corner)


def read_columns(path, names, scale="time"):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) by name; the scale must rise."""
    try:
        return pulses.read_waves(path, names, scale, least_rows=1)
    except pulses.MeasureError as error:
        raise DataError(str(error))


def single_pulse(path, time, hit, level):
    """Rise and fall of the one HIT pulse in a run."""
    found = pulses.pulses(time, hit, level)
    if len(found) != 1:
        raise DataError(f"{path} holds {len(found)} HIT pulses, not one")
    rise, fall = found[0]
    if fall is None:
        raise DataError(f"{path}: the HIT pulse has not ended when the run stops")
    return rise, fall


# One 2 fC event

def read_event(folder, dvdd):
    """Waves of the event bench at one corner, with the figures that its caption quotes."""
    path = os.path.join(folder, "event.dat")
    waves = read_columns(path, ["hit", "csa_out", "sh_out", "vref_sh", "vth"])
    time = waves["time"]
    rise, fall = single_pulse(path, time, waves["hit"], dvdd / 2)
    if not time[0] < rise:
        raise DataError(f"{path}: HIT is high from the first sample")
    rest = 0
    waves["pulse_width_us"] = 1e6 * (fall - rise)
    waves["csa_step_mv"] = 1000 * (waves["csa_out"][rest] - min(waves["csa_out"]))
    above = [s - r for s, r in zip(waves["sh_out"], waves["vref_sh"])]
    waves["shaper_peak_mv"] = 1000 * max(above)
    waves["undershoot_mv"] = 1000 * min(above)
    waves["threshold_mv"] = 1000 * (waves["vth"][rest] - waves["vref_sh"][rest])
    return waves


# Pulse width against charge

def read_widths(folder, dvdd):
    """(charge in fC, pulse width in us) of every width_*.dat in a folder, by charge."""
    paths = sorted(glob.glob(os.path.join(folder, "width_*.dat")))
    if not paths:
        raise DataError(f"no width_*.dat in {folder}")
    points = []
    for path in paths:
        waves = read_columns(path, ["hit", "charge_fc"])
        charges = set(waves["charge_fc"])
        if len(charges) != 1:
            raise DataError(f"{path}: the charge column is not one value")
        rise, fall = single_pulse(path, waves["time"], waves["hit"], dvdd / 2)
        points.append((charges.pop(), 1e6 * (fall - rise)))
    points.sort()
    if any(a[0] == b[0] for a, b in zip(points, points[1:])):
        raise DataError(f"{folder} holds two runs of one charge")
    return points


# Threshold after a 2 fC event

def read_recovery(folder):
    """Threshold at rest and (delay in us, threshold in fC) after a 2 fC event."""
    path = os.path.join(folder, "recovery.dat")
    table = read_columns(path, ["threshold_fc"], scale="delay_us")
    rows = list(zip(table["delay_us"], table["threshold_fc"]))
    rest = [threshold for delay, threshold in rows if delay == 0]
    later = [(delay, threshold) for delay, threshold in rows if delay > 0]
    if len(rest) != 1 or not later:
        raise DataError(f"{path} needs one row at delay 0 (no first event) and rows after it")
    if any(not 0 < threshold < 2 for _, threshold in rows):
        raise DataError(f"{path}: a threshold lies outside the searched 0 to 2 fC")
    return rest[0], later


# Threshold over mismatch, from the sign-off run

WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")


def read_threshold_statistics(path, corners=CORNERS):
    """Mean, sigma and the 3 sigma bounds of the threshold and of its margin over the noise.

    The sigma row runs at tt alone, so sigma comes from the window rows, which give mean -+ 3 sigma."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing; {SIGNOFF_RUN} leaves it with the threshold runs")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error) as error:
        raise DataError(f"cannot read {path}: {error}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise DataError(f"{path} has no row, where and value columns")
    found = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] not in ("threshold_window_high", "threshold_window_low"):
            continue
        match = WHERE.match(row["where"] or "")
        if not match:
            raise DataError(f"{path} line {number}: cannot read where '{row['where']}'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DataError(f"{path} line {number}: '{row['value']}' is not a number")
        corner, samples = match.groups()
        entry = found.setdefault(corner, {"samples": int(samples)})
        entry.setdefault(row["row"], []).append(value)
    statistics = {}
    for corner in corners:
        entry = found.get(corner)
        if entry is None:
            raise DataError(f"{path} holds no threshold rows at {corner}; {SIGNOFF_RUN} runs them")
        high = entry.get("threshold_window_high", [])
        low = entry.get("threshold_window_low", [])
        if len(high) != 2 or len(low) != 2:
            raise DataError(f"{path}: the threshold rows at {corner} are incomplete")
        statistics[corner] = {
            "samples": entry["samples"],
            "sigma_fc": (max(high) - min(high)) / 6,
            "bounds_fc": (min(high), max(high)),
            "mean_fc": sum(high) / 2,
            "margin_bounds": (min(low), max(low)),
        }
    return statistics


# Self-test pass probability against source activity

# columns of the sequencer bench's pass_probability.csv, and the names they take here
PASS_COLUMNS = {
    "event_rate_kevents_per_s": "rate_kevents",
    "sequences": "sequences",
    "passes": "passed",
    "pass_probability": "pass_probability",
    "window_us": "window_us",
    "poisson_pass_probability_at_event_rate": "expected_probability",
}


def read_pass_probability(path):
    """Rows of the sequencer bench's self-test runs with background events, by the rate drawn."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing; the sequencer bench sequencer_sim leaves it in its run folder")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error) as error:
        raise DataError(f"cannot read {path}: {error}")
    if not rows:
        raise DataError(f"{path} holds no rows")
    missing = [column for column in PASS_COLUMNS if column not in rows[0]]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(rows, start=2):
        try:
            values = {name: float(row[column]) for column, name in PASS_COLUMNS.items()}
        except (TypeError, ValueError):
            raise DataError(f"{path} line {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values.values()):
            raise DataError(f"{path} line {number} holds a value that is not finite")
        sequences, passed = values["sequences"], values["passed"]
        if sequences < 1 or sequences != int(sequences) or passed != int(passed) or not 0 <= passed <= sequences:
            raise DataError(f"{path} line {number}: {passed:g} passed of {sequences:g} sequences")
        if abs(values["pass_probability"] - passed / sequences) > 1e-3:
            raise DataError(f"{path} line {number}: pass probability {values['pass_probability']:g} is not "
                            f"{passed:g} of {sequences:g}")
        if not 0 <= values["expected_probability"] <= 1:
            raise DataError(f"{path} line {number}: a probability lies outside 0 to 1")
        if values["rate_kevents"] < 0 or values["window_us"] <= 0:
            raise DataError(f"{path} line {number}: negative rate or empty window")
        table.append(values)
    table.sort(key=lambda values: values["rate_kevents"])
    return table
