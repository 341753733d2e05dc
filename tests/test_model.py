import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import model  # noqa: E402
import modelfit  # noqa: E402
from pulses import MeasureError, read_waves  # noqa: E402

# a return of 0.1 mV/ns with a 25 mV tail, so tau_tail = 250 ns
TAIL_MV, TAIL_NS = 25.0, 250.0


def csa_drop(at, cf_ff, charge_fc, rise_loss_ns, end=3e-6, step=5e-9):
    """CSA drop in V after one event, as the model makes it: a step, then the exact return."""
    start = modelfit.csa_return(1000 * charge_fc / cf_ff, rise_loss_ns, TAIL_MV, TAIL_NS)
    time = [k * step for k in range(int(round(end / step)) + 1)]
    drop = [0.0 if t < at else 1e-3 * modelfit.csa_return(start, 1e9 * (t - at), TAIL_MV, TAIL_NS) for t in time]
    return time, drop


class Return(unittest.TestCase):
    def test_large_step_returns_at_constant_slope(self):
        # 200 mV falls by 0.1 mV/ns, less a constant tail offset
        after = modelfit.csa_return(200.0, 500.0, TAIL_MV, TAIL_NS)
        self.assertAlmostEqual(after, 150.0, delta=0.1)

    def test_small_step_decays_with_the_tail(self):
        after = modelfit.csa_return(0.5, 250.0, TAIL_MV, TAIL_NS)
        self.assertAlmostEqual(after, 0.5 / math.e, delta=0.005)

    def test_backwards_undoes_forwards(self):
        for start in (3.0, 40.0, 180.0):
            later = modelfit.csa_return(start, 120.0, TAIL_MV, TAIL_NS)
            self.assertAlmostEqual(modelfit.csa_return(later, -120.0, TAIL_MV, TAIL_NS), start, places=9)

    def test_tail_time_constant(self):
        early = modelfit.csa_return(30.0, 300.0, TAIL_MV, TAIL_NS)
        late = modelfit.csa_return(30.0, 900.0, TAIL_MV, TAIL_NS)
        self.assertAlmostEqual(modelfit.tail_time_constant(early, late, 600.0, TAIL_MV / TAIL_NS), TAIL_NS, delta=0.1)

    def test_tail_must_decay(self):
        with self.assertRaises(MeasureError):
            modelfit.tail_time_constant(5.0, 8.0, 600.0, 0.1)
        with self.assertRaises(MeasureError):
            modelfit.tail_time_constant(8.0, 5.0, 600.0, -0.1)


class ReturnWindows(unittest.TestCase):
    """The return slope and the tail on returns of 0.2 to 8 times 0.1 mV/ns, as from a slipped feedback leg."""

    def drop(self, charge_fc, speed, rise_loss_ns=-70.0):
        start = modelfit.csa_return(100 * charge_fc, rise_loss_ns, TAIL_MV, TAIL_NS / speed)
        time = [k * 10e-9 for k in range(801)]
        return time, [0.0 if t < 1e-6 else 1e-3 * modelfit.csa_return(start, 1e9 * (t - 1e-6), TAIL_MV, TAIL_NS / speed)
                      for t in time]

    def fit(self, speed):
        time, large = self.drop(2.0, speed)
        slope = -1e-6 * modelfit.slope(time, large, *modelfit.return_window(time, large, 1e-6))
        time, small = self.drop(0.3, speed)
        first, second = modelfit.tail_samples(time, small, 1e-6)
        early, late = (1000 * modelfit.value_at(time, small, at) for at in (first, second))
        return slope, modelfit.tail_time_constant(early, late, 1e9 * (second - first), slope)

    def test_windows_of_the_usual_return(self):
        time, large = self.drop(2.0, 1.0)
        begin, end = modelfit.return_window(time, large, 1e-6)
        self.assertAlmostEqual(begin, 1.3e-6, delta=1e-12)
        # 207 mV at the event, down to 120 mV some 860 ns later
        self.assertAlmostEqual(end, 1.86e-6, delta=1e-12)
        time, small = self.drop(0.3, 1.0)
        first, second = modelfit.tail_samples(time, small, 1e-6)
        self.assertAlmostEqual(first, 1.3e-6, delta=1e-12)
        self.assertAlmostEqual(second, 1.9e-6, delta=1e-12)

    def test_slope_and_tail_at_each_speed(self):
        for speed in (0.2, 0.5, 1.0, 2.0, 4.0, 8.0):
            slope, tail_ns = self.fit(speed)
            self.assertAlmostEqual(slope, 0.1 * speed, delta=0.005 * speed)
            self.assertAlmostEqual(tail_ns, TAIL_NS / speed, delta=0.01 * TAIL_NS / speed)

    def test_fast_return_moves_the_windows_forward(self):
        time, large = self.drop(2.0, 4.0)
        begin, end = modelfit.return_window(time, large, 1e-6)
        self.assertAlmostEqual(begin, 1.1e-6, delta=1e-12)
        self.assertLess(end, 1.3e-6)
        time, small = self.drop(0.3, 4.0)
        first, second = modelfit.tail_samples(time, small, 1e-6)
        self.assertLess(first, 1.3e-6)
        self.assertAlmostEqual(1000 * modelfit.value_at(time, small, first), 5.0, delta=0.01)
        self.assertAlmostEqual(1000 * modelfit.value_at(time, small, second), 0.25, delta=0.001)

    def test_no_constant_current_return_fails(self):
        # twenty times the current: back under 120 mV within the first 100 ns
        time, large = self.drop(2.0, 20.0)
        with self.assertRaises(MeasureError):
            modelfit.return_window(time, large, 1e-6)
        time = [k * 10e-9 for k in range(801)]
        with self.assertRaises(MeasureError):
            modelfit.return_window(time, [0.0] * len(time), 1e-6)
        with self.assertRaises(MeasureError):
            modelfit.return_window(time[:50], [0.3] * 50, 1e-6)

    def test_falls_to(self):
        time = [k * 1e-8 for k in range(101)]
        wave = [1.0 - 1e6 * t for t in time]
        self.assertAlmostEqual(modelfit.falls_to(time, wave, 0.25, 0.0, 1e-6), 0.75e-6, delta=1e-15)
        self.assertAlmostEqual(modelfit.falls_to(time, wave, 0.6, 0.405e-6, 1e-6), 0.405e-6, delta=1e-15)
        self.assertAlmostEqual(modelfit.falls_to(time, wave, 0.5, 0.405e-6, 1e-6), 0.5e-6, delta=1e-15)
        self.assertIsNone(modelfit.falls_to(time, wave, 0.25, 0.0, 0.7e-6))
        self.assertIsNone(modelfit.falls_to(time, [2.0 - v for v in wave], 0.5, 0.0, 1e-6))

    def test_level_far_above_the_tail(self):
        # 2 V on a 2.5 mV tail: 800 tail voltages, beyond exp's range, falls at the constant slope
        self.assertAlmostEqual(modelfit.csa_return(2000.0, 1000.0, 2.5, 25.0), 1900.0, delta=1e-6)
        self.assertAlmostEqual(modelfit.csa_return(2000.0, -1000.0, 2.5, 25.0), 2100.0, delta=1e-6)
        self.assertAlmostEqual(modelfit.csa_return(2000.0, 20000.0 + 25.0 * math.log(2), 2.5, 25.0),
                               2.5 * math.log(1.5), delta=1e-6)


class Feedback(unittest.TestCase):
    def steps(self, cf_ff, rise_loss_ns):
        measured = []
        for charge in (2.0, 0.3):
            time, drop = csa_drop(1e-6, cf_ff, charge, rise_loss_ns)
            measured.append(modelfit.event_step(time, drop, 1e-6, TAIL_MV, TAIL_NS))
        return measured

    def test_known_capacitance_and_loss(self):
        for cf_ff, rise_loss_ns in ((10.0, 50.0), (9.0, -70.0), (12.0, 0.0)):
            large, small = self.steps(cf_ff, rise_loss_ns)
            fitted_cf, fitted_loss = modelfit.fit_feedback(2.0, large, 0.3, small, TAIL_MV, TAIL_NS)
            self.assertAlmostEqual(fitted_cf, cf_ff, delta=0.01)
            self.assertAlmostEqual(fitted_loss, rise_loss_ns, delta=0.5)

    def test_step_of_two_femtocoulombs(self):
        large, _ = self.steps(10.0, 0.0)
        self.assertAlmostEqual(large, 200.0, delta=0.1)

    def test_step_out_of_a_fast_return(self):
        # a tail of 25 ns leaves the 0.3 fC step under 5 mV from 150 ns on; the samples beyond are
        # pulled 0.5 mV low, as by CSA_OUT's overshoot, and must not count
        start = modelfit.csa_return(30.0, -20.0, 10.0, 25.0)
        time = [k * 5e-9 for k in range(201)]
        drop = [0.0 if t < 1e-7 else 1e-3 * (modelfit.csa_return(start, 1e9 * (t - 1e-7), 10.0, 25.0)
                                            - (0.5 if t >= 2.4e-7 else 0.0)) for t in time]
        self.assertAlmostEqual(modelfit.event_step(time, drop, 1e-7, 10.0, 25.0), start, delta=0.01)
        with self.assertRaises(MeasureError):
            modelfit.event_step(time, [0.1 * v for v in drop], 1e-7, 10.0, 25.0)

    def test_swapped_steps_fail(self):
        large, small = self.steps(10.0, 20.0)
        with self.assertRaises(MeasureError):
            modelfit.fit_feedback(2.0, small, 0.3, large, TAIL_MV, TAIL_NS)

    def test_charge_for_step_inverts_the_step(self):
        step = modelfit.csa_return(1000 * 0.5 / 10.0, 40.0, TAIL_MV, TAIL_NS)
        self.assertAlmostEqual(modelfit.charge_for_step(step, 10.0, 40.0, TAIL_MV, TAIL_NS), 0.5, places=6)
        with self.assertRaises(MeasureError):
            modelfit.charge_for_step(-step, 10.0, 40.0, TAIL_MV, TAIL_NS)


class Shaper(unittest.TestCase):
    def test_step_response_of_a_known_crrc(self):
        # 20 mV step, gain 8, tau 150 ns: peak 8 x 20 / e at 150 ns
        inputs = [0.0] * 10 + [20.0] * 390
        outputs = [8.0 * 20.0 * (t / 150.0) * math.exp(-t / 150.0) if t > 0 else 0.0
                   for t in (5.0 * (k - 10) for k in range(400))]
        gain, tau_ns, pole_ns = modelfit.fit_shaper([(inputs, outputs)], 5.0)
        self.assertAlmostEqual(tau_ns, 150.0, delta=2.0)
        self.assertAlmostEqual(gain, 8.0, delta=0.2)
        self.assertLessEqual(pole_ns, 3.0)

    def test_extra_pole_is_found(self):
        inputs = [0.0] * 10 + [20.0] * 390
        outputs = modelfit.crrc_response(inputs, 150.0, 5.0, 8.0, 30.0)
        gain, tau_ns, pole_ns = modelfit.fit_shaper([(inputs, outputs)], 5.0)
        self.assertAlmostEqual(pole_ns, 30.0, delta=1.0)
        self.assertAlmostEqual(tau_ns, 150.0, delta=1.0)
        self.assertAlmostEqual(gain, 8.0, delta=0.05)
        # the pole delays and lowers the peak
        plain = modelfit.crrc_response(inputs, 150.0, 5.0, 8.0)
        self.assertLess(max(outputs), max(plain))
        self.assertGreater(outputs.index(max(outputs)), plain.index(max(plain)))

    def test_inverted_output_gives_negative_gain(self):
        inputs = [0.0] * 10 + [20.0] * 390
        outputs = [-v for v in modelfit.crrc_response(inputs, 100.0, 5.0, 6.0, 20.0)]
        gain, tau_ns, _ = modelfit.fit_shaper([(inputs, outputs)], 5.0)
        self.assertAlmostEqual(gain, -6.0, delta=0.01)
        self.assertAlmostEqual(tau_ns, 100.0, delta=0.5)

    def test_event_response(self):
        # a step that does not return gives the CR-RC peak 1/e; a faster return gives less
        def peak(charge, tail_ns, gain=1.0):
            return max(modelfit.event_response(charge, 10.0, 0.0, 25.0, tail_ns, 150.0, 0.0, gain))

        self.assertAlmostEqual(peak(1.0, 1e9), 100 / math.e, delta=0.3)
        self.assertAlmostEqual(peak(1.0, 1e9, 8.0), 800 / math.e, delta=2.4)
        self.assertGreater(peak(0.3, 1000.0), 1.3 * peak(0.3, 100.0))
        self.assertAlmostEqual(peak(0.6, 1e9) / 60, 1 / math.e, delta=0.01)

    def test_still_input_fails(self):
        with self.assertRaises(MeasureError):
            modelfit.fit_shaper([([1.0] * 50, [0.0] * 50)], 5.0)
        with self.assertRaises(MeasureError):
            modelfit.fit_shaper([([1.0] * 50, [1.0] * 40)], 5.0)
        with self.assertRaises(MeasureError):
            modelfit.fit_shaper([], 5.0)

    def test_events_of_two_sizes(self):
        # a large step and a small decaying event through the same shaper give its values back
        large = [0.0] + [200.0 - 0.1 * 5 * k for k in range(399)]
        small = [0.0] + [30.0 * math.exp(-5.0 * k / 230.0) for k in range(399)]
        series = [(x, modelfit.crrc_response(x, 160.0, 5.0, 7.5, 30.0)) for x in (large, small)]
        gain, tau_ns, pole_ns = modelfit.fit_shaper(series, 5.0)
        self.assertAlmostEqual(gain, 7.5, delta=0.05)
        self.assertAlmostEqual(tau_ns, 160.0, delta=1.0)
        self.assertAlmostEqual(pole_ns, 30.0, delta=1.0)


class Comparator(unittest.TestCase):
    def triangle(self):
        # 0 to 80 mV and back over 16 us; HIT follows 30 mV up and 15 mV down, 50 ns late
        time = [k * 10e-9 for k in range(1601)]
        wave = [0.08 * (t / 8e-6 if t < 8e-6 else (16e-6 - t) / 8e-6) for t in time]
        up, down = 30 / 80 * 8e-6 + 50e-9, 16e-6 - 15 / 80 * 8e-6 + 50e-9
        hit = [1.2 if up <= t < down else 0.0 for t in time]
        return time, wave, hit

    def test_trip_points(self):
        time, wave, hit = self.triangle()
        rise, fall = modelfit.trip_points(time, wave, hit, 0.6)
        self.assertAlmostEqual(rise, 0.0305, delta=0.0002)
        self.assertAlmostEqual(fall, 0.0145, delta=0.0002)

    def test_delays(self):
        time, wave, hit = self.triangle()
        rise, fall = modelfit.comparator_delays(time, wave, hit, 0.6, 0.030, 0.015, 0.0)
        self.assertAlmostEqual(rise, 50e-9, delta=11e-9)
        self.assertAlmostEqual(fall, 50e-9, delta=11e-9)

    def test_unequal_delays_are_not_swapped(self):
        time = [k * 10e-9 for k in range(1601)]
        wave = [0.08 * (t / 8e-6 if t < 8e-6 else (16e-6 - t) / 8e-6) for t in time]
        up, down = 30 / 80 * 8e-6 + 40e-9, 16e-6 - 15 / 80 * 8e-6 + 120e-9
        hit = [1.2 if up <= t < down else 0.0 for t in time]
        rise, fall = modelfit.comparator_delays(time, wave, hit, 0.6, 0.030, 0.015, 0.0)
        self.assertAlmostEqual(rise, 40e-9, delta=11e-9)
        self.assertAlmostEqual(fall, 120e-9, delta=11e-9)

    def pulse_shape(self):
        # CR-RC pulse of 150 ns, peak 1, 10 ns samples
        return [(k * 10 / 150.0) * math.exp(1 - k * 10 / 150.0) for k in range(200)]

    def test_comparator_pole_round_trip(self):
        shape = self.pulse_shape()
        seen = max(modelfit.comparator_input(shape, 80.0, 10.0))
        self.assertAlmostEqual(modelfit.comparator_pole(shape, 10.0, 60.0, 60.0 * seen), 80.0, delta=0.1)
        # a taller least pulse means a slower stage
        self.assertGreater(modelfit.comparator_pole(shape, 10.0, 72.0, 60.0 * seen), 100.0)
        with self.assertRaises(MeasureError):
            modelfit.comparator_pole(shape, 10.0, 40.0, 45.0)

    def test_stage_falls_at_once(self):
        stage = modelfit.comparator_input([0.0, 50.0, 100.0, 100.0, 20.0, 0.0], 80.0, 10.0)
        self.assertLess(stage[2], 50.0)
        self.assertEqual(stage[4], 20.0)
        self.assertEqual(stage[5], 0.0)

    def test_rise_lag(self):
        # a ramp seen through a pole lags by the time constant once the pole has settled
        ramp = [0.0] * 10 + [0.5 * k for k in range(2000)]
        self.assertAlmostEqual(modelfit.rise_lag(ramp, 1.0, 80.0, 600.0), 80.0, delta=1.0)
        self.assertAlmostEqual(modelfit.rise_lag(ramp, 1.0, 20.0, 600.0), 20.0, delta=1.0)

    def test_no_pulse_fails(self):
        time, wave, _ = self.triangle()
        with self.assertRaises(MeasureError):
            modelfit.trip_points(time, wave, [0.0] * len(time), 0.6)

    def test_falling_slope(self):
        # falls 80 mV in 8 us on the triangle, 0.01 mV/ns
        time, wave, _ = self.triangle()
        self.assertAlmostEqual(modelfit.falling_slope(time, wave, 0.015, 16e-6), 1e-5, delta=1e-8)
        with self.assertRaises(MeasureError):
            modelfit.falling_slope(time, wave, 0.015, 8e-6)

    def test_fall_law(self):
        # 60 ns plus 8 ns at 1 mV/ns, so 76 ns at 0.25 mV/ns, in either order
        for slopes, delays in (([1.0, 0.25], [68.0, 76.0]), ([0.25, 1.0], [76.0, 68.0])):
            base, coefficient = modelfit.fall_law(slopes, delays)
            self.assertAlmostEqual(base, 60.0, places=9)
            self.assertAlmostEqual(coefficient, 8.0, places=9)
        # a shorter delay on the slower slope gives a negative coefficient
        self.assertLess(modelfit.fall_law([1.0, 0.25], [68.0, 60.0])[1], 0)
        with self.assertRaises(MeasureError):
            modelfit.fall_law([0.5, 0.52], [68.0, 70.0])
        with self.assertRaises(MeasureError):
            modelfit.fall_law([0.5, -0.2], [68.0, 70.0])


class Rail(unittest.TestCase):
    # node A: 0.05 V rail, 0.2 V at rest (x = -1 mV), e-fold of 40 mV below rest, then straight up
    # to 0.9 V where HIT rises 45 mV above rest
    LOW, REST_A, TOP, KNEE, REST, THRESHOLD = 0.05, 0.2, 0.9, 0.040, -0.001, 45.0

    def sweep(self, start=-0.25):
        sweep = [start + 0.0005 * k for k in range(int(round((0.1 - start) / 0.0005)) + 1)]
        node, hit = [], []
        for x in sweep:
            if x < self.REST:
                node.append(self.LOW + (self.REST_A - self.LOW) * math.exp((x - self.REST) / self.KNEE))
            elif x < self.REST + self.THRESHOLD / 1000:
                node.append(self.REST_A + (self.TOP - self.REST_A) * (x - self.REST) / (self.THRESHOLD / 1000))
            else:
                node.append(1.4)
            hit.append(1.2 if x >= self.REST + self.THRESHOLD / 1000 else 0.0)
        return sweep, node, hit

    def test_depth_and_knee(self):
        sweep, node, hit = self.sweep()
        depth, knee = modelfit.rail_limit(sweep, node, hit, 0.6, self.REST, self.THRESHOLD)
        # A climbs 0.7 V from rest to the trip and can fall 0.15 V
        self.assertAlmostEqual(depth, 45.0 * 0.15 / 0.7, delta=0.2)
        self.assertAlmostEqual(knee, 40.0, delta=0.5)

    def test_a_swept_rail_fails(self):
        sweep, node, hit = self.sweep()
        with self.assertRaises(MeasureError):
            modelfit.rail_limit(sweep, node, [0.0] * len(hit), 0.6, self.REST, self.THRESHOLD)
        with self.assertRaises(MeasureError):
            modelfit.rail_limit(sweep, node[::-1], hit, 0.6, self.REST, self.THRESHOLD)
        shallow = self.sweep(-0.05)
        with self.assertRaises(MeasureError):
            modelfit.rail_limit(*shallow, 0.6, self.REST, self.THRESHOLD)
        with self.assertRaises(MeasureError):
            modelfit.rail_limit(sweep[:2], node[:2], hit[:2], 0.6, self.REST, self.THRESHOLD)

    def test_stage_level(self):
        self.assertEqual(modelfit.stage_level(30.0, 8.0, 50.0), 30.0)
        self.assertEqual(modelfit.stage_level(-30.0), -30.0)
        self.assertAlmostEqual(modelfit.stage_level(-50.0, 8.0, 50.0), -8.0 * (1 - 1 / math.e), places=9)
        self.assertGreater(modelfit.stage_level(-1000.0, 8.0, 50.0), -8.0)

    def test_undershoot_stops_at_the_depth(self):
        samples = [0.0, -40.0, -100.0, -100.0, -60.0, 0.0, 60.0, 60.0, 60.0]
        plain = modelfit.comparator_input(samples, 80.0, 10.0)
        limited = modelfit.comparator_input(samples, 80.0, 10.0, 8.0, 50.0)
        self.assertEqual(min(plain), -100.0)
        self.assertGreater(min(limited), -8.0)
        # from a shallower start the pole is higher at every later sample
        self.assertTrue(all(b > a for a, b in zip(plain[5:], limited[5:])))
        pulse = [0.0, 20.0, 50.0, 60.0, 40.0, 10.0]
        self.assertEqual(modelfit.comparator_input(pulse, 80.0, 10.0, 8.0, 50.0),
                         modelfit.comparator_input(pulse, 80.0, 10.0))

    def test_sweep_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rail.dat")
            with open(path, "w") as handle:
                handle.write(" v-sweep v(xcmp.a) v(hit)\n 0.8 0.01 0\n 0.9 0.05 0\n 1.0 1.3 1.1\n")
            waves = read_waves(path, ["a", "hit"], scale="v-sweep")
            self.assertEqual(waves["v-sweep"], [0.8, 0.9, 1.0])
            self.assertEqual(waves["a"], [0.01, 0.05, 1.3])
            with self.assertRaises(MeasureError):
                read_waves(path, ["a", "hit"])


class Compare(unittest.TestCase):
    def test_width_error_and_count(self):
        reference = [(1e-6, 1.6e-6), (11e-6, 11.6e-6), (21e-6, 21.3e-6)]
        model = [(1.05e-6, 1.62e-6), (11.02e-6, 11.56e-6), (21e-6, 21.36e-6), (31e-6, 31.2e-6)]
        worst, difference = modelfit.compare_pulses(reference, model, 0.3e-6)
        self.assertAlmostEqual(worst, 20.0, delta=0.01)
        self.assertEqual(difference, 1)

    def test_worst_in_either_order(self):
        first = [(1e-6, 1.5e-6), (11e-6, 11.5e-6)]
        second = [(1e-6, 1.55e-6), (11e-6, 11.6e-6)]
        self.assertAlmostEqual(modelfit.compare_pulses(first, second, 0.3e-6)[0], 20.0, delta=0.01)
        swapped = [(1e-6, 1.6e-6), (11e-6, 11.55e-6)]
        self.assertAlmostEqual(modelfit.compare_pulses(first, swapped, 0.3e-6)[0], 20.0, delta=0.01)

    def test_missing_pulse_counts_negative(self):
        reference = [(1e-6, 1.6e-6), (11e-6, 11.6e-6)]
        worst, difference = modelfit.compare_pulses(reference, reference[:1], 0.3e-6)
        self.assertEqual(difference, -1)
        self.assertEqual(worst, 0.0)

    def test_nothing_in_common_fails(self):
        with self.assertRaises(MeasureError):
            modelfit.compare_pulses([(1e-6, 1.6e-6)], [(5e-6, 5.6e-6)], 0.3e-6)

    def test_edges_to_pulses(self):
        self.assertEqual(modelfit.edges_to_pulses([(1.0, 1), (1.5, 0), (3.0, 1), (3.2, 0)]),
                         [(1.0, 1.5), (3.0, 3.2)])
        for edges in ([(1.0, 1), (1.5, 1)], [(1.0, 1)], [(1.0, 2)], [(1.0, 0)]):
            with self.assertRaises(MeasureError):
                modelfit.edges_to_pulses(edges)

    def test_count_loss(self):
        self.assertAlmostEqual(modelfit.count_loss_pct(20000, 18800), 6.0)
        for events, counted in ((0, 0), (100, 101), (100, -1)):
            with self.assertRaises(MeasureError):
                modelfit.count_loss_pct(events, counted)


class Noise(unittest.TestCase):
    def test_rice_on_a_flat_band(self):
        # white noise up to B: sigma^2 = S B, crossing rate B / sqrt(3) at zero
        frequencies = [k * 1e4 for k in range(1, 1001)]
        density = [1e-7] * len(frequencies)
        rate, sigma = modelfit.rice_rate(frequencies, density, 0.0)
        band = frequencies[-1] - frequencies[0]
        self.assertAlmostEqual(sigma, 1e-7 * math.sqrt(band), delta=1e-9)
        self.assertAlmostEqual(rate, math.sqrt((frequencies[-1] ** 3 - frequencies[0] ** 3) / 3 / band), delta=50)
        higher, _ = modelfit.rice_rate(frequencies, density, 2 * sigma)
        self.assertAlmostEqual(higher / rate, math.exp(-2), delta=1e-6)

    def test_bad_spectrum_fails(self):
        with self.assertRaises(MeasureError):
            modelfit.rice_rate([1.0, 1.0], [1e-7, 1e-7], 0.01)
        with self.assertRaises(MeasureError):
            modelfit.rice_rate([1.0, 2.0], [0.0, 0.0], 0.01)

    def test_spectrum_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.dat")
            with open(path, "w") as handle:
                handle.write(" frequency onoise_spectrum\n 1e3 2e-7\n 2e3 1e-7\n")
            self.assertEqual(modelfit.read_spectrum(path, "onoise_spectrum"), ([1e3, 2e3], [2e-7, 1e-7]))
        for case in ("garbled_noise.dat", "absent_noise.dat"):
            with self.assertRaises(MeasureError):
                modelfit.read_spectrum(os.path.join(HERE, "cases", case), "onoise_spectrum")


class Logs(unittest.TestCase):
    LOG = "v_bg_low            =  1.201e+00 at=  5.2e-06\nv_bg_low = 1.201\nv_bg_high = 1.203\nvref_sh_v = 1.003\n"

    def test_figures_and_bandgap(self):
        figures = modelfit.log_figures(self.LOG, "deck")
        self.assertEqual(figures, {"v_bg_low": 1.201, "v_bg_high": 1.203, "vref_sh_v": 1.003})

    def test_bandgap_outside_its_window_fails(self):
        for low, high in (("0.2", "1.2"), ("1.2", "1.31"), ("1.09", "1.2")):
            with self.assertRaises(MeasureError):
                modelfit.log_figures(f"v_bg_low = {low}\nv_bg_high = {high}\n", "deck")

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            modelfit.log_figures("v_bg_low = 1.2\n", "deck")
        with self.assertRaises(MeasureError):
            modelfit.log_figures(self.LOG + "pulse_height_v = 0.05x\n", "deck")
        with self.assertRaises(MeasureError):
            modelfit.log_figures("v_bg_low = \nv_bg_high = \n", "deck")

    def test_power_on(self):
        figures = modelfit.log_figures(self.LOG + "por_start_v = 0.0012\n", "deck", power_on=True)
        self.assertEqual(figures["por_start_v"], 0.0012)
        self.assertNotIn("por_start_v", modelfit.log_figures(self.LOG, "deck"))
        for tail in ("", "por_start_v = 2.51\n", "por_start_v = 0.3\n", "por_start_v = \n", "por_start_v = nan\n"):
            with self.assertRaises(MeasureError):
                modelfit.log_figures(self.LOG + tail, "deck", power_on=True)

    def test_edges_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.txt")
            with open(path, "w") as handle:
                handle.write("10073.547 1\n10650.049 0\n")
            edges = modelfit.read_edges(path)
        self.assertEqual([level for _, level in edges], [1, 0])
        self.assertAlmostEqual(edges[0][0], 10.073547e-6, delta=1e-15)
        self.assertAlmostEqual(edges[1][0], 10.650049e-6, delta=1e-15)
        for case in ("garbled_edges.txt", "absent_edges.txt"):
            with self.assertRaises(MeasureError):
                modelfit.read_edges(os.path.join(HERE, "cases", case))


class Windows(unittest.TestCase):
    def test_slope_and_mean(self):
        time = [k * 1e-8 for k in range(101)]
        wave = [1.0 - 1e5 * t for t in time]
        self.assertAlmostEqual(modelfit.slope(time, wave, 2e-7, 8e-7), -1e5, delta=1)
        self.assertAlmostEqual(modelfit.mean(time, wave, 0.0, 2e-8), 0.999, places=9)

    def test_resample(self):
        time = [0.0, 1e-8, 3e-8]
        wave = [0.0, 1.0, 0.0]
        samples = modelfit.resample(time, wave, 0.0, 3e-8, 0.5e-8)
        for got, expected in zip(samples, [0.0, 0.5, 1.0, 0.75, 0.5, 0.25, 0.0]):
            self.assertAlmostEqual(got, expected, places=12)
        self.assertEqual(len(samples), 7)
        with self.assertRaises(MeasureError):
            modelfit.resample(time, wave, 0.0, 4e-8, 1e-8)

    def test_empty_window_fails(self):
        time = [k * 1e-8 for k in range(101)]
        with self.assertRaises(MeasureError):
            modelfit.mean(time, time, 2e-6, 3e-6)
        with self.assertRaises(MeasureError):
            modelfit.slope(time, time, 2e-7, 2.1e-7)
        with self.assertRaises(MeasureError):
            modelfit.value_at(time, time, 2e-6)


class ModelEvents(unittest.TestCase):
    """The SystemVerilog model on an event list in Icarus, at its default (tt) parameters."""

    def widths(self, events):
        with tempfile.TemporaryDirectory() as folder:
            found = model.run_model(folder, "edge", {"step_ns": 10.0}, events)
        return [fall - rise for rise, fall in found]

    def test_event_on_a_step_edge(self):
        # 0.5 fC in the undershoot of 2 fC, once on the model's step grid and once a picosecond
        # later: the charge must count from its own time, not from the order of two processes
        self.assertIsNotNone(shutil.which("iverilog"), "iverilog is not installed")
        on_edge = self.widths([(10e-6, 2.0), (13e-6, 0.5)])
        after_edge = self.widths([(10e-6, 2.0), (13.000001e-6, 0.5)])
        self.assertEqual(len(on_edge), 2)
        self.assertEqual(len(after_edge), 2)
        self.assertAlmostEqual(on_edge[1], after_edge[1], delta=0.1e-9)


if __name__ == "__main__":
    unittest.main()
