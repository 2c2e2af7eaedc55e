"""Tests of the late-ring select deck's measurement on waveforms of known edges."""
import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("div16_late", ROOT / "benches" / "unit" / "div16_late.py")
late = importlib.util.module_from_spec(spec)
spec.loader.exec_module(late)

VDD = 0.7
PS = 1e-12
T = np.arange(0, 9000) * PS


def wave(start, toggles):
    """A rail-to-rail signal that starts at level start and flips at each time (ps)."""
    v = np.full(T.size, VDD if start else 0.0)
    for k, at in enumerate(sorted(toggles)):
        v[T >= at * PS] = VDD if (start + k + 1) % 2 else 0.0
    return v


def edges(on_time, stretched, swap=False):
    """Two reference edges: a ring 5 ps late with a 16 ps fb->x delay, one 40 ps late whose sel
    falls after fb, so x rises 28 ps after fb falls; swap puts the stretched one first."""
    a, b = (1000, 5000) if not swap else (5000, 1000)
    ref = [a, a + 2000, b, b + 2000]
    fb = [a + on_time, a + 118, b + stretched, b + 112]
    x = [a + 11, a + 134, b + 10, b + 140]
    sel = [a - 45, a + 90, b - 45, b + 125]
    return {"v(ref)": wave(0, ref), "v(fb)": wave(0, sorted(fb)), "v(x)": wave(1, sorted(x)),
            "v(sel)": wave(0, sorted(sel))}


class SelectTable(unittest.TestCase):
    def test_known_edges(self):
        rows = late.select_table(T, edges(5, 40), VDD)
        self.assertEqual(len(rows), 2)
        a, b = rows
        self.assertAlmostEqual(a["late"] / PS, 5, delta=0.6)
        self.assertAlmostEqual(a["sel_fall"] / PS, 90, delta=0.6)
        self.assertAlmostEqual(a["fb_fall"] / PS, 118, delta=0.6)
        self.assertAlmostEqual(a["fb_to_x"] / PS, 16, delta=0.6)
        self.assertAlmostEqual(b["late"] / PS, 40, delta=0.6)
        self.assertAlmostEqual(b["x_fall"] / PS, 10, delta=0.6)
        self.assertAlmostEqual(b["fb_to_x"] / PS, 28, delta=0.6)

    def test_limit_in_both_orders(self):
        for swap in (False, True):
            limit, base = late.late_limit(late.select_table(T, edges(5, 40, swap), VDD))
            self.assertAlmostEqual(limit / PS, 5, delta=0.6)
            self.assertAlmostEqual(base / PS, 16, delta=0.6)

    def test_early_ring_sets_the_base(self):
        limit, base = late.late_limit(late.select_table(T, edges(-3, 40), VDD))
        self.assertAlmostEqual(limit / PS, -3, delta=0.6)
        self.assertAlmostEqual(base / PS, 16, delta=0.6)

    def test_missing_vector_fails(self):
        w = edges(5, 40)
        del w["v(sel)"]
        with self.assertRaises(measure.MeasureError):
            late.select_table(T, w, VDD)

    def test_garbled_vector_fails(self):
        w = edges(5, 40)
        w["v(x)"][300] = np.nan
        with self.assertRaises(measure.MeasureError):
            late.select_table(T, w, VDD)

    def test_one_reference_edge_fails(self):
        w = edges(5, 40)
        w["v(ref)"] = wave(0, [1000])
        with self.assertRaises(measure.MeasureError):
            late.select_table(T, w, VDD)


if __name__ == "__main__":
    unittest.main()
