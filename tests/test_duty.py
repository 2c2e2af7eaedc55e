"""Tests of the duty measurement."""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
import measure  # noqa: E402

T = 250e-12


def square(duty, cycles=8, t0=1e-9):
    rise = t0 + np.arange(cycles + 1) * T
    fall = rise[:-1] + duty * T
    return rise, fall


class DutyCycles(unittest.TestCase):
    def test_square_wave_of_40_percent(self):
        rise, fall = square(0.40)
        d = measure.duty_cycles(rise, fall)
        self.assertEqual(d.size, 8)
        self.assertTrue(np.allclose(d, 40.0, atol=1e-9))

    def test_swapped_edges_give_the_complement(self):
        rise, fall = square(0.40)
        # pass the falls as rises: the high time becomes the other 60 %
        d = measure.duty_cycles(fall, np.append(rise[1:], rise[-1] + T))
        self.assertTrue(np.allclose(d, 60.0, atol=1e-9))

    def test_missing_input_fails(self):
        with self.assertRaises(ValueError):
            measure.duty_cycles([1e-9], [])
        rise, fall = square(0.40)
        with self.assertRaises(ValueError):
            measure.duty_cycles(rise, fall[:-2])

    def test_garbled_input_fails(self):
        rise, fall = square(0.40)
        with self.assertRaises(ValueError):
            measure.duty_cycles(rise[::-1], fall)
        fall[3] = np.nan
        with self.assertRaises(ValueError):
            measure.duty_cycles(rise, fall)


class DutyFigure(unittest.TestCase):
    def test_worst_sample_picked_in_both_orders(self):
        lows = [49.0, 48.0] * 10
        lows[0] = 40.0
        highs = [51.0, 52.0] * 10
        highs[-1] = 60.0
        for order in (1, -1):
            low, high = measure.duty_figure(lows[::order], highs[::order])
            self.assertAlmostEqual(low, 40.0)
            self.assertAlmostEqual(high, 60.0)

    def test_three_sigma_branch_when_worse(self):
        lows = np.array([48.0, 50.0] * 10)
        highs = np.array([50.0, 52.0] * 10)
        s = np.std(lows, ddof=1)
        low, high = measure.duty_figure(lows, highs)
        self.assertAlmostEqual(low, 49.0 - 3 * s)
        self.assertAlmostEqual(high, 51.0 + 3 * s)
        self.assertLess(low, 48.0)
        self.assertGreater(high, 52.0)

    def test_missing_input_fails(self):
        with self.assertRaises(ValueError):
            measure.duty_figure([], [])
        with self.assertRaises(ValueError):
            measure.duty_figure([48.0, 49.0], [51.0])

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            measure.duty_figure([48.0, float("nan")], [51.0, 52.0])


class SplitSeeds(unittest.TestCase):
    def test_every_seed_once_and_the_nominal_part_shorter(self):
        parts = duty.split_seeds(range(1, 21), 2)
        self.assertEqual(sorted(parts[0] + parts[1]), list(range(1, 21)))
        self.assertEqual([len(p) for p in parts], [10, 10])
        parts = duty.split_seeds(range(1, 22), 2)
        self.assertEqual([len(p) for p in parts], [10, 11])

    def test_fewer_seeds_than_processes(self):
        self.assertEqual(duty.split_seeds([7], 2), [[7]])

    def test_missing_input_fails(self):
        with self.assertRaises(ValueError):
            duty.split_seeds([], 2)
        with self.assertRaises(ValueError):
            duty.split_seeds(range(1, 21), 0)


class CheckProbes(unittest.TestCase):
    def test_distinct_shifts_pass(self):
        fig = {"dvt_probe_1": [0.0012], "dvt_probe_2": [-0.0031]}
        self.assertEqual(duty.check_probes(fig, [1, 2]), [0.0012, -0.0031])

    def test_shared_or_zero_shift_fails(self):
        with self.assertRaises(ValueError):
            duty.check_probes({"dvt_probe_1": [0.0012], "dvt_probe_2": [0.0012]}, [1, 2])
        with self.assertRaises(ValueError):
            duty.check_probes({"dvt_probe_1": [0.0], "dvt_probe_2": [0.0012]}, [1, 2])

    def test_missing_or_garbled_probe_fails(self):
        with self.assertRaises(ValueError):
            duty.check_probes({"dvt_probe_1": [0.0012]}, [1, 2])
        with self.assertRaises(ValueError):
            duty.check_probes({"dvt_probe_1": [0.0012], "dvt_probe_2": [float("nan")]}, [1, 2])
        with self.assertRaises(ValueError):
            duty.check_probes({"dvt_probe_1": [0.0012, 0.0013], "dvt_probe_2": [0.002]}, [1, 2])


class Drift(unittest.TestCase):
    def test_known_drift_and_its_sign(self):
        rising = np.linspace(48.0, 50.0, 16)
        self.assertAlmostEqual(duty.drift(rising), 1.0667, places=3)
        self.assertAlmostEqual(duty.drift(rising[::-1]), -1.0667, places=3)

    def test_steady_duty_has_none(self):
        self.assertAlmostEqual(duty.drift([44.4] * 17), 0.0)

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            duty.drift([50.0, 50.1, 50.2])
        with self.assertRaises(ValueError):
            duty.drift([50.0, np.nan, 50.1, 50.2])


if __name__ == "__main__":
    unittest.main()
