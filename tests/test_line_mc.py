"""Tests of the line bench's mismatch part"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import line  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

RATIO = 1.006          # every code 0.6 % slower than the one before
SPREAD = [0.01, -0.01] * 10


def geometric(bump_from=None, bump=1.0):
    """Tables with equal steps; from code bump_from on, every code slower by bump."""
    f_lo = [4.0 * RATIO ** -k for k in range(line.CODES)]
    f_hi = [6.0 * RATIO ** -k for k in range(line.CODES)]
    if bump_from is not None:
        f_lo = [f / bump if k >= bump_from else f for k, f in enumerate(f_lo)]
        f_hi = [f / bump if k >= bump_from else f for k, f in enumerate(f_hi)]
    return f_lo, f_hi


def run_of(f_lo, f_hi, codes, scale=1.0):
    return ({k: f_lo[k] * scale for k in codes}, {k: f_hi[k] * scale for k in codes})


CODES = [0, 1, 29, 30, 31, 32, 33, 62]
# equal steps: overlap (6/r - 4)/(6 (1 - 1/r)), the step at vh being the larger
OVERLAP = (6.0 / RATIO - 4.0) / (6.0 * (1 - 1 / RATIO))
STEP = 100 * (RATIO - 1)
THREE_SIGMA = 3 * 0.01 * math.sqrt(20 / 19)


class Worst(unittest.TestCase):
    def test_three_sigma_beyond_the_samples(self):
        print("mismatch figure: 1..5 gives mean -/+ 3 sigma")
        sigma = math.sqrt(2.5)
        self.assertAlmostEqual(mismatch.worst([1, 2, 3, 4, 5], "high"), 3 + 3 * sigma)
        self.assertAlmostEqual(mismatch.worst([1, 2, 3, 4, 5], "low"), 3 - 3 * sigma)

    def test_worst_sample_in_both_orders(self):
        print("mismatch figure: one outlier first and last")
        samples = [10.0] + [0.0] * 19
        for order in (1, -1):
            self.assertAlmostEqual(mismatch.worst(samples[::order], "high"), 10.0)
            self.assertAlmostEqual(mismatch.worst([-x for x in samples[::order]], "low"), -10.0)

    def test_bad_samples_fail(self):
        print("mismatch figure: one sample, NaN, unknown side")
        for samples, side in (([1.0], "high"), ([1.0, math.nan], "low"), ([1.0, 2.0], "up"), ([], "low")):
            with self.subTest(samples=samples, side=side):
                with self.assertRaises(ValueError):
                    mismatch.worst(samples, side)


class Draw(unittest.TestCase):
    NETLIST = """.subckt cell a b vdd vss n=4
Nn1 a b vss vss nmos_rvt l=20n nfin={2*n}
Np1 a b vdd vdd pmos_rvt l=20n nfin=1 $ minimum
.ends cell
"""

    def test_devices_and_their_fins(self):
        print("device list of one instance with a parameter override")
        devs = mismatch.devices({"x1": ("cell", {"n": 8})}, self.NETLIST)
        self.assertEqual(devs, [("n.x1.nn1", 16.0), ("n.x1.np1", 1.0)])

    def test_seed_and_nominal(self):
        print("draw lines for seed 3 and for nominal devices")
        devs = [("n.x1.nn1", 16.0), ("n.x1.np1", 1.0)]
        lines = mismatch.draw(devs, 3)
        self.assertIn("setseed 3", lines)
        self.assertIn("let g = sgauss(vector(2))", lines)
        self.assertIn("alter @n.x1.nn1[delvtrand] = g[0]*sig/sqrt(16)", lines)
        self.assertIn("alter @n.x1.np1[delvtrand] = g[1]*sig/sqrt(1)", lines)
        nominal = mismatch.draw(devs, 0)
        self.assertFalse(any(line.startswith("setseed") for line in nominal))
        self.assertIn("let g = vector(2)*0", nominal)

    def test_part_of_the_circuit_keeps_the_draw(self):
        print("draw for a part of the circuit: same vector, only its devices altered")
        devs = [("n.xv.na", 4.0), ("n.x1.nb", 1.0), ("n.xv.nc", 9.0)]
        lines = mismatch.draw(devs, 7, only=("xv",))
        self.assertIn("setseed 7", lines)
        self.assertIn("let g = sgauss(vector(3))", lines)
        self.assertIn("alter @n.xv.na[delvtrand] = g[0]*sig/sqrt(4)", lines)
        self.assertIn("alter @n.xv.nc[delvtrand] = g[2]*sig/sqrt(9)", lines)
        self.assertFalse(any("n.x1.nb" in line for line in lines))
        with self.assertRaises(ValueError):
            mismatch.draw(devs, 7, only=("xq",))

    def test_bad_netlists_fail(self):
        print("missing cell and device without nfin")
        with self.assertRaises(spice.SpiceError):
            mismatch.devices({"x1": ("other", {})}, self.NETLIST)
        with self.assertRaises(spice.SpiceError):
            mismatch.devices({"x1": ("cell", {})}, self.NETLIST.replace("nfin=1 ", ""))


class Codes(unittest.TestCase):
    def test_bank_bits(self):
        print("bank bits at the carries and the end")
        self.assertEqual(line.bank_bits(30), [1, 1, 1, 1, 0] + [1, 1, 1, 1, 0])
        self.assertEqual(line.bank_bits(31), [0, 0, 0, 0, 1] + [1, 1, 1, 1, 0])
        self.assertEqual(line.bank_bits(32), [0, 0, 0, 0, 1] + [0, 0, 0, 0, 1])
        self.assertEqual(line.bank_bits(62), [1] * 10)
        for k in (-1, 63):
            with self.assertRaises(ValueError):
                line.bank_bits(k)

    def test_sources_change_only_the_bits_that_move(self):
        print("code sources from k = 30 to 31")
        plan = line.slots([30, 31], [5.0] * line.CODES, 2e-9)
        text = line.code_sources(plan, {"vbp": 0.35})
        self.assertIn("Va0 a0_in 0 pwl(0 {1*vdd} ", text)
        self.assertIn("Vb0 b0_in 0 pwl(0 {1*vdd})", text)
        self.assertIn("Va4 a4_in 0 pwl(0 {0*vdd} ", text)
        self.assertIn(".ic v(vbp)=0.350000", text)

    def test_slots(self):
        print("slots: start, the first code again, one step, a jump")
        f_tap = [5.0] * line.CODES
        f_tap[5] = 2.5
        plan = line.slots([0, 1, 5], f_tap, 2e-9)
        window = 1.2 * 3 / 5e9
        start = 2e-9
        want = [(0, 0.0, start, window), (0, 0.0, start + window, window),
                (1, start + 2 * window, start + 2 * window + 0.3e-9, window),
                (5, start + 0.3e-9 + 3 * window, start + 1.3e-9 + 3 * window, 2 * window)]
        self.assertEqual(len(plan), 4)
        for got, (k, change, read, length) in zip(plan, want):
            self.assertEqual(got[0], k)
            self.assertAlmostEqual(got[1] * 1e9, change * 1e9)
            self.assertAlmostEqual(got[2] * 1e9, read * 1e9)
            self.assertAlmostEqual((got[3] - got[2]) * 1e9, length * 1e9)
        with self.assertRaises(ValueError):
            line.slots([0], [0.0] * line.CODES, 2e-9)

    def test_sign_off_codes(self):
        print("sign-off codes: k = 29 to 33 and 62 at vl, 0 and 29 to 33 at vh")
        codes = line.mc_codes("ends", *geometric())
        self.assertEqual(codes[0], [29, 30, 31, 32, 33, 62])
        self.assertEqual(codes[1], [0, 29, 30, 31, 32, 33])
        self.assertEqual(line.mc_codes("all", *geometric())[1], list(range(line.CODES)))

    def test_selection(self):
        print("selection: ends, carries and the one large step; equal steps take every code")
        f_lo, f_hi = geometric(bump_from=11, bump=1.004)
        self.assertEqual(line.select_codes(f_lo, f_hi), [0, 10, 11, 29, 30, 31, 32, 33, 62])
        self.assertEqual(line.select_codes(*geometric()), list(range(line.CODES)))


class SlotFigures(unittest.TestCase):
    PLAN = [(29, 0, 1, 2), (29, 0, 2, 3), (30, 3, 3.3, 4), (62, 4, 5, 6)]
    GOOD = ("f_29 = 3.0\noverrun_29 = 0\nf_again = 3.006\noverrun_again = 0\n"
            "f_30 = 2.98\noverrun_30 = 0\nf_62 = 2.5\noverrun_62 = 0\n")

    def test_read(self):
        print("slot figures of one run and the first code's drift")
        f, drift = line.slot_figures(spice.figures(self.GOOD), self.PLAN)
        self.assertEqual(f, {29: 3.0, 30: 2.98, 62: 2.5})
        self.assertAlmostEqual(drift, 0.2)
        f, drift = line.slot_figures(spice.figures(self.GOOD.replace("3.006", "2.994")), self.PLAN)
        self.assertAlmostEqual(drift, -0.2)

    def test_bad_runs_fail(self):
        print("missing, doubled, negative and overrun slots must fail")
        good = self.GOOD
        for text in (good.replace("f_62 = 2.5\n", ""), good + "f_30 = 2.9\n", good.replace("f_29 = 3.0", "f_29 = -3.0"),
                     good.replace("overrun_30 = 0", "overrun_30 = 1"), good.replace("f_again", "f_later")):
            with self.subTest(text=text):
                with self.assertRaises(spice.SpiceError):
                    line.slot_figures(spice.figures(text), self.PLAN)

    def test_start_states(self):
        print("start states: every node of every seed at both taps, or fail")
        text = "".join(f"start_{seed}_{level}_{n} = {seed + 0.1 * level + 0.01 * n}\n"
                       for seed in (0, 4) for level in (0, 1) for n in range(len(line.START_NODES)))
        text += "".join(f"start_move_{seed}_{level} = 0.01\n" for seed in (0, 4) for level in (0, 1))
        states = line.start_states(spice.figures(text), [0, 4])
        self.assertAlmostEqual(states[(4, 1)]["vbn"], 4.11)
        self.assertAlmostEqual(states[(0, 0)]["vbp"], 0.0)
        self.assertEqual(len(states), 4)
        for bad in (text.replace("start_4_1_0 ", "begin_4_1_0 "), text + "start_0_0_3 = 0.2\n",
                    text.replace("start_0_1_2 = 0.12", "start_0_1_2 = nan"),
                    text.replace("start_move_4_0 = 0.01", "start_move_4_0 = 0.2"),
                    text.replace("start_move_0_1 = 0.01\n", "")):
            with self.subTest(bad=bad[:30]):
                with self.assertRaises(spice.SpiceError):
                    line.start_states(spice.figures(bad), [0, 4])

    def test_start_control(self):
        print("start control: converter and ladder devices only, both taps a seed")
        devs = [("n.xlad.na", 1.0), ("n.x1.nb", 4.0), ("n.xv.nc", 8.0)]
        text = line.start_control(devs, [0, 3])
        self.assertIn("setseed 3", text)
        self.assertIn("let g = sgauss(vector(3))", text)
        self.assertIn("alter @n.xv.nc[delvtrand] = g[2]*sig/sqrt(8)", text)
        self.assertNotIn("n.x1.nb", text)
        self.assertEqual(text.count("\nalter @vlev[dc] = 1\ntran "), 2)
        self.assertEqual(text.count(" uic\n"), 4)
        self.assertIn('echo "start_3_1_0 = $&m"', text)


class Figures(unittest.TestCase):
    def samples(self, f_lo, f_hi, spread=SPREAD):
        return [run_of(f_lo, f_hi, CODES, 1 + d) for d in spread]

    def test_range_from_a_spread(self):
        print("range: every code of a seed 1 % faster or slower")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        figs = line.mc_figures(f_lo, f_hi, nominal, self.samples(f_lo, f_hi))[0]
        self.assertAlmostEqual(figs["f_min_ghz"], f_lo[62] * (1 + THREE_SIGMA), places=9)
        self.assertAlmostEqual(figs["f_max_ghz"], f_hi[0] * (1 - THREE_SIGMA), places=9)
        self.assertAlmostEqual(figs["overlap_min"], OVERLAP, places=6)
        self.assertAlmostEqual(figs["overlap_carry"], OVERLAP, places=6)
        self.assertAlmostEqual(figs["step_max_mismatch_pct"], STEP, places=6)
        self.assertEqual(figs["selection_covers"], 1.0)

    def test_nominal_kept_where_worse(self):
        print("range: nominal devices worse than every seed")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        nominal[0][62] *= 1.1
        nominal[1][0] *= 0.9
        figs = line.mc_figures(f_lo, f_hi, nominal, self.samples(f_lo, f_hi, [0.0] * 20))[0]
        self.assertAlmostEqual(figs["f_min_ghz"], f_lo[62] * 1.1)
        self.assertAlmostEqual(figs["f_max_ghz"], f_hi[0] * 0.9)

    def test_carry_step_of_one_seed_in_both_orders(self):
        print("carry: one seed's k = 31 0.5 % slower at vl, first and last")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        runs = self.samples(f_lo, f_hi, [0.0] * 20)
        runs[0][0][31] *= 0.995
        want = 100 * (RATIO / 0.995 - 1)
        for order in (1, -1):
            figs, overlap, step = line.mc_figures(f_lo, f_hi, nominal, runs[::order])
            self.assertAlmostEqual(figs["step_carry_mismatch_pct"], want, places=6)
            self.assertAlmostEqual(figs["step_max_mismatch_pct"], want, places=6)
            self.assertAlmostEqual(step[30][0], want, places=6)
            self.assertAlmostEqual(step[0][0], STEP, places=6)
            x = [want] + [STEP] * 19
            self.assertAlmostEqual(step[30][1], np.mean(x) - 3 * np.std(x, ddof=1), places=6)
            self.assertLess(figs["overlap_carry"], OVERLAP)
            self.assertAlmostEqual(figs["overlap_min"], figs["overlap_carry"])

    def test_faster_code_is_a_negative_step(self):
        print("carry: k = 31 faster than k = 30 in every seed counts by its size")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        runs = self.samples(f_lo, f_hi, [0.0] * 20)
        for lo, hi in runs:
            hi[31] *= 1.02
            hi[32] *= 1.02
            hi[33] *= 1.02
            hi[62] *= 1.02
        figs, _, step = line.mc_figures(f_lo, f_hi, nominal, runs)
        self.assertAlmostEqual(step[30][0], -100 * (RATIO / 1.02 - 1), places=6)
        self.assertAlmostEqual(step[30][1], 100 * (RATIO / 1.02 - 1), places=6)
        self.assertAlmostEqual(figs["step_least_mismatch_pct"], 100 * (RATIO / 1.02 - 1), places=6)
        self.assertEqual(figs["nonmonotonic_samples"], 20)

    def test_unmeasured_large_step_is_flagged(self):
        print("selection check: a large step outside the measured codes")
        f_lo, f_hi = geometric(bump_from=11, bump=1.01)
        nominal = run_of(f_lo, f_hi, CODES)
        figs = line.mc_figures(f_lo, f_hi, nominal, self.samples(f_lo, f_hi))[0]
        self.assertEqual(figs["selection_covers"], 0.0)
        self.assertAlmostEqual(figs["unmeasured_step_reach_pct"], 100 * (RATIO * 1.01 - 1), places=6)

    def test_sign_off_codes(self):
        print("sign-off codes: pairs k = 29 to 32, the rest from the nominal table")
        f_lo, f_hi = geometric()
        f_lo[5] *= 1.004    # pair 5-6 nominally the least overlap, not measured
        codes = line.mc_codes("ends", f_lo, f_hi)

        def run(scale):
            return ({k: f_lo[k] * scale for k in codes[0]}, {k: f_hi[k] * scale for k in codes[1]})

        figs, overlap, step = line.mc_figures(f_lo, f_hi, run(1.0), [run(1 + d) for d in SPREAD])
        self.assertEqual(sorted(step), [29, 30, 31, 32])
        self.assertAlmostEqual(figs["f_min_ghz"], f_lo[62] * (1 + THREE_SIGMA), places=9)
        self.assertAlmostEqual(figs["f_max_ghz"], f_hi[0] * (1 - THREE_SIGMA), places=9)
        self.assertAlmostEqual(figs["overlap_carry"], OVERLAP, places=6)
        self.assertAlmostEqual(figs["overlap_min"], line.figures(f_lo, f_hi)[1][5], places=9)
        self.assertLess(figs["overlap_min"], OVERLAP)
        self.assertAlmostEqual(figs["step_least_mismatch_pct"], STEP, places=6)
        self.assertEqual(figs["nonmonotonic_samples"], 0)

    def test_non_monotonic_pair_is_a_figure(self):
        print("one seed's k = 31 faster than k = 30 at both taps, first and last")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        runs = self.samples(f_lo, f_hi, [0.0] * 20)
        runs[0][0][31] = f_lo[30] * 1.001
        runs[0][1][31] = f_hi[30] * 1.002
        for order in (1, -1):
            figs, overlap, step = line.mc_figures(f_lo, f_hi, nominal, runs[::order])
            self.assertAlmostEqual(figs["step_least_mismatch_pct"], 100 * (1 / 1.002 - 1), places=6)
            self.assertEqual(figs["nonmonotonic_samples"], 2)
            self.assertGreater(step[30][0], STEP)
            self.assertTrue(math.isfinite(figs["overlap_carry"]))

    def test_bad_samples_fail(self):
        print("one seed, a missing code, no carries, a NaN must fail")
        f_lo, f_hi = geometric()
        nominal = run_of(f_lo, f_hi, CODES)
        runs = self.samples(f_lo, f_hi)
        with self.assertRaises(ValueError):
            line.mc_figures(f_lo, f_hi, nominal, runs[:1])
        short = [run_of(f_lo, f_hi, CODES[:-1])] + runs[1:]
        with self.assertRaises(ValueError):
            line.mc_figures(f_lo, f_hi, nominal, short)
        few = [0, 1, 29, 30, 62]
        with self.assertRaises(ValueError):
            line.mc_figures(f_lo, f_hi, run_of(f_lo, f_hi, few), [run_of(f_lo, f_hi, few)] * 3)
        runs[4][1][0] = math.nan
        with self.assertRaises(ValueError):
            line.mc_figures(f_lo, f_hi, nominal, runs)


class Overlap(unittest.TestCase):
    def test_known_answers(self):
        print("overlap: a slower next code, a faster one, the same one")
        # steps 0.1 at vl and 0.2 at vh, common part 1.8 GHz
        self.assertAlmostEqual(line.overlap_steps(3.0, 5.0, 2.9, 4.8), 9.0)
        # the next code faster by the same steps: the same common part and size
        self.assertAlmostEqual(line.overlap_steps(2.9, 4.8, 3.0, 5.0), 9.0)
        # slower at vl only: the positive step counts
        self.assertAlmostEqual(line.overlap_steps(3.0, 5.0, 2.8, 5.1), 10.5)
        with self.assertRaises(ValueError):
            line.overlap_steps(3.0, 5.0, 3.0, 5.0)


class Table(unittest.TestCase):
    def test_round_trip_and_garbled(self):
        print("nominal table: written, read back, garbled")
        import tempfile
        f_lo, f_hi = geometric()
        _, overlaps, steps = line.figures(f_lo, f_hi)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "line_table.csv"
            line.write_table(path, f_lo, f_hi, steps, overlaps)
            lo, hi = line.read_table(path)
            self.assertTrue(np.allclose(lo, f_lo, rtol=1e-5) and np.allclose(hi, f_hi, rtol=1e-5))
            rows = path.read_text().splitlines()
            for bad in (rows[:40], rows[:1] + rows[2:], ["k,f"] + rows[1:]):
                path.write_text("\n".join(bad) + "\n")
                with self.assertRaises(ValueError):
                    line.read_table(path)


if __name__ == "__main__":
    unittest.main()
