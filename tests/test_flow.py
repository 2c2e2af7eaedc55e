"""Tests of the flow's report readers."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flowreport  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return flowreport.read_text(CASES / name)


def part(text, name):
    return "\n".join(flowreport.section(text, name))


class Slack(unittest.TestCase):
    def test_known_report_in_ps(self):
        setup, hold = flowreport.worst_slacks(case("flow_timing_slow.rpt"))
        self.assertAlmostEqual(setup, 0.258636, places=9)
        self.assertAlmostEqual(hold, 0.051110, places=9)

    def test_report_in_ns_keeps_its_sign(self):
        setup, hold = flowreport.worst_slacks(case("flow_timing_ns.rpt"))
        self.assertAlmostEqual(setup, -0.125, places=9)
        self.assertAlmostEqual(hold, 0.0405, places=9)

    def test_worst_corner_in_both_orders(self):
        slow = flowreport.worst_slacks(case("flow_timing_slow.rpt"))
        fast = flowreport.worst_slacks(case("flow_timing_fast.rpt"))
        for corners in ([slow, fast], [fast, slow]):
            self.assertAlmostEqual(flowreport.worst(c[0] for c in corners), 0.258636)
            self.assertAlmostEqual(flowreport.worst(c[1] for c in corners), 0.023556)
        self.assertEqual(flowreport.worst([0.3, -0.1]), -0.1)
        self.assertEqual(flowreport.worst([-0.1, 0.3]), -0.1)

    def test_no_corner_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.worst([])

    def test_garbled_report_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.worst_slacks(case("flow_timing_garbled.rpt"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.worst_slacks("worst slack max 12.0\nworst slack min 3.0\n")
        twice = case("flow_timing_fast.rpt") + "worst slack max 500.0\n"
        with self.assertRaises(flowreport.ReportError):
            flowreport.worst_slacks(twice)

    def test_missing_report_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.read_text(CASES / "flow_timing_none.rpt")


class Clocks(unittest.TestCase):
    def test_every_register_on_the_clock(self):
        text = case("flow_timing_slow.rpt")
        self.assertEqual(flowreport.clock_pins(text, 2.0), 3)
        flowreport.check_setup_clean(text)
        self.assertEqual(flowreport.clock_pins(case("flow_timing_ns.rpt"), 2.0), 1)

    def test_wrong_period_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.clock_pins(case("flow_timing_slow.rpt"), 4.0)

    def test_unclocked_or_unconstrained_fails(self):
        text = case("flow_timing_unclocked.rpt")
        with self.assertRaises(flowreport.ReportError):
            flowreport.clock_pins(text, 2.0)
        with self.assertRaises(flowreport.ReportError):
            flowreport.check_setup_clean(text)

    def test_pin_count_short_of_registers_fails(self):
        text = case("flow_timing_fast.rpt").replace("registers 2", "registers 3")
        with self.assertRaises(flowreport.ReportError):
            flowreport.clock_pins(text, 2.0)

    def test_missing_section_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.clock_pins(case("flow_timing_garbled.rpt").replace("section clock_pins", ""), 2.0)
        with self.assertRaises(flowreport.ReportError):
            flowreport.check_setup_clean(case("flow_timing_fast.rpt").replace("section check_setup", ""))
        cut = case("flow_timing_fast.rpt").split("section slack")[0]
        with self.assertRaises(flowreport.ReportError):
            flowreport.check_setup_clean(cut)


class CellsAndPower(unittest.TestCase):
    def test_known_usage_without_fill_and_tap(self):
        cells, area = flowreport.cell_usage(part(case("flow_timing_slow.rpt"), "cells"))
        self.assertEqual(cells, 2880 - 1581 - 132)
        self.assertAlmostEqual(area, 319.48 - 173.46 - 3.85, places=6)

    def test_known_power_in_mw(self):
        self.assertAlmostEqual(flowreport.total_power_mw(part(case("flow_timing_slow.rpt"), "power")), 0.262)

    def test_garbled_usage_or_power_fails(self):
        usage = part(case("flow_timing_slow.rpt"), "cells")
        with self.assertRaises(flowreport.ReportError):
            flowreport.cell_usage(usage.replace("  Inverter                                210", "  Inverter    21"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.cell_usage(usage.replace("Total", "Sum"))
        power = part(case("flow_timing_slow.rpt"), "power")
        with self.assertRaises(flowreport.ReportError):
            flowreport.total_power_mw(power.replace("2.62e-04 100.0%", "5.24e-04 100.0%"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.total_power_mw("")


class Drc(unittest.TestCase):
    def test_three_violations(self):
        self.assertEqual(flowreport.drc_count(case("flow_drc_three.rpt"), case("flow_route_three.log")), 3)

    def test_clean_route(self):
        self.assertEqual(flowreport.drc_count(case("flow_drc_clean.rpt"), case("flow_route_clean.log")), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count(case("flow_drc_clean.rpt"), case("flow_route_three.log"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count(case("flow_drc_three.rpt"), case("flow_route_clean.log"))

    def test_unfinished_route_fails(self):
        log = case("flow_route_three.log").replace("Complete detail routing", "")
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count(case("flow_drc_three.rpt"), log)
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count(case("flow_drc_clean.rpt"), "")

    def test_garbled_or_missing_report_fails(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count(case("flow_drc_garbled.rpt"), case("flow_route_three.log"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.drc_count("Segmentation fault\n", case("flow_route_clean.log"))
        with self.assertRaises(flowreport.ReportError):
            flowreport.read_text(CASES / "flow_drc_none.rpt")


if __name__ == "__main__":
    unittest.main()
