import functools
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CHECKS = os.path.join(HERE, "..", "char")
CASES = os.path.join(HERE, "..", "cases", "bound")
CELLS = os.path.join(HERE, "..", "..", "cells")
sys.path.insert(0, CHECKS)

import bound_check  # noqa: E402
from simulation import CORNERS, Cell, CheckError, read_functions, read_liberty, read_pending, read_pininfo  # noqa: E402

TYPICAL = CORNERS["typ_1p20V_25C"]
POINT = bound_check.Point(0.5, 0.04)
LIBERTY = os.path.join(CASES, "weftpad_typ_1p20V_25C.lib")


def case(name):
    return os.path.join(CASES, name)


@functools.lru_cache
def cell_named(name):
    cell = Cell(name)
    read_pininfo(cell, os.path.join(CELLS, name, name + ".cdl"))
    read_functions(cell, os.path.join(CELLS, name, name + ".function"))
    return cell


@functools.lru_cache
def cycles_of(name):
    cell = cell_named(name)
    states = bound_check.legal_states(cell)
    return states, bound_check.clock_cycles(cell, states), bound_check.data_cycles(cell, states)


def high(state):
    return sorted(pin for pin, level in state.items() if level)


def first_words(name):
    with open(case(name)) as file:
        return [line.split()[0] for line in file]


def run(*arguments):
    command = [sys.executable, os.path.join(CHECKS, "bound_check.py"), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


# the first two clock cycles of wp_dxor2_1, whose results clock_*.txt give
def clock_deck():
    cycles = cycles_of("wp_dxor2_1")[1][:2]
    return bound_check.Deck(cell_named("wp_dxor2_1"), TYPICAL, POINT, "clock", 0, cycles)


# P4 rising after C0, P1, P2 and P3 have raised C1, C2 and C3, whose results data_*.txt give
def data_deck():
    cycles = [cycle for cycle in cycles_of("wp_cla4_1")[2]
              if cycle.source == "P4" and high(cycle.state) == ["C0", "P1", "P2", "P3"]]
    return bound_check.Deck(cell_named("wp_cla4_1"), TYPICAL, POINT, "data", 0, cycles)


class States(unittest.TestCase):
    def test_carry_gate(self):
        cell = cell_named("wp_cla4_1")
        states, clock, data = cycles_of("wp_cla4_1")
        self.assertEqual((len(states), len(clock), len(data)), (768, 736, 2176))
        self.assertEqual(bound_check.side_state_counts(cell, states, data), (2674, 932))

    def test_sum_and_generator_gates(self):
        states, clock, data = cycles_of("wp_dxor2_1")
        self.assertEqual(len(clock), 4)
        self.assertEqual(bound_check.side_state_counts(cell_named("wp_dxor2_1"), states, data), (8, 8))
        _, clock, data = cycles_of("wp_gpn_1")
        self.assertEqual((len(clock), data), (4, []))

    def test_data_cycle(self):
        cycle = data_deck().cycles[0]
        self.assertFalse(cycle.state["P4"])
        self.assertEqual(cycle.outputs, ["C4"])
        self.assertEqual(cycle.settled, ["C1", "C2", "C3"])

    def test_items(self):
        _, clock, data = cycles_of("wp_dxor2_1")
        names = [item.name() for item in bound_check.items_of(cell_named("wp_dxor2_1"), TYPICAL, POINT, clock + data)]
        self.assertEqual(len(names), 24)
        self.assertEqual(names[1], "wp_dxor2_1/typ_1p20V_25C/slew/CLK-S/rise/0.5ns_0.04pF")
        self.assertEqual(names[4], "wp_dxor2_1/typ_1p20V_25C/delay/P-S/rise/0.5ns_0.04pF")
        self.assertEqual(bound_check.Point(1.2, 0.001).name(), "1.2ns_0.001pF")

    def test_clock_point(self):
        cell = cell_named("wp_dxor2_1")
        _, clock, data = cycles_of("wp_dxor2_1")
        point = bound_check.Point(1.2, 0.001, clock_only=True)
        cycles = bound_check.cycles_at(point, clock, data)
        self.assertEqual(cycles, clock)
        names = [item.name() for item in bound_check.items_of(cell, TYPICAL, point, cycles)]
        self.assertEqual(len(names), 8)
        self.assertTrue(all("/CLK-" in name for name in names))
        self.assertEqual(bound_check.cycles_at(POINT, clock, data), clock + data)


class Decks(unittest.TestCase):
    def test_chunks(self):
        decks = bound_check.decks_of(cell_named("wp_cla4_1"), TYPICAL, POINT, "data", cycles_of("wp_cla4_1")[2])
        self.assertEqual(len(decks), 34)
        self.assertEqual(sum(len(deck.cycles) for deck in decks), 2176)
        self.assertEqual(decks[1].folder("work"), os.path.join("work", "typ_1p20V_25C", "wp_cla4_1", "0.5ns_0.04pF",
                                                               "data_1"))

    # the points of a pin's source, times in ps
    def levels(self, deck, pin):
        numbers = [float(word) for word in re.findall(r"[-0-9.e+]+", deck.sources()[pin][4:-1])]
        return [(round(at * 1e12, 3), level) for at, level in zip(numbers[0::2], numbers[1::2])]

    def picoseconds(self, *times):
        return [round(at * 1e12, 3) for at in times]

    def test_clock_ramp(self):
        deck = clock_deck()
        inputs, rise, _, fall = deck.times(0)
        self.assertAlmostEqual(rise - inputs, bound_check.LEAD)
        times = self.picoseconds(rise, rise + 0.5e-9 / 0.6, fall, fall + 0.5e-9 / 0.6)
        self.assertEqual(self.levels(deck, "CLK")[1:5], list(zip(times, [0.0, 1.2, 1.2, 0.0])))
        times = self.picoseconds(0.0, deck.times(1)[0], deck.times(1)[0] + bound_check.INPUT_RAMP)
        self.assertEqual(self.levels(deck, "C"), list(zip(times, [0.0, 0.0, 1.2])))

    def test_input_after_settle(self):
        deck = data_deck()
        _, rise, edge, _ = deck.times(0)
        self.assertAlmostEqual(edge - rise, deck.layout.settle)
        times = self.picoseconds(0.0, edge, edge + 0.5e-9 / 0.6)
        self.assertEqual(self.levels(deck, "P4"), list(zip(times, [0.0, 0.0, 1.2])))
        clock = self.levels(deck, "CLK")
        self.assertAlmostEqual(clock[2][0] - clock[1][0], bound_check.DATA_CLOCK_RAMP * 1e12, places=2)

    # the tolerance is cut below 8 fF only
    def test_truncation(self):
        cycles = cycles_of("wp_dxor2_1")[1][:2]
        options = {}
        for load in (0.001, 0.0079, 0.008, 0.04):
            deck = bound_check.Deck(cell_named("wp_dxor2_1"), TYPICAL, bound_check.Point(1.2, load), "clock", 0, cycles)
            options[load] = [line for line in deck.text().splitlines() if line.startswith(".option")]
        self.assertEqual(options[0.001], [".option method=gear reltol=1e-4 trtol=0.03"])
        self.assertEqual(options[0.0079], options[0.001])
        self.assertEqual(options[0.008], [".option method=gear reltol=1e-4"])
        self.assertEqual(options[0.04], options[0.008])

    def test_measures(self):
        names = [name for name, _ in data_deck().measures()]
        self.assertEqual(names, first_words("data_cycle.txt"))
        names = [name for name, _ in clock_deck().measures()]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(names, first_words("clock_cycles.txt"))


class Results(unittest.TestCase):
    def figures(self, name, deck=None):
        deck = deck or clock_deck()
        values = bound_check.read_results(case(name), [name for name, _ in deck.measures()])
        return bound_check.cycle_figures(deck, values, name)

    def assertRefused(self, name, message, deck=None):
        with self.assertRaises(CheckError) as raised:
            self.figures(name, deck)
        self.assertIn(message, str(raised.exception))

    def test_good(self):
        figures = self.figures("clock_cycles.txt")
        self.assertEqual(len(figures), 2)
        self.assertAlmostEqual(figures[0][("S_N", "rise", "delay")], 807.51)
        self.assertAlmostEqual(figures[1][("S", "fall", "slew")], 303.26)

    def test_data_cycle(self):
        figures = self.figures("data_cycle.txt", data_deck())
        self.assertEqual(sorted(figures[0]), [("C4", "rise", "delay"), ("C4", "rise", "slew")])
        self.assertAlmostEqual(figures[0][("C4", "rise", "slew")], 404.21)

    def test_garbled_number(self):
        self.assertRefused("clock_garbled.txt", "clock_garbled.txt:8: '5.73T7E-10' is not a number")

    def test_unparsed_line(self):
        self.assertRefused("clock_unparsed.txt", "clock_unparsed.txt:10: 'delay_fall_1_s = 5.1247E-10' is no line")

    def test_missing_line(self):
        self.assertRefused("clock_missing_line.txt", "no result slew_fall_1_s")

    def test_measurement_not_made(self):
        self.assertRefused("clock_unmeasured.txt", "clock_unmeasured.txt:2: ngspice could not measure slew_rise_0_s_n")

    def test_missing_file(self):
        self.assertRefused("no_such_file.txt", "cannot read")

    def test_rise_past_window(self):
        self.assertRefused("clock_late_rise.txt", "cycle 1 (CLK from P_N&C): the rise of S ends 3701.2 ps")

    def test_fall_past_window(self):
        self.assertRefused("clock_late_fall.txt", "cycle 0 (CLK from P_N&C_N): the fall of S_N ends 2510.4 ps")

    def test_side_state_past_window(self):
        self.assertRefused("data_late_settle.txt", "(P4 from C0&P1&P2&P3): the rise of C3 ends 2104.3 ps",
                           data_deck())


class Liberty(unittest.TestCase):
    def entry(self, name, source, output, clock_arc, kind, edge, point=POINT):
        library = read_liberty(case(name))
        return bound_check.table_entry(library, name, "wp_dxor2_1", source, output, clock_arc, kind, edge, point)

    def assertRefused(self, message, *arguments, **keywords):
        with self.assertRaises(CheckError) as raised:
            self.entry(*arguments, **keywords)
        self.assertIn(message, str(raised.exception))

    def test_entries(self):
        self.assertAlmostEqual(self.entry(LIBERTY, "CLK", "S", True, "delay", "rise"), 732.4)
        self.assertAlmostEqual(self.entry(LIBERTY, "CLK", "S_N", True, "slew", "rise"), 593.6)
        self.assertAlmostEqual(self.entry(LIBERTY, "P_N", "S_N", False, "delay", "rise"), 787.7)
        self.assertAlmostEqual(self.entry(LIBERTY, "C", "S", False, "slew", "rise", bound_check.Point(0.07, 0.008)),
                               142.5)

    # bends added 0.285 ns to index_1 of this table, so 0.5 ns is its third row
    def test_added_index_point(self):
        self.assertAlmostEqual(self.entry(LIBERTY, "CLK", "S", True, "slew", "fall"), 303.1)
        self.assertAlmostEqual(self.entry(LIBERTY, "CLK", "S", True, "slew", "fall", bound_check.Point(0.285, 0.008)),
                               80.4)

    def test_missing_table(self):
        self.assertRefused("wp_dxor2_1 C_N to S rise_transition: 0 tables, not one", case("no_table.lib"), "C_N", "S",
                           False, "slew", "rise")
        self.assertAlmostEqual(self.entry(case("no_table.lib"), "C_N", "S", False, "delay", "rise"), 720.7)

    def test_missing_timing_group(self):
        self.assertRefused("pin S has 0 timing groups combinational_rise related to CLK", LIBERTY, "CLK", "S", False,
                           "delay", "rise")

    def test_no_index_point(self):
        self.assertRefused("CLK to S cell_rise: 0.2 is no index point of index_1", LIBERTY, "CLK", "S", True, "delay",
                           "rise", bound_check.Point(0.2, 0.04))
        self.assertRefused("cell_rise: 0.018 is no index point of index_2", LIBERTY, "CLK", "S", True, "delay", "rise",
                           bound_check.Point(0.5, 0.018))

    def test_units(self):
        library = read_liberty(LIBERTY)
        bound_check.check_units(library, LIBERTY)
        library.attributes["time_unit"] = "1ps"
        with self.assertRaises(CheckError):
            bound_check.check_units(library, LIBERTY)


class Verdict(unittest.TestCase):
    # 5 % of 200 ps is 10 ps, above the floor of 2 ps
    def test_five_percent(self):
        self.assertTrue(bound_check.passes(200.0, 209.99))
        self.assertTrue(bound_check.passes(200.0, 210.0))
        self.assertFalse(bound_check.passes(200.0, 210.01))

    # 5 % of 30 ps is 1.5 ps, below the floor of 2 ps
    def test_two_picoseconds(self):
        self.assertTrue(bound_check.passes(30.0, 31.99))
        self.assertTrue(bound_check.passes(30.0, 32.0))
        self.assertFalse(bound_check.passes(30.0, 32.01))

    def test_faster_states_pass(self):
        self.assertTrue(bound_check.passes(616.3, 383.0))


class Worst(unittest.TestCase):
    FIRST = {"C0": True, "P1": False}
    SECOND = {"C0": False, "P1": True}

    def test_larger_first(self):
        self.assertEqual(bound_check.worst([(self.FIRST, 798.0), (self.SECOND, 764.0)]), (self.FIRST, 798.0))

    def test_larger_second(self):
        self.assertEqual(bound_check.worst([(self.FIRST, 764.0), (self.SECOND, 798.0)]), (self.SECOND, 798.0))

    def test_equal_takes_first(self):
        self.assertEqual(bound_check.worst([(self.FIRST, 798.0), (self.SECOND, 798.0)]), (self.FIRST, 798.0))

    def test_none(self):
        with self.assertRaises(CheckError):
            bound_check.worst([])

    def test_state_text(self):
        self.assertEqual(bound_check.state_text(self.FIRST), "C0")
        self.assertEqual(bound_check.state_text({"C0": False}), "none")


class Pending(unittest.TestCase):
    DELAY = "wp_dxor2_1/typ_1p20V_25C/delay/CLK-S/rise/0.5ns_0.04pF"
    SLEW = "wp_dxor2_1/typ_1p20V_25C/slew/CLK-S/rise/0.5ns_0.04pF"

    def test_listed_miss(self):
        rows = [row for row in read_pending(case("pending")) if "slew" not in row[0] and "0.2ns" not in row[0]]
        self.assertEqual(bound_check.pending_verdicts(rows, {self.DELAY: False, self.SLEW: True}), ({self.DELAY}, []))

    def test_passing_and_unknown_items(self):
        listed, mismatches = bound_check.pending_verdicts(read_pending(case("pending")),
                                                          {self.DELAY: False, self.SLEW: True})
        self.assertEqual(listed, {self.DELAY})
        self.assertEqual(len(mismatches), 2)
        self.assertIn("pending:3: " + self.SLEW + " passes", mismatches[0])
        self.assertIn("pending:4: bound:wp_dxor2_1/typ_1p20V_25C/delay/CLK-S/rise/0.2ns_0.04pF names no item",
                      mismatches[1])

    def test_failed_run(self):
        listed, mismatches = bound_check.pending_verdicts(read_pending(case("pending")),
                                                          {self.DELAY: None, self.SLEW: None})
        self.assertEqual(listed, set())
        self.assertEqual(len(mismatches), 1)


# the script as make check runs it, refusing before any run
class Script(unittest.TestCase):
    def check(self, *arguments):
        return run("--netlists", CASES, "--cells", CELLS, "--work", "unused", "--jobs", "1", *arguments)

    def test_missing_table(self):
        result = self.check("--liberty", case("no_table.lib"), "--corner", "typ_1p20V_25C", "--point", "0.5", "0.04",
                            "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("C_N to S rise_transition: 0 tables, not one", result.stderr)
        self.assertEqual(result.stderr.count("bound_check:"), 1)

    def test_no_index_point(self):
        result = self.check("--liberty", LIBERTY, "--corner", "typ_1p20V_25C", "--point", "0.2", "0.04", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("0.2 is no index point of index_1", result.stderr)

    def test_point_twice(self):
        result = self.check("--liberty", LIBERTY, "--corner", "typ_1p20V_25C", "--point", "0.5", "0.04", "--point",
                            "0.5", "0.040", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("the point 0.5ns_0.04pF is given twice", result.stderr)

    def test_clock_point_twice(self):
        result = self.check("--liberty", LIBERTY, "--corner", "typ_1p20V_25C", "--point", "0.5", "0.04",
                            "--clock-point", "0.5", "0.04", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("the point 0.5ns_0.04pF is given twice", result.stderr)

    def test_no_point(self):
        result = self.check("--liberty", LIBERTY, "--corner", "typ_1p20V_25C", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no point given", result.stderr)

    def test_corner_without_liberty(self):
        result = self.check("--liberty", LIBERTY, "--point", "0.5", "0.04", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no Liberty at slow_1p08V_125C", result.stderr)

    def test_missing_liberty(self):
        result = self.check("--liberty", case("no_such_file.lib"), "--point", "0.5", "0.04", "wp_dxor2_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)


# one deck of wp_gpn_1 in ngspice, on the netlist that make extracts, against tables of G far below any state
class Run(unittest.TestCase):
    NETLISTS = os.environ.get("BOUND_NETLISTS", os.path.join(HERE, "..", "..", "build", "extracted"))

    def check(self, work, *arguments):
        return run("--liberty", case("gpn_typ_1p20V_25C.lib"), "--corner", "typ_1p20V_25C", "--point", "0.07",
                   "0.008", "--netlists", self.NETLISTS, "--cells", CELLS, "--work", work, *arguments, "wp_gpn_1")

    def test_run(self):
        with tempfile.TemporaryDirectory() as work:
            result = self.check(work)
            self.assertEqual(result.returncode, 1, result.stderr)
            verdicts = [line.split()[-1] for line in result.stdout.splitlines() if line.startswith("wp_gpn_1/")]
            self.assertEqual(verdicts, ["FAIL"] * 4 + ["ok"] * 12)
            self.assertIn("wp_gpn_1/typ_1p20V_25C/delay/CLK-G/rise/0.07ns_0.008pF", result.stdout)
            self.assertTrue(os.path.exists(os.path.join(work, "typ_1p20V_25C", "wp_gpn_1", "0.07ns_0.008pF",
                                                        "clock_0", "seconds.txt")))

            result = self.check(work, "--pending", case("gpn_pending"))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.count("listed miss"), 4)


if __name__ == "__main__":
    unittest.main()
