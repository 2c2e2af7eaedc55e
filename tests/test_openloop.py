"""Tests of the open-loop deck's cycle, spread and spur measurement."""
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

DECK = ROOT / "benches" / "unit" / "openloop_pden.sp"
T0 = 1.0013e-9
T_REF = 4e-9
DELAY = 12e-12


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def pwl(name, node, points):
    body = " ".join(f"{t * 1e9:.6f}n {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})\n"


def square(edges, stop, vdd=0.7, width=None, edge=10e-12):
    """Rising edges at the given times, each pulse half its own cycle wide."""
    pts = [(0.0, 0.0)]
    for i, t in enumerate(edges):
        w = width if width else 0.5 * ((edges[i + 1] if i + 1 < len(edges) else t + 250e-12) - t)
        pts += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + w - edge / 2, vdd), (t + w + edge / 2, 0.0)]
    pts.append((stop, 0.0))
    return pts


def output_edges(cycles):
    """Output edges for every reference cycle, the same 16 cycle lengths each time."""
    edges = []
    for n in range(12):
        t = T0 + n * T_REF + DELAY
        for c in cycles:
            edges.append(t)
            t += c
    return edges


def run(edges):
    """The deck's own control section on sources that stand for ref, ck_out and the bias."""
    ref = square([T0 + n * T_REF for n in range(12)], 48e-9, width=T_REF / 2)
    deck = ("openloop measurement on synthetic edges\n"
            "Vdd vdd 0 0.7\n"
            + pwl("Vref", "ref", ref) + pwl("Vck", "ck_out", square(edges, 48e-9)) +
            ".subckt bias vbp vbn\nVp vbp 0 0.30\nVn vbn 0 0.36\n.ends bias\n"
            "Xcore vbp vbn bias\n" + control())
    deck = deck.replace("v(xcore.vbp)", "v(vbp)").replace("v(xcore.vbn)", "v(vbn)")
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / ".spiceinit").write_text("set num_threads=1\n")
        return spice.figures(spice.run(deck, tmp, "openloop_synthetic", timeout=300, niceness=0))


def spur_of(cycles):
    cycles = np.asarray(cycles)
    per = cycles.mean()
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(cycles - per)[:-1])) / per
    return 20 * math.log10(abs(np.fft.fft(phase)[1]) / cycles.size)


class KnownAnswer(unittest.TestCase):
    def test_long_second_cycle(self):
        print("open-loop measurement: second cycle 16 ps long")
        cycles = [250e-12 - 16e-12 / 15] * 16
        cycles[1] = 266e-12
        fig = run(output_edges(cycles))
        got = [fig[f"ol_cycle_ps_{i}"][0] for i in range(1, 17)]
        self.assertAlmostEqual(got[1], 266.0, delta=0.05)
        self.assertAlmostEqual(fig["ol_spread_ps"][0], 16 + 16 / 15, delta=0.05)
        want = spur_of(np.array(cycles) * 1e12)
        self.assertAlmostEqual(fig["ol_spur_dbc"][0], want, delta=0.1)
        # twice the step reads 6 dB higher, so the tolerance catches a 2x error
        doubled = 250 + 2 * (np.array(cycles) * 1e12 - 250)
        self.assertGreater(abs(spur_of(doubled) - fig["ol_spur_dbc"][0]), 5.0)

    def test_even_cycles(self):
        print("open-loop measurement: even cycles")
        fig = run(output_edges([250e-12] * 16))
        self.assertLess(fig["ol_spread_ps"][0], 0.05)
        self.assertLess(fig["ol_spur_dbc"][0], -80)


class BadInput(unittest.TestCase):
    def test_missing_edge(self):
        print("open-loop measurement: one output edge missing")
        edges = output_edges([250e-12] * 16)
        del edges[9 * 16 + 5]
        with self.assertRaises(spice.SpiceError):
            run(edges)

    def test_no_output(self):
        print("open-loop measurement: no output edges")
        with self.assertRaises(spice.SpiceError):
            run([])


if __name__ == "__main__":
    unittest.main()
