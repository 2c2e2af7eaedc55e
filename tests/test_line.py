"""Tests of the line bench's overlap and code-step measurements."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import line  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def figures_of(case):
    fig = spice.figures((CASES / case).read_text())
    return line.figures(*line.tables(fig))[0]


class KnownAnswer(unittest.TestCase):
    # one carry pair steps further than the others: at vh in case a (A 15 -> 16),
    # at vl in case b (B 15 -> 16)
    def check(self, case, want):
        print(f"line figures of {case}")
        got = figures_of(case)
        for name, value in want.items():
            self.assertAlmostEqual(got[name], value, delta=1e-3 * abs(value), msg=name)

    def test_carry_a_step_at_vh(self):
        self.check("line_carry_a.log", {
            "overlap_min_nominal": 0.94 / 0.06, "overlap_carry_nominal": 0.94 / 0.06,
            "step_max_pct": 100 * (4.40 / 4.34 - 1), "step_carry_pct": 100 * (4.40 / 4.34 - 1),
            "f_min_ghz_nominal": 2.74, "f_max_ghz_nominal": 5.0})

    def test_carry_b_step_at_vl(self):
        self.check("line_carry_b.log", {
            "overlap_min_nominal": 0.96 / 0.06, "overlap_carry_nominal": 0.96 / 0.06,
            "step_max_pct": 100 * (3.38 / 3.32 - 1), "step_carry_pct": 100 * (3.38 / 3.32 - 1),
            "f_min_ghz_nominal": 2.72, "f_max_ghz_nominal": 5.0})


    def test_non_monotonic_pair_is_a_figure(self):
        # k = 20 -> 21 runs faster at both taps
        self.check("line_reversed.log", {
            "step_min_pct": 100 * (3.58 / 3.60 - 1), "f_min_ghz_nominal": 2.74})
        _, overlaps, steps = line.figures(*line.tables(spice.figures((CASES / "line_reversed.log").read_text())))
        self.assertAlmostEqual(overlaps[20], (4.58 - 3.60) / 0.02, places=6)
        self.assertAlmostEqual(steps[20][1], 100 * (4.58 / 4.60 - 1), places=6)


class Pairs(unittest.TestCase):
    def test_larger_step_at_either_edge(self):
        print("overlap of one pair, the larger step at vh, then at vl")
        self.assertAlmostEqual(line.overlap_steps(4.0, 5.0, 3.9, 4.8), 0.8 / 0.2)
        self.assertAlmostEqual(line.overlap_steps(4.0, 5.0, 3.8, 4.9), 0.9 / 0.2)

    def test_gap_is_negative(self):
        print("a pair whose ranges do not meet")
        self.assertLess(line.overlap_steps(4.0, 4.5, 3.0, 3.8), 0)

    def test_step_sign(self):
        print("code step: slower next code positive, faster negative")
        self.assertAlmostEqual(line.step_pct(4.0, 3.96), 100 * (4.0 / 3.96 - 1))
        self.assertLess(line.step_pct(3.96, 4.0), 0)


class BadInput(unittest.TestCase):
    def test_bad_tables_fail(self):
        for case in ("line_missing.log", "line_garbled.log", "line_twice.log",
                     "line_overrun.log"):
            with self.subTest(case=case):
                print(f"{case} must fail")
                with self.assertRaises((spice.SpiceError, ValueError)):
                    figures_of(case)


if __name__ == "__main__":
    unittest.main()
