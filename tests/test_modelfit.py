"""Model fit: known answers, signs, worst picks and bad inputs."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"


class LineFit(unittest.TestCase):
    def test_known_line(self):
        print("line fit: T = 60 ps + 9e-15 / i recovered")
        i = np.array([80e-6, 120e-6, 160e-6, 210e-6])
        tfix, k, resid = modelfit.fit_line(60e-12 + 9e-15 / i, i)
        self.assertAlmostEqual(tfix / 60e-12, 1.0, places=6)
        self.assertAlmostEqual(k / 9e-15, 1.0, places=6)
        self.assertLess(resid, 1e-9)

    def test_period_rising_with_current_fails(self):
        i = np.array([80e-6, 120e-6, 160e-6])
        with self.assertRaises(FitError):
            modelfit.fit_line(60e-12 - 9e-15 / i, i)

    def test_two_points_exact(self):
        print("line fit: two levels give the line through both")
        tfix, k, resid = modelfit.fit_line([200e-12, 150e-12], [1e-4, 2e-4])
        self.assertAlmostEqual(tfix / 100e-12, 1.0, places=6)
        self.assertAlmostEqual(k / 1e-14, 1.0, places=6)

    def test_too_few_points_fail(self):
        with self.assertRaises(FitError):
            modelfit.fit_line([200e-12], [1e-4])


class Decay(unittest.TestCase):
    def errors(self, g, step=5.0, offset=-1.3, n=200):
        return offset - step * (1 - g) ** np.arange(n)

    def test_known_g(self):
        print("decay: g = 0.06 at 250 MHz recovered, bandwidth to 0.1 %")
        tau, g = modelfit.decay(self.errors(0.06), 4e-9, 5.0)
        self.assertAlmostEqual(g, 0.06, places=4)
        bw = 1 / (2 * np.pi * tau)
        self.assertAlmostEqual(bw / (-np.log(0.94) * 250e6 / (2 * np.pi)), 1.0, places=3)

    def test_slow_decay_with_settled_error_ahead(self):
        print("decay: g = 0.004 over 200 cycles recovered from the error ahead of the step")
        tau, g = modelfit.decay(self.errors(0.004), 4e-9, 5.0, before=-1.3)
        self.assertAlmostEqual(g, 0.004, places=6)
        with self.assertRaises(FitError):
            modelfit.decay(self.errors(0.004), 4e-9, 5.0, before=-11.3)

    def test_unequal_gains_order(self):
        slow = modelfit.decay(self.errors(0.03), 4e-9, 5.0)[1]
        fast = modelfit.decay(self.errors(0.12), 4e-9, 5.0)[1]
        self.assertLess(abs(slow - 0.03), 1e-4)
        self.assertLess(abs(fast - 0.12), 1e-4)

    def test_swapped_sign_fails(self):
        with self.assertRaises(FitError):
            modelfit.decay(-np.asarray(self.errors(0.06)), 4e-9, 5.0)

    def test_twice_the_step_fails(self):
        with self.assertRaises(FitError):
            modelfit.decay(self.errors(0.06, step=10.0), 4e-9, 5.0)

    def test_growing_error_fails(self):
        with self.assertRaises(FitError):
            modelfit.decay(self.errors(-0.02), 4e-9, 5.0)

    def test_short_record_fails(self):
        with self.assertRaises(FitError):
            modelfit.decay(self.errors(0.06, n=10), 4e-9, 5.0)


class Logs(unittest.TestCase):
    def test_taps_and_converter(self):
        print("taps log: ladder and converter table read back")
        taps, vc, cur, bias, i_r = modelfit.parse_taps((CASES / "modelfit_taps.log").read_text())
        self.assertAlmostEqual(taps["vm"], 0.42)
        self.assertEqual(len(vc), modelfit.CONV_POINTS)
        self.assertAlmostEqual(np.interp(0.5, vc, cur), 320e-6, delta=1e-9)

    def test_garbled_log_fails(self):
        with self.assertRaises(FitError):
            modelfit.parse_taps((CASES / "modelfit_taps_garbled.log").read_text())

    def test_missing_log_fails(self):
        with self.assertRaises(FitError):
            modelfit.parse_taps("")
        with self.assertRaises(FitError):
            modelfit.parse_ring_loaded("", 0.3)

    def test_loaded_ring(self):
        print("loaded ring log: 269.2, 325.3 and 384.3 ps read back; a period past its slot fails")
        text = "ringl_0 = 269.2e-12 -0.4e-9\nringl_31 = 325.3e-12 -0.3e-9\nringl_62 = 384.3e-12 -0.1e-9\n"
        per = modelfit.parse_ring_loaded(text, 0.245)
        self.assertEqual(sorted(per), [0, 31, 62])
        self.assertAlmostEqual(per[62] / 384.3e-12, 1.0, places=9)
        with self.assertRaises(FitError):
            modelfit.parse_ring_loaded(text.replace("-0.1e-9", "0.05e-9"), 0.245)
        with self.assertRaises(FitError):
            modelfit.parse_ring_loaded(text.replace("ringl_31 = 325.3e-12 -0.3e-9\n", ""), 0.245)
        with self.assertRaises(FitError):
            modelfit.parse_ring_loaded(text.replace("325.3e-12", "x"), 0.245)

    def test_wrong_temperature_fails(self):
        text = (CASES / "modelfit_taps.log").read_text()
        modelfit.check_temp(text, -40.0, "taps")
        with self.assertRaises(FitError):
            modelfit.check_temp(text, 125.0, "taps")
        with self.assertRaises(FitError):
            modelfit.check_temp("no analysis here", -40.0, "taps")

    def test_pump_currents(self):
        print("pump log: up 12 uA, down 10 uA from the charge slopes")
        e = modelfit.PUMP_ERR_PS * 1e-12
        q0 = 12e-6 * 35e-12 - 10e-6 * 36e-12
        line = f"pump_0.42000 = {q0 - 10e-6 * e:.6e} {q0:.6e} {q0 + 12e-6 * e:.6e} 35e-12 35e-12 40e-12"
        up, dn, wup, wdn = modelfit.parse_pump(line, [0.42])
        self.assertAlmostEqual(up[0] / 12e-6, 1.0, places=6)
        self.assertAlmostEqual(dn[0] / 10e-6, 1.0, places=6)
        self.assertAlmostEqual(wdn[0] / 36e-12, 1.0, places=6)
        with self.assertRaises(FitError):
            modelfit.parse_pump(line, [0.42, 0.50])

    def test_pump_down_at_zero(self):
        print("pump log: no down current at 0 V takes the next level's; elsewhere it fails")
        e = modelfit.PUMP_ERR_PS * 1e-12
        dead = f"pump_0.00000 = {3e-16:.6e} {2e-16:.6e} {2e-16 + 7e-6 * e:.6e} 35e-12 35e-12 40e-12"
        q0 = 12e-6 * 35e-12 - 10e-6 * 36e-12
        live = f"pump_0.20000 = {q0 - 10e-6 * e:.6e} {q0:.6e} {q0 + 12e-6 * e:.6e} 35e-12 35e-12 40e-12"
        up, dn, wup, wdn = modelfit.parse_pump(dead + "\n" + live, [0.0, 0.2])
        self.assertAlmostEqual(up[0] / 7e-6, 1.0, places=6)
        self.assertAlmostEqual(dn[0] / 10e-6, 1.0, places=6)
        self.assertAlmostEqual(wdn[0] / 36e-12, 1.0, places=6)
        with self.assertRaises(FitError):
            modelfit.parse_pump(dead.replace("0.00000", "0.10000") + "\n" + live, [0.1, 0.2])
        with self.assertRaises(FitError):
            modelfit.parse_pump(dead, [0.0])


class ChargeTable(unittest.TestCase):
    LEVELS = [0.21, 0.3325, 0.455]
    PERIODS = [380e-12, 245e-12, 190e-12]

    def read(self, text):
        plan = modelfit.charge_plan(self.LEVELS, self.PERIODS)
        return modelfit.parse_charge(text, plan, self.LEVELS, self.PERIODS)

    def test_known_slope_and_zero(self):
        print("charge log: slopes 8, 12 and 15 uA and zeros -4, +2 and +6 ps read back")
        table = self.read((CASES / "modelfit_charge.log").read_text())
        plan = modelfit.charge_plan(self.LEVELS, self.PERIODS)
        for j, (slope, zero) in enumerate(((8e-6, -4e-12), (12e-6, 2e-12), (15e-6, 6e-12))):
            first = min(p[1] for p in plan if p[0] == j and p[3])
            e, q = table[j]
            self.assertEqual(len(e), len(modelfit.CHARGE_ERRORS))
            self.assertAlmostEqual(modelfit.charge_slope(e, q, self.PERIODS[j]) / slope, 1.0, delta=0.02)
            e0, gain = modelfit.charge_zero(e, q)
            self.assertAlmostEqual(e0 / zero, 1.0, delta=0.02)
            self.assertAlmostEqual(gain / slope, 1.0, delta=0.02)
            # the errors are the edges' own, 3 ps past the plan
            self.assertAlmostEqual((e[0] - first) / 3e-12, 1.0, delta=0.02)

    def test_garbled_or_missing_record_fails(self):
        text = (CASES / "modelfit_charge.log").read_text()
        lines = text.splitlines()
        with self.assertRaises(FitError):
            self.read("\n".join(l for l in lines if not l.startswith("charge_8 ")))
        with self.assertRaises(FitError):
            self.read(text.replace("charge_8 = ", "charge_8 = x"))
        with self.assertRaises(FitError):
            self.read("\n".join(l.rsplit(" ", 1)[0] if l.startswith("charge_3 ") else l for l in lines))
        with self.assertRaises(FitError):
            self.read("")

    def test_ring_edge_far_from_plan_fails(self):
        print("charge log: a cycle whose ring edge lies 60 ps from its plan fails")
        lines = (CASES / "modelfit_charge.log").read_text().splitlines()
        tok = lines[3].split()
        tok[3] = f"{float(tok[3]) + 60e-12:.6e}"
        lines[3] = " ".join(tok)
        with self.assertRaises(FitError):
            self.read("\n".join(lines))

    def test_slope_from_the_two_nearest_zero(self):
        print("charge slope: the two points nearest zero when only one lies within 0.05 T_out")
        e = np.array([-99, -7, 25, 38, 50]) * 1e-12
        q = np.where(e < 0, 6e-6, 4e-6) * (e - 3e-12)
        self.assertAlmostEqual(modelfit.charge_slope(e, q, 290e-12) / ((q[2] - q[1]) / (e[2] - e[1])), 1.0, places=9)
        with self.assertRaises(FitError):
            modelfit.charge_slope(e[:1], q[:1], 290e-12)

    def test_zero_in_both_signs(self):
        print("charge zero: +5 ps and -7 ps from rows with known crossings")
        e = np.array([-60, -20, -5, 5, 20]) * 1e-12
        for zero in (5e-12, -7e-12):
            e0, gain = modelfit.charge_zero(e, 10e-6 * (e - zero))
            self.assertAlmostEqual(e0 / zero, 1.0, places=9)
            self.assertAlmostEqual(gain / 10e-6, 1.0, places=9)

    def test_zero_missing_or_swapped_fails(self):
        e = np.array([-60, -20, -5, 5, 20]) * 1e-12
        with self.assertRaises(FitError):
            modelfit.charge_zero(e, 10e-6 * (e + 80e-12))
        with self.assertRaises(FitError):
            modelfit.charge_zero(e, -10e-6 * e)
        with self.assertRaises(FitError):
            modelfit.charge_zero(e[:1], e[:1])

    def test_code_nearest_4_ghz(self):
        print("charge code: the code nearest 250 ps at each current, higher at more current")
        ring = {0: (50e-12, 5e-15, 0), 31: (60e-12, 8e-15, 0), 62: (70e-12, 11e-15, 0)}
        for current in (30e-6, 40e-6, 60e-6):
            per = [sum(modelfit.code_line(ring, k) * np.array([1.0, 1 / current])) for k in range(63)]
            k = modelfit.charge_code(ring, current)
            self.assertEqual(k, int(np.argmin(np.abs(np.array(per) - 250e-12))))
        self.assertGreater(modelfit.charge_code(ring, 60e-6), modelfit.charge_code(ring, 40e-6))

    def test_row_extends_with_end_slopes(self):
        print("charge row: beyond its ends the end segments' slopes carry on")
        e = np.array([-60, -20, 20]) * 1e-12
        q = np.array([-1.2e-15, -0.2e-15, 0.4e-15])
        self.assertAlmostEqual(modelfit.charge_row(e, q, -100e-12) / -2.2e-15, 1.0, places=9)
        self.assertAlmostEqual(modelfit.charge_row(e, q, 60e-12) / 1.0e-15, 1.0, places=9)
        self.assertAlmostEqual(modelfit.charge_row(e, q, 0.0) / 0.1e-15, 1.0, places=9)


def synthetic_result(slope=12e-6, zero=2e-12, cf=1.65e-12):
    """A fit result with a straight converter, a 250 ps ring at vm (k = 31) and a linear charge table."""
    temps = {}
    vc = np.linspace(0, 0.7, 36)
    e = np.array([-75, -25, -7.5, 7.5, 25]) * 1e-12
    for t in modelfit.TEMPS:
        temps[t] = {"taps": {"vl": 0.245, "vm": 0.3325, "vh": 0.42}, "trips": (0.21, 0.01, 0.455, 0.01),
                    "conv_vc": vc, "conv_i": 20e-6 + 400e-6 * vc,
                    "charge_vc": np.array([0.21, 0.3325, 0.455]),
                    "charge": {j: (e, slope * (e - zero)) for j in range(3)},
                    "cf_vc": np.array([0.0, 0.7]), "cf": np.array([cf, cf]),
                    "ring": {k: (100e-12, 2.295e-14 * (1 + 0.002 * (k - 31)), 0.0) for k in modelfit.FIT_CODES},
                    "tau_ratio": 1.0}
    corner = {"name": "tt", "process": "tt", "vdd": 0.7, "rspread": 1.0, "cspread": 1.0}
    return {"corner": corner, "r": 1000.0, "temps": temps}


class ModelGain(unittest.TestCase):
    def test_params_gain_from_table(self):
        print("params: g = 16 K_T dQ/de / C_f from the charge table, and C_f from its own table")
        with tempfile.TemporaryDirectory() as d:
            path = modelfit.write_params(synthetic_result(), Path(d) / "p.txt", "test")
            par = modelfit.Params(path)
            e0, gain = par.static_error(0.3325, 25.0)
            self.assertAlmostEqual(e0 / 2e-12, 1.0, places=6)
            self.assertAlmostEqual(gain / 12e-6, 1.0, places=6)
            kt = 2.295e-14 * 400e-6 / (20e-6 + 400e-6 * 0.3325) ** 2
            g, _ = par.loop_gain(31, 0.3325, 25.0)
            self.assertAlmostEqual(g / (16 * kt * 12e-6 / 1.65e-12), 1.0, places=3)
            self.assertAlmostEqual(par.cap(0.5, 25.0) / 1.65e-12, 1.0, places=9)
            self.assertAlmostEqual(par.charge(-150e-12, 0.3325, 25.0) / (12e-6 * -152e-12), 1.0, places=6)

    def test_model_decay_matches_params(self):
        print("model: the decay's g from the SystemVerilog model within 5 % of Params, and twice it at twice dQ/de")
        with tempfile.TemporaryDirectory() as d:
            got = []
            for slope in (12e-6, 24e-6):
                path = modelfit.write_params(synthetic_result(slope=slope), Path(d) / "p.txt", "test")
                r = modelfit.model_response(path, 31, 250e6, 25.0, Path(d) / "run")
                self.assertAlmostEqual(r["g"] / r["g_preset"], 1.0, delta=0.05)
                got.append(r["g"])
            self.assertAlmostEqual(got[1] / got[0], 2.0, delta=0.1)
            par = modelfit.Params(path)
            r = modelfit.model_response(path, 31, 250e6, 25.0, Path(d) / "run", vc=0.30)
            self.assertAlmostEqual(r["g_preset"] / par.loop_gain(31, 0.30, 25.0)[0], 1.0, places=9)

    def test_params_without_tables_fail(self):
        with tempfile.TemporaryDirectory() as d:
            path = modelfit.write_params(synthetic_result(), Path(d) / "p.txt", "test")
            text = path.read_text()
            for drop in ("charge_n ", "cf_n "):
                path.write_text("\n".join(l for l in text.splitlines() if not l.startswith(drop)) + "\n")
                with self.assertRaises(FitError):
                    modelfit.Params(path)


class FilterCap(unittest.TestCase):
    def test_known_caps(self):
        print("C_f log: 1.65 pF at three levels and 1.7 pF at vm read back")
        text = "cap_0 = 0.0 1.65e-12\ncap_1 = 0.3325 1.65e-12\ncap_2 = 0.7 1.65e-12\ncap_vm = 0.3325 1.7e-12\n"
        vc, caps, vm = modelfit.parse_cap(text, [0.0, 0.3325, 0.7], with_vm=True)
        self.assertTrue(np.allclose(caps, 1.65e-12))
        self.assertAlmostEqual(vm[1] / 1.7e-12, 1.0, places=9)

    def test_missing_garbled_or_wrong_level_fails(self):
        text = "cap_0 = 0.0 1.65e-12\ncap_1 = 0.3325 1.65e-12\n"
        for bad in ("", text.replace("cap_1 = 0.3325", "cap_1 = 0.3"), text.replace("1.65e-12\ncap_1", "x\ncap_1"),
                    text.replace("0.3325 1.65e-12", "0.3325 1.65e-6")):
            with self.assertRaises(FitError):
                modelfit.parse_cap(bad, [0.0, 0.3325])
        with self.assertRaises(FitError):
            modelfit.parse_cap(text, [0.0, 0.3325], with_vm=True)

    def test_filter_line_on_vc(self):
        print("C_f deck: the core's loop filter line with vss on ground")
        line = modelfit.filter_line()
        self.assertIn(" vc ", f" {line} ")
        self.assertNotIn("vss", line.split())
        deck = modelfit.deck_cap(-40.0, line, [0.0, 0.35])
        self.assertIn(line, deck)
        self.assertEqual(deck.count("ac lin 1 1meg 1meg"), 2)


class LockDetector(unittest.TestCase):
    def trials(self, first_high):
        return " ".join("0.7" if j >= first_high else "0.001" for j in range(len(modelfit.TAU_FRACTIONS)))

    def test_known_trip(self):
        print("lock detector: trip between 0.22 and 0.25 T reads tau = 0.94 T/4")
        self.assertAlmostEqual(modelfit.parse_tau(f"tau_trials = {self.trials(4)}", 0.7), 4 * 0.235)
        self.assertAlmostEqual(modelfit.parse_tau(f"tau_trials = {self.trials(8)}", 0.7), 4 * 0.355)

    def test_no_trip_or_garbled_fails(self):
        for text in ("", f"tau_trials = {self.trials(0)}", f"tau_trials = {self.trials(99)}",
                     "tau_trials = 0.001 0.7 0.001", "tau_trials = 0.001 x 0.7"):
            with self.assertRaises(FitError):
                modelfit.parse_tau(text, 0.7)


class Worst(unittest.TestCase):
    def result(self, hot_gain):
        temps = {}
        for t, gain in ((-40.0, 1.0), (125.0, hot_gain)):
            vc = np.linspace(0, 0.7, 36)
            temps[t] = {"taps": {"vl": 0.3, "vm": 0.4, "vh": 0.5}, "conv_vc": vc,
                        "conv_ir": 1e-5 + np.maximum(vc - 0.2, 0) / 1000.0 * gain}
        return {"r": 1000.0, "temps": temps}

    def test_worst_in_both_orders(self):
        print("worst picks: the converter's slope takes the worse temperature end in either order")
        for hot in (0.5, 2.0):
            figs = modelfit.slope_figures(self.result(hot))
            self.assertAlmostEqual(figs["conv_gr_min"], min(hot, 1.0), places=6)
            self.assertAlmostEqual(figs["conv_gr_max"], max(hot, 1.0), places=6)


class Line(unittest.TestCase):
    def test_carry_steps_at_bound(self):
        print("code line: both major carries at 0.8 % of the period")
        ring = {0: (50e-12, 5e-15, 0), 31: (60e-12, 8e-15, 0), 62: (70e-12, 11e-15, 0)}
        t = [sum(modelfit.code_line(ring, k) * np.array([1.0, 1 / 1e-4])) for k in range(63)]
        self.assertAlmostEqual(t[31] / t[30], 1.008, places=9)
        self.assertAlmostEqual(t[32] / t[31], 1.008, places=9)
        self.assertTrue(all(b > a for a, b in zip(t, t[1:])))
        self.assertAlmostEqual(t[0], 50e-12 + 5e-15 / 1e-4)


class Traces(unittest.TestCase):
    def test_relock_time(self):
        print("relock: 1.99 us from the event to lock that holds")
        rows, marks = modelfit.read_trace(CASES / "modelfit_relock.trace")
        t = modelfit.relock_time(rows, marks["event"])
        self.assertAlmostEqual(t, 1.99e-6, delta=1e-12)
        self.assertIsNone(modelfit.relock_time(rows[:400], marks["event"]))

    def test_cut_trace_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "cut.trace"
            p.write_text("\n".join((CASES / "modelfit_relock.trace").read_text().splitlines()[:50]) + "\n")
            with self.assertRaises(FitError):
                modelfit.read_trace(p)

    def test_garbled_params_fail(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "p.txt"
            p.write_text("# test\nvdd 0.7\ncf 1.5e-12 extra\n")
            with self.assertRaises(FitError):
                modelfit.Params(p)
            with self.assertRaises(FileNotFoundError):
                modelfit.Params(Path(d) / "none.txt")


class Netlist(unittest.TestCase):
    def test_filter_and_resistor_from_netlist(self):
        print("netlist: C_f and R read at the corner's spreads")
        cells = modelfit.subckts(".subckt mdll_v2i vc vbp vbn ib vdd vss\nNin vbp vc sr vss nmos_slvt l=40n nfin=32\n"
                                 "Rdeg sr vss {800*rspread}\nRfl vbp vss {22k*rspread}\n.ends mdll_v2i\n")
        self.assertEqual(modelfit.converter_resistor(cells, {"rspread": 1.2}), (960.0, "rdeg"))
        self.assertAlmostEqual(modelfit.eval_value("{1.5p*cspread}", {"cspread": 0.8}), 1.2e-12)


if __name__ == "__main__":
    unittest.main()
