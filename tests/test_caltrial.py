"""Calibration trial read: known answers, swapped edges and bad inputs."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import caltrial  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
DT = 0.5e-12
T_REF = 3.333e-9
LAUNCH = 2.0e-9


def square(t, rises, width):
    """A rail-to-rail pulse train: high from each rise for width, 10 ps edges."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / 10e-12, 0, 1) * np.clip((r + width - t) / 10e-12, 0, 1))
    return VDD * v


def trial(period, tc_lag=150e-12, early_high=True, early_at=None):
    """Waveforms of one trial: ref rises at LAUNCH and one period later, the ring's rises
    at LAUNCH + n period, tc toggling tc_lag after the 16th, early changing after the sample."""
    t = np.arange(0, LAUNCH + 2.5 * T_REF, DT)
    ref = square(t, [LAUNCH - T_REF, LAUNCH, LAUNCH + T_REF, LAUNCH + 2 * T_REF], T_REF / 2)
    fb = square(t, LAUNCH + period * np.arange(1, 24), period / 2)
    t16 = LAUNCH + 16 * period
    tc = VDD * np.clip((t - t16 - tc_lag) / 10e-12, 0, 1)
    at = LAUNCH + T_REF + 30e-12 if early_at is None else early_at
    early = VDD * np.clip((t - at) / 10e-12, 0, 1) if early_high else np.zeros_like(t)
    return t, ref, fb, tc, early


class TrialRead(unittest.TestCase):
    def read(self, *args, **kw):
        t, ref, fb, tc, early = trial(*args, **kw)
        return measure.trial_read(t, ref, fb, tc, early, VDD, LAUNCH - 20e-12, LAUNCH + 2 * T_REF - 20e-12)

    def test_known_fast_ring(self):
        print("trial: a ring of 200 ps leads the 3.333 ns period by 133 ps; tc 17 ps later")
        r = self.read(200e-12)
        self.assertAlmostEqual(r["lead"] * 1e12, 133.0, delta=0.5)
        self.assertAlmostEqual(r["tc_after"] * 1e12, 150.0 - 133.0, delta=0.5)
        self.assertAlmostEqual(r["f_ring"] / 5e9, 1.0, places=3)
        self.assertEqual(r["fast"], 1)

    def test_slow_ring_and_low_early(self):
        print("trial: a ring of 220 ps trails by 187 ps and early reads 0")
        r = self.read(220e-12, early_high=False)
        self.assertAlmostEqual(r["lead"] * 1e12, -187.0, delta=0.5)
        self.assertEqual(r["fast"], 0)

    def test_half_period_ring_is_not_taken_for_the_full(self):
        print("trial: a ring twice as fast comes 1.6 ns further ahead, not as far")
        a, b = self.read(200e-12), self.read(100e-12)
        self.assertAlmostEqual((b["lead"] - a["lead"]) * 1e12, 1600.0, delta=1.0)

    def test_early_read_before_the_reading_edge(self):
        print("trial: early that changes only after the reading edge is read as it was before it")
        r = self.read(200e-12, early_at=LAUNCH + 2 * T_REF + 40e-12)
        self.assertEqual(r["fast"], 0)

    def test_early_between_levels_fails(self):
        t, ref, fb, tc, early = trial(200e-12)
        with self.assertRaises(MeasureError):
            measure.trial_read(t, ref, fb, tc, 0 * early + VDD / 2, VDD, LAUNCH - 20e-12,
                               LAUNCH + 2 * T_REF - 20e-12)

    def test_missing_ring_edges_fail(self):
        t, ref, fb, tc, early = trial(200e-12)
        with self.assertRaises(MeasureError):
            measure.trial_read(t, ref, np.zeros_like(fb), tc, early, VDD, LAUNCH - 20e-12,
                               LAUNCH + 2 * T_REF - 20e-12)

    def test_no_tc_toggle_fails(self):
        t, ref, fb, tc, early = trial(200e-12)
        with self.assertRaises(MeasureError):
            measure.trial_read(t, ref, fb, np.zeros_like(tc), early, VDD, LAUNCH - 20e-12,
                               LAUNCH + 2 * T_REF - 20e-12)

    def test_garbled_waveform_fails(self):
        t, ref, fb, tc, early = trial(200e-12)
        fb[100] = np.nan
        with self.assertRaises(MeasureError):
            measure.trial_read(t, ref, fb, tc, early, VDD, LAUNCH - 20e-12, LAUNCH + 2 * T_REF - 20e-12)


class TrialTiming(unittest.TestCase):
    def test_timing_from_the_logic(self):
        print("trial timing: read from the logic's parameters")
        release, launch, read = caltrial.trial_timing()
        self.assertEqual((launch - release, read - release), (1, 3))

    def test_logic_without_the_parameter_fails(self):
        path = ROOT / "tests" / "cases" / "caltrial_no_park.sv"
        with self.assertRaises(ValueError):
            caltrial.trial_timing(path)


if __name__ == "__main__":
    unittest.main()
