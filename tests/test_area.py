"""Tests of the area estimate."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import area  # noqa: E402

CASES = ROOT / "tests" / "cases"
UM2 = 1e-12
DENSITY = 10e-15 / UM2          # 10 fF/um^2
BLOCKS = {"inv": "inverters"}


def small(top="top"):
    subs = area.read_library([CASES / "area_small.sp"])
    return area.count(subs, top, DENSITY, BLOCKS, "own")


class Footprint(unittest.TestCase):
    def test_known_footprints(self):
        print("footprint: 1 fin at 20 nm, 4 fins at 40 nm, 2 fins at 180 nm")
        self.assertAlmostEqual(area.footprint(1, 20e-9) / UM2, 3 * 0.027 * 2 * 0.054, places=12)
        self.assertAlmostEqual(area.footprint(4, 40e-9) / UM2, 6 * 0.027 * 3 * 0.054, places=12)
        self.assertAlmostEqual(area.footprint(2, 180e-9) / UM2, 4 * 0.027 * 10 * 0.054, places=12)

    def test_fins_and_length_not_swapped(self):
        self.assertNotAlmostEqual(area.footprint(4, 20e-9), area.footprint(1, 80e-9), places=20)
        self.assertGreater(area.footprint(8, 20e-9), area.footprint(2, 20e-9) * 1.9)

    def test_bad_device_fails(self):
        for nfin, length in ((0, 20e-9), (2.5, 20e-9), (2, 0.0), (2, float("nan"))):
            with self.assertRaises(area.AreaError):
                area.footprint(nfin, length)


class SmallNetlist(unittest.TestCase):
    def test_known_count_and_area(self):
        print("small netlist: four inverters, two capacitor devices of 3 and 6 fins, two 10 fF capacitors")
        got = small()
        inv = got["inverters"]
        self.assertEqual(inv["devices"], 8)
        self.assertEqual(inv["fins"], 16)
        self.assertAlmostEqual(inv["area"] / UM2, 8 * 4 * 0.027 * 2 * 0.054, places=12)
        own = got["own"]
        self.assertEqual(own["devices"], 2)
        self.assertEqual(own["fins"], 9)
        self.assertAlmostEqual(own["area"] / UM2, (5 + 8) * 0.027 * 3 * 0.054, places=12)
        self.assertEqual(own["caps"], 2)
        self.assertAlmostEqual(own["farads"], 20e-15, places=25)
        self.assertAlmostEqual(own["cap_area"] / UM2, 2.0, places=9)
        self.assertEqual(own["resistors"], 2)
        self.assertAlmostEqual(own["ohms"], 2000.0)

    def test_subcircuit_used_twice_counts_twice(self):
        once = small("pair")
        twice = small("top")
        self.assertEqual(once["inverters"]["devices"], 4)
        self.assertEqual(twice["inverters"]["devices"], 2 * once["inverters"]["devices"])
        self.assertAlmostEqual(twice["inverters"]["area"], 2 * once["inverters"]["area"], places=25)
        # the level's default k = 3 against the instance's k = 6
        self.assertEqual(once["own"]["fins"], 3)

    def test_wire_loads_are_not_devices(self):
        self.assertEqual(small("inv")["own"]["caps"], 0)

    def test_capacitor_without_density_fails(self):
        subs = area.read_library([CASES / "area_small.sp"])
        with self.assertRaises(area.AreaError):
            area.count(subs, "top", None, BLOCKS, "own")


class BadNetlist(unittest.TestCase):
    def test_missing_netlist_fails(self):
        with self.assertRaises(area.AreaError):
            area.read_library([CASES / "area_nothing_here.sp"])
        with self.assertRaises(area.AreaError):
            area.read_library([])
        subs = area.read_library([CASES / "area_small.sp"])
        with self.assertRaises(area.AreaError):
            area.count(subs, "mdll_core", DENSITY, BLOCKS, "own")

    def test_unknown_device_line_fails(self):
        subs = area.read_library([CASES / "area_unknown_device.sp"])
        with self.assertRaises(area.AreaError) as ctx:
            area.count(subs, "inv", DENSITY, BLOCKS, "own")
        self.assertIn("unknown device line", str(ctx.exception))

    def test_garbled_netlists_fail(self):
        subs = area.read_library([CASES / "area_no_nfin.sp"])
        with self.assertRaises(area.AreaError):
            area.count(subs, "inv", DENSITY, BLOCKS, "own")
        with self.assertRaises(area.AreaError):
            area.read_library([CASES / "area_no_ends.sp"])
        with self.assertRaises(area.AreaError):
            area.library([("twice", ".subckt a x\n.ends\n.subckt a y\n.ends\n")])
        with self.assertRaises(area.AreaError):
            area.library([("loose", "N1 d g s b nmos_rvt l=20n nfin=1\n")])

    def test_garbled_values_fail(self):
        for text in ("2x", "{2*}", "{cap}", "{__import__}", "abc"):
            with self.assertRaises(area.AreaError, msg=text):
                area.evaluate(text, {})
        self.assertAlmostEqual(area.evaluate("{(2*sw+1)*54n}", {"sw": 1.0}), 162e-9)
        self.assertAlmostEqual(area.evaluate("1.65p", {}), 1.65e-12)
        self.assertAlmostEqual(area.evaluate("7.5k", {}), 7500.0)
        self.assertAlmostEqual(area.evaluate("2meg", {}), 2e6)

    def test_foreign_model_and_m_fail(self):
        bad = [".subckt a x vss\nN1 x x vss vss nch l=20n nfin=1\n.ends\n",
               ".subckt a x vss\nN1 x x vss vss nmos_rvt l=20n nfin=1 m=2\n.ends\n"]
        for text in bad:
            subs = area.library([("bad", text)])
            with self.assertRaises(area.AreaError):
                area.count(subs, "a", DENSITY, BLOCKS, "own")


class ProjectNetlist(unittest.TestCase):
    def test_every_block_is_counted(self):
        print("project netlist: every leaf block under mdll_core, C_f as its own block")
        got = area.count(area.project_library(), area.TOP, DENSITY)
        for block in area.BLOCKS.values():
            self.assertGreater(got[block]["devices"], 0, msg=block)
        self.assertNotIn(area.LEVEL_BLOCK, got)

    def test_loop_filter_counts_its_devices(self):
        print("project netlist: C_f as six NMOS devices of 1888 fins and six PMOS of 2832")
        cf = area.count(area.project_library(), area.TOP, DENSITY)["loop_filter"]
        self.assertEqual(cf["devices"], 12)
        self.assertEqual(cf["fins"], 6 * 1888 + 6 * 2832)
        self.assertAlmostEqual(cf["area"] / UM2, (6 * 1890 + 6 * 2834) * 0.027 * 2 * 0.054, places=9)
        self.assertEqual(cf["caps"], 0)


if __name__ == "__main__":
    unittest.main()
