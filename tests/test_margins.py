"""Margins table tests"""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import margins  # noqa: E402

LIMITS = ROOT / "signoff" / "mdll.limits.toml"
HEAD = "row,where,value,unit,netlist\n"


class Margins(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())

    def csv(self, name, body):
        path = self.tmp / name
        path.write_text(HEAD + body)
        return path

    def test_known_margins_both_sides(self):
        bounds = margins.limits(LIMITS)
        self.assertEqual(bounds["power"][:2], (12.0, "max"))
        self.assertEqual(bounds["range_high"][:2], (4.8, "min"))
        self.assertAlmostEqual(margins.margin(0.8, 12.0, "max"), 11.2)
        self.assertAlmostEqual(margins.margin(4.9, 4.8, "min"), 0.1)
        self.assertAlmostEqual(margins.margin(-31.0, -32.0, "max"), -1.0)

    def test_stretch_rows_left_out(self):
        bounds = margins.limits(LIMITS)
        self.assertIn("spur", bounds)
        self.assertNotIn("spur_stretch", bounds)

    def test_table_reads_both_runs(self):
        a = margins.values(self.csv("a.csv", "power,tt,0.8,mW,schematic\nspur,ss,-29.0,dBc,schematic\n"))
        b = margins.values(self.csv("b.csv", "power,tt,0.9,mW,schematic\n"))
        text = margins.table(margins.limits(LIMITS), a, b, ["0.15 fF", "0.30 fF"])
        self.assertIn("| spur | ss | <= -32 dBc | -29 | -3 | not run |  |", text)
        self.assertIn("| power | tt | <= 12 mW | 0.8 | +11.2 | 0.9 | +11.1 |", text)

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            margins.values(self.tmp / "none.csv")

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            margins.values(self.csv("g.csv", "power,tt,0.8\n"))
        with self.assertRaises(ValueError):
            margins.values(self.csv("n.csv", "power,tt,abc,mW,schematic\n"))
        with self.assertRaises(ValueError):
            margins.values(self.csv("f.csv", "power,tt,nan,mW,schematic\n"))
        bad = self.tmp / "h.csv"
        bad.write_text("name,value\npower,0.8\n")
        with self.assertRaises(ValueError):
            margins.values(bad)

    def test_no_known_row_fails(self):
        a = margins.values(self.csv("x.csv", "other,tt,1,,schematic\n"))
        with self.assertRaises(ValueError):
            margins.table(margins.limits(LIMITS), a, a, ["a", "b"])

    def test_splice_needs_markers(self):
        with self.assertRaises(ValueError):
            margins.splice("no markers here\n", "| t |\n")
        doc = f"intro\n{margins.START}\nold\n{margins.END}\nafter\n"
        out = margins.splice(doc, "| new |\n")
        self.assertIn("| new |", out)
        self.assertNotIn("old", out)
        self.assertTrue(out.endswith("after\n"))


if __name__ == "__main__":
    unittest.main()
