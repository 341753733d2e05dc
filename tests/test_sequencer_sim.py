import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "sequencer_sim")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sequencer_sim  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class BenchOutput(unittest.TestCase):
    def test_clean_run(self):
        failures, rows = sequencer_sim.read_bench(case("bench_clean.log"))
        self.assertEqual(failures, 0)
        self.assertEqual([row["rate_kevents"] for row in rows], [1.0, 3.0, 10.0, 30.0, 100.0])
        ten = rows[2]
        self.assertEqual((ten["sequences"], ten["passes"], ten["unsure"]), (300, 127, 49))
        self.assertAlmostEqual(ten["event_rate_kevents"], 10.0)
        self.assertEqual(ten["window_us"], 100.0)

    def test_failures_counted(self):
        failures, rows = sequencer_sim.read_bench(case("bench_failures.log"))
        self.assertEqual(failures, 3)
        self.assertEqual(sum(row["disagreements"] for row in rows), 2)

    def test_broken_output(self):
        for name, words in (("bench_crashed.log", "did not finish"),
                            ("bench_missing_rate.log", "no result at 30"),
                            ("bench_garbled_rate.log", "unreadable line"),
                            ("bench_two_counts.log", "2 lines of failures"),
                            ("bench_disagreements_uncounted.log", "more disagreements"),
                            ("reset_clean.log", "did not finish")):
            with self.subTest(case=name):
                with self.assertRaisesRegex(sequencer_sim.BenchError, words):
                    sequencer_sim.read_bench(case(name))


class PassProbability(unittest.TestCase):
    def test_poisson_pass(self):
        # 10 kevents/s over 100 us is one event on average
        self.assertAlmostEqual(sequencer_sim.poisson_pass(10.0, 100.0), math.exp(-1.0))
        self.assertAlmostEqual(sequencer_sim.poisson_pass(1.0, 55.0), math.exp(-0.055))

    def test_csv(self):
        _, rows = sequencer_sim.read_bench(case("bench_clean.log"))
        lines = sequencer_sim.pass_csv(rows).splitlines()
        self.assertEqual(len(lines), 6)
        header = lines[0].split(",")
        ten = dict(zip(header, lines[3].split(",")))
        self.assertEqual(ten["rate_kevents_per_s"], "10")
        self.assertAlmostEqual(float(ten["pass_probability"]), 127 / 300, places=4)
        self.assertAlmostEqual(float(ten["poisson_pass_probability"]), 0.3679, places=4)
        self.assertAlmostEqual(float(ten["event_rate_kevents_per_s"]), 10.0, places=3)
        one = dict(zip(header, lines[1].split(",")))
        self.assertAlmostEqual(float(one["event_rate_kevents_per_s"]), 18 / 32460.8 * 1e3, places=3)
        self.assertAlmostEqual(float(one["poisson_pass_probability_at_event_rate"]),
                               math.exp(-18 / 32460.8 * 100), places=4)


class ResetOutput(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(sequencer_sim.read_reset(case("reset_clean.log")), 0)
        self.assertEqual(sequencer_sim.read_reset(case("reset_unknown.log")), 2)

    def test_broken_output(self):
        for name, words in (("reset_one_sequence.log", "too few"),
                            ("reset_no_count.log", "0 lines of unknown_outputs"),
                            ("reset_unknown_count.log", "not a count"),
                            ("bench_clean.log", "did not finish")):
            with self.subTest(case=name):
                with self.assertRaisesRegex(sequencer_sim.BenchError, words):
                    sequencer_sim.read_reset(case(name))


class ResetTest(unittest.TestCase):
    """The reset test itself on a stand-in whose pass output turns unknown in the large step."""

    def test_late_unknown_caught(self):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        text = sequencer_sim.simulate(
            "sequencer_reset_tb",
            [os.path.join(CASES, "..", "sequencer_late_unknown.sv"),
             os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")],
            work, "reset.log")
        self.assertEqual(sequencer_sim.read_reset(text), 1)
        self.assertIn("FAIL pass is x", text)

    def test_unreset_state_caught_in_gates(self):
        # With no reset on the state register, RTL case statements fall to their default and hide
        # the X, while the gate netlist carries it to the outputs.
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as handle:
            text = handle.read()
        reset_line = "            state <= READY;\n            count <= '0;\n"
        self.assertIn(reset_line, text)
        rtl = os.path.join(work, "sequencer.sv")
        with open(rtl, "w") as handle:
            handle.write(text.replace(reset_line, "            count <= '0;\n"))

        reset_tb = os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")
        liberty, models = sequencer_sim.stdcell_views()
        netlist = sequencer_sim.synthesise(rtl, liberty, work)
        gates = sequencer_sim.simulate("sequencer_reset_tb", [netlist] + models + [reset_tb], work,
                                       "gates.log")
        self.assertGreater(sequencer_sim.read_reset(gates), 0)

    def test_compile_error_fails(self):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        with self.assertRaisesRegex(sequencer_sim.BenchError, "iverilog failed"):
            sequencer_sim.simulate("sequencer_reset_tb",
                                   [os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")],
                                   work, "reset.log")


if __name__ == "__main__":
    unittest.main()
