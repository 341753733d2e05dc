#!/usr/bin/env python3
"""Channel model bench: block runs at one corner, the model against the transistors, count loss."""

import os
import random
import re
import subprocess
import sys
import time as clock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# pulses.py is shared with the other benches, one folder up
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from pulses import MeasureError, pulses, read_waves  # noqa: E402
import modelfit  # noqa: E402

# event times of the block decks
LARGE_AT, SMALL_AT, TEST_AT, PULSE_AT = 5e-6, 11e-6, 2e-6, 0.5e-6
LARGE_FC, SMALL_FC = 2.0, 0.3

# shared events: ten 2 fC events at 100 kHz, as the chain bench, and extra events where the channel
# has recovered from the last one, or on purpose where it has not
TRAIN_FC = 2.0
TRAIN = [10e-6 * k for k in range(1, 11)]
STOP = 106e-6
PAIR_TOLERANCE = 0.3e-6
STEP_NS = 10.0
UNDERSHOOT_GAP = 1.5e-6

# Poisson arrivals for the count loss: 20000 events at a 100 kHz mean, so the loss settles to
# about 0.2 % (its binomial spread); the seed is fixed
LOSS_EVENTS = 20000
LOSS_MEAN_GAP = 10e-6
LOSS_SEED = 1

# decks that hold the whole channel, POR included
CHANNEL_DECKS = ("model_csa", "model_selftest", "model_noise", "model_chain")


def run_model(folder, name, parameters, events):
    """Build the model with these parameters in folder, run it in Icarus on (time s, charge fC)
    events, and return its HIT pulses as (rise, fall) in s."""
    with open(os.path.join(folder, "channel_parameters.svh"), "w") as handle:
        handle.write(",\n".join(f"    .{key}({value:.6g})" for key, value in parameters.items()) + "\n")
    with open(os.path.join(folder, f"{name}_events.txt"), "w") as handle:
        for at, charge in events:
            handle.write(f"{1e9 * at:.3f} {charge:.6g}\n")

    binary = os.path.join(folder, "model_events.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                            os.path.join(ROOT, "model", "channel_model.sv"),
                            os.path.join(HERE, "model_events.sv")],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary, f"+events={name}_events.txt", f"+edges={name}_edges.txt"],
                         cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}_vvp.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "model_events: done" not in run.stdout:
        raise MeasureError(f"the model run on {name} failed ({name}_vvp.log)")
    return modelfit.edges_to_pulses(modelfit.read_edges(os.path.join(folder, f"{name}_edges.txt")))


class Bench:
    def __init__(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.level = float(os.environ["SIGNOFF_DVDD"]) / 2
        self.figures = []

    def path(self, name):
        return os.path.join(self.folder, name)

    def spice(self, name, values=None):
        """Fill in a deck from benches/model/, run it in ngspice and return its echoed figures. A deck of
        the whole channel must show that POR started low."""
        with open(os.path.join(HERE, f"{name}.sp")) as handle:
            deck = handle.read()
        fields = {"header": self.header, "netlist": self.netlist, "root": ROOT, **(values or {})}
        for key, value in fields.items():
            deck = deck.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", deck)
        if left:
            raise MeasureError(f"{name}: nothing to fill in for {' '.join(sorted(set(left)))}")
        with open(self.path(f"{name}.sp"), "w") as handle:
            handle.write(deck)

        started = clock.time()
        with open(self.path(f"{name}.log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        with open(self.path(f"{name}.log")) as log:
            text = log.read()
        print(f"model.py: {name} ran {clock.time() - started:.0f} s", file=sys.stderr)
        if done.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {done.returncode}")
        for sign in ("Unknown model type", "simulation interrupted", "Simulation interrupted",
                     "Timestep too small", "timestep too small"):
            if sign in text:
                raise MeasureError(f"{name}: ngspice reports '{sign}' ({name}.log)")
        return modelfit.log_figures(text, name, power_on=name in CHANNEL_DECKS)

    def model(self, name, parameters, events):
        """Run the model on (time s, charge fC) events in Icarus and return its HIT pulses in s."""
        started = clock.time()
        found = run_model(self.folder, name, parameters, events)
        print(f"model.py: model on {name} ran {clock.time() - started:.0f} s", file=sys.stderr)
        return found

    def figure(self, name, value):
        self.figures.append((name, value))


def extract(bench):
    """The model's parameters at this corner, from the block decks."""
    bench.spice("model_csa")
    waves = read_waves(bench.path("model_csa.dat"), ["hit", "csa_out", "sf_out", "sh_out", "vref_sh"])
    time, csa = waves["time"], waves["csa_out"]

    # CSA: return slope, then its small-signal tail, then Cf and the loss during the rise
    rest = modelfit.mean(time, csa, LARGE_AT - 0.5e-6, LARGE_AT)
    drop = [rest - v for v in csa]
    slope = -1e-6 * modelfit.slope(time, drop, *modelfit.return_window(time, drop, LARGE_AT))

    small_rest = modelfit.mean(time, csa, SMALL_AT - 0.5e-6, SMALL_AT)
    small_drop = [small_rest - v for v in csa]
    first, second = modelfit.tail_samples(time, small_drop, SMALL_AT)
    early = 1000 * modelfit.value_at(time, small_drop, first)
    late = 1000 * modelfit.value_at(time, small_drop, second)
    tail_ns = modelfit.tail_time_constant(early, late, 1e9 * (second - first), slope)
    tail_mv = slope * tail_ns

    large_mv = modelfit.event_step(time, drop, LARGE_AT, tail_mv, tail_ns)
    small_mv = modelfit.event_step(time, small_drop, SMALL_AT, tail_mv, tail_ns)
    cf_ff, rise_loss_ns = modelfit.fit_feedback(LARGE_FC, large_mv, SMALL_FC, small_mv, tail_mv, tail_ns)

    # self-test steps, each taken as a charge by the model's own step
    test_rest = modelfit.mean(time, csa, TEST_AT - 0.5e-6, TEST_AT)
    test_drop = [test_rest - v for v in csa]
    test_small_mv = modelfit.event_step(time, test_drop, TEST_AT, tail_mv, tail_ns)
    bench.spice("model_selftest")
    test = read_waves(bench.path("model_selftest.dat"), ["hit", "csa_out"])
    large_rest = modelfit.mean(test["time"], test["csa_out"], TEST_AT - 0.5e-6, TEST_AT)
    test_large_mv = modelfit.event_step(test["time"], [large_rest - v for v in test["csa_out"]], TEST_AT,
                                        tail_mv, tail_ns)

    # follower gain from settled levels, and a shaper fit to each step at CSA_OUT for the record
    shaper_run = bench.spice("model_shaper", {"csa_rest": f"{rest:.6f}"})
    shaper = read_waves(bench.path("model_shaper.dat"), ["csa_out", "sf_out", "sh_out", "vref_sh"])
    st = shaper["time"]
    sh_rel = [s - r for s, r in zip(shaper["sh_out"], shaper["vref_sh"])]
    fits = {}
    for label, start, end in (("small", 1e-6, 3e-6), ("large", 3e-6, 5e-6)):
        before, after = start - 50e-9, end - 100e-9
        csa_before = modelfit.value_at(st, shaper["csa_out"], before)
        csa_step = csa_before - modelfit.value_at(st, shaper["csa_out"], after)
        sf_step = modelfit.value_at(st, shaper["sf_out"], before) - modelfit.value_at(st, shaper["sf_out"], after)
        gain = sf_step / csa_step
        sh_before = modelfit.mean(st, sh_rel, before - 100e-9, before)
        inputs = [1000 * gain * (csa_before - v) for v in modelfit.resample(st, shaper["csa_out"], before, after, 5e-9)]
        outputs = [1000 * (v - sh_before) for v in modelfit.resample(st, sh_rel, before, after, 5e-9)]
        fits[label] = (gain, *modelfit.fit_shaper([(inputs, outputs)], 5.0))
    follower_gain = fits["small"][0]

    # The model's shaper is fitted to SH_OUT of the csa deck's three events, driven by the model's
    # own CSA. The CSA step leaves out the first 50 ns of CSA_OUT, its rise and ringing, and a
    # shaper fitted to steps puts small pulses some 15 ns early on their falling edge.
    channel_sh = [s - r for s, r in zip(waves["sh_out"], waves["vref_sh"])]
    series, peaks = [], []
    for at, step_mv in ((LARGE_AT, large_mv), (SMALL_AT, small_mv), (TEST_AT, test_small_mv)):
        sh_base = modelfit.mean(time, channel_sh, at - 0.4e-6, at)
        outputs = [1000 * (v - sh_base) for v in modelfit.resample(time, channel_sh, at, at + 3e-6, 5e-9)]
        inputs = [0.0] + [follower_gain * modelfit.csa_return(step_mv, 5.0 * (k + 1), tail_mv, tail_ns)
                          for k in range(len(outputs) - 1)]
        series.append((inputs, outputs))
        peaks.append(max(outputs))
    shaper_gain, shaper_tau_ns, shaper_pole_ns = modelfit.fit_shaper(series, 5.0)
    small_sh_rest = modelfit.mean(time, channel_sh, SMALL_AT - 0.4e-6, SMALL_AT)
    small_peak = peaks[1]
    model_peak = max(modelfit.crrc_response(series[1][0], shaper_tau_ns, 5.0, shaper_gain, shaper_pole_ns))

    # comparator: static trip points on a slow triangle, then the least pulse of the small event's
    # shape that it counts. The gap between the two sets the pole ahead of the model's comparator,
    # which acts on rising inputs only, and the rise delay on the 2 fC pulse is what it leaves.
    bench.spice("model_comparator", {"vref_sh": f"{shaper_run['vref_sh_v']:.6f}"})
    comparator = read_waves(bench.path("model_comparator.dat"), ["sh_out", "vref_sh", "hit"])
    triangle = [s - r for s, r in zip(comparator["sh_out"], comparator["vref_sh"])]
    rise_trip, fall_trip = modelfit.trip_points(comparator["time"], triangle, comparator["hit"], bench.level)
    sh_rest = modelfit.mean(time, channel_sh, LARGE_AT - 0.5e-6, LARGE_AT)
    threshold_mv = 1000 * (rise_trip - sh_rest)

    # Node A of the first stage sits near its rail at rest, so an undershoot moves it little. A DC
    # sweep of the comparator gives how far below rest the model's comparator may go.
    vref_sh = shaper_run["vref_sh_v"]
    bench.spice("model_rail", {"vref_sh": f"{vref_sh:.6f}", "sweep_low": f"{vref_sh - 0.2:.6f}",
                               "sweep_high": f"{vref_sh + 0.1:.6f}"})
    rail = read_waves(bench.path("model_rail.dat"), ["sh_out", "vref_sh", "hit", "a"], scale="v-sweep")
    rail_input = [s - r for s, r in zip(rail["sh_out"], rail["vref_sh"])]
    stage_depth_mv, stage_knee_mv = modelfit.rail_limit(rail_input, rail["a"], rail["hit"], bench.level,
                                                        sh_rest, threshold_mv)

    shape = [(v - small_sh_rest) / (small_peak / 1000)
             for v in modelfit.resample(time, channel_sh, SMALL_AT, SMALL_AT + 1.5e-6, 5e-9)]
    base = shaper_run["vref_sh_v"] + sh_rest
    points = [(0.0, "0"), (PULSE_AT - 5e-9, "0")] + [(PULSE_AT + 5e-9 * k, f"{v:.5f}") for k, v in enumerate(shape)]
    pulse_run = bench.spice("model_pulse", {"pulse": "\n" + "\n".join(
        f"+ {t:.6e} {{{base:.6f} + height*{v}}}" for t, v in points)})
    if "pulse_height_v" not in pulse_run:
        raise MeasureError("the pulse bisection gives no height (model_pulse.log)")
    pulse_height = pulse_run["pulse_height_v"]

    # The channel counts an event whose SH_OUT peak reaches that height; small events scale, so
    # that is a charge, and the pole is chosen so that the model counts from the same charge.
    counted_fc = SMALL_FC * 1000 * pulse_height / small_peak
    response = modelfit.event_response(counted_fc, cf_ff, rise_loss_ns, tail_mv, tail_ns, shaper_tau_ns,
                                       shaper_pole_ns, follower_gain * shaper_gain, STEP_NS)
    top = max(response)
    comparator_tau_ns = modelfit.comparator_pole([v / top for v in response], STEP_NS, top, threshold_mv)

    large_sh = [1000 * (v - sh_rest) for v in modelfit.resample(time, channel_sh, LARGE_AT, LARGE_AT + 2e-6, 1e-9)]
    rise_delay, fall_delay = modelfit.comparator_delays(time, channel_sh, waves["hit"], bench.level,
                                                        rise_trip, fall_trip, LARGE_AT)

    # The fall delay depends on how fast SH_OUT falls, so it is taken at the 2 fC event's slope and
    # at the smallest counted pulse's, and carried between them as d0 + k / sqrt(slope). That pulse
    # is the 0.3 fC event's, or the small test step's where the threshold lies above 0.3 fC.
    counted_small = any(SMALL_AT < rise < SMALL_AT + 1.5e-6 for rise, _ in pulses(time, waves["hit"], bench.level))
    small_pulse_at = SMALL_AT if counted_small else TEST_AT
    _, small_fall_delay = modelfit.comparator_delays(time, channel_sh, waves["hit"], bench.level,
                                                     rise_trip, fall_trip, small_pulse_at)
    slopes = []
    for at in (LARGE_AT, small_pulse_at):
        fall = [f for r, f in pulses(time, waves["hit"], bench.level) if r > at][0]
        slopes.append(1000 * modelfit.falling_slope(time, channel_sh, fall_trip, fall))
    fall_base_ns, fall_slope_ns = modelfit.fall_law(slopes, [1e9 * fall_delay, 1e9 * small_fall_delay])
    lag = modelfit.rise_lag(large_sh, 1.0, comparator_tau_ns, threshold_mv, stage_depth_mv, stage_knee_mv)
    if 1e9 * rise_delay < lag:
        raise MeasureError(f"the comparator pole lags the 2 fC pulse by {lag:.1f} ns, HIT by {1e9 * rise_delay:.1f} ns")

    parameters = {
        "feedback_cap_ff": cf_ff,
        "return_current_na": slope * cf_ff,
        "tail_voltage_mv": tail_mv,
        "rise_loss_ns": rise_loss_ns,
        "follower_gain": follower_gain,
        "shaper_gain": shaper_gain,
        "shaper_tau_ns": shaper_tau_ns,
        "shaper_pole_ns": shaper_pole_ns,
        "threshold_mv": threshold_mv,
        "hysteresis_mv": 1000 * (rise_trip - fall_trip),
        "comparator_tau_ns": comparator_tau_ns,
        "stage_depth_mv": stage_depth_mv,
        "stage_knee_mv": stage_knee_mv,
        "rise_delay_ns": 1e9 * rise_delay - lag,
        "fall_delay_ns": fall_base_ns,
        "fall_slope_ns": fall_slope_ns,
        "test_small_fc": modelfit.charge_for_step(test_small_mv, cf_ff, rise_loss_ns, tail_mv, tail_ns),
        "test_large_fc": modelfit.charge_for_step(test_large_mv, cf_ff, rise_loss_ns, tail_mv, tail_ns),
        "step_ns": STEP_NS,
    }
    for key, value in parameters.items():
        bench.figure(key, value)
    bench.figure("csa_step_2fc_mv", large_mv)
    bench.figure("csa_step_small_mv", small_mv)
    bench.figure("tail_tau_ns", tail_ns)
    bench.figure("pulse_height_mv", 1000 * pulse_height)
    bench.figure("counted_fc", counted_fc)
    bench.figure("comparator_rise_delay_ns", 1e9 * rise_delay)
    bench.figure("comparator_fall_delay_ns", 1e9 * fall_delay)
    bench.figure("comparator_small_fall_delay_ns", 1e9 * small_fall_delay)
    bench.figure("small_pulse_at_us", 1e6 * small_pulse_at)
    bench.figure("falling_slope_2fc_mv_per_ns", slopes[0])
    bench.figure("falling_slope_small_mv_per_ns", slopes[1])
    bench.figure("small_sh_peak_mv", small_peak)
    bench.figure("small_sh_peak_error_pct", 100 * (model_peak / small_peak - 1))
    for label in ("small", "large"):
        bench.figure(f"follower_gain_{label}_step", fits[label][0])
        bench.figure(f"shaper_gain_{label}_step", fits[label][1])
        bench.figure(f"shaper_tau_{label}_step_ns", fits[label][2])
        bench.figure(f"shaper_pole_{label}_step_ns", fits[label][3])

    # Noise counts from .noise at the comparator input and Rice's formula on the static threshold.
    # Short noise excursions need more than that threshold, so the rate is an upper estimate.
    bench.spice("model_noise")
    frequencies, density = modelfit.read_spectrum(bench.path("model_noise.dat"), "onoise_spectrum")
    rate, sigma = modelfit.rice_rate(frequencies, density, 1e-3 * parameters["threshold_mv"])
    bench.figure("noise_sigma_mv", 1000 * sigma)
    bench.figure("noise_count_rate_hz", rate)
    return parameters


def least_counted(bench, parameters, name, charges, after=None):
    """Least charge that the model counts, each event 20 us from the last, in fC.

    With after = (charge, gap), each event follows one of that charge by that gap, and only the
    pulses of the later events are counted."""
    period, lead = 20e-6, (after[1] if after else 0.0)
    events = []
    for k, charge in enumerate(charges):
        at = period * (k + 1)
        if after:
            events.append((at - lead, after[0]))
        events.append((at, charge))
    found = bench.model(name, parameters, events)
    counted = []
    for k in range(len(charges)):
        at = period * (k + 1)
        pulses_here = [rise for rise, _ in found if at <= rise < at + 1.5e-6]
        if len(pulses_here) > 1:
            raise MeasureError(f"the model gives two pulses for one event in its {name} run")
        counted.append(bool(pulses_here))
    if len(found) != sum(counted) + (len(charges) if after else 0):
        raise MeasureError(f"the model's {name} run gives a pulse away from every event")
    if not any(counted) or all(counted):
        raise MeasureError(f"the model's {name} lies outside {charges[0]:g} to {charges[-1]:g} fC")
    first = counted.index(True)
    if not all(counted[first:]):
        raise MeasureError(f"in its {name} run the model counts an event below one that it misses")
    return charges[first]


def shared_events(threshold_fc, undershoot_fc):
    """Events that the model and the transistors both see, as (time s, charge fC)."""
    events = [(at, TRAIN_FC) for at in TRAIN]
    events += [
        (15e-6, 0.85 * threshold_fc),    # just below the threshold
        (25e-6, 1.2 * threshold_fc),     # just above it
        (31.5e-6, 0.8 * undershoot_fc),  # in the undershoot of 2 fC, lost
        (41.5e-6, 1.25 * undershoot_fc), # the same, counted
        (53e-6, 0.5),                    # 3 us after 2 fC
        (62e-6, 1.0),                    # in the tail of 2 fC
    ]
    return sorted(events)


def current_pwl(events):
    """PWL points of the detector current: trapezoids of 2 ns edges and a 2 ns top, as in detector.spice."""
    points = [(0.0, 0.0)]
    for at, charge in events:
        peak = 1e-15 * charge / 4e-9
        points += [(at, 0.0), (at + 2e-9, peak), (at + 4e-9, peak), (at + 6e-9, 0.0)]
    return "\n".join(f"+ {t:.6e} {i:.6e}" for t, i in points)


def main():
    started = clock.time()
    try:
        bench = Bench()
        parameters = extract(bench)
        threshold_fc = least_counted(bench, parameters, "threshold", [0.05 + 0.002 * k for k in range(276)])
        undershoot_fc = least_counted(bench, parameters, "undershoot", [0.1 + 0.01 * k for k in range(191)],
                                      after=(TRAIN_FC, UNDERSHOOT_GAP))
        bench.figure("model_threshold_fc", threshold_fc)
        bench.figure("model_undershoot_threshold_fc", undershoot_fc)

        # shared events on the transistors and on the model
        events = shared_events(threshold_fc, undershoot_fc)
        bench.spice("model_chain", {"events": "\n" + current_pwl(events), "stop": f"{STOP:.6e}"})
        chain = read_waves(bench.path("model_chain.dat"), ["hit", "csa_out"])
        transistor_pulses = pulses(chain["time"], chain["hit"], bench.level)
        if chain["time"][-1] < STOP * 0.999:
            raise MeasureError("the chain run ends early")
        if any(fall is None for _, fall in transistor_pulses) or (
                transistor_pulses and transistor_pulses[0][0] == chain["time"][0]):
            raise MeasureError("a transistor pulse is cut off by the start or the end of the run")
        model_pulses = bench.model("shared", parameters, events)
        width_error, difference = modelfit.compare_pulses(transistor_pulses, model_pulses, PAIR_TOLERANCE)
        bench.figure("transistor_count", len(transistor_pulses))
        bench.figure("model_count", len(model_pulses))
        for (rise, fall) in transistor_pulses:
            bench.figure("transistor_width_us", 1e6 * (fall - rise))
        for (rise, fall) in model_pulses:
            bench.figure("model_width_us", 1e6 * (fall - rise))

        # Poisson arrivals, model alone
        generator = random.Random(LOSS_SEED)
        arrivals, at = [], 0.0
        for _ in range(LOSS_EVENTS):
            at += generator.expovariate(1 / LOSS_MEAN_GAP)
            arrivals.append((at, TRAIN_FC))
        counted = len(bench.model("loss", parameters, arrivals))
        loss = modelfit.count_loss_pct(LOSS_EVENTS, counted)
    except MeasureError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in bench.figures:
        print(f"{name} = {value:.6g}")
    print(f"width_error_pct = {width_error:.6g}")
    print(f"count_difference = {difference}")
    print(f"count_loss_pct = {loss:.6g}")
    print(f"model.py: {clock.time() - started:.0f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
