import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "datasheet")
sys.path.insert(0, os.path.join(HERE, "..", "datasheet"))
import figures  # noqa: E402
from figures import DataError  # noqa: E402

STEP = 10e-9
DVDD = 1.2


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def event_rows(rise, fall, end=9e-6):
    """HIT high from rise to fall; CSA_OUT falls by 200 mV at 1 us; SH_OUT peaks 0.5 V, dips 0.1 V."""
    rows = []
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        csa = 1.2 - (0.2 if 1e-6 <= t < 3e-6 else 0.0)
        shaper = 1.0 + (0.5 if 1.1e-6 <= t < 1.3e-6 else 0.0) - (0.1 if 2e-6 <= t < 3e-6 else 0.0)
        rows.append((t, DVDD if rise <= t < fall else 0.0, csa, shaper, 1.0, 1.04))
    return rows


EVENT_NAMES = ["time", "v(hit)", "v(xch.csa_out)", "v(xch.sh_out)", "v(xch.vref_sh)", "v(xch.vth)"]


class Event(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "event.dat")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_answer(self):
        write_table(self.path, EVENT_NAMES, event_rows(1.08e-6, 1.70e-6))
        waves = figures.read_event(self.folder.name, DVDD)
        self.assertAlmostEqual(waves["pulse_width_us"], 0.62, delta=0.02)
        self.assertAlmostEqual(waves["csa_step_mv"], 200, delta=0.5)
        self.assertAlmostEqual(waves["shaper_peak_mv"], 500, delta=0.5)
        self.assertAlmostEqual(waves["undershoot_mv"], -100, delta=0.5)
        self.assertAlmostEqual(waves["threshold_mv"], 40, delta=0.5)

    def test_two_pulses_fail(self):
        rows = [(t, DVDD if 1.1e-6 <= t < 1.3e-6 or 2e-6 <= t < 2.2e-6 else 0.0, *rest)
                for t, _, *rest in event_rows(0, 0)]
        write_table(self.path, EVENT_NAMES, rows)
        with self.assertRaisesRegex(DataError, "2 HIT pulses"):
            figures.read_event(self.folder.name, DVDD)

    def test_pulse_still_high_fails(self):
        write_table(self.path, EVENT_NAMES, event_rows(1.08e-6, 20e-6))
        with self.assertRaisesRegex(DataError, "not ended"):
            figures.read_event(self.folder.name, DVDD)

    def test_missing_column_fails(self):
        write_table(self.path, EVENT_NAMES[:-1], [row[:-1] for row in event_rows(1.08e-6, 1.7e-6)])
        with self.assertRaisesRegex(DataError, "no single column for vth"):
            figures.read_event(self.folder.name, DVDD)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(DataError, "cannot read"):
            figures.read_event(self.folder.name, DVDD)


class Width(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, charge, width, name=None):
        rows = [(index * STEP, DVDD if 0.6e-6 <= index * STEP < 0.6e-6 + width else 0.0, charge)
                for index in range(401)]
        path = os.path.join(self.folder.name, name or f"width_{charge:g}.dat")
        write_table(path, ["time", "v(hit)", "charge_fc"], rows)

    def test_known_answer_sorted_by_charge(self):
        self.write(3, 0.7e-6)
        self.write(0.3, 0.23e-6)
        self.write(2, 0.62e-6)
        points = figures.read_widths(self.folder.name, DVDD)
        self.assertEqual([q for q, _ in points], [0.3, 2, 3])
        for (_, width), expected in zip(points, [0.23, 0.62, 0.7]):
            self.assertAlmostEqual(width, expected, delta=0.011)

    def test_no_pulse_fails(self):
        self.write(0.3, 0)
        with self.assertRaisesRegex(DataError, "0 HIT pulses"):
            figures.read_widths(self.folder.name, DVDD)

    def test_same_charge_twice_fails(self):
        self.write(2, 0.6e-6)
        self.write(2, 0.6e-6, name="width_2.0.dat")
        with self.assertRaisesRegex(DataError, "two runs of one charge"):
            figures.read_widths(self.folder.name, DVDD)

    def test_empty_folder_fails(self):
        with self.assertRaisesRegex(DataError, "no width_"):
            figures.read_widths(self.folder.name, DVDD)


class Recovery(unittest.TestCase):
    def read(self, name):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with open(os.path.join(CASES, name)) as source, open(os.path.join(folder.name, "recovery.dat"), "w") as copy:
            copy.write(source.read())
        return figures.read_recovery(folder.name)

    def test_known_answer(self):
        rest, points = self.read("recovery.dat")
        self.assertAlmostEqual(rest, 0.2305, places=4)
        self.assertEqual([d for d, _ in points], [1, 2, 8])
        self.assertAlmostEqual(points[0][1], 0.6504, places=4)

    def test_no_rest_row_fails(self):
        with self.assertRaisesRegex(DataError, "delay 0"):
            self.read("recovery_no_rest.dat")

    def test_short_row_fails(self):
        with self.assertRaisesRegex(DataError, "line 3 has 1 fields"):
            self.read("recovery_short_row.dat")


class Mismatch(unittest.TestCase):
    def test_known_answer(self):
        statistics = figures.read_threshold_statistics(os.path.join(CASES, "values.csv"))
        self.assertEqual(list(statistics), figures.CORNERS)
        self.assertAlmostEqual(statistics["tt"]["mean_fc"], 0.230)
        self.assertEqual(statistics["tt"]["bounds_fc"], (0.218, 0.242))
        self.assertEqual(statistics["slow_cold"]["bounds_fc"], (0.255, 0.285))
        self.assertEqual(statistics["slow_cold"]["margin_bounds"], (11.0, 12.0))
        self.assertAlmostEqual(statistics["fast_hot"]["sigma_fc"], 0.003)
        self.assertAlmostEqual(statistics["slow_hot"]["sigma_fc"], 0.006)
        self.assertEqual(statistics["slow_hot"]["samples"], 30)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(DataError, "no threshold rows at fast_hot"):
            figures.read_threshold_statistics(os.path.join(CASES, "values_no_fast_hot.csv"))

    def test_one_bound_missing_fails(self):
        with self.assertRaisesRegex(DataError, "rows at tt are incomplete"):
            figures.read_threshold_statistics(os.path.join(CASES, "values_one_bound.csv"))

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(DataError, "not a number"):
            figures.read_threshold_statistics(os.path.join(CASES, "values_garbled.csv"))

    def test_missing_file_names_its_run(self):
        with self.assertRaisesRegex(DataError, "signoff run signoff/channel.toml"):
            figures.read_threshold_statistics(os.path.join(CASES, "absent.csv"))


class PassProbability(unittest.TestCase):
    def test_known_answer_sorted_by_rate(self):
        table = figures.read_pass_probability(os.path.join(CASES, "pass_probability.csv"))
        self.assertEqual([row["rate_kevents"] for row in table], [0, 0.555, 98.991])
        self.assertEqual(table[1]["passed"], 285)
        self.assertAlmostEqual(table[2]["expected_probability"], 5.022e-05)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(DataError, "no column poisson_pass_probability_at_event_rate"):
            figures.read_pass_probability(os.path.join(CASES, "pass_probability_no_expected.csv"))

    def test_more_passed_than_run_fails(self):
        with self.assertRaisesRegex(DataError, "210 passed of 200"):
            figures.read_pass_probability(os.path.join(CASES, "pass_probability_too_many.csv"))

    def test_missing_file_names_its_bench(self):
        with self.assertRaisesRegex(DataError, "sequencer_sim"):
            figures.read_pass_probability(os.path.join(CASES, "absent.csv"))


if __name__ == "__main__":
    unittest.main()
