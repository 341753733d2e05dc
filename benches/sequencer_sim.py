#!/usr/bin/env python3
"""sequencer_sim bench: the self-checking bench and the reset test of the sequencer in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATES_KEVENTS = (1.0, 3.0, 10.0, 30.0, 100.0)
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def count_line(text, top, name):
    values = re.findall(rf"^{top} {name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{top}: {len(values)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{top}: {name} = {values[0]!r} is not a count")
    return int(values[0])


def finished(text, top):
    if not re.search(rf"^{top} finished$", text, re.MULTILINE):
        raise BenchError(f"{top}: the simulation did not finish")


def read_bench(text):
    """failures and the Poisson rows from the self-checking bench's output"""
    finished(text, "sequencer_tb")
    failures = count_line(text, "sequencer_tb", "failures")

    rows = {}
    pattern = (r"^poisson rate_kevents=(\S+) events=(\d+) elapsed_us=(\S+) sequences=(\d+) "
               r"passes=(\d+) unsure=(\d+) window_us=(\S+) disagreements=(\d+)$")
    for line in text.splitlines():
        if not line.startswith("poisson "):
            continue
        match = re.match(pattern, line)
        if not match:
            raise BenchError(f"sequencer_tb: unreadable line {line!r}")
        try:
            rate, elapsed, window = (float(match.group(n)) for n in (1, 3, 7))
        except ValueError:
            raise BenchError(f"sequencer_tb: unreadable line {line!r}")
        events, sequences, passes, unsure, disagreements = (int(match.group(n))
                                                            for n in (2, 4, 5, 6, 8))
        if sequences == 0 or passes > sequences or unsure > sequences or window <= 0 or elapsed <= 0:
            raise BenchError(f"sequencer_tb: inconsistent line {line!r}")
        if rate in rows:
            raise BenchError(f"sequencer_tb: rate {rate:g} kevents/s given twice")
        rows[rate] = dict(rate_kevents=rate, event_rate_kevents=events / elapsed * 1e3,
                          sequences=sequences, passes=passes, unsure=unsure, window_us=window,
                          disagreements=disagreements)

    missing = [rate for rate in RATES_KEVENTS if rate not in rows]
    if missing:
        raise BenchError("sequencer_tb: no result at " + ", ".join(f"{rate:g}" for rate in missing)
                         + " kevents/s")
    if sum(row["disagreements"] for row in rows.values()) > failures:
        raise BenchError("sequencer_tb: more disagreements than failures")
    return failures, [rows[rate] for rate in sorted(rows)]


def read_reset(text):
    """unknown output bits from the reset test's output"""
    finished(text, "sequencer_reset_tb")
    sequences = count_line(text, "sequencer_reset_tb", "sequences")
    checks = count_line(text, "sequencer_reset_tb", "checks")
    unknown = count_line(text, "sequencer_reset_tb", "unknown_outputs")
    # A reset test that never reaches the end of a sequence proves nothing about later X.
    if sequences < 2 or checks == 0:
        raise BenchError(f"sequencer_reset_tb: {sequences} sequences and {checks} checks, too few")
    return unknown


def poisson_pass(rate_kevents, window_us):
    """chance of no event in the monitored windows"""
    return math.exp(-rate_kevents * window_us * 1e-3)


def pass_csv(rows):
    # The seeded draw gives a few percent more or fewer events than the nominal rate, so we give
    # exp(-rate T) at both rates.
    lines = ["rate_kevents_per_s,event_rate_kevents_per_s,sequences,passes,unsure,pass_probability,"
             "window_us,poisson_pass_probability,poisson_pass_probability_at_event_rate"]
    for row in rows:
        lines.append(",".join([
            f"{row['rate_kevents']:g}", f"{row['event_rate_kevents']:.3f}", str(row["sequences"]),
            str(row["passes"]), str(row["unsure"]), f"{row['passes'] / row['sequences']:.4f}",
            f"{row['window_us']:g}", f"{poisson_pass(row['rate_kevents'], row['window_us']):.4g}",
            f"{poisson_pass(row['event_rate_kevents'], row['window_us']):.4g}"]))
    return "\n".join(lines) + "\n"


def simulate(top, sources, work, log_name):
    binary = os.path.join(work, os.path.splitext(log_name)[0] + ".vvp")
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", binary] + sources
    built = subprocess.run(compile_command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"{top}: iverilog failed\n{built.stdout}{built.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", binary], cwd=work, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top}: no end after {TIMEOUT_S} s")
    with open(os.path.join(work, log_name), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {run.returncode}\n{run.stderr}")
    return run.stdout


def stdcell_views():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    liberty = os.path.join(kit, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    models = [os.path.join(kit, "verilog", name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in [liberty] + models:
        if not os.path.isfile(path):
            raise BenchError(f"no {path}")
    return liberty, models


def synthesise(rtl, liberty, work):
    """a gate netlist of the sequencer on sg13g2_stdcell, for the reset test"""
    netlist = os.path.join(work, "sequencer_gates.v")
    script = "; ".join([
        f"read_slang {rtl}",
        "synth -top sequencer -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"write_verilog -noattr {netlist}",
    ])
    run = subprocess.run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-p", script],
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(netlist):
        raise BenchError(f"yosys failed\n{run.stdout}{run.stderr}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "sequencer.sv"))
    parser.add_argument("--model", default=os.environ.get(
        "CHANNEL_MODEL", os.path.join(ROOT, "model", "channel_model.sv")))
    args = parser.parse_args(argv)

    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "sequencer_sim")))
    os.makedirs(work, exist_ok=True)

    try:
        bench_text = simulate("sequencer_tb", [args.rtl, args.model,
                                               os.path.join(ROOT, "tb", "sequencer_tb.sv")],
                              work, "sequencer_tb.log")
        failures, rows = read_bench(bench_text)
        reset_tb = os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")
        unknown_rtl = read_reset(simulate("sequencer_reset_tb", [args.rtl, reset_tb], work,
                                          "sequencer_reset_tb.log"))

        # The gate netlist carries X where RTL if and case statements would hide it.
        liberty, models = stdcell_views()
        netlist = synthesise(args.rtl, liberty, work)
        unknown_gates = read_reset(simulate("sequencer_reset_tb", [netlist] + models + [reset_tb],
                                            work, "sequencer_reset_tb_gates.log"))
    except BenchError as error:
        print(f"sequencer_sim: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(work, "pass_probability.csv"), "w") as handle:
        handle.write(pass_csv(rows))

    for line in bench_text.splitlines():
        if line.startswith("sequencer_tb: FAIL"):
            print(line)
    for row in rows:
        print(f"pass_probability_{row['rate_kevents']:g}k = {row['passes'] / row['sequences']:.4f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
