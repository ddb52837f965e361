import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "comparison", "clock_hand.py")
CASES = os.path.join(HERE, "..", "cases", "clock_hand")


def run(values="values_pass.csv", cells="cells.spice", models="models.lib", liberty="cells.lib"):
    command = [sys.executable, SCRIPT, "--values", os.path.join(CASES, values),
               "--cells", os.path.join(CASES, cells), "--deck", os.path.join(CASES, "deck.sp"),
               "--liberty", os.path.join(CASES, liberty), "--kit-liberty", os.path.join(CASES, "reference.lib"),
               "--kit-cdl", os.path.join(CASES, "reference.cdl"), "--models", os.path.join(CASES, models),
               "--driver", "case_driver", "--reference", "ref_inv_1"]
    return subprocess.run(command, capture_output=True, text=True)


class ClockHand(unittest.TestCase):
    def assertRatio(self, values, ratio, passes):
        result = run(values)
        self.assertEqual(result.returncode, 0 if passes else 1, result.stderr)
        self.assertIn(f"ratio {ratio}", result.stdout)

    # 30 fF of clock pins, 8 fF of inner gates, 3 fF of wiring and 0.66 fF of drains give 60.0 fJ at 1.2 V
    def test_equal(self):
        result = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("clock pins of 2 cells 30.00 fF, gates on inner nets 8.00 fF, driver wiring 3.00 fF, "
                      "drains 0.66 fF", result.stdout)
        self.assertIn("C V^2 60.0 fJ, simulated 60.0 fJ per cycle, ratio 1.000", result.stdout)

    def test_just_inside(self):
        self.assertRatio("values_inside.csv", "1.298", True)

    def test_just_past_above(self):
        self.assertRatio("values_high.csv", "1.310", False)

    def test_past_below(self):
        self.assertRatio("values_low.csv", "0.690", False)

    def test_garbled_value(self):
        result = run("values_garbled.csv")
        self.assertEqual(result.returncode, 1)
        self.assertIn("the value of letter_clock_energy is 'abc', not a number", result.stderr)

    def test_missing_value(self):
        result = run("values_missing.csv")
        self.assertEqual(result.returncode, 1)
        self.assertIn("holds 0 values of letter_clock_energy", result.stderr)

    def test_missing_values_file(self):
        result = run("no_such_file.csv")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_missing_driver(self):
        result = run(cells="cells_no_driver.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("holds no subcircuit case_driver", result.stderr)

    # the same capacitances in fF, a unit that the check does not read
    def test_liberty_unit(self):
        result = run(liberty="cells_in_ff.lib")
        self.assertEqual(result.returncode, 1)
        self.assertIn("does not give its capacitance in pF", result.stderr)

    def test_missing_junction(self):
        result = run(models="models_no_pmos_sti.lib")
        self.assertEqual(result.returncode, 1)
        self.assertIn("gives 2 of the four junction capacitances", result.stderr)


if __name__ == "__main__":
    unittest.main()
