"""Margins table tests"""
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import margins  # noqa: E402

LIMITS = ROOT / "signoff" / "mdll.limits.toml"


class Margins(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.rows = margins.limits(LIMITS)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def run_log(self, spec, bench, folder, text):
        d = self.tmp / spec / bench / folder
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
        return self.tmp / spec

    def test_limits_sides_and_figures(self):
        self.assertEqual((self.rows["power"]["bound"], self.rows["power"]["side"]), (12.0, "max"))
        self.assertEqual((self.rows["range_high"]["bound"], self.rows["range_high"]["side"]), (4.8, "min"))
        self.assertEqual((self.rows["duty_low"]["bench"], self.rows["duty_low"]["name"]), ("duty", "duty_min_pct"))
        self.assertNotIn("spur_stretch", self.rows)

    def test_margin_sign(self):
        self.assertAlmostEqual(margins.margin(0.8, 12.0, "max"), 11.2)
        self.assertAlmostEqual(margins.margin(4.9, 4.8, "min"), 0.1)
        self.assertAlmostEqual(margins.margin(-31.0, -32.0, "max"), -1.0)
        self.assertAlmostEqual(margins.margin(4.7, 4.8, "min"), -0.1)

    def test_place_drops_the_wire_load(self):
        self.assertEqual(margins.place("ss_cwire_3e-16_vdd_0.665"), "ss vdd=0.665")
        self.assertEqual(margins.place("ff_temp_-40"), "ff temp=-40")
        self.assertEqual(margins.place("tt"), "tt")
        with self.assertRaises(ValueError):
            margins.place("ss_vdd")

    def test_worst_of_several_values_both_orders(self):
        for first, second in (("45.2", "47.0"), ("47.0", "45.2")):
            spec = self.run_log(f"s{first}", "duty", "tt", f"duty_min_pct = {first}\nduty_min_pct = {second}\n"
                                f"duty_max_pct = {first}\nduty_max_pct = {second}\n")
            v = margins.values(spec, self.rows)
            self.assertAlmostEqual(v[("duty_low", "tt")][0], 45.2)
            self.assertAlmostEqual(v[("duty_high", "tt")][0], 47.0)

    def test_failed_run_has_no_value(self):
        spec = self.run_log("a", "loop", "ss", "FAILED: model side\nlocked = 0\n")
        v = margins.values(spec, self.rows)
        self.assertEqual(v[("lock", "ss")], (0.0, False))
        self.assertNotIn(("power", "ss"), v)   # the power row is judged at tt only
        self.assertIsNone(v[("spur", "ss")])

    def test_nominal_figure_is_marked(self):
        spec = self.run_log("m", "line", "ff_temp_125", "f_min_ghz_nominal = 3.132\nf_max_ghz_nominal = 6.8\n")
        v = margins.values(spec, self.rows)
        self.assertEqual(v[("range_low", "ff temp=125")], (3.132, True))
        text = margins.table(self.rows, v, v, ["a", "b"])
        self.assertIn("| range_low | ff temp=125 | <= 3.2 GHz | schematic | 3.132 (nominal) | +0.068 |", text)
        both = self.run_log("n", "line", "ff_temp_125", "f_min_ghz = 3.6\nf_min_ghz_nominal = 3.132\n")
        self.assertEqual(margins.values(both, self.rows)[("range_low", "ff temp=125")], (3.6, False))

    def test_table_known_answer(self):
        first = self.run_log("a", "loop", "tt", "power_mw = 0.8\nspur_dbc = -29.0\nlocked = 1\n")
        second = self.run_log("b", "loop", "tt_cwire_3e-16", "power_mw = 0.9\nlocked = 1\n")
        text = margins.table(self.rows, margins.values(first, self.rows), margins.values(second, self.rows),
                             ["0.15 fF", "0.30 fF"])
        self.assertIn("| spur | tt | <= -32 dBc | schematic | -29 | -3 | no value |  |", text)
        self.assertIn("| power | tt | <= 12 mW | schematic | 0.8 | +11.2 | 0.9 | +11.1 |", text)
        self.assertIn("| lock | tt | >= 1 | schematic | 1 | +0 | 1 | +0 |", text)

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(FileNotFoundError):
            margins.values(self.tmp / "none", self.rows)
        empty = self.tmp / "empty"
        empty.mkdir()
        with self.assertRaises(ValueError):
            margins.values(empty, self.rows)
        spec = self.run_log("n", "loop", "tt", "power_mw = nan\n")
        with self.assertRaises(ValueError):
            margins.values(spec, self.rows)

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
