import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pulses  # noqa: E402

STEP = 10e-9
DVDD = 1.2


def write_waves(path, end, hit_high, csa_out):
    """A wrdata-like file: HIT is DVDD wherever hit_high(t) holds, CSA_OUT is csa_out(t)."""
    with open(path, "w") as handle:
        handle.write(" time              v(hit)            v(xch.csa_out)\n")
        for index in range(int(round(end / STEP)) + 1):
            t = index * STEP
            handle.write(f" {t:.10e} {DVDD if hit_high(t) else 0.0:.10e} {csa_out(t):.10e}\n")


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = pulses.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, err.getvalue()


def train(starts, width):
    return lambda t: any(start <= t < start + width for start in starts)


def csa_steps(steps):
    """Baseline 1.2 V; at each (time, mV) the output drops by that step and recovers over 2 us."""
    def wave(t):
        value = 1.2
        for at, millivolts in steps:
            if t >= at:
                value -= 1e-3 * millivolts * max(0.0, 1 - (t - at) / 2e-6)
        return value
    return wave


class EventTrain(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.data = os.path.join(self.folder.name, "pulses.dat")

    def tearDown(self):
        self.folder.cleanup()

    def events(self, starts, width=0.6e-6, end=110e-6, step=180.0):
        write_waves(self.data, end, train(starts, width), csa_steps([(10e-6, step)]))
        return run(["--data", self.data, "--level", str(DVDD / 2), "events", "10e-6", "10e-6", "10"])

    def test_ten_clean_pulses(self):
        code, figures, _ = self.events([10.2e-6 + 10e-6 * k for k in range(10)])
        self.assertEqual(code, 0)
        self.assertEqual(figures["counted_once"], [10])
        self.assertEqual(len(figures["pulse_width_us"]), 10)
        for width in figures["pulse_width_us"]:
            self.assertAlmostEqual(width, 0.6, delta=0.02)
        self.assertAlmostEqual(figures["csa_step_mv"][0], 180.0, delta=2.0)

    def test_double_pulse_and_stray_pulse(self):
        starts = [10.2e-6 + 10e-6 * k for k in range(10)] + [31.5e-6, 4e-6]
        code, figures, _ = self.events(starts)
        self.assertEqual(code, 0)
        # one window holds two pulses and one pulse lies before the first window
        self.assertEqual(figures["counted_once"], [8])

    def test_missed_event(self):
        code, figures, _ = self.events([10.2e-6 + 10e-6 * k for k in range(10) if k != 4])
        self.assertEqual(figures["counted_once"], [9])

    def test_inverted_output_is_not_counted(self):
        # an active-low HIT is high at the start and between events
        starts = [0.0] + [10.8e-6 + 10e-6 * k for k in range(9)]
        code, figures, _ = self.events(starts, width=9.4e-6)
        self.assertEqual(code, 0)
        self.assertLess(figures["counted_once"][0], 10)

    def test_step_sign_and_size(self):
        code, figures, _ = self.events([10.2e-6], step=90.0)
        self.assertAlmostEqual(figures["csa_step_mv"][0], 90.0, delta=1.0)
        write_waves(self.data, 110e-6, train([], 0), csa_steps([(10e-6, -50.0)]))
        code, figures, _ = run(["--data", self.data, "--level", "0.6", "events", "10e-6", "10e-6", "10"])
        self.assertLessEqual(figures["csa_step_mv"][0], 0.5)

    def test_pulse_still_high_at_end_fails(self):
        code, figures, err = self.events([10.2e-6 + 10e-6 * k for k in range(10)], width=20e-6, end=110e-6)
        self.assertNotEqual(code, 0)
        self.assertIn("has not ended", err)

    def test_run_too_short_fails(self):
        code, _, err = self.events([10.2e-6], end=50e-6)
        self.assertNotEqual(code, 0)


class Minimum(unittest.TestCase):
    def test_step_takes_the_deepest_point_in_either_order(self):
        time = [i * STEP for i in range(300)]
        first = [1.2 - (0.05 if 100 <= i < 150 else 0.12 if 150 <= i < 200 else 0) for i in range(300)]
        second = [1.2 - (0.12 if 100 <= i < 150 else 0.05 if 150 <= i < 200 else 0) for i in range(300)]
        self.assertAlmostEqual(pulses.step_mv(time, first, 1e-6), 120.0, places=6)
        self.assertAlmostEqual(pulses.step_mv(time, second, 1e-6), 120.0, places=6)


class SettledStep(unittest.TestCase):
    def ringing_step(self, step, ring):
        """A step of `step` mV that returns at 100 mV/us, with a decaying ring of `ring` mV on top."""
        time = [i * STEP for i in range(400)]
        def value(t):
            if t < 1e-6:
                return 1.2
            after = t - 1e-6
            ringing = ring * math.exp(-after / 30e-9) * math.cos(2 * math.pi * 20e6 * after)
            return 1.2 - 1e-3 * (step - 100.0 * after * 1e6 + ringing)
        return time, [value(t) for t in time]

    def test_ringing_left_out(self):
        time, wave = self.ringing_step(200.0, 30.0)
        self.assertAlmostEqual(pulses.settled_step_mv(time, wave, 1e-6), 200.0, delta=0.5)
        self.assertGreater(pulses.step_mv(time, wave, 1e-6), 220.0)

    def test_halved_step(self):
        time, wave = self.ringing_step(100.0, 0.0)
        self.assertAlmostEqual(pulses.settled_step_mv(time, wave, 1e-6), 100.0, delta=0.5)

    def test_overshoot_printed_beside_the_step(self):
        with tempfile.TemporaryDirectory() as folder:
            data = os.path.join(folder, "pulses.dat")
            write_waves(data, 110e-6, train([10.2e-6], 0.6e-6), csa_steps([(10e-6, 180.0)]))
            code, figures, _ = run(["--data", data, "--level", "0.6", "events", "10e-6", "10e-6", "10"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["csa_step_mv"][0], 180.0, delta=1.0)
        self.assertAlmostEqual(figures["csa_overshoot_mv"][0], 0.0, delta=1.0)

    def test_short_wave_fails(self):
        time = [i * STEP for i in range(120)]
        with self.assertRaises(pulses.MeasureError):
            pulses.settled_step_mv(time, [1.2] * 120, 1e-6)


class Deviation(unittest.TestCase):
    def test_oscillation_shows_and_settling_does_not(self):
        time = [i * 2e-9 for i in range(5001)]
        ring = [1.2 + 0.1 * math.sin(2 * math.pi * 20e6 * t) * (t < 5e-6) for t in time]
        settle = [1.2 - 0.4 * math.exp(-t / 3e-6) for t in time]
        self.assertAlmostEqual(pulses.deviation_mv(time, ring, 1e-6, 4e-6), 100.0, delta=3.0)
        self.assertLess(pulses.deviation_mv(time, settle, 1e-6, 4e-6), 2.0)

    def test_worst_in_either_order(self):
        time = [i * 2e-9 for i in range(5001)]
        first = [1.2 + (0.03 if 1e-6 < t < 1.1e-6 else 0.09 if 3e-6 < t < 3.1e-6 else 0) for t in time]
        second = [1.2 + (0.09 if 1e-6 < t < 1.1e-6 else 0.03 if 3e-6 < t < 3.1e-6 else 0) for t in time]
        self.assertAlmostEqual(pulses.deviation_mv(time, first, 0.9e-6, 4e-6), 81.0, delta=1.0)
        self.assertAlmostEqual(pulses.deviation_mv(time, second, 0.9e-6, 4e-6), 81.0, delta=1.0)

    def test_uncovered_span_fails(self):
        time = [i * 2e-9 for i in range(1001)]
        with self.assertRaises(pulses.MeasureError):
            pulses.deviation_mv(time, [1.2] * 1001, 0.2e-6, 1.5e-6)


def write_startup(path, end, hit_high, ready_at, csa_out):
    with open(path, "w") as handle:
        handle.write(" time v(hit) v(xch.csa_out) v(xch.ready)\n")
        for index in range(int(round(end / STEP)) + 1):
            t = index * STEP
            ready = 3.3 if t >= ready_at else 0.0
            handle.write(f" {t:.10e} {DVDD if hit_high(t) else 0.0:.10e} {csa_out(t):.10e} {ready:.10e}\n")


class Startup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.data = os.path.join(self.folder.name, "pulses.dat")

    def tearDown(self):
        self.folder.cleanup()

    def startup(self, starts, ready_at=120e-6, csa_out=lambda t: 1.2, end=220e-6):
        write_startup(self.data, end, train(starts, 0.4e-6), ready_at, csa_out)
        return run(["--data", self.data, "--level", "0.6", "startup", "--ramp-end", "12e-6",
                    "--event", "200e-6", "--delay", "5e-6"])

    def test_both_events_counted(self):
        code, figures, _ = self.startup([125.1e-6, 200.1e-6])
        self.assertEqual(code, 0)
        self.assertEqual(figures["counted_once"], [1])
        self.assertEqual(figures["small_counted"], [1])
        self.assertAlmostEqual(figures["release_us"][0], 120.0, delta=0.02)
        self.assertLess(figures["csa_out_swing_mv"][0], 0.01)

    def test_small_event_missed_or_doubled(self):
        code, figures, _ = self.startup([200.1e-6])
        self.assertEqual((figures["counted_once"], figures["small_counted"]), ([1], [0]))
        code, figures, _ = self.startup([125.1e-6, 126.1e-6, 200.1e-6])
        self.assertEqual((figures["counted_once"], figures["small_counted"]), ([1], [0]))

    def test_stray_pulse_before_ready(self):
        code, figures, _ = self.startup([60e-6, 125.1e-6, 200.1e-6])
        self.assertEqual(figures["counted_once"], [0])
        self.assertEqual(figures["small_counted"], [1])

    def test_oscillation_before_ready(self):
        ring = lambda t: 1.2 + 0.2 * math.sin(2 * math.pi * 2e6 * t) * (20e-6 < t < 40e-6)
        code, figures, _ = self.startup([125.1e-6, 200.1e-6], csa_out=ring)
        self.assertGreater(figures["csa_out_swing_mv"][0], 150.0)

    def test_ready_too_late_or_never(self):
        code, _, err = self.startup([200.1e-6], ready_at=190e-6)
        self.assertNotEqual(code, 0)
        self.assertIn("too late", err)
        code, _, err = self.startup([200.1e-6], ready_at=1.0)
        self.assertNotEqual(code, 0)
        self.assertIn("never rises", err)

    def test_ramp_from_the_corner(self):
        write_startup(self.data, 220e-6, train([125.1e-6, 200.1e-6], 0.4e-6), 120e-6, lambda t: 1.2)
        argv = ["--data", self.data, "--level", "0.6", "startup", "--ramp-start", "2e-6",
                "--event", "200e-6", "--delay", "5e-6"]
        saved = os.environ.pop("SIGNOFF_RAMP", None)
        try:
            code, _, err = run(argv)
            self.assertNotEqual(code, 0)
            self.assertIn("SIGNOFF_RAMP", err)
            os.environ["SIGNOFF_RAMP"] = "100e-6"
            code, figures, _ = run(argv)
            self.assertEqual(code, 0)
            self.assertEqual(figures["small_counted"], [1])
            os.environ["SIGNOFF_RAMP"] = "150e-6"
            code, _, err = run(argv)
            self.assertNotEqual(code, 0)
        finally:
            os.environ.pop("SIGNOFF_RAMP", None)
            if saved is not None:
                os.environ["SIGNOFF_RAMP"] = saved

    def test_missing_ready_column(self):
        write_waves(self.data, 220e-6, train([], 0), lambda t: 1.2)
        code, _, err = run(["--data", self.data, "--level", "0.6", "startup", "--ramp-end", "12e-6",
                            "--event", "200e-6", "--delay", "5e-6"])
        self.assertNotEqual(code, 0)
        self.assertIn("no single column for ready", err)


class SelfTest(unittest.TestCase):
    def test_injected_charge_and_windows(self):
        with tempfile.TemporaryDirectory() as folder:
            data = os.path.join(folder, "pulses.dat")
            hits = train([5.1e-6, 15.1e-6, 55.1e-6, 70e-6], 0.5e-6)
            write_waves(data, 95e-6, hits, csa_steps([(5e-6, 180.0), (15e-6, 45.0), (55e-6, 180.0)]))
            code, figures, _ = run(["--data", data, "--level", "0.6", "selftest", "--reference", "5e-6",
                                    "--charge", "2", "--small", "15e-6", "25e-6", "--large", "55e-6", "65e-6",
                                    "--end", "95e-6"])
        self.assertEqual(code, 0)
        self.assertEqual(figures["reference_hits"], [1])
        self.assertEqual(figures["small_rise_hits"], [1])
        self.assertEqual(figures["small_fall_hits"], [0])
        self.assertEqual(figures["large_rise_hits"], [1])
        self.assertEqual(figures["large_fall_hits"], [1])
        self.assertEqual(figures["outside_hits"], [0])
        self.assertAlmostEqual(figures["injected_small_fc"][0], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["injected_large_fc"][0], 2.0, delta=0.02)


class BadInput(unittest.TestCase):
    def check_fails(self, path, words):
        code, figures, err = run(["--data", path, "--level", "0.6", "events", "0", "1e-6", "1"])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(words, err)

    def test_missing_file(self):
        self.check_fails(os.path.join(HERE, "cases", "absent.dat"), "cannot read")

    def test_garbled_value(self):
        self.check_fails(os.path.join(HERE, "cases", "garbled.dat"), "not a number")

    def test_short_row(self):
        self.check_fails(os.path.join(HERE, "cases", "short_row.dat"), "fields")

    def test_missing_column(self):
        self.check_fails(os.path.join(HERE, "cases", "no_csa_out.dat"), "no single column for csa_out")

    def test_no_level_and_no_dvdd(self):
        saved = os.environ.pop("SIGNOFF_DVDD", None)
        try:
            code, _, err = run(["--data", os.path.join(HERE, "cases", "garbled.dat"), "events", "0", "1e-6", "1"])
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DVDD"] = saved
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_DVDD", err)


if __name__ == "__main__":
    unittest.main()
