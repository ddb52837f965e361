import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CHECKS = os.path.join(HERE, "..", "char")
CASES = os.path.join(HERE, "..", "cases", "char", "checks")
CELLS = os.path.join(HERE, "..", "..", "cells")
sys.path.insert(0, CHECKS)

import constraint_check  # noqa: E402
import precharge_check  # noqa: E402
from simulation import CheckError, read_cell  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(script, *arguments):
    command = [sys.executable, os.path.join(CHECKS, script), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


class Comparison(unittest.TestCase):
    def test_inside_ten_percent(self):
        self.assertTrue(precharge_check.agrees(200.0, 219.98))
        self.assertTrue(precharge_check.agrees(200.0, 180.02))

    def test_just_past_ten_percent(self):
        self.assertFalse(precharge_check.agrees(200.0, 220.02))
        self.assertFalse(precharge_check.agrees(200.0, 179.98))

    def test_factor_of_two(self):
        self.assertFalse(precharge_check.agrees(200.0, 400.0))
        self.assertFalse(precharge_check.agrees(400.0, 200.0))


class PrechargeFile(unittest.TestCase):
    def test_good(self):
        figures = precharge_check.read_figures(case("precharge.txt"))
        self.assertEqual(len(figures), 6)
        figure = figures[("wp_gpn_1", "typ_1p20V_25C")]
        self.assertAlmostEqual(figure.picoseconds, 288.803)
        self.assertEqual(figure.state, {"CLK": True, "A": True, "A_N": False, "B": False, "B_N": True})
        self.assertEqual(figure.output, "P")

    def assertRefused(self, name, message):
        with self.assertRaises(CheckError) as raised:
            precharge_check.read_figures(case(name))
        self.assertIn(message, str(raised.exception))

    def test_letter_o(self):
        self.assertRefused("precharge_letter_o.txt", "precharge_letter_o.txt:4: '19O.129' is not a number")

    def test_short_line(self):
        self.assertRefused("precharge_short_line.txt", "precharge_short_line.txt:5: 4 words")

    def test_bad_condition(self):
        self.assertRefused("precharge_bad_when.txt", "precharge_bad_when.txt:2:")

    def test_missing_file(self):
        self.assertRefused("no_such_file.txt", "cannot read")

    def test_state_against_cell(self):
        cell = read_cell(CELLS, CASES, "wp_gpn_1")
        figure = precharge_check.read_figures(case("precharge.txt"))[("wp_gpn_1", "typ_1p20V_25C")]
        self.assertEqual(precharge_check.checked_state(cell, figure), {"A": True, "A_N": False, "B": False, "B_N": True})
        figure.output = "G"
        with self.assertRaises(CheckError):
            precharge_check.checked_state(cell, figure)

    def test_script_missing_file(self):
        result = run("precharge_check.py", "--precharge", case("no_such_file.txt"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused", "wp_gpn_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_script_garbled_line(self):
        result = run("precharge_check.py", "--precharge", case("precharge_letter_o.txt"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused", "wp_gpn_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)

    def test_script_missing_line(self):
        result = run("precharge_check.py", "--precharge", case("precharge_missing_line.txt"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no line for wp_dxor2_1 at slow_1p08V_125C", result.stderr)


class Netlist(unittest.TestCase):
    def test_nodes_under_outputs(self):
        cell = read_cell(CELLS, CASES, "wp_gpn_1")
        self.assertEqual(cell.node_of_output, {"G": "dg", "N": "dn", "P": "dp", "P_N": "dpn"})
        self.assertEqual(cell.clock, "CLK")
        self.assertEqual(cell.ports[-2:], ["VDD", "VSS"])

    def test_functions(self):
        cell = read_cell(CELLS, CASES, "wp_gpn_1")
        levels = cell.output_levels({"A": True, "A_N": False, "B": False, "B_N": True})
        self.assertEqual(levels, {"G": False, "N": False, "P": True, "P_N": False})
        self.assertFalse(cell.is_legal({"A": True, "A_N": True, "B": False, "B_N": True}))


# limits of the two side states, in ps; a run passes when the pair moves no later than its side's limit
def limits(*sides):
    return lambda side, offset: offset >= sides[side]


class Judgement(unittest.TestCase):
    def test_larger_side_first(self):
        self.assertEqual(constraint_check.judge(-100.0, 2, limits(-100.0, -150.0)), (2, 1, True))

    def test_larger_side_second(self):
        self.assertEqual(constraint_check.judge(-100.0, 2, limits(-150.0, -100.0)), (2, 1, True))

    def test_smaller_side_refused_in_both_orders(self):
        self.assertFalse(constraint_check.judge(-150.0, 2, limits(-100.0, -150.0))[2])
        self.assertFalse(constraint_check.judge(-150.0, 2, limits(-150.0, -100.0))[2])

    def test_factor_of_two(self):
        self.assertFalse(constraint_check.judge(-200.0, 2, limits(-100.0, -110.0))[2])
        self.assertFalse(constraint_check.judge(-50.0, 2, limits(-100.0, -110.0))[2])

    def test_inside_the_margin(self):
        self.assertTrue(constraint_check.judge(-95.0, 2, limits(-100.0, -110.0))[2])
        self.assertTrue(constraint_check.judge(-105.0, 2, limits(-100.0, -110.0))[2])


class Liberty(unittest.TestCase):
    PINS = ["A", "A_N", "B", "B_N"]

    def figures(self, name):
        library = constraint_check.read_liberty(case(name))
        return constraint_check.constraint_figures(library, "wp_gpn_1", self.PINS, "CLK", name)

    def test_entries(self):
        figures = self.figures("weftpad_typ_1p20V_25C.lib")
        self.assertEqual(len(figures), 16)
        self.assertAlmostEqual(figures[("A", "setup", "rise")], -117.0)
        self.assertAlmostEqual(figures[("A_N", "setup", "fall")], -117.0)
        self.assertAlmostEqual(figures[("B", "hold", "fall")], -151.2)
        self.assertAlmostEqual(figures[("B_N", "hold", "rise")], -151.2)

    def test_corner(self):
        library = constraint_check.read_liberty(case("weftpad_typ_1p20V_25C.lib"))
        self.assertEqual(constraint_check.corner_of(library, "sample").name, "typ_1p20V_25C")

    def test_switching(self):
        pairs = [("A", "A_N"), ("B", "B_N")]
        self.assertEqual(constraint_check.switching_of(pairs, "A", "rise"), (("A", "A_N"), True))
        self.assertEqual(constraint_check.switching_of(pairs, "A_N", "rise"), (("A", "A_N"), False))
        self.assertEqual(constraint_check.switching_of(pairs, "B_N", "fall"), (("B", "B_N"), True))

    def assertRefused(self, name, message):
        with self.assertRaises(CheckError) as raised:
            self.figures(name)
        self.assertIn(message, str(raised.exception))

    def test_missing_group(self):
        self.assertRefused("no_hold.lib", "pin B_N has no hold")

    def test_missing_point(self):
        self.assertRefused("no_point.lib", "0.07 ns is no point of index_1")

    def test_truncated(self):
        self.assertRefused("truncated.lib", "ends inside a group")

    def test_missing_file(self):
        self.assertRefused("no_such_file.lib", "cannot read")

    def test_script_missing_file(self):
        result = run("constraint_check.py", "--liberty", case("weftpad_typ_1p20V_25C.lib"), "--liberty",
                     case("no_such_file.lib"), "--netlists", CASES, "--cells", CELLS, "--work", "unused", "wp_gpn_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_script_one_corner(self):
        result = run("constraint_check.py", "--liberty", case("weftpad_typ_1p20V_25C.lib"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused", "wp_gpn_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no Liberty at slow_1p08V_125C", result.stderr)


if __name__ == "__main__":
    unittest.main()
