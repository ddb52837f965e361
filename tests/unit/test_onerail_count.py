import os
import re
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "onerail_count.py")
CASES = os.path.join(HERE, "..", "cases", "onerail")

# the case files hold two evaluate phases, the pair (s, s_n) and the one-hot group (g, n, p), at 1.2 V
GATE = ["--gate", "clk", "s,s_n", "g,n,p"]


def run(case, phases=2, vdd="1.2", extra=()):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, SCRIPT, os.path.join(CASES, case), "--phases", str(phases), *GATE, *extra]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


class OnerailCount(unittest.TestCase):
    def assertCount(self, case, expected):
        result = run(case)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, f"violations = {expected}\n")

    def assertRefused(self, case, message, **options):
        result = run(case, **options)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations", result.stdout)
        self.assertIn(message, result.stderr)

    def test_clean(self):
        self.assertCount("clean.txt", 0)

    # phase 1 ends with s 1.190 V and s_n 1.150 V
    def test_pair_both_high(self):
        self.assertCount("pair_both_high.txt", 1)

    # phase 2 ends with s 0.020 V and s_n 0.030 V
    def test_pair_none_high(self):
        self.assertCount("pair_none_high.txt", 1)

    # phase 1 ends with s_n at 0.600 V, between 0.12 V and 1.08 V
    def test_rail_mid_level(self):
        self.assertCount("rail_mid_level.txt", 1)

    # phase 1 ends with s and s_n high, phase 2 with g, n and p all low
    def test_two_phases(self):
        self.assertCount("two_phases.txt", 2)

    # phase 2 ends with g 1.190 V and n 1.180 V
    def test_onehot_two_high(self):
        self.assertCount("onehot_two_high.txt", 1)

    # both groups are wrong at 6 ns and while CLK falls, and right at 10 ns
    def test_sampled_before_fall(self):
        self.assertCount("sampled_before_fall.txt", 0)

    def test_runtime(self):
        result = run("clean.txt", extra=["--runtime", os.path.join(CASES, "runtime.txt")])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "violations = 0\nseconds = 10.8725\n")

    def test_missing_runtime(self):
        self.assertRefused("clean.txt", "no_such_file.time",
                           extra=["--runtime", os.path.join(CASES, "no_such_file.time")])

    def test_missing_file(self):
        self.assertRefused("no_such_file.txt", "cannot read")

    def test_garbled_line(self):
        self.assertRefused("garbled_line.txt", "not a number")

    def test_short_row(self):
        self.assertRefused("short_row.txt", "6 values where the header names 7")

    def test_missing_column(self):
        self.assertRefused("missing_column.txt", "no column for p")

    def test_no_header(self):
        self.assertRefused("no_header.txt", "no header")

    # the file stops while CLK is high in phase 2
    def test_truncated(self):
        self.assertRefused("truncated.txt", "1 evaluate phases where 2 are expected")

    def test_more_phases_than_expected(self):
        self.assertRefused("clean.txt", "2 evaluate phases where 1 are expected", phases=1)

    def test_missing_vdd(self):
        self.assertRefused("clean.txt", "SIGNOFF_VDD", vdd=None)

    def test_garbled_vdd(self):
        self.assertRefused("clean.txt", "SIGNOFF_VDD", vdd="1.2V")


if __name__ == "__main__":
    unittest.main()
