"""Parameter extraction and comparison for the channel model bench.

Waveforms from ngspice are in seconds and volts, the model's quantities in ns, mV and fC.
"""

import math
import re

from pulses import MeasureError, crossing, pulses

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# delays after an event at which a CSA step is taken back to the event time
STEP_DELAYS = (100e-9, 150e-9, 200e-9, 250e-9, 300e-9)


# ngspice logs and model output

def log_figures(text, name, power_on=False):
    """Figures echoed as 'name = number' in an ngspice log; V_BG must have stayed in 1.1 to 1.3 V.

    With power_on, a deck of the whole channel must also echo POR at the start as por_start_v,
    below 0.3 V: a failed operating point falls back to a transient one, which can leave POR up."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{name}: '{line.strip()}' holds no number")
    for bound in ("v_bg_low", "v_bg_high"):
        if bound not in figures:
            raise MeasureError(f"{name}: the log gives no {bound}")
    if not (figures["v_bg_low"] >= 1.1 and figures["v_bg_high"] <= 1.3):
        raise MeasureError(f"{name}: V_BG left 1.1 to 1.3 V "
                           f"({figures['v_bg_low']:.4f} to {figures['v_bg_high']:.4f} V)")
    if power_on:
        if "por_start_v" not in figures:
            raise MeasureError(f"{name}: the log gives no por_start_v")
        if not figures["por_start_v"] < 0.3:
            raise MeasureError(f"{name}: POR started at {figures['por_start_v']:.3f} V, so the operating point failed")
    return figures


def read_edges(path):
    """HIT edges written by the model's testbench, as (time s, level) pairs."""
    edges = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                try:
                    if len(fields) != 2:
                        raise ValueError
                    edges.append((1e-9 * float(fields[0]), int(fields[1])))
                except ValueError:
                    raise MeasureError(f"{path} line {number}: '{line.strip()}' is not a time and a level")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    return edges


# waveforms

def window(time, wave, start, end):
    values = [v for t, v in zip(time, wave) if start <= t <= end]
    if not values:
        raise MeasureError(f"no samples between {start:g} s and {end:g} s")
    return values


def mean(time, wave, start, end):
    values = window(time, wave, start, end)
    return sum(values) / len(values)


def value_at(time, wave, at):
    # a sample time summed from steps may pass the last sample by a rounding error
    slack = 1e-9 * (time[-1] - time[0])
    if time[-1] < at <= time[-1] + slack:
        at = time[-1]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            if t1 == t0:
                return wave[index]
            return wave[index - 1] + (wave[index] - wave[index - 1]) * (at - t0) / (t1 - t0)
    return wave[-1]


def slope(time, wave, start, end):
    """Least-squares slope over a window, in units per second."""
    points = [(t, v) for t, v in zip(time, wave) if start <= t <= end]
    if len(points) < 3:
        raise MeasureError(f"too few samples for a slope between {start:g} s and {end:g} s")
    tm = sum(t for t, _ in points) / len(points)
    vm = sum(v for _, v in points) / len(points)
    spread = sum((t - tm) ** 2 for t, _ in points)
    return sum((t - tm) * (v - vm) for t, v in points) / spread


# MP2 return

def falls_to(time, wave, level, start, end):
    """First time in start to end at which the wave has fallen to level, or None."""
    if value_at(time, wave, start) <= level:
        return start
    for index in range(1, len(time)):
        if start < time[index] <= end and wave[index] <= level:
            if time[index - 1] < start:
                before = value_at(time, wave, start)
                return start + (level - before) * (time[index] - start) / (wave[index] - before)
            return crossing(time, wave, index, level)
    return None


def return_window(time, drop, at, level=0.12, settled=100e-9, start=300e-9, span=300e-9, last=1.5e-6,
                  grid=20e-9, least=60e-9):
    """Window (s) of the constant-current return of a large step at `at`, from its drop (V).

    It ends at the last point of a grid from `settled` after the event at which the drop is still
    above level one grid step on, at most `last` after the event. It starts `start` after the
    event, or up to `span` before its end where the step returns sooner, but never before
    `settled`, while CSA_OUT still rises and rings."""
    steps = 0
    while value_at(time, drop, at + settled + (steps + 1) * grid) > level and settled + steps * grid < last:
        steps += 1
    end = at + settled + steps * grid
    begin = min(at + start, max(at + settled, end - span))
    if end - begin < least:
        raise MeasureError(f"the large step falls to {1000 * level:g} mV {1e9 * (end - at):.0f} ns after "
                           f"the event, which leaves no constant-current return to fit")
    return begin, end


def tail_samples(time, drop, at, floor=5e-3, settled=100e-9, early=300e-9, gap=600e-9, ratio=20.0):
    """Two times (s) on the decay of a small step at `at`, from its drop (V), for its tail time constant.

    The first is `early` after the event and the second `gap` later. Where the step decays faster,
    the first comes forward to where the drop falls to floor, never before `settled`, and the second
    to where the drop falls to a ratio-th of its level at the first."""
    first = falls_to(time, drop, floor, at + settled, at + early)
    first = at + early if first is None else first
    second = falls_to(time, drop, value_at(time, drop, first) / ratio, first, first + gap)
    return first, first + gap if second is None else second


def csa_return(start_mv, t_ns, tail_mv, tail_ns):
    """Exact solution of dV/dt = -(V_tail / tau_tail) (1 - exp(-V/V_tail)) after t_ns, as in the model.

    A negative t_ns runs it backwards, which takes a late sample back to the event."""
    ratio = start_mv / tail_mv
    if ratio > 700:
        # exp(ratio) would overflow; the same law in the level less its constant-current fall
        fallen = ratio - t_ns / tail_ns
        if fallen >= 0:
            return tail_mv * (fallen + math.log1p(math.exp(-fallen) - math.exp(-ratio)))
        inner = 1.0 + math.exp(fallen) - math.exp(-t_ns / tail_ns)
        if inner <= 0:
            raise MeasureError(f"no CSA level {t_ns:g} ns away from {start_mv:g} mV")
        return tail_mv * math.log(inner)
    inner = 1.0 + math.expm1(ratio) * math.exp(-t_ns / tail_ns)
    if inner <= 0:
        raise MeasureError(f"no CSA level {t_ns:g} ns away from {start_mv:g} mV")
    return tail_mv * math.log(inner)


def tail_time_constant(early_mv, late_mv, gap_ns, slope_mv_per_ns):
    """Small-signal time constant of the return from two samples of a decaying small step.

    The large-signal slope is V_tail / tau_tail, so tau_tail alone is unknown."""
    if not 0 < late_mv < early_mv:
        raise MeasureError(f"the small step does not decay ({early_mv:g} mV, then {late_mv:g} mV)")
    if slope_mv_per_ns <= 0:
        raise MeasureError(f"the return slope is not positive ({slope_mv_per_ns:g} mV/ns)")

    def late(tau_ns):
        return csa_return(early_mv, gap_ns, slope_mv_per_ns * tau_ns, tau_ns)

    low, high = 1.0, 1e5
    if not late(low) < late_mv < late(high):
        raise MeasureError(f"no tail time constant fits {early_mv:g} mV to {late_mv:g} mV in {gap_ns:g} ns")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if late(middle) < late_mv:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def event_step(time, drop, at, tail_mv, tail_ns, floor=5e-3):
    """CSA step of an event at `at`, each late sample of the drop (V) taken back to the event, in mV.

    Only samples still above floor count, since on a fast return the step falls into CSA_OUT's own
    overshoot of a millivolt or so within the sampled delays."""
    samples = [(delay, value_at(time, drop, at + delay)) for delay in STEP_DELAYS]
    kept = [(delay, level) for delay, level in samples if level >= floor]
    if not kept:
        raise MeasureError(f"the CSA step at {at:g} s is under {1000 * floor:g} mV "
                           f"{1e9 * STEP_DELAYS[0]:.0f} ns after the event")
    steps = [csa_return(1000 * level, -1e9 * delay, tail_mv, tail_ns) for delay, level in kept]
    return sum(steps) / len(steps)


def fit_feedback(large_fc, large_mv, small_fc, small_mv, tail_mv, tail_ns):
    """Cf (fF) and the return time lost during the rise (ns) that give both measured steps.

    The model's step for Q is csa_return(Q / Cf, rise_loss); a negative loss means that the early
    step exceeds Q / Cf."""
    if not (large_fc > small_fc > 0 and large_mv > small_mv > 0):
        raise MeasureError(f"steps out of order: {small_fc:g} fC gives {small_mv:g} mV, "
                           f"{large_fc:g} fC gives {large_mv:g} mV")

    def loss(cf_ff):
        ratio = math.expm1(1000 * large_fc / cf_ff / tail_mv) / math.expm1(large_mv / tail_mv)
        return tail_ns * math.log(ratio)

    def small_error(cf_ff):
        return csa_return(1000 * small_fc / cf_ff, loss(cf_ff), tail_mv, tail_ns) - small_mv

    low, high = 1.0, 100.0
    if small_error(low) * small_error(high) > 0:
        raise MeasureError("no feedback capacitance gives both CSA steps")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (small_error(middle) > 0) == (small_error(low) > 0):
            low = middle
        else:
            high = middle
    cf_ff = 0.5 * (low + high)
    return cf_ff, loss(cf_ff)


def charge_for_step(step_mv, cf_ff, rise_loss_ns, tail_mv, tail_ns):
    """Charge (fC) whose model step is step_mv."""
    if step_mv <= 0:
        raise MeasureError(f"the test step is not a step ({step_mv:g} mV)")
    return cf_ff * csa_return(step_mv, -rise_loss_ns, tail_mv, tail_ns) / 1000


# CR-RC shaper

def resample(time, wave, start, end, step):
    count = int(round((end - start) / step)) + 1
    return [value_at(time, wave, start + k * step) for k in range(count)]


def crrc_response(inputs, tau_ns, step_ns, gain=1.0, pole_ns=0.0):
    """Output of the model's shaper for samples of its input: a low-pass pole, then the CR-RC.

    Each stage holds its input at the mean over the step and is advanced exactly over it."""
    decay = math.exp(-step_ns / tau_ns)
    pole_decay = math.exp(-step_ns / pole_ns) if pole_ns > 0 else 0.0
    pole = lowpass = inputs[0]
    output, result = 0.0, [0.0]
    for before, after in zip(inputs, inputs[1:]):
        held = 0.5 * (before + after)
        pole_before = pole
        pole = held + (pole - held) * pole_decay
        held = 0.5 * (pole_before + pole)
        highpass = held - lowpass
        output = decay * (output + gain * highpass * step_ns / tau_ns)
        lowpass = held - highpass * decay
        result.append(output)
    return result


def fit_shaper(series, step_ns):
    """Gain, time constant (ns) and extra pole (ns) of the shaper that best maps each input series
    to its output series, least squares with each series scaled by its peak.

    The time constant is searched from 20 to 500 ns and the pole up to 80 ns in 5 ns steps, then
    both in finer steps about the best."""
    if not series:
        raise MeasureError("the shaper fit has no series")
    for inputs, outputs in series:
        if len(inputs) != len(outputs) or len(inputs) < 10:
            raise MeasureError("the shaper fit needs pairs of equal series of at least ten samples")
        if max(abs(v) for v in outputs) == 0:
            raise MeasureError("a shaper output does not move")
    weights = [1 / max(abs(v) for v in outputs) ** 2 for _, outputs in series]

    def trial(tau_ns, pole_ns):
        units = [crrc_response(inputs, tau_ns, step_ns, 1.0, pole_ns) for inputs, _ in series]
        power = sum(w * sum(u * u for u in unit) for w, unit in zip(weights, units))
        if power == 0:
            raise MeasureError("the shaper input does not move")
        gain = sum(w * sum(u * y for u, y in zip(unit, outputs))
                   for w, unit, (_, outputs) in zip(weights, units, series)) / power
        error = sum(w * sum((gain * u - y) ** 2 for u, y in zip(unit, outputs))
                    for w, unit, (_, outputs) in zip(weights, units, series))
        return error, gain, tau_ns, pole_ns

    best = min(trial(20.0 + 5 * k, 5.0 * j) for k in range(97) for j in range(17))
    if best[2] in (20.0, 500.0) or best[3] == 80.0:
        raise MeasureError(f"the shaper fit sits at the edge of its search ({best[2]:g} ns, pole {best[3]:g} ns)")
    best = min(trial(best[2] + 0.5 * k, max(0.0, best[3] + 1.0 * j)) for k in range(-10, 11) for j in range(-5, 6))
    _, gain, tau_ns, pole_ns = best
    return gain, tau_ns, pole_ns


def event_response(charge_fc, cf_ff, rise_loss_ns, tail_mv, tail_ns, tau_ns, pole_ns, gain=1.0,
                   step_ns=5.0, length_ns=2000.0):
    """The model's shaper output (mV) for one event on a CSA at rest, one sample a step.

    The first step holds the event for half its length, as the model does for a charge that arrives
    in the middle of a step, and the CSA has returned for the whole step at its end."""
    start = csa_return(1000 * charge_fc / cf_ff, rise_loss_ns, tail_mv, tail_ns)
    drop = [0.0] + [csa_return(start, (k + 1) * step_ns, tail_mv, tail_ns) for k in range(int(length_ns / step_ns))]
    return crrc_response(drop, tau_ns, step_ns, gain, pole_ns)


# comparator

def trip_points(time, input_wave, hit, level):
    """Input level at the first rising and the first falling edge of HIT after it."""
    edges = pulses(time, hit, level)
    if not edges or edges[0][1] is None or edges[0][0] == time[0]:
        raise MeasureError("HIT gives no complete pulse on the triangle")
    rise, fall = edges[0]
    return value_at(time, input_wave, rise), value_at(time, input_wave, fall)


def last_crossing(time, wave, level, before, rising):
    """Last time before `before` at which the wave passes level in the given direction."""
    found = None
    for index in range(1, len(time)):
        if time[index] > before:
            break
        above_before, above_now = wave[index - 1] > level, wave[index] > level
        if above_now != above_before and above_now == rising:
            found = crossing(time, wave, index, level)
    if found is None:
        raise MeasureError(f"the input never passes {level:g} before {before:g} s")
    return found


def falling_slope(time, wave, level, before, span=10e-9):
    """Rate (units per ns) at which the wave falls through level at its last downward pass before `before`."""
    when = last_crossing(time, wave, level, before, False)
    rate = 1e-9 * (value_at(time, wave, when - span) - value_at(time, wave, when + span)) / (2 * span)
    if rate <= 0:
        raise MeasureError(f"the wave does not fall through {level:g} at {when:g} s")
    return rate


def fall_law(slopes, delays):
    """Delay d0 (ns) and coefficient k of fall delays d0 + k / sqrt(slope) through two (slope, delay) points.

    An integrating first stage whose current grows with the overdrive takes longer on a slower ramp."""
    (s1, d1), (s2, d2) = zip(slopes, delays)
    if min(s1, s2) <= 0 or abs(s1 - s2) < 0.1 * max(s1, s2):
        raise MeasureError(f"the falling slopes ({s1:g}, {s2:g}) are too close or not positive")
    k = (d2 - d1) / (1 / math.sqrt(s2) - 1 / math.sqrt(s1))
    return d1 - k / math.sqrt(s1), k


def comparator_delays(time, input_wave, hit, level, rise_trip, fall_trip, after):
    """Rise and fall delays of the first HIT pulse after `after`, from its input's trip crossings."""
    found = [(rise, fall) for rise, fall in pulses(time, hit, level) if rise > after]
    if not found or found[0][1] is None:
        raise MeasureError(f"no complete HIT pulse after {after:g} s")
    rise, fall = found[0]
    rise_delay = rise - last_crossing(time, input_wave, rise_trip, rise, True)
    fall_delay = fall - last_crossing(time, input_wave, fall_trip, fall, False)
    return rise_delay, fall_delay


def rail_limit(sweep, node, hit, level, rest, threshold, span=0.1):
    """Depth (mV) and knee (mV) of the comparator's first stage below the rest level, from a rising
    DC sweep of its input (V) with node A (V) and HIT.

    A is mapped linearly onto the input so that it reads 0 at rest and the threshold where HIT
    rises. Below rest A falls towards its rail as A_low + (A_rest - A_low) exp(x / knee), so the
    mapped level never goes deeper than the depth; the knee is taken from A at span below rest."""
    if len(sweep) < 3 or not len(sweep) == len(node) == len(hit):
        raise MeasureError("the rail sweep needs equal series of at least three points")
    if not sweep[0] <= rest - span:
        raise MeasureError(f"the rail sweep starts above {1000 * span:g} mV under the rest level")
    trip = next((k for k in range(1, len(hit)) if hit[k - 1] < level <= hit[k]), None)
    if trip is None:
        raise MeasureError("HIT does not rise in the rail sweep")
    if not sweep[trip] > rest:
        raise MeasureError("HIT rises below the rest level in the rail sweep")
    low, at_rest, deep = node[0], value_at(sweep, node, rest), value_at(sweep, node, rest - span)
    top = node[trip - 1]
    if not low < deep < at_rest < top:
        raise MeasureError(f"node A does not rise through the rail sweep ({low:g}, {deep:g}, {at_rest:g}, {top:g} V)")
    depth = threshold * (at_rest - low) / (top - at_rest)
    knee = 1000 * span / math.log((at_rest - low) / (deep - low))
    return depth, knee


def stage_level(sample, depth=None, knee=None):
    """The input as the comparator's first stage sees it: unchanged above rest, limited to the
    depth below it."""
    if depth is None or sample >= 0:
        return sample
    return depth * math.expm1(sample / knee)


def comparator_input(samples, tau_ns, step_ns, depth=None, knee=None):
    """The model comparator's view of evenly spaced samples: a one-pole low-pass while they rise above
    it, the samples themselves once they fall below it, each limited below rest by stage_level."""
    decay = math.exp(-step_ns / tau_ns)
    levels = [stage_level(v, depth, knee) for v in samples]
    state, result = levels[0], [levels[0]]
    for before, after in zip(levels, levels[1:]):
        held = 0.5 * (before + after)
        state = min(held + (state - held) * decay, after)
        result.append(state)
    return result


def comparator_pole(shape, step_ns, height, threshold):
    """Time constant (ns) of the comparator's input pole that makes a pulse of this shape (peak 1)
    and height just reach the static threshold, as the pulse bisection found."""
    if not 0 < threshold < height:
        raise MeasureError(f"the least counted pulse ({height:g}) is not above the static threshold ({threshold:g})")

    def peak(tau_ns):
        return height * max(comparator_input(shape, tau_ns, step_ns))

    low, high = 0.01, 1e4
    if not peak(high) < threshold < peak(low):
        raise MeasureError("no comparator pole fits the least counted pulse")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if peak(middle) > threshold:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossing_index(samples, level, rising, start=0):
    """Fractional index of the first pass of level in the given direction from start."""
    for index in range(max(start, 1), len(samples)):
        before, now = samples[index - 1], samples[index]
        if (before <= level < now) if rising else (before >= level > now):
            return index - 1 + (level - before) / (now - before)
    raise MeasureError(f"the samples never pass {level:g} {'upwards' if rising else 'downwards'}")


def rise_lag(samples, step_ns, tau_ns, level, depth=None, knee=None):
    """How much later (ns) the comparator's view of the samples passes level upwards than they do."""
    sensed = comparator_input(samples, tau_ns, step_ns, depth, knee)
    return step_ns * (crossing_index(sensed, level, True) - crossing_index(samples, level, True))


# model against transistors

def edges_to_pulses(edges):
    """(rise, fall) pulses from the model's HIT edges, each a (time, level) pair in time order."""
    found, rise, level = [], None, 0
    for when, value in edges:
        if value not in (0, 1):
            raise MeasureError(f"HIT is {value} at {when:g}")
        if value == level:
            raise MeasureError(f"HIT repeats level {value} at {when:g}")
        if value == 1:
            rise = when
        else:
            found.append((rise, when))
        level = value
    if level == 1:
        raise MeasureError(f"the model's pulse that rose at {rise:g} has not ended when the run stops")
    return found


def compare_pulses(reference, model, tolerance):
    """Worst width error (%) over the pulses that both hold, and the model's count less the reference's.

    Pulses pair up when their rising edges lie within tolerance of each other."""
    errors = []
    used = set()
    for rise, fall in reference:
        partners = [k for k, (other, _) in enumerate(model) if abs(other - rise) <= tolerance and k not in used]
        if partners:
            k = min(partners, key=lambda k: abs(model[k][0] - rise))
            used.add(k)
            width, model_width = fall - rise, model[k][1] - model[k][0]
            errors.append(100 * abs(model_width - width) / width)
    if not errors:
        raise MeasureError("no pulse is common to the model and the transistors")
    return max(errors), len(model) - len(reference)


def count_loss_pct(events, counted):
    if events <= 0:
        raise MeasureError("no events for the count loss")
    if not 0 <= counted <= events:
        raise MeasureError(f"{counted} pulses counted from {events} events")
    return 100 * (events - counted) / events


# noise counts

def rice_rate(frequencies, density, threshold):
    """Upward crossings per second of threshold by Gaussian noise of the given density (per rtHz)."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("the noise spectrum needs at least two points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the noise frequencies do not rise")
    power = moment = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        s0, s1 = density[index - 1] ** 2, density[index] ** 2
        power += 0.5 * (s0 + s1) * (f1 - f0)
        moment += 0.5 * (f0 * f0 * s0 + f1 * f1 * s1) * (f1 - f0)
    if power <= 0:
        raise MeasureError("the noise spectrum holds no power")
    sigma = math.sqrt(power)
    return math.sqrt(moment / power) * math.exp(-threshold ** 2 / (2 * power)), sigma


def read_spectrum(path, name):
    """Frequencies and one noise density from a wrdata file of a noise plot."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 3 or [word.lower() for word in rows[0]] != ["frequency", name]:
        raise MeasureError(f"{path} holds no frequency and {name} columns")
    frequencies, density = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            f, d = (float(word) for word in row)
        except ValueError:
            raise MeasureError(f"{path} line {number} is not two numbers")
        frequencies.append(f)
        density.append(d)
    return frequencies, density
