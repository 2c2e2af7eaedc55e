"""Tests of the bias peaking deck's measurement on networks of known response."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

DECK = ROOT / "benches" / "unit" / "vbias_peak.sp"
F0 = 250e6
C = 1e-12


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def section(name, out, q, gain):
    """Second-order low pass from vc to out: gain at DC, natural frequency F0, quality q."""
    w0 = 2 * math.pi * F0
    ind = 1 / (w0 * w0 * C)
    res = math.sqrt(ind / C) / q
    return (f"E{name} {name}_in 0 vc 0 {gain}\n"
            f"R{name} {name}_in {name}_m {res}\n"
            f"L{name} {name}_m {out} {ind}\n"
            f"C{name} {out} 0 {C}\n")


def run(with_vbn=True):
    deck = ("bias peaking measurement on known networks\n"
            "Vvc vc 0 dc 0.33 ac 1\n"
            + section("p", "vbp", 2.0, 0.5)
            + (section("n", "vbn", 1.0, 0.25) if with_vbn else "")
            + control())
    deck = deck.replace("v(xcore.vbp)", "v(vbp)").replace("v(xcore.vbn)", "v(vbn)")
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / ".spiceinit").write_text("set num_threads=1\n")
        return spice.figures(spice.run(deck, tmp, "vbias_synthetic", timeout=120, niceness=0))


def peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


class KnownAnswer(unittest.TestCase):
    def test_two_sections(self):
        print("bias peaking: Q = 2 on vbp, Q = 1 on vbn, both peaks inside 150 to 350 MHz")
        fig = run()
        self.assertAlmostEqual(fig["vbp_gain_lf_db"][0], 20 * math.log10(0.5), delta=0.05)
        self.assertAlmostEqual(fig["vbn_gain_lf_db"][0], 20 * math.log10(0.25), delta=0.05)
        self.assertAlmostEqual(fig["vbp_peak_db"][0], peak_db(2.0), delta=0.15)
        self.assertAlmostEqual(fig["vbn_peak_db"][0], peak_db(1.0), delta=0.15)


class BadInput(unittest.TestCase):
    def test_missing_line(self):
        print("bias peaking: vbn missing")
        with self.assertRaises(spice.SpiceError):
            run(with_vbn=False)


if __name__ == "__main__":
    unittest.main()
