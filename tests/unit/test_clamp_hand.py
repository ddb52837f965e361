import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
SCRIPT = os.path.join(ROOT, "tests", "pad", "clamp_hand.py")
CASES = os.path.join(HERE, "..", "cases", "clamp")
FIXTURE = ["--schematic", os.path.join(CASES, "clamp.cdl"), "--limits", os.path.join(CASES, "limits.toml"),
           "--kit", os.path.join(CASES, "kit")]

specification = importlib.util.spec_from_file_location("clamp_hand", SCRIPT)
clamp_hand = importlib.util.module_from_spec(specification)
specification.loader.exec_module(clamp_hand)


def run(values, fixture=FIXTURE):
    command = [sys.executable, SCRIPT, "--values", os.path.join(CASES, values), *fixture]
    return subprocess.run(command, capture_output=True, text=True)


class ClampHand(unittest.TestCase):
    def assertAgrees(self, values):
        result = run(values)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")

    def assertRefused(self, values, message, fixture=FIXTURE):
        result = run(values, fixture)
        self.assertEqual(result.returncode, 1)
        self.assertIn(message, result.stderr)

    # the fixture's hand figures are 0.5 us, 0.73326 us and 0.36 us, and ln 2 of these
    def test_agree(self):
        self.assertAgrees("agree.csv")
        result = run("agree.csv")
        self.assertRegex(result.stdout, r"(?m)^typical +500\.0 +1\.0000 +0\.5000 +0\.5000 ")
        self.assertRegex(result.stdout, r"(?m)^slow +660\.0 +1\.1110 +0\.7333 ")
        self.assertRegex(result.stdout, r"(?m)^fast +400\.0 +0\.9000 +0\.3600 ")

    def test_tau_inside_high(self):
        self.assertAgrees("tau_inside_high.csv")

    def test_tau_inside_low(self):
        self.assertAgrees("tau_inside_low.csv")

    def test_tau_past_high(self):
        self.assertRefused("tau_past_high.csv", "at typical the simulated clamp_tau is 0.626 us and the hand calculation 0.5 us")

    def test_tau_past_low(self):
        self.assertRefused("tau_past_low.csv", "at typical the simulated clamp_tau is 0.374 us and the hand calculation 0.5 us")

    def test_ontime_past_low(self):
        self.assertRefused("ontime_past_low.csv", "at slow the simulated clamp_ontime is 0.376 us and the hand calculation 0.5083 us")

    def test_twice(self):
        self.assertRefused("twice_slow.csv", "at slow the simulated clamp_tau is 1.467 us and the hand calculation 0.7333 us")

    def test_missing_values(self):
        self.assertRefused("no_such_values.csv", "cannot read")

    def test_garbled_line(self):
        self.assertRefused("garbled_line.csv", "line 4: '0.73E26O' is not a positive number")

    def test_short_line(self):
        self.assertRefused("short_line.csv", "line 3: 4 fields, not 5")

    def test_missing_corner(self):
        self.assertRefused("missing_corner.csv", "has no clamp_tau at fast")

    def test_wrong_unit(self):
        self.assertRefused("wrong_unit.csv", "clamp_ontime is in 'ns', not us")

    def test_missing_kit(self):
        fixture = [*FIXTURE[:-1], os.path.join(CASES, "no_such_kit")]
        self.assertRefused("agree.csv", "cannot read", fixture)

    def test_schematic_without_capacitor(self):
        fixture = [FIXTURE[0], os.path.join(CASES, "no_capacitor.cdl"), *FIXTURE[2:]]
        self.assertRefused("agree.csv", "holds 0 cap_cmim, not one", fixture)


# The script's reading of the kit against ngspice's own models of the drawn resistor and capacitor, at every
# corner of the pad configuration.
class KitModels(unittest.TestCase):
    def test_against_ngspice(self):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
        models = os.path.join(kit, clamp_hand.MODELS)
        schematic = os.path.join(ROOT, "cells", clamp_hand.CELL, f"{clamp_hand.CELL}.cdl")
        corners = clamp_hand.corners_of(os.path.join(ROOT, "signoff", "weftpad_io.limits.toml"))
        figures = clamp_hand.hand(clamp_hand.Path(models), schematic, corners)
        resistor, capacitor = clamp_hand.drawn(schematic)
        resistor_size = " ".join(f"{key}={value}" for key, value in resistor.items())
        capacitor_size = " ".join(f"{key}={value}" for key, value in capacitor.items())

        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), folder)
            for corner in corners:
                deck = os.path.join(folder, f"{corner['name']}.sp")
                with open(deck, "w") as stream:
                    stream.write(f"""kit models at {corner['name']}
.lib cornerRES.lib res_{corner['res']}
.lib cornerCAP.lib cap_{corner['cap']}
.temp {corner['temp']}
vr top 0 1.2
xr top 0 0 rhigh {resistor_size}
vc plate 0 dc 0 ac 1
xc plate 0 cap_cmim {capacitor_size}
.control
op
let resistance = -1.2 / i(vr)
print resistance
ac lin 1 1meg 1meg
let capacitance = mag(i(vc)) / (2 * pi * 1e6)
print capacitance
.endc
.end
""")
                environment = os.environ | {"PDK": "ihp-sg13g2"}
                result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
                found = dict(re.findall(r"(?m)^(resistance|capacitance) = (\S+)", result.stdout))
                self.assertEqual(sorted(found), ["capacitance", "resistance"], result.stdout + result.stderr)
                figure = figures[corner["name"]]
                self.assertAlmostEqual(float(found["resistance"]) / figure["r"], 1, delta=0.001, msg=corner["name"])
                self.assertAlmostEqual(float(found["capacitance"]) / figure["c"], 1, delta=0.001, msg=corner["name"])


if __name__ == "__main__":
    unittest.main()
