import base64
import os
import re
import subprocess
import sys
import unittest
import zlib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet.py")
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
LIBERTY = [os.path.join(CASES, "weftpad_typ_1p20V_25C.lib"), os.path.join(CASES, "weftpad_slow_1p08V_125C.lib")]

# CTest draws the picture from the GDS sample, and gives it and a folder for the PDFs
PICTURE = os.environ.get("DATASHEET_PICTURE", "")
OUTPUT = os.environ.get("DATASHEET_OUTPUT", "")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402


def run(name, cell="wp_dxor2_1", liberty=LIBERTY, report="report.json"):
    output = os.path.join(OUTPUT, f"{name}.pdf")
    if os.path.exists(output):
        os.remove(output)
    command = [sys.executable, SCRIPT, "--cell", cell, *[item for path in liberty for item in ("--liberty", path)],
               "--report", os.path.join(CASES, report), "--config", "signoff/weftpad.toml",
               "--picture", PICTURE, "--output", output]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), output


# the text of every content stream, which reportlab writes as ASCII85 over Flate
def page_text(pdf):
    text = b""
    for match in re.finditer(rb"/Filter \[ /ASCII85Decode /FlateDecode \].*?stream\r?\n(.*?)endstream", pdf, re.S):
        encoded = match.group(1).strip()
        if encoded.endswith(b"~>"):
            encoded = encoded[:-2]
        text += zlib.decompress(base64.a85decode(encoded))
    return text.decode("latin-1")


class Datasheet(unittest.TestCase):
    def setUp(self):
        self.assertTrue(os.path.isfile(PICTURE), f"no picture at {PICTURE!r}; set DATASHEET_PICTURE")
        os.makedirs(OUTPUT, exist_ok=True)

    def assertOnePage(self, name, **options):
        result, output = run(name, **options)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(output, "rb") as stream:
            pdf = stream.read()
        self.assertTrue(pdf.startswith(b"%PDF-"))
        self.assertEqual(len(re.findall(rb"/Type /Page\b(?!s)", pdf)), 1)
        return page_text(pdf)

    def assertRefused(self, name, message, **options):
        result, output = run(name, **options)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message, result.stderr)
        self.assertFalse(os.path.exists(output))

    # the sum gate's benches are onerail_cells alone, so spec.onerail_cla4 and the generator's area stay out
    def test_sample(self):
        text = self.assertOnePage("sample")
        self.assertIn("SIGNOFF OPEN weftpad \\(not signed off\\): 3 passed; open: spec", text)
        self.assertIn("wp_dxor2_1.wiring_fF", text)
        self.assertIn("spec.onerail_cells", text)
        self.assertNotIn("spec.onerail_cla4", text)
        self.assertNotIn("wp_gpn_1.area_um2", text)

    def test_no_report(self):
        text = self.assertOnePage("no_report", report="no_such_report.json")
        self.assertIn("No sign-off report was found", text)

    def test_garbled_report(self):
        self.assertRefused("garbled_report", "report_garbled.json is not a sign-off report: line 65",
                           report="report_garbled.json")

    def test_report_without_verdict(self):
        self.assertRefused("report_without_verdict", "verdict is missing", report="report_without_verdict.json")

    def test_garbled_liberty(self):
        self.assertRefused("garbled_liberty", "garbled.lib:11: expected : or ( after capacitance, found 0.001",
                           liberty=[os.path.join(CASES, "garbled.lib")])

    def test_missing_cell(self):
        self.assertRefused("missing_cell", "there is no cell wp_cla4_1 in library weftpad_typ_1p20V_25C",
                           cell="wp_cla4_1")

    # load in fF on index_1 and slew in ps on index_2, so S rises after 40 ps at 8 fF and 70 ps
    def test_reader_forms(self):
        corner = datasheet.Corner(os.path.join(CASES, "continued.lib"), "wp_dxor2_1")
        self.assertEqual([pin.name for pin in corner.pins], ["CLK", "S"])
        self.assertEqual(corner.pins[0].capacitance, 1.5)
        self.assertEqual(corner.pins[1].function, "CLK & (P & C_N | P_N & C)")
        self.assertAlmostEqual(corner.outputs["S"].clock_rise.value, 40.0)
        self.assertTrue(corner.outputs["S"].clock_rise.exact)
        self.assertAlmostEqual(corner.cell_leakage, 250.0)

    # the sample's tables have no point at 0.07 ns and 0.008 pF
    def test_interpolated(self):
        corner = datasheet.Corner(LIBERTY[0], "wp_dxor2_1")
        rise = corner.outputs["S"].clock_rise
        self.assertFalse(rise.exact)
        self.assertAlmostEqual(rise.value, 108.333, places=3)


if __name__ == "__main__":
    unittest.main()
