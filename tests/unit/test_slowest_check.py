import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CHECKS = os.path.join(HERE, "..", "char")
CASES = os.path.join(HERE, "..", "cases", "char", "slowest")
CELLS = os.path.join(HERE, "..", "..", "cells")
sys.path.insert(0, CHECKS)

import slowest_check  # noqa: E402
from simulation import Cell, CheckError, read_functions, read_pininfo  # noqa: E402

CLA4 = "wp_cla4_1"
TYPICAL = "wp_cla4_1/typ_1p20V_25C"
SIGNOFF_STATE = "CLK=0 C0=0 C0_N=0 G1=1 N1=0 P1=0 G2=0 N2=0 P2=1 G3=1 N3=0 P3=0 G4=0 N4=0 P4=0"


def case(name):
    return os.path.join(CASES, name)


def text(table, signoff, percent, allowed, state=SIGNOFF_STATE, ending=", the slowest side state"):
    return (f"the table gives {table} ps at slew 20 ps (a straight ramp), load 3 fF; ngspice {signoff} ps "
            f"({percent}%, allowed {allowed} ps) from {state}{ending}")


def run(*arguments):
    command = [sys.executable, os.path.join(CHECKS, "slowest_check.py"), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def cla4():
    cell = Cell(CLA4)
    read_pininfo(cell, os.path.join(CELLS, CLA4, CLA4 + ".cdl"))
    read_functions(cell, os.path.join(CELLS, CLA4, CLA4 + ".function"))
    return cell


class Text(unittest.TestCase):
    def test_good_item(self):
        item = slowest_check.parse_item(f"{TYPICAL}/delay/CLK-C1/rise", text(318, 272.8, "+16.6", 13.6))
        self.assertEqual((item.cell, item.corner, item.kind), (CLA4, "typ_1p20V_25C", "delay"))
        self.assertEqual((item.source, item.output, item.edge), ("CLK", "C1", "rise"))
        self.assertEqual((item.table, item.slew, item.load), (318.0, 20.0, 3.0))
        self.assertEqual((item.signoff, item.percent, item.allowed), (272.8, 16.6, 13.6))
        self.assertEqual(len(item.state), 15)
        self.assertFalse(item.state["CLK"])
        self.assertTrue(item.state["G1"])

    def test_slew_item_without_ending(self):
        item = slowest_check.parse_item(f"{TYPICAL}/slew/CLK-C1/rise", text(120.8, 114.4, "+5.6", 5.72, ending=""))
        self.assertEqual((item.kind, item.table, item.allowed), ("slew", 120.8, 5.72))
        self.assertTrue(item.state["P2"])

    def assertRefused(self, name, item_text, message):
        with self.assertRaises(CheckError) as raised:
            slowest_check.parse_item(name, item_text)
        self.assertIn(message, str(raised.exception))

    def test_garbled_text(self):
        garbled = text(318, 272.8, "+16.6", 13.6).replace(", allowed 13.6 ps", "")
        self.assertRefused(f"{TYPICAL}/delay/CLK-C1/rise", garbled, "cannot be read")

    def test_garbled_state(self):
        garbled = text(318, 272.8, "+16.6", 13.6, state="CLK=0 C0=2")
        self.assertRefused(f"{TYPICAL}/delay/CLK-C1/rise", garbled, "no state of one level for each pin")

    def test_percentage_against_figures(self):
        self.assertRefused(f"{TYPICAL}/delay/CLK-C1/rise", text(318, 272.8, "-16.6", 13.6), "is not the difference")

    def test_other_kind(self):
        self.assertRefused(f"{TYPICAL}/leakage/mean", "the cell's figure is 412.5 pW", "a failed leakage item")
        self.assertRefused(f"{TYPICAL}/energy/C1", text(318, 272.8, "+16.6", 13.6), "a failed energy item")
        self.assertRefused(f"{TYPICAL}/delay/CLK-C1", text(318, 272.8, "+16.6", 13.6), "no name of the form")


class Verdict(unittest.TestCase):
    def item(self, table, signoff, percent, allowed):
        return slowest_check.parse_item(f"{TYPICAL}/delay/CLK-C1/rise", text(table, signoff, percent, allowed))

    def test_explained(self):
        self.assertEqual(slowest_check.unmet(self.item(318, 272.8, "+16.6", 13.6), 272.6, 318.8), [])

    def test_table_faster_is_never_explained(self):
        item = self.item(260, 272.8, "-4.7", 13.6)
        self.assertEqual(slowest_check.unmet(item, 272.8, 260.0), ["table faster"])
        self.assertEqual(slowest_check.unmet(item, 272.8, 300.0), ["table faster"])

    def test_signoff_again(self):
        item = self.item(318, 272.8, "+16.6", 13.6)
        self.assertEqual(slowest_check.unmet(item, 286.43, 318.0), [])
        self.assertEqual(slowest_check.unmet(item, 259.17, 318.0), [])
        self.assertEqual(slowest_check.unmet(item, 286.45, 318.0), ["runs differ"])
        self.assertEqual(slowest_check.unmet(item, 259.15, 318.0), ["runs differ"])

    def test_signoff_again_two_picoseconds(self):
        item = self.item(40, 30.0, "+33.3", 2.0)
        self.assertEqual(slowest_check.unmet(item, 31.99, 40.0), [])
        self.assertEqual(slowest_check.unmet(item, 32.01, 40.0), ["runs differ"])

    def test_slower_than_signoffs_state(self):
        item = self.item(287, 272.8, "+5.2", 13.6)
        self.assertEqual(slowest_check.unmet(item, 272.8, 275.54), [])
        self.assertEqual(slowest_check.unmet(item, 272.8, 275.52), ["not slower"])

    def test_table_again(self):
        item = self.item(318, 272.8, "+16.6", 13.6)
        self.assertEqual(slowest_check.unmet(item, 272.8, 333.89), [])
        self.assertEqual(slowest_check.unmet(item, 272.8, 302.11), [])
        self.assertEqual(slowest_check.unmet(item, 272.8, 333.91), ["table differs"])
        self.assertEqual(slowest_check.unmet(item, 272.8, 302.09), ["table differs"])

    def test_table_again_two_picoseconds(self):
        item = self.item(30, 20.0, "+50.0", 2.0)
        self.assertEqual(slowest_check.unmet(item, 20.0, 28.01), [])
        self.assertEqual(slowest_check.unmet(item, 20.0, 27.99), ["table differs"])


class Slowest(unittest.TestCase):
    def test_good(self):
        states = slowest_check.read_slowest(case("slowest.txt"))
        self.assertEqual(len(states), 168)
        [state] = states[(CLA4, "P1-C2", "rise", "delay")]
        self.assertTrue(state["CLK"] and state["C0"] and not state["P1"])

    # the largest slew of C0 to C2 comes with P4 high, the largest delay with N4 high
    def test_slew_and_delay_from_their_own_states(self):
        cell = cla4()
        states = slowest_check.read_slowest(case("slowest.txt"))
        delay = slowest_check.parse_item(f"{TYPICAL}/delay/C0-C2/rise", text(617.7, 490.1, "+26.0", 24.5))
        slew = slowest_check.parse_item(f"{TYPICAL}/slew/C0-C2/rise", text(327.1, 188.9, "+73.2", 9.44, ending=""))
        [delay_state] = slowest_check.slowest_states(states, delay, "slowest.txt")
        [slew_state] = slowest_check.slowest_states(states, slew, "slowest.txt")
        self.assertTrue(delay_state["N4"] and not delay_state["P4"])
        self.assertTrue(slew_state["P4"] and not slew_state["N4"])
        delay_run = slowest_check.Run(delay, slowest_check.arc_levels(cell, delay, delay_state, "the characteriser's"),
                                      cell)
        slew_run = slowest_check.Run(slew, slowest_check.arc_levels(cell, slew, slew_state, "the characteriser's"),
                                     cell)
        self.assertNotEqual(delay_run.key(), slew_run.key())
        self.assertTrue(slew_run.levels["P4"])

    def test_equal_states(self):
        states = slowest_check.read_slowest(case("slowest.txt"))
        self.assertEqual(states[(CLA4, "CLK-C4", "rise", "delay")], states[(CLA4, "CLK-C4", "rise", "slew")])
        self.assertEqual(len(states[(CLA4, "CLK-C4", "rise", "slew")]), 1)

    def test_missing_state(self):
        states = slowest_check.read_slowest(case("slowest_missing_line.txt"))
        item = slowest_check.parse_item(f"{TYPICAL}/delay/CLK-C1/rise", text(318, 272.8, "+16.6", 13.6))
        with self.assertRaises(CheckError) as raised:
            slowest_check.slowest_states(states, item, "slowest_missing_line.txt")
        self.assertIn("no slowest state of wp_cla4_1 CLK-C1 rise delay", str(raised.exception))
        item = slowest_check.parse_item(f"{TYPICAL}/slew/CLK-C1/rise", text(120.8, 114.4, "+5.6", 5.72, ending=""))
        self.assertTrue(slowest_check.slowest_states(states, item, "slowest_missing_line.txt")[0]["P4"])

    def test_line_without_kind(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_slowest(case("slowest_without_kind.txt"))
        self.assertIn("slowest_without_kind.txt:2: 4 words, not CELL ARC EDGE KIND POINT WHEN", str(raised.exception))

    def test_line_without_point(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_slowest(case("slowest_without_point.txt"))
        self.assertIn("slowest_without_point.txt:2: 5 words, not CELL ARC EDGE KIND POINT WHEN", str(raised.exception))

    # the far corner's slew state differs from the search point's, and its delay state is the same
    def test_states_of_two_points(self):
        states = slowest_check.read_slowest(case("slowest_two_points.txt"))
        delays = states[(CLA4, "CLK-C1", "rise", "delay")]
        slews = states[(CLA4, "CLK-C1", "rise", "slew")]
        self.assertEqual(len(delays), 1)
        self.assertEqual(len(slews), 2)
        self.assertTrue(slews[0]["N3"] and slews[1]["P3"])

    def test_point_twice(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_slowest(case("slowest_point_twice.txt"))
        self.assertIn("slowest_point_twice.txt:3: wp_cla4_1 CLK-C1 rise slew at 1.2ns_0.04pF a second time",
                      str(raised.exception))

    def test_largest_in_either_order(self):
        self.assertEqual(slowest_check.largest([{"slew": 163.0}, {"slew": 173.0}], "slew"), 173.0)
        self.assertEqual(slowest_check.largest([{"slew": 173.0}, {"slew": 163.0}], "slew"), 173.0)
        failure = CheckError("run failed")
        self.assertIs(slowest_check.largest([{"slew": 173.0}, failure], "slew"), failure)
        self.assertIs(slowest_check.largest([failure, {"slew": 173.0}], "slew"), failure)

    def test_unknown_kind(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_slowest(case("slowest_unknown_kind.txt"))
        self.assertIn("slowest_unknown_kind.txt:2: 'energy' is no table kind", str(raised.exception))

    def test_missing_file(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_slowest(case("no_such_file.txt"))
        self.assertIn("cannot read", str(raised.exception))

    def test_states_against_arc(self):
        cell = cla4()
        states = slowest_check.read_slowest(case("slowest.txt"))
        item = slowest_check.parse_item(f"{TYPICAL}/delay/CLK-C1/rise", text(318, 272.8, "+16.6", 13.6))
        levels = slowest_check.arc_levels(cell, item, states[(CLA4, "CLK-C1", "rise", "delay")][0],
                                          "the characteriser's")
        self.assertEqual(len(levels), 14)
        with self.assertRaises(CheckError):
            slowest_check.arc_levels(cell, item, states[(CLA4, "CLK-C1", "fall", "delay")][0], "the characteriser's")
        item = slowest_check.parse_item(f"{TYPICAL}/delay/P1-C2/rise", text(318, 272.8, "+16.6", 13.6))
        slowest_check.arc_levels(cell, item, states[(CLA4, "P1-C2", "rise", "delay")][0], "the characteriser's")
        raised = dict(states[(CLA4, "P1-C2", "rise", "delay")][0], P1=True)
        with self.assertRaises(CheckError) as refused:
            slowest_check.arc_levels(cell, item, raised, "the characteriser's")
        self.assertIn("no side state in which P1 raises C2", str(refused.exception))


class Report(unittest.TestCase):
    def test_shortened_report(self):
        project, failed = slowest_check.read_report(case("report_arcs.json"))
        self.assertEqual(project, "weftpad")
        self.assertEqual(len(failed), 6)
        kinds = [slowest_check.parse_item(name, item_text).kind for name, item_text in failed]
        self.assertEqual(kinds.count("slew"), 3)

    # every failed item of the report finds its own kind's state in the file of the same characterisation
    def test_report_against_slowest(self):
        _, failed = slowest_check.read_report(case("report_arcs.json"))
        states = slowest_check.read_slowest(case("slowest.txt"))
        cell = cla4()
        for name, item_text in failed:
            item = slowest_check.parse_item(name, item_text)
            for state in slowest_check.slowest_states(states, item, "slowest.txt"):
                slowest_check.arc_levels(cell, item, state, "the characteriser's")

    def test_missing_file(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_report(case("no_such_file.json"))
        self.assertIn("cannot read", str(raised.exception))

    def test_truncated(self):
        with self.assertRaises(CheckError) as raised:
            slowest_check.read_report(case("report_truncated.json"))
        self.assertIn("no JSON", str(raised.exception))

    def test_script_missing_report(self):
        result = run("--report", case("no_such_file.json"), "--slowest", case("slowest.txt"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_script_garbled_items(self):
        result = run("--report", case("report_garbled.json"), "--slowest", case("slowest.txt"), "--netlists", CASES,
                     "--cells", CELLS, "--work", "unused")
        self.assertEqual(result.returncode, 1)
        self.assertIn("delay/CLK-C1/rise: the text", result.stderr)
        self.assertIn("leakage/mean: a failed leakage item", result.stderr)

    def test_script_missing_state(self):
        result = run("--report", case("report_arcs.json"), "--slowest", case("slowest_missing_line.txt"),
                     "--netlists", CASES, "--cells", CELLS, "--work", "unused")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no slowest state of wp_cla4_1 CLK-C1 rise delay", result.stderr)
        self.assertNotIn("CLK-C1 rise slew", result.stderr)

    def test_script_line_without_kind(self):
        result = run("--report", case("report_arcs.json"), "--slowest", case("slowest_without_kind.txt"),
                     "--netlists", CASES, "--cells", CELLS, "--work", "unused")
        self.assertEqual(result.returncode, 1)
        self.assertIn("4 words, not CELL ARC EDGE KIND POINT WHEN", result.stderr)


class Pending(unittest.TestCase):
    EXPLAINED = {f"{TYPICAL}/delay/CLK-C1/rise", f"{TYPICAL}/slew/CLK-C1/rise", f"{TYPICAL}/delay/C0-C2/rise"}

    def failed(self):
        _, failed = slowest_check.read_report(case("report_arcs.json"))
        return {name for name, _ in failed}

    def mismatches(self, explained):
        rows = slowest_check.read_pending(case("pending"))
        return slowest_check.pending_mismatches(rows, "weftpad", self.failed(), explained)

    def test_rows(self):
        rows = slowest_check.read_pending(case("pending"))
        self.assertEqual(len(rows), 6)
        self.assertEqual(rows[0][:2], ("weftpad:routed",
                                       "the demo block and its flow configuration are not set up yet"))

    def test_agreeing(self):
        rows = [(f"weftpad:arcs:{TYPICAL}/delay/CLK-C1/rise", "tool: sampled", "pending:1"),
                (f"weftpad:arcs:{TYPICAL}/slew/P2-C2/rise", "the table is wrong", "pending:2")]
        explained = {f"{TYPICAL}/delay/CLK-C1/rise"}
        self.assertEqual(slowest_check.pending_mismatches(rows, "weftpad", self.failed(), explained), [])

    def test_explained_without_tool_row(self):
        found = [text for text in self.mismatches(self.EXPLAINED) if "is explained" in text]
        self.assertEqual(len(found), 1)
        self.assertIn("C0-C2/rise is explained, but no row", found[0])

    def test_explained_slew_without_row(self):
        found = [text for text in self.mismatches(self.EXPLAINED | {f"{TYPICAL}/slew/C0-C2/rise"})
                 if "is explained" in text]
        self.assertEqual(len(found), 2)
        self.assertIn("slew/C0-C2/rise is explained, but no row", found[1])

    def test_tool_row_without_explained_item(self):
        found = [text for text in self.mismatches(self.EXPLAINED) if "is explained" not in text]
        self.assertEqual(len(found), 2)
        self.assertIn("pending:5: weftpad:arcs:wp_cla4_1/typ_1p20V_25C/delay/CLK-C2/rise is no failed item", found[0])
        self.assertIn("pending:6: weftpad:arcs:wp_cla4_1/typ_1p20V_25C/slew/P2-C2/rise failed, but is not explained",
                      found[1])

    def test_missing_file(self):
        with self.assertRaises(CheckError):
            slowest_check.read_pending(case("no_such_file"))


if __name__ == "__main__":
    unittest.main()
