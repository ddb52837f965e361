import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "ring_bench.py")
CASES = os.path.join(HERE, "..", "cases", "ring_bench")

# set by CTest: the weftpad binary, the kit and the folder of the ring cases that test_ring wrote
WEFTPAD = os.environ.get("WEFTPAD", "")
KIT = os.environ.get("WEFTPAD_KIT_ROOT", "")
WRITTEN = os.environ.get("RING_WRITTEN", "")


def run(case, netlist="strip.spice", weftpad=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = os.path.join(CASES, netlist)
    command = [sys.executable, SCRIPT, "--weftpad", weftpad or WEFTPAD, "--kit", KIT,
               "--gds", os.path.join(WRITTEN, case + ".gds"), "--cell", "strip", "--net", "VDD_ADD",
               "--supply", "vdd", "--supply", "vss"]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


class RingBench(unittest.TestCase):
    def assertRefused(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("paths =", result.stdout)
        self.assertIn(message, result.stderr)

    def test_clean(self):
        result = run("clean")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "paths = 0\n")

    def test_well_whole(self):
        result = run("well_whole")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("path 1 from VDD_ADD to vdd\n"))
        self.assertTrue(result.stdout.endswith("paths = 1\n"))

    def test_port_missing(self):
        self.assertRefused(run("clean", "joined.spice"), "has no port VDD_ADD")

    def test_other_cell(self):
        self.assertRefused(run("clean", "other_cell.spice"), "has no subcircuit strip")

    def test_netlist_missing(self):
        self.assertRefused(run("clean", "no_such.spice"), "cannot read the netlist")

    def test_netlist_unset(self):
        self.assertRefused(run("clean", None), "SIGNOFF_NETLIST is not set")

    def test_layout_missing(self):
        self.assertRefused(run("no_such_case"), "weftpad ring exited with 1")

    def test_report_garbled(self):
        self.assertRefused(run("clean", weftpad="/bin/echo"), "did not end with 'paths = N'")


if __name__ == "__main__":
    for name in ("WEFTPAD", "WEFTPAD_KIT_ROOT", "RING_WRITTEN"):
        if not os.environ.get(name):
            print(f"test_ring_bench.py: {name} is not set", file=sys.stderr)
            sys.exit(1)
    unittest.main()
