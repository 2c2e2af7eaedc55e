"""Tests of the carry mismatch deck's draw by device group and its step figures."""
import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import line  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("carry_mc", ROOT / "benches" / "unit" / "carry_mc.py")
carry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carry)

PLAN = [(30, 0.0, 1e-9, 2e-9), (30, 2e-9, 2e-9, 3e-9), (31, 0.0, 3.3e-9, 4.3e-9), (32, 4.3e-9, 4.6e-9, 5.6e-9)]


def altered(text, seed):
    """Devices altered after the given seed's setseed line (seed 0: before the first)."""
    block = text.split(f"setseed {seed}\n")[1].split("tran ")[0] if seed else text.split("tran ")[0]
    return {l.split()[1].split("[")[0] for l in block.splitlines() if l.startswith("alter")}


class Draw(unittest.TestCase):
    devs = mismatch.devices(line.MISMATCH)

    def test_group_alters_only_its_devices(self):
        text = carry.control(self.devs, [0, 1], PLAN, "switches")
        self.assertEqual(len(altered(text, 0)), len(self.devs))
        sw = altered(text, 1)
        self.assertEqual(sw, {f"@{d}" for d, _ in self.devs if d.split(".")[1] in ("xba", "xbb")
                              and d.split(".")[2].startswith("ns")})
        self.assertEqual(len(sw), 20)
        caps = altered(carry.control(self.devs, [0, 1], PLAN, "caps"), 1)
        self.assertFalse(sw & caps)
        self.assertEqual(len(caps), 20)

    def test_same_draw_as_the_line_bench(self):
        text = carry.control(self.devs, [0, 3], PLAN, "ring")
        bench = "\n".join(mismatch.draw(self.devs, 3))
        for l in text.split("setseed 3\n")[1].split("tran ")[0].splitlines():
            if l.startswith("alter"):
                self.assertIn(l, bench)

    def test_unknown_group_fails(self):
        with self.assertRaises(KeyError):
            carry.control(self.devs, [0, 1], PLAN, "converter")


class Flavour(unittest.TestCase):
    def test_only_the_switches_change(self):
        cells = spice.cells_text()
        out = carry.switch_flavour(cells, "slvt")
        changed = [(a, b) for a, b in zip(cells.split("\n"), out.split("\n")) if a != b]
        self.assertEqual(len(cells.split("\n")), len(out.split("\n")))
        self.assertEqual(len(changed), 10)
        self.assertTrue(all(a.startswith("Ns") and "mos_slvt " in b and "rvt" not in b for a, b in changed))

    def test_netlist_without_the_bank_fails(self):
        with self.assertRaises(ValueError):
            carry.switch_flavour(".subckt mdll_csinv a b\n.ends mdll_csinv\n", "lvt")


class Steps(unittest.TestCase):
    def freq(self, order):
        # seed 0: 1 % at both carries; seeds 1 and 2: 0.5 % and 1.5 % at bank A's
        f = {0: {30: 1.01, 31: 1.0, 32: 1 / 1.01}}
        for seed, s in zip((1, 2), order):
            f[seed] = {30: 1 + s / 100, 31: 1.0, 32: 1 / 1.01}
        return f

    def test_known_steps_both_orders(self):
        for order in ((0.5, 1.5), (1.5, 0.5)):
            out = carry.summary(self.freq(order), [1, 2])
            nominal, mean, sigma, least, largest = out[30]
            self.assertAlmostEqual(nominal, 1.0)
            self.assertAlmostEqual(mean, 1.0)
            self.assertAlmostEqual(sigma, 0.5 * 2 ** 0.5)
            self.assertAlmostEqual(least, 0.5)
            self.assertAlmostEqual(largest, 1.5)
            self.assertAlmostEqual(out[31][0], 1.0)

    def test_faster_next_code_is_negative(self):
        out = carry.summary(self.freq((-0.2, 0.4)), [1, 2])
        self.assertAlmostEqual(out[30][3], -0.2)

    def test_missing_code_or_seed_fails(self):
        f = self.freq((0.5, 1.5))
        del f[2][31]
        with self.assertRaises(KeyError):
            carry.summary(f, [1, 2])
        with self.assertRaises(ValueError):
            carry.summary(self.freq((0.5, 1.5)), [1])


if __name__ == "__main__":
    unittest.main()
