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


class PumpLoad(unittest.TestCase):
    def test_bias_records(self):
        print("pump bias log: 0.2760 and 0.2781 V read back; missing, garbled or out of range fails")
        text = "ringib_0 = 0.2760\nringib_31 = 0.2781\n"
        self.assertEqual(modelfit.parse_bias(text, "ringib", ["0", "31"]), [0.2760, 0.2781])
        for bad in (text.replace("ringib_31 = 0.2781\n", ""), text.replace("0.2781", "x"),
                    text.replace("0.2781", "-0.1"), ""):
            with self.assertRaises(FitError):
                modelfit.parse_bias(bad, "ringib", ["0", "31"])

    def test_pump_records_apart(self):
        print("held-bias pump records do not mix with the free ones")
        e = modelfit.PUMP_ERR_PS * 1e-12
        q0 = 12e-6 * 35e-12 - 10e-6 * 36e-12
        free = f"pump_0.42000 = {q0 - 10e-6 * e:.6e} {q0:.6e} {q0 + 12e-6 * e:.6e} 35e-12 35e-12 40e-12"
        held = f"pumpl_0.42000 = {q0 - 8e-6 * e:.6e} {q0:.6e} {q0 + 9e-6 * e:.6e} 35e-12 35e-12 40e-12"
        up, dn, _, _ = modelfit.parse_pump(free + "\n" + held + "\npumpib_0.42000 = 0.28\n", [0.42])
        self.assertAlmostEqual(up[0] / 12e-6, 1.0, places=6)
        up, dn, _, _ = modelfit.parse_pump(free + "\n" + held, [0.42], prefix="pumpl")
        self.assertAlmostEqual(up[0] / 9e-6, 1.0, places=6)
        self.assertAlmostEqual(dn[0] / 8e-6, 1.0, places=6)

    def test_load_ratio(self):
        print("load ratio: 0.9 at vl and 0.8 at vh, interpolated between and held outside")
        levels = [0.0, 0.2, 0.3, 0.4, 0.5]
        up = np.array([5e-6, 10e-6, 15e-6, 20e-6, 25e-6])
        dn = 2 * up
        # the loaded points listed high first, so the order must not matter
        at = [3, 1]
        up2, dn2, ru, rd = modelfit.load_ratio(up, dn, [16e-6, 9e-6], [32e-6, 18e-6], at, levels)
        self.assertAlmostEqual(ru[0], 0.8)
        self.assertAlmostEqual(ru[1], 0.9)
        self.assertAlmostEqual(up2[2] / (15e-6 * 0.85), 1.0, places=9)
        self.assertAlmostEqual(up2[0] / (5e-6 * 0.9), 1.0, places=9)
        self.assertAlmostEqual(dn2[4] / (50e-6 * 0.8), 1.0, places=9)
        with self.assertRaises(FitError):
            modelfit.load_ratio(up, dn, [0.0, 9e-6], [32e-6, 18e-6], at, levels)

    def test_decks_carry_the_bias(self):
        print("pump deck holds ib only when asked; loaded ring deck records the bias a code")
        cells = modelfit.subckts(modelfit.netlist_text())
        free = modelfit.deck_pump(cells, 25.0, 0.3)
        held = modelfit.deck_pump(cells, 25.0, 0.3, vib=0.276)
        self.assertIn("mdll_v2i", free)
        self.assertNotIn("mdll_v2i", held)
        self.assertIn("Vib ib 0 0.276000", held)
        self.assertIn('echo "pumpl_0.30000', held)
        ring = modelfit.deck_ring_loaded(cells, 25.0, 0.3)
        for k in modelfit.FIT_CODES:
            self.assertIn(f'echo "ringib_{k} = ', ring)


class StaticError(unittest.TestCase):
    def pump(self, wup, wdn, up=12e-6, dn=10e-6):
        return (np.array([up]), np.array([dn]), np.array([wup]), np.array([wdn]))

    def test_known_static_error(self):
        print("static error: 60 fC net up at e = 0 over 10 uA down reads -6 ps; net down over 12 uA up +5 ps")
        self.assertAlmostEqual(modelfit.static_error(self.pump(40e-12, 42e-12), 0) / -6e-12, 1.0, places=6)
        self.assertAlmostEqual(modelfit.static_error(self.pump(40e-12, 54e-12), 0) / 5e-12, 1.0, places=6)
        self.assertAlmostEqual(modelfit.static_error(self.pump(40e-12, 48e-12), 0), 0.0, places=18)

    def test_grid_reaches_past_the_taps(self):
        print("pump levels: 0 V, 35 mV past each comparator tap, the taps and the presets")
        taps = {"vlc": 0.21, "vl": 0.245, "vm": 0.3325, "vh": 0.42, "vhc": 0.455}
        grid = modelfit.pump_grid(taps, 0.7)
        self.assertEqual(grid, [0.0, 0.175, 0.21, 0.245, 0.3325, 0.42, 0.455, 0.49])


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
    def result(self, up_cold, up_hot):
        temps = {}
        for t, up in ((-40.0, up_cold), (125.0, up_hot)):
            vc = np.linspace(0, 0.7, 36)
            temps[t] = {"taps": {"vl": 0.3, "vm": 0.4, "vh": 0.5}, "conv_vc": vc,
                        "conv_ir": 1e-5 + np.maximum(vc - 0.2, 0) / 1000.0 * (0.5 if t > 0 else 1.0),
                        "pump_vc": np.array([0.0, 0.3, 0.4, 0.5]),
                        "pump": (np.array([up] * 4), np.array([10e-6] * 4), None, None)}
        return {"r": 1000.0, "temps": temps}

    def test_worst_in_both_orders(self):
        print("worst picks: mismatch and slope take the worse temperature end in either order")
        for a, b in ((11e-6, 10.5e-6), (10.5e-6, 11e-6)):
            figs = modelfit.slope_figures(self.result(a, b))
            self.assertAlmostEqual(figs["pump_mismatch_pct"], 100 * 1e-6 / 10.5e-6, places=6)
            self.assertAlmostEqual(figs["conv_gr_min"], 0.5, places=6)
            self.assertAlmostEqual(figs["conv_gr_max"], 1.0, places=6)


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


class TcLag(unittest.TestCase):
    def test_known_lag(self):
        print("tc lag: 172.4 ps read from a loaded-ring log")
        self.assertAlmostEqual(modelfit.parse_tc("ringl_0 = 2e-10 -1e-9\nringtc_lag = 1.724e-10\n", 0.4),
                               172.4e-12, places=15)

    def test_missing_or_out_of_range_fails(self):
        for text in ("ringl_0 = 2e-10 -1e-9\n", "ringtc_lag = -3e-11\n", "ringtc_lag = 2e-9\n",
                     "ringtc_lag = 1e-10 2e-10\n", "ringtc_lag = abc\n"):
            with self.assertRaises(FitError, msg=text):
                modelfit.parse_tc(text, 0.4)

    def test_decks_count_with_the_divider(self):
        print("tc lag: the loaded-ring deck runs the divider and reads tc after a sel rise")
        cells = modelfit.subckts(modelfit.netlist_text())
        deck = modelfit.deck_ring_loaded(cells, 25.0, 0.3)
        self.assertIn("Vhold hold 0 0", deck)
        self.assertIn("v(dsel)", deck)
        self.assertIn("Vhold hold 0 {vdd}", modelfit.deck_ring(cells, 25.0, [0.3], [(0.3, 0.3)]))


class EarlyOffset(unittest.TestCase):
    def log(self, threshold, swap=None):
        lines = []
        for j, e in enumerate(modelfit.EARLY_ERRORS):
            high = e < -threshold
            if swap is not None and j == swap:
                high = not high
            lines.append(f"early_{j} = {e:.4e} {0.69 if high else 0.0001}")
        return "\n".join(lines) + "\n"

    def test_known_offsets(self):
        print("early offset: 22.5 ps and 8.5 ps recovered within half a step")
        for th in (22.5e-12, 8.5e-12):
            self.assertAlmostEqual(modelfit.parse_early(self.log(th), 0.7) * 1e12, th * 1e12, delta=1.6)

    def test_order_of_the_log_lines_does_not_matter(self):
        text = "\n".join(reversed(self.log(20e-12).splitlines()))
        self.assertAlmostEqual(modelfit.parse_early(text, 0.7) * 1e12, 20.0, delta=1.6)

    def test_sign(self):
        print("early offset: a sampler that needs fb after ref gives a negative offset")
        self.assertLess(modelfit.parse_early(self.log(-1.5e-12), 0.7), 0)

    def test_not_monotonic_fails(self):
        with self.assertRaises(FitError):
            modelfit.parse_early(self.log(20e-12, swap=2), 0.7)

    def test_no_change_or_missing_fails(self):
        with self.assertRaises(FitError):
            modelfit.parse_early(self.log(-1.0), 0.7)
        lines = self.log(20e-12).splitlines()
        with self.assertRaises(FitError):
            modelfit.parse_early("\n".join(lines[:-1]), 0.7)
        with self.assertRaises(FitError):
            modelfit.parse_early(self.log(20e-12).replace("early_3 =", "early_3 = x"), 0.7)


if __name__ == "__main__":
    unittest.main()
