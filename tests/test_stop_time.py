"""Stop time tests"""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402


class Seconds(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(spice.seconds("4p"), 4e-12, delta=1e-24)
        self.assertAlmostEqual(spice.seconds("1.2u"), 1.2e-6, delta=1e-18)
        self.assertAlmostEqual(spice.seconds("34.6n"), 34.6e-9, delta=1e-21)
        self.assertAlmostEqual(spice.seconds("3e-9"), 3e-9, delta=1e-21)
        self.assertAlmostEqual(spice.seconds("20ps"), 20e-12, delta=1e-24)

    def test_expression_is_none(self):
        for text in ("$&tstop", "{tst+4*tck}", "4x", ""):
            self.assertIsNone(spice.seconds(text), text)


class OffGrid(unittest.TestCase):
    def test_on_grid_moves_a_third(self):
        self.assertAlmostEqual(spice.off_grid(4e-12, 34.6e-9), 34.6e-9 + 4e-12 / 3, delta=1e-18)
        self.assertAlmostEqual(spice.off_grid(20e-12, 1.2e-6), 1.2e-6 + 20e-12 / 3, delta=1e-18)

    def test_off_grid_stays(self):
        self.assertEqual(spice.off_grid(4e-12, 46.0037e-9), 46.0037e-9)
        self.assertEqual(spice.off_grid(4e-12, 34.6013e-9), 34.6013e-9)

    def test_bad_times_fail(self):
        for step, stop in ((0, 1e-9), (4e-12, 0), (-4e-12, 1e-9)):
            with self.assertRaises(spice.SpiceError):
                spice.off_grid(step, stop)


class DeckText(unittest.TestCase):
    def test_literal_lines_move(self):
        text = "t\n.control\ntran 4p 34.6n uic\nmeas tran a when v(x)=0.3 rise=1\n.endc\n"
        out = spice.tran_off_grid(text)
        self.assertIn("tran 4p 34.601333n uic", out)
        self.assertIn("meas tran a when v(x)=0.3 rise=1", out)

    def test_dot_tran_and_options_kept(self):
        out = spice.tran_off_grid(".tran 1p 21.403n 0 1p\n")
        self.assertEqual(out, ".tran 1p 21.403333n 0 1p\n")

    def test_expressions_and_off_grid_untouched(self):
        text = "tran 4p $&tstop uic\ntran 4p 46.0037n uic\n"
        self.assertEqual(spice.tran_off_grid(text), text)


if __name__ == "__main__":
    unittest.main()
