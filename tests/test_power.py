"""Tests of the power bench's mean power and supply split."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import modelfit  # noqa: E402
import power  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = 250e-12
VDD = 0.7


def pulses(amp=1e-3, flat=100e-12, edge=2e-12, cycles=8, t0=1e-9):
    """Supply current of trapezoid pulses of amp (drawn, so negative), each with its charge."""
    t, i = [0.0], [0.0]
    for n in range(cycles):
        start = t0 + n * T
        t += [start, start + edge, start + edge + flat, start + 2 * edge + flat]
        i += [0.0, -amp, -amp, 0.0]
    t.append(t0 + cycles * T)
    i.append(0.0)
    return np.array(t), np.array(i), amp * (flat + edge)


class MeanPower(unittest.TestCase):
    def test_known_pulse_train(self):
        print("mean power: 1 mA pulses of 102 ps a 250 ps period at 0.7 V")
        t, i, charge = pulses()
        got = power.mean_power(t, i, VDD, 1e-9, 1e-9 + 8 * T)
        self.assertAlmostEqual(got, VDD * charge / T, delta=1e-9 * got)
        self.assertAlmostEqual(got * 1e3, 0.2856, places=6)

    def test_supply_that_sinks_reads_negative(self):
        t, i, charge = pulses()
        got = power.mean_power(t, -i, VDD, 1e-9, 1e-9 + 8 * T)
        self.assertAlmostEqual(got, -VDD * charge / T, delta=1e-9 * abs(got))

    def test_window_between_samples(self):
        # i = -a t: the mean over t0..t1 is a (t0 + t1) / 2, exactly, with the ends interpolated
        t = np.linspace(0.0, 10e-9, 11)
        a = 1e5
        got = power.mean_power(t, -a * t, VDD, 2.3e-9, 7.9e-9)
        self.assertAlmostEqual(got, VDD * a * (2.3e-9 + 7.9e-9) / 2, delta=1e-12)

    def test_window_not_whole_cycles_differs(self):
        t, i, _ = pulses()
        whole = power.mean_power(t, i, VDD, 1e-9, 1e-9 + 4 * T)
        part = power.mean_power(t, i, VDD, 1e-9, 1e-9 + 3.5 * T)
        self.assertGreater(part, whole * 1.1)

    def test_missing_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            power.mean_power([], [], VDD, 0.0, 1e-9)
        with self.assertRaises(measure.MeasureError):
            power.mean_power([0.0, 1e-9, 2e-9], [0.0, 1e-3], VDD, 0.0, 1e-9)
        t, i, _ = pulses()
        with self.assertRaises(measure.MeasureError):
            power.mean_power(t, i, VDD, 1e-9, 1e-9 + 9 * T)

    def test_garbled_input_fails(self):
        t, i, _ = pulses()
        bad = i.copy()
        bad[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            power.mean_power(t, bad, VDD, 1e-9, 2e-9)
        with self.assertRaises(measure.MeasureError):
            power.mean_power(t[::-1], i, VDD, 1e-9, 2e-9)
        with self.assertRaises(measure.MeasureError):
            power.mean_power(t, i, VDD, 2e-9, 1e-9)
        with self.assertRaises(measure.MeasureError):
            power.mean_power(t, i, 0.0, 1e-9, 2e-9)


class BlockPower(unittest.TestCase):
    def test_instances_sum_to_their_block(self):
        nets = {f"n{k}": (f"x{k}", cell) for k, cell in enumerate(power.BLOCKS)}
        nets["extra"] = ("xextra", "mdll_csinv")
        values = {n: 1e-6 * (k + 1) for k, n in enumerate(nets)}
        got = power.block_power(values, nets)
        self.assertEqual(list(got), list(power.BLOCKS.values()))
        self.assertAlmostEqual(got["cells"], values["n1"] + values["extra"])
        self.assertAlmostEqual(got["injmux"], values["n0"])
        self.assertAlmostEqual(sum(got.values()), sum(values.values()))

    def test_missing_block_or_net_fails(self):
        nets = {f"n{k}": (f"x{k}", cell) for k, cell in enumerate(power.BLOCKS)}
        values = {n: 1e-6 for n in nets}
        short = dict(values)
        del short["n3"]
        with self.assertRaises(measure.MeasureError):
            power.block_power(short, nets)
        del nets["n3"]
        with self.assertRaises(measure.MeasureError):
            power.block_power(values, nets)


class SplitSupplies(unittest.TestCase):
    def setUp(self):
        self.cells = modelfit.subckts(spice.cells_text())

    def test_project_core_gets_one_supply_an_instance(self):
        print("supply split of the committed mdll_ring and mdll_core")
        text, ports, nets = power.split_supplies(spice.levels_text(), self.cells)
        self.assertEqual(len(ports), 25)
        self.assertEqual(sorted(ports), sorted(nets))
        self.assertEqual({power.BLOCKS[c] for _, c in nets.values()}, set(power.BLOCKS.values()))
        self.assertEqual(sum(c == "mdll_latch" for _, c in nets.values()), 10)
        self.assertEqual(nets["vdd_xla0"], ("xcore.xring.xla0", "mdll_latch"))
        self.assertEqual(nets["vdd_xcf"], ("xcore.xcf", "mdll_cf"))
        for line in text.splitlines():
            words = line.split()
            if words[0].lower().startswith("x") and words[-1] != "mdll_ring":
                self.assertIn(f"vdd_{words[0].lower()}", words, msg=line)
                self.assertNotIn("vdd", words[1:], msg=line)

    def test_level_below_the_top_passes_its_supplies_up(self):
        text, ports, nets = power.split_supplies((CASES / "power_two_buffers.sp").read_text(), self.cells)
        self.assertEqual(ports, ["vdd_xa", "vdd_xb"])
        self.assertEqual(nets["vdd_xa"], ("xcore.xring.xa", "mdll_outbuf"))
        self.assertIn("Xring in mid vdd vss vdd_xa mdll_ring", text)
        self.assertIn(".subckt mdll_core in out vdd vss vdd_xa vdd_xb", text)

    def test_device_on_vdd_outside_a_block_fails(self):
        with self.assertRaises(ValueError):
            power.split_supplies((CASES / "power_stray_supply.sp").read_text(), self.cells)

    def test_vdd_pin_on_another_net_fails(self):
        with self.assertRaises(ValueError):
            power.split_supplies((CASES / "power_shared_pin.sp").read_text(), self.cells)

    def test_missing_or_garbled_levels_fail(self):
        with self.assertRaises(ValueError):
            power.split_supplies("", self.cells)
        with self.assertRaises(ValueError):
            power.split_supplies("Xob in out vdd vss mdll_outbuf\n", self.cells)
        with self.assertRaises(ValueError):
            power.split_supplies(".subckt mdll_core in out vdd vss\nXq in out vdd vss mdll_none\n.ends\n",
                                 self.cells)


if __name__ == "__main__":
    unittest.main()
