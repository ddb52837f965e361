import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "hold_count.py")
CASES = os.path.join(HERE, "..", "cases", "hold")

# the case files hold two holds of 10 ns at 1.2 V, in which a and b, then c, must stay low
HOLD = ["--clock", "clk", "--hold-us", "0.01", "--code", "a,b", "--code", "c"]


def run(case, options=HOLD, vdd="1.2", extra=()):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, SCRIPT, os.path.join(CASES, case), *options, *extra]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


class HoldCount(unittest.TestCase):
    def assertFigures(self, case, failures, highest, **settings):
        result = run(case, **settings)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, f"failures = {failures}\nhighest_mv = {highest}\n")

    def assertRefused(self, case, message, **settings):
        result = run(case, **settings)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    # a and b rise in the second hold and c in the first, where nobody judges them
    def test_clean(self):
        self.assertFigures("clean.txt", 0, 50)

    # 0.1201 V and 0.1199 V against 0.12 V
    def test_just_past(self):
        self.assertFigures("just_past.txt", 1, 120.1)

    def test_just_under(self):
        self.assertFigures("just_under.txt", 0, 119.9)

    def test_failure_reported(self):
        result = run("just_past.txt")
        self.assertIn("failure in hold 1: a passes 0.1 of VDD", result.stderr)
        self.assertIn("ends the hold at 0.010 V", result.stderr)

    # 80 mV and 60 mV, in one order of the columns and then in the other
    def test_highest_first(self):
        self.assertFigures("highest_first.txt", 0, 80)

    def test_highest_second(self):
        self.assertFigures("highest_second.txt", 0, 80)

    # a is above 0.12 V, then below, then above again in the same hold
    def test_twice_in_one_hold(self):
        self.assertFigures("twice_in_one_hold.txt", 1, 300)

    def test_three_outputs(self):
        self.assertFigures("three_outputs.txt", 3, 700)

    # a is high while CLK falls and in the precharge after it, outside every hold
    def test_after_fall(self):
        self.assertFigures("after_fall.txt", 0, 50)

    # a fails twice in the first hold and stays high through the second, where it is named too
    def test_once_per_code(self):
        options = ["--clock", "clk", "--hold-us", "0.01", "--code", "a", "--code", "a"]
        self.assertFigures("twice_in_one_hold.txt", 2, 1190, options=options)

    def test_runtime(self):
        result = run("clean.txt", extra=["--runtime", os.path.join(CASES, "runtime.txt")])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "failures = 0\nhighest_mv = 50\nseconds = 8.84654\n")

    def test_missing_runtime(self):
        self.assertRefused("clean.txt", "no_such_file.time",
                           extra=["--runtime", os.path.join(CASES, "no_such_file.time")])

    def test_missing_file(self):
        self.assertRefused("no_such_file.txt", "cannot read")

    def test_garbled_line(self):
        self.assertRefused("garbled_line.txt", "not a number")

    def test_missing_column(self):
        self.assertRefused("missing_column.txt", "no column for c")

    def test_no_header(self):
        self.assertRefused("no_header.txt", "no header")

    # the file stops while CLK is high in the second hold
    def test_truncated(self):
        self.assertRefused("truncated.txt", "1 holds where 2 are expected")

    # the second hold lasts 9 ns
    def test_short_hold(self):
        self.assertRefused("short_hold.txt", "hold 2 lasts 9e-09 s, shorter than the 1e-08 s asked")

    def test_hold_longer_than_run(self):
        options = ["--clock", "clk", "--hold-us", "0.0101", "--code", "a,b", "--code", "c"]
        self.assertRefused("clean.txt", "hold 1 lasts 1e-08 s, shorter than the 1.01e-08 s asked", options=options)

    def test_more_codes_than_holds(self):
        self.assertRefused("clean.txt", "2 holds where 3 are expected", options=HOLD + ["--code", "a"])

    def test_missing_vdd(self):
        self.assertRefused("clean.txt", "SIGNOFF_VDD", vdd=None)

    def test_garbled_vdd(self):
        self.assertRefused("clean.txt", "SIGNOFF_VDD", vdd="1.2V")


if __name__ == "__main__":
    unittest.main()
