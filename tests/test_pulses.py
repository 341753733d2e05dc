import contextlib
import io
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
