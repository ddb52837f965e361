import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "adder_count.py")
CASES = os.path.join(HERE, "..", "cases", "adder")

# most case files hold two evaluate phases of a two-bit adder at 1.2 V, with carry out c2
ADDER = ["--clock", "clk", "--width", "2", "--inputs", "a", "b", "c0", "--outputs", "s", "c2"]
GROUPS = ["--group", "s0,s0_n", "s1,s1_n", "c2,c2_n", "g0,n0,p0", "p0,p0_n"]
VECTOR = ["--vector", "10", "11", "0", "01", "1", "--vector-phases", "1"]
ONE_BIT = ["--clock", "clk", "--width", "1", "--inputs", "a", "b", "c0", "--outputs", "s", "c1", "--every-combination"]

# the comparison cases hold three phases of a one-bit slice beside a one-bit static adder, written by
# tests/cases/adder/comparison_cases.py
COMPARED = ["--clock", "clk", "--width", "1", "--inputs", "a", "b", "c0", "--outputs", "s", "c1", "--static", "static_"]
ENERGY = ["--energy-phases", "1", "3", "--supply", "slice=vvdd", "--supply", "clock=vclock_vdd"]
COMPARED_FIGURES = ("mismatches = 0\nstatic_mismatches = 0\nslice_carry_ps = 400\nslice_sum_ps = 500\n"
                    "static_carry_ps = 150\nstatic_sum_ps = 200\ncarry_ratio = 2.66667\nsum_ratio = 2.5\n")


def run(case, options, phases=2, vdd="1.2"):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, SCRIPT, os.path.join(CASES, case), "--phases", str(phases), *options]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


class AdderCount(unittest.TestCase):
    def assertFigures(self, case, expected, options=ADDER + GROUPS, phases=2):
        result = run(case, options, phases)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, expected)

    def assertRefused(self, case, message, options=ADDER + GROUPS, **settings):
        result = run(case, options, **settings)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    # A=10, B=01, carry in 1 and A=01, B=01, carry in 0, with S=00, c2=1 and S=10, c2=0
    def test_clean(self):
        self.assertFigures("clean.txt", "mismatches = 0\nviolations = 0\n")

    # phase 2 ends with s1 low where A+B gives 1
    def test_one_mismatch(self):
        self.assertFigures("one_mismatch.txt", "mismatches = 1\nviolations = 0\n")

    # phase 1 ends with c2 and c2_n high, a wrong output and a broken pair
    def test_carry_both_high(self):
        self.assertFigures("carry_both_high.txt", "mismatches = 1\nviolations = 1\n")

    # phase 2 ends with g0 and n0 high
    def test_one_violation(self):
        self.assertFigures("one_violation.txt", "mismatches = 0\nviolations = 1\n")

    # the outputs of clean.txt under A=11 in phase 2, where S=00 and c2=1 are expected
    def test_operands_decoded(self):
        self.assertFigures("operands_decoded.txt", "mismatches = 2\nviolations = 0\n")

    def test_without_groups(self):
        self.assertFigures("one_violation.txt", "mismatches = 0\n", options=ADDER)

    def test_runtime(self):
        runtime = ["--runtime", os.path.join(CASES, "runtime.txt")]
        self.assertFigures("clean.txt", "mismatches = 0\nviolations = 0\nseconds = 254.61\n",
                           options=ADDER + GROUPS + runtime)

    def test_every_combination(self):
        self.assertFigures("every_combination.txt", "mismatches = 0\n", options=ONE_BIT, phases=8)

    # phase 8 repeats the operands of phase 4, and A=1, B=1, carry in 1 is missing
    def test_repeated_combination(self):
        self.assertRefused("repeated_combination.txt", "phase 8 repeats A=0, B=1, carry in 1 of phase 4",
                           options=ONE_BIT, phases=8)

    def test_too_few_phases_for_every_combination(self):
        self.assertRefused("clean.txt", "2 evaluate phases cannot hold each of the 32 combinations once",
                           options=ADDER + ["--every-combination"])

    # A=10, B=11, carry in 0 in phase 2, after its complement
    def test_vector(self):
        self.assertFigures("vector_clean.txt", "mismatches = 0\n", options=ADDER + VECTOR)

    # c2 ends phase 2 at 0.5 V
    def test_vector_one_mismatch(self):
        self.assertFigures("vector_one_mismatch.txt", "mismatches = 1\n", options=ADDER + VECTOR)

    # s0 and s0_n are both high in phase 1, which does not hold the vector
    def test_vector_judges_its_phases_alone(self):
        self.assertFigures("vector_other_phase_wrong.txt", "mismatches = 0\n", options=ADDER + VECTOR)
        self.assertFigures("vector_other_phase_wrong.txt", "mismatches = 1\n", options=ADDER)

    def test_vector_phases_wrong(self):
        options = ADDER + VECTOR[:-1] + ["2"]
        self.assertRefused("vector_clean.txt", "1 evaluate phases show A=10, B=11, carry in 0 where 2 are expected",
                           options=options)

    def test_vector_absent(self):
        options = ADDER + ["--vector", "11", "11", "0", "10", "1", "--vector-phases", "1"]
        self.assertRefused("vector_clean.txt", "0 evaluate phases show A=11, B=11, carry in 0", options=options)

    # a1 rises 1 ns after CLK in phase 2 and falls again before the sample
    def test_operand_moves(self):
        self.assertRefused("operand_moves.txt", "in phase 2 the operands are not static while CLK is high, at 1.6e-08 s")

    # the slice's worst carry is in phase 2 and its worst sum in phase 3, the static adder's worst sum in phase 3
    def test_comparison(self):
        self.assertFigures("comparison_clean.txt", COMPARED_FIGURES, options=COMPARED, phases=3)

    # the same delays with the larger of each pair in the other phase
    def test_comparison_swapped(self):
        self.assertFigures("comparison_swapped.txt", COMPARED_FIGURES, options=COMPARED, phases=3)

    # 1 uA from the slice's supply throughout, and 1e-11 C from the clock's at each rise of CLK, at 1.2 V
    def test_energy(self):
        self.assertFigures("comparison_clean.txt", COMPARED_FIGURES + "energy_slice_fj = 12\nenergy_clock_fj = 12.12\n",
                           options=COMPARED + ENERGY, phases=3)

    # static_s0 stays high in phase 3, where A=1, B=0 and carry in 1 give 0
    def test_static_mismatch(self):
        figures = COMPARED_FIGURES.replace("static_mismatches = 0", "static_mismatches = 1")
        figures = figures.replace("static_sum_ps = 200", "static_sum_ps = 100").replace("sum_ratio = 2.5", "sum_ratio = 5")
        self.assertFigures("comparison_static_wrong.txt", figures, options=COMPARED, phases=3)

    def test_no_rising_rail(self):
        self.assertRefused("comparison_no_rise.txt", "phase 2 ends with no rail of s0 high, so it has no delay",
                           options=COMPARED, phases=3)

    # static_a0 stays low while the slice's a0 rises, so static_s0 rises in phase 2 with no input moving
    def test_static_output_alone(self):
        self.assertRefused("comparison_static_alone.txt",
                           "static_s0 changes in phase 2 while no input of the static adder does",
                           options=COMPARED, phases=3)

    def test_missing_static_column(self):
        options = COMPARED[:-1] + ["kit_"]
        self.assertRefused("comparison_clean.txt", "no column for kit_a0", options=options, phases=3)

    def test_missing_current(self):
        options = COMPARED + ["--energy-phases", "1", "3", "--supply", "slice=vnone"]
        self.assertRefused("comparison_clean.txt", "no column for i(vnone)", options=options, phases=3)

    def test_energy_phases_out_of_range(self):
        options = COMPARED + ["--energy-phases", "2", "4", "--supply", "slice=vvdd"]
        self.assertRefused("comparison_clean.txt", "phases 2 to 4 are not among the 3 evaluate phases",
                           options=options, phases=3)

    # the first period reads 12 ns, so the last of three periods would end after the run
    def test_energy_past_the_run(self):
        self.assertRefused("comparison_early_clock.txt", "before the last period of the energy ends",
                           options=COMPARED + ENERGY, phases=3)

    def test_supply_without_phases(self):
        result = run("comparison_clean.txt", COMPARED + ["--supply", "slice=vvdd"], phases=3)
        self.assertEqual(result.returncode, 2)
        self.assertIn("--supply and --energy-phases go together", result.stderr)

    def test_missing_file(self):
        self.assertRefused("no_such_file.txt", "cannot read")

    def test_garbled_line(self):
        self.assertRefused("garbled_line.txt", "garbled_line.txt:6: not a number")

    def test_missing_column(self):
        self.assertRefused("missing_column.txt", "no column for b1_n")

    def test_missing_group_column(self):
        self.assertRefused("clean.txt", "no column for g1", options=ADDER + ["--group", "g1,n1,p1"])

    # the file stops while CLK is high in phase 2
    def test_truncated(self):
        self.assertRefused("truncated.txt", "clk has 1 evaluate phases where 2 are expected")

    def test_more_phases_than_expected(self):
        self.assertRefused("clean.txt", "clk has 2 evaluate phases where 3 are expected", phases=3)

    def test_missing_runtime(self):
        runtime = ["--runtime", os.path.join(CASES, "no_such_file.time")]
        self.assertRefused("clean.txt", "no_such_file.time", options=ADDER + GROUPS + runtime)

    def test_missing_vdd(self):
        self.assertRefused("clean.txt", "SIGNOFF_VDD", vdd=None)


if __name__ == "__main__":
    unittest.main()
