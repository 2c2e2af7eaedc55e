"""Tests of the loop measurements."""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_OUT = 4e9
T_OUT = 1 / F_OUT
N_DIV = 16


def load(name):
    data = np.loadtxt(CASES / name, delimiter=",", comments="#")
    return data[:, 0], data[:, 1]


def sawtooth_edges(step, cycles=64, f_out=F_OUT):
    """Output edges of an MDLL whose injected edge jumps back by `step` each reference cycle."""
    n = np.arange(cycles * N_DIV)
    ramp = step * ((n % N_DIV) / N_DIV - 0.5)
    return 1e-9 + n / f_out + ramp


class Crossings(unittest.TestCase):
    def test_square_wave(self):
        print("crossings of the 1 GHz square wave case")
        t, v = load("measure_square.csv")
        rise = measure.crossings(t, v, 0.35, rising=True)
        fall = measure.crossings(t, v, 0.35, rising=False)
        np.testing.assert_allclose(rise, [0.25e-9, 1.25e-9, 2.25e-9], atol=0.05e-12)
        np.testing.assert_allclose(fall, [0.75e-9, 1.75e-9, 2.75e-9], atol=0.05e-12)

    def test_swapped_edge_caught(self):
        print("a falling edge taken for a rising one moves every crossing by half a period")
        t, v = load("measure_square.csv")
        fall = measure.crossings(t, v, 0.35, rising=False)
        self.assertFalse(np.allclose(fall, [0.25e-9, 1.25e-9, 2.25e-9], atol=1e-12))

    def test_error_sign(self):
        print("timing error: ring late is positive, ring early negative")
        ref = np.array([1e-9, 5e-9, 9e-9])
        late = measure.edge_errors(ref, ref + 12e-12, T_OUT)
        early = measure.edge_errors(ref, ref - 7e-12, T_OUT)
        np.testing.assert_allclose(late, 12e-12, atol=1e-16)
        np.testing.assert_allclose(early, -7e-12, atol=1e-16)
        swapped = measure.edge_errors(ref + 12e-12, ref, T_OUT)
        np.testing.assert_allclose(swapped, -12e-12, atol=1e-16)

    def test_garbled_input_fails(self):
        print("a garbled waveform (time running backwards, NaN) fails")
        t, v = load("measure_garbled.csv")
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t, v, 0.35)

    def test_missing_input_fails(self):
        print("a missing case file or an empty waveform fails")
        with self.assertRaises(OSError):
            load("measure_missing.csv")
        with self.assertRaises(measure.MeasureError):
            measure.crossings([], [], 0.35)


class Spur(unittest.TestCase):
    def test_sawtooth_known_answer(self):
        print("spur of a 12.9 ps sawtooth at 4 GHz: -25.8 dBc")
        spur, f = measure.spur_dbc(sawtooth_edges(12.9e-12), N_DIV, 64)
        self.assertAlmostEqual(measure.sawtooth_spur_dbc(F_OUT, 12.9e-12), -25.8, delta=0.1)
        self.assertAlmostEqual(spur, -25.8, delta=0.15)
        self.assertAlmostEqual(f, F_OUT, delta=1e5)

    def test_factor_of_two_caught(self):
        print("twice the sawtooth reads 6 dB higher, half of it 6 dB lower")
        base, _ = measure.spur_dbc(sawtooth_edges(12.9e-12), N_DIV, 64)
        double, _ = measure.spur_dbc(sawtooth_edges(25.8e-12), N_DIV, 64)
        half, _ = measure.spur_dbc(sawtooth_edges(6.45e-12), N_DIV, 64)
        self.assertAlmostEqual(double - base, 6.02, delta=0.1)
        self.assertAlmostEqual(base - half, 6.02, delta=0.1)

    def test_too_few_cycles_fail(self):
        print("40 reference cycles of edges where 64 are asked fail, and so does an odd count")
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(sawtooth_edges(12.9e-12, cycles=40), N_DIV, 64)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(sawtooth_edges(12.9e-12, cycles=15), N_DIV, 15)

    def test_sixteen_cycles(self):
        print("spur of a 5 ps sawtooth over 16 reference cycles: -33.96 dBc")
        spur, _ = measure.spur_dbc(sawtooth_edges(5e-12, cycles=16), N_DIV, 16)
        self.assertAlmostEqual(spur, -33.96, delta=0.05)

    def test_missing_edge_fails(self):
        print("a sawtooth with one edge missing fails, also when an edge at the end restores the count")
        edges = sawtooth_edges(5e-12, cycles=17)
        cut = np.delete(edges[:16 * N_DIV], 100)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(cut, N_DIV, 16)
        padded = np.delete(edges[:16 * N_DIV + 1], 100)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(padded, N_DIV, 16)
        with self.assertRaises(measure.MeasureError):
            measure.half_spur_dbc(padded, N_DIV, 16)

    def test_extra_edge_fails(self):
        print("a sawtooth with one extra edge fails, also when the first edge is dropped for it")
        edges = sawtooth_edges(5e-12, cycles=16)
        extra = np.insert(edges, 100, 0.5 * (edges[99] + edges[100]))
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(extra, N_DIV, 16)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(extra[1:], N_DIV, 16)
        late = np.insert(edges, 100, edges[99] + 0.9 * T_OUT)[1:]
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(late, N_DIV, 16)

    def test_half_reference_sideband(self):
        print("a 2 ps tone alternating from one reference cycle to the next: -32.0 dBc at f_ref/2")
        n = np.arange(16 * N_DIV)
        tone = 1e-9 + n / F_OUT + 2e-12 * np.cos(math.pi * n / N_DIV)
        expect = 20 * math.log10(math.pi * 2e-12 * F_OUT)
        self.assertAlmostEqual(expect, -32.0, delta=0.01)
        self.assertAlmostEqual(measure.half_spur_dbc(tone, N_DIV, 16), expect, delta=0.02)
        self.assertLess(measure.spur_dbc(tone, N_DIV, 16)[0], -80)
        double = 1e-9 + n / F_OUT + 4e-12 * np.cos(math.pi * n / N_DIV + 0.7)
        self.assertAlmostEqual(measure.half_spur_dbc(double, N_DIV, 16), expect + 6.02, delta=0.05)

    def test_half_sideband_of_alternating_steps(self):
        print("injected steps alternating 4.0 and 6.2 ps: the same f_ref/2 sideband in either order,"
              " 6 dB more for twice the difference, none for equal steps")
        def steps_edges(steps):
            gaps = []
            for step in steps:
                gaps += [T_OUT + step / N_DIV] * (N_DIV - 1) + [T_OUT + step / N_DIV - step]
            return 1e-9 + np.concatenate([[0.0], np.cumsum(gaps[:-1])])
        one = measure.half_spur_dbc(steps_edges([4.0e-12, 6.2e-12] * 8), N_DIV, 16)
        other = measure.half_spur_dbc(steps_edges([6.2e-12, 4.0e-12] * 8), N_DIV, 16)
        even = measure.half_spur_dbc(steps_edges([5.1e-12] * 16), N_DIV, 16)
        wide = measure.half_spur_dbc(steps_edges([2.9e-12, 7.3e-12] * 8), N_DIV, 16)
        self.assertAlmostEqual(one, other, delta=0.3)
        self.assertAlmostEqual(wide - one, 6.02, delta=0.3)
        self.assertLess(even, one - 20)

    def test_injected_displacement(self):
        print("injected edge displacement of the sawtooth equals its step, with its sign")
        edges = sawtooth_edges(12.9e-12)
        refs = edges[N_DIV::N_DIV] - 1e-12
        disp = measure.injected_displacement(edges, refs, N_DIV)
        self.assertEqual(disp.size, 63)
        np.testing.assert_allclose(disp, 12.9e-12, atol=0.01e-12)
        early = measure.injected_displacement(sawtooth_edges(-5e-12), refs, N_DIV)
        np.testing.assert_allclose(early, -5e-12, atol=0.01e-12)


    def test_spur_parts(self):
        print("the sawtooth's spur goes with its injected edge; a free-cycle triangle stays")
        edges = sawtooth_edges(12.9e-12)
        refs = edges[N_DIV::N_DIV] - 1e-12
        rest, _ = measure.spur_dbc(measure.without_injection(edges, refs, N_DIV), N_DIV, 64)
        self.assertLess(rest, -80)
        n = np.arange(64 * N_DIV)
        # free periods 2.4 ps longer with ref high (first half of each reference cycle)
        gaps = np.where((n % N_DIV) < N_DIV // 2, T_OUT + 1.2e-12, T_OUT - 1.2e-12)
        tri = 1e-9 + np.concatenate([[0.0], np.cumsum(gaps[:-1])])
        refs = tri[N_DIV::N_DIV] - 1e-12
        full, _ = measure.spur_dbc(tri, N_DIV, 64)
        left, _ = measure.spur_dbc(measure.without_injection(tri, refs, N_DIV), N_DIV, 64)
        self.assertGreater(full, -30)
        self.assertAlmostEqual(left, full, delta=1.0)


class Settling(unittest.TestCase):
    def test_decaying_alternation(self):
        print("a 12 ps decay (tau 6 cycles) under a +-1 ps alternation settles at cycle 23")
        n = np.arange(100)
        e = -5e-12 + 12e-12 * np.exp(-n / 6.0) + 1e-12 * (-1.0) ** n
        self.assertEqual(measure.settling_point(e, 16, 0.25e-12), 23)
        self.assertEqual(measure.settling_point(-e, 16, 0.25e-12), 23)
        slow = -5e-12 + 12e-12 * np.exp(-n / 12.0) + 1e-12 * (-1.0) ** n
        self.assertEqual(measure.settling_point(slow, 16, 0.25e-12), 46)

    def test_never_settles_fails(self):
        print("an error still drifting 0.1 ps a cycle never settles and fails")
        n = np.arange(80)
        with self.assertRaises(measure.MeasureError):
            measure.settling_point(-5e-12 + 0.1e-12 * n, 16, 0.25e-12)
        grow = -5e-12 + 0.2e-12 * np.exp(n / 10.0) * (-1.0) ** n
        with self.assertRaises(measure.MeasureError):
            measure.settling_point(grow, 16, 0.25e-12)

    def test_garbled_window_fails(self):
        print("a missing ring edge in the final window, or an odd window, fails")
        e = np.full(64, -4e-12)
        e[60] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.settling_point(e, 16, 0.25e-12)
        with self.assertRaises(measure.MeasureError):
            measure.settling_point(np.full(64, -4e-12), 15, 0.25e-12)
        with self.assertRaises(measure.MeasureError):
            measure.settling_point(np.full(10, -4e-12), 16, 0.25e-12)


class Preset(unittest.TestCase):
    def test_steady_read_known_answer(self):
        print("a free period settling by halves from 0.64 ps is read once two cycles agree within 0.012 ps")
        per = 250e-12 + 0.64e-12 * 0.5 ** np.arange(10)
        self.assertEqual(measure.steady_read(per, 0.012e-12, 2), 6)
        self.assertEqual(measure.steady_read(500e-12 - per, 0.012e-12, 2), 6)
        self.assertEqual(measure.steady_read(per, 0.024e-12, 2), 5)
        self.assertEqual(measure.steady_read(per, 0.012e-12, 3), 8)

    def test_steady_read_never(self):
        print("an alternating period never agrees, and says so by returning no index")
        per = 250e-12 + 0.05e-12 * (-1.0) ** np.arange(6)
        self.assertIsNone(measure.steady_read(per, 0.02e-12, 2))

    def test_steady_read_garbled_fails(self):
        print("a NaN period, too few cycles or a count of one fails")
        with self.assertRaises(measure.MeasureError):
            measure.steady_read([250e-12, np.nan, 250e-12], 0.02e-12, 2)
        with self.assertRaises(measure.MeasureError):
            measure.steady_read([250e-12], 0.02e-12, 2)
        with self.assertRaises(measure.MeasureError):
            measure.steady_read([250e-12, 250e-12], 0.02e-12, 1)

    def test_cycle_charge_known_answer(self):
        print("pulses of 30 uA for 5 ps and -20 uA for 3 ps each cycle give +150 aC and -60 aC")
        t = np.arange(0, 16e-9, 0.1e-12)
        edges = 2e-9 + 4e-9 * np.arange(3)
        i = np.zeros_like(t)
        for r in edges:
            i[(t >= r) & (t < r + 5e-12)] = 30e-6
        q = measure.cycle_charge(t, i, edges, 4e-9)
        np.testing.assert_allclose(q, 150e-18, rtol=0.03)
        sink = np.zeros_like(t)
        for r in edges:
            sink[(t >= r - 2e-12) & (t < r + 1e-12)] = -20e-6
        np.testing.assert_allclose(measure.cycle_charge(t, sink, edges, 4e-9), -60e-18, rtol=0.05)
        np.testing.assert_allclose(measure.cycle_charge(t, i + sink, edges, 4e-9), 90e-18, rtol=0.05)

    def test_cycle_charge_garbled_fails(self):
        print("a cycle outside the waveform, or a NaN current, fails")
        t = np.arange(0, 8e-9, 1e-12)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_charge(t, np.zeros_like(t), [1e-9], 4e-9)
        bad = np.zeros_like(t)
        bad[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.cycle_charge(t, bad, [4e-9], 4e-9)

    def test_balance_known_answer(self):
        print("a pump of 15 aC/ps with zero net charge at +4.5 ps: the balance reads +4.5 ps in any order")
        err = np.array([-3.5e-12, 4.5e-12 - 2e-12, 12.5e-12])
        q = 15e-6 * (err - 4.5e-12)
        self.assertAlmostEqual(measure.balance_error(err, q) * 1e12, 4.5, delta=1e-6)
        self.assertAlmostEqual(measure.balance_error(err[::-1], q[::-1]) * 1e12, 4.5, delta=1e-6)
        self.assertAlmostEqual(measure.balance_error(err[[1, 0, 2]], q[[1, 0, 2]]) * 1e12, 4.5, delta=1e-6)

    def test_balance_bracketing_pair(self):
        print("a kink in the pump's slope outside the bracketing pair leaves the balance unmoved")
        err = np.array([-8e-12, 0.0, 8e-12])
        q = 12e-6 * (err - 2e-12)
        q[0] = 24e-6 * (err[0] - 2e-12)
        self.assertAlmostEqual(measure.balance_error(err, q) * 1e12, 2.0, delta=1e-6)
        q = 12e-6 * (err + 2e-12)
        q[2] = 24e-6 * (err[2] + 2e-12)
        self.assertAlmostEqual(measure.balance_error(err, q) * 1e12, -2.0, delta=1e-6)

    def test_balance_swapped_sign_fails(self):
        print("a charge that falls with the error (the pump's sign swapped) fails")
        err = np.array([-4e-12, 4e-12])
        with self.assertRaises(measure.MeasureError):
            measure.balance_error(err, -15e-6 * err)

    def test_balance_garbled_fails(self):
        print("one point, a NaN, or a zero far outside the points fails")
        with self.assertRaises(measure.MeasureError):
            measure.balance_error([1e-12], [1e-17])
        with self.assertRaises(measure.MeasureError):
            measure.balance_error([1e-12, np.nan], [1e-17, 2e-17])
        with self.assertRaises(measure.MeasureError):
            measure.balance_error([-4e-12, 4e-12], [100e-18, 101e-18])

    def test_loop_gain(self):
        print("g from the decay: tau 10.5 cycles gives 0.0909, tau 5.25 gives 0.1737")
        self.assertAlmostEqual(measure.loop_gain(10.5), 0.09086, delta=1e-4)
        self.assertAlmostEqual(measure.loop_gain(5.25), 0.17342, delta=1e-4)
        with self.assertRaises(measure.MeasureError):
            measure.loop_gain(-10.5)
        with self.assertRaises(measure.MeasureError):
            measure.loop_gain(float("nan"))


class Lock(unittest.TestCase):
    def test_just_inside_and_outside(self):
        print("lock decision: 62.4 ps locks, 62.6 ps does not (T_out/4 = 62.5 ps)")
        n = 64
        quiet, high = np.zeros(n, bool), np.ones(n, bool)
        inside = np.full(n, 1e-12)
        inside[30] = -62.4e-12
        outside = inside.copy()
        outside[30] = -62.6e-12
        self.assertEqual(measure.lock_decision(inside, quiet, high, T_OUT), 1)
        self.assertEqual(measure.lock_decision(outside, quiet, high, T_OUT), 0)
        outside[30] = 62.6e-12
        self.assertEqual(measure.lock_decision(outside, quiet, high, T_OUT), 0)

    def test_lock_err_pulse_and_flag(self):
        print("one lock_err cycle, or the locked flag low once, means no lock")
        n = 64
        err = np.zeros(n)
        pulse = np.zeros(n, bool)
        pulse[17] = True
        self.assertEqual(measure.lock_decision(err, pulse, np.ones(n, bool), T_OUT), 0)
        flag = np.ones(n, bool)
        flag[63] = False
        self.assertEqual(measure.lock_decision(err, np.zeros(n, bool), flag, T_OUT), 0)

    def test_flag_rises_and_stays(self):
        print("the flag may rise inside the span, but must not fall again and must rise")
        n = 64
        err, quiet = np.zeros(n), np.zeros(n, bool)
        rises = np.arange(n) >= 12
        self.assertEqual(measure.lock_decision(err, quiet, rises, T_OUT), 1)
        self.assertEqual(measure.lock_decision(err, quiet, np.zeros(n, bool), T_OUT), 0)
        drops = rises.copy()
        drops[40] = False
        self.assertEqual(measure.lock_decision(err, quiet, drops, T_OUT), 0)

    def test_missing_cycles_fail(self):
        print("judged cycles of unequal length fail; a missing ring edge means no lock")
        with self.assertRaises(measure.MeasureError):
            measure.lock_decision(np.zeros(64), np.zeros(63, bool), np.ones(64, bool), T_OUT)
        err = np.zeros(64)
        err[5] = np.nan
        self.assertEqual(measure.lock_decision(err, np.zeros(64, bool), np.ones(64, bool), T_OUT), 0)


class Decay(unittest.TestCase):
    def test_known_tau(self):
        print("decay fit recovers tau = 12.5 cycles and the settled value")
        n = np.arange(64)
        e = -1.5e-12 + 10e-12 * np.exp(-n / 12.5)
        tau, inf, amp = measure.decay_fit(e)
        self.assertAlmostEqual(tau, 12.5, delta=0.05)
        self.assertAlmostEqual(inf, -1.5e-12, delta=0.01e-12)
        self.assertAlmostEqual(amp, 10e-12, delta=0.05e-12)

    def test_negative_step(self):
        print("a negative step decays with the same tau")
        n = np.arange(64)
        tau, _, amp = measure.decay_fit(2e-12 - 8e-12 * np.exp(-n / 5.0))
        self.assertAlmostEqual(tau, 5.0, delta=0.05)
        self.assertLess(amp, 0)

    def test_growth_caught(self):
        print("a growing error is no decay and fails")
        n = np.arange(64)
        with self.assertRaises(measure.MeasureError):
            measure.decay_fit(1e-12 * np.exp(n / 20.0))

    def test_wrong_sign_caught(self):
        print("a period step must make the ring early: a late first error fails")
        n = np.arange(48)
        early = -10e-12 * np.exp(-n / 16.0)
        self.assertAlmostEqual(measure.decay_fit(early, sign=-1)[0], 16.0, delta=0.05)
        with self.assertRaises(measure.MeasureError):
            measure.decay_fit(-early, sign=-1)

    def test_decay_under_alternation(self):
        print("a decay under a +-3 ps cycle-to-cycle alternation still gives tau = 8 cycles")
        n = np.arange(35)
        alt = 3e-12 * (-1.0) ** n
        e = -7e-12 - 10e-12 * np.exp(-n / 8.0) + alt
        tau, inf, amp = measure.decay_fit(e, sign=-1)
        self.assertAlmostEqual(tau, 8.0, delta=0.05)
        self.assertAlmostEqual(inf, -7e-12, delta=0.05e-12)
        self.assertAlmostEqual(amp, -10e-12, delta=0.05e-12)

    def test_alternation_alone_fails(self):
        print("an alternation with no step is no decay and fails")
        n = np.arange(35)
        with self.assertRaises(measure.MeasureError):
            measure.decay_fit(-7e-12 + 3e-12 * (-1.0) ** n + 0.2e-12 * np.sin(n), sign=-1)

    def test_settled_change_and_excursion(self):
        print("settled change and excursion keep their sign")
        v = np.concatenate([np.full(10, 0.400), 0.4012 - 0.0012 * np.exp(-np.arange(60) / 8)])
        self.assertAlmostEqual(measure.settled_change(v, 10), 1.2e-3, delta=0.01e-3)
        w = np.concatenate([np.full(10, 0.4), [0.4, -0.0003 + 0.4, 0.4 - 0.0002, 0.4]])
        self.assertAlmostEqual(measure.excursion(w, 10), -0.3e-3, delta=1e-9)

    def test_settled_holds_a_short_wandering_fit(self):
        print("with the level ahead of the step, 27 wandering cycles give tau = 8.5, not twice it")
        n = np.arange(27)
        wander = 0.4e-12 * np.sin(2.3 * n + 0.7)
        e = 2.75e-12 - 10e-12 * np.exp(-n / 8.5) + wander
        tau, inf, amp = measure.decay_fit(e, sign=-1, settled=2.75e-12)
        self.assertAlmostEqual(tau, 8.5, delta=0.5)
        self.assertEqual(inf, 2.75e-12)
        slow = 2.75e-12 - 10e-12 * np.exp(-n / 17.0) + wander
        self.assertAlmostEqual(measure.decay_fit(slow, sign=-1, settled=2.75e-12)[0], 17.0, delta=1.0)

    def test_settled_level_not_reached_fails(self):
        print("a sequence that stays off the given level is no decay toward it and fails")
        n = np.arange(27)
        for offset in (5e-12, -5e-12):
            flat = 2.75e-12 + offset + 0.4e-12 * np.sin(2.3 * n)
            with self.assertRaises(measure.MeasureError):
                measure.decay_fit(flat, sign=-1, settled=2.75e-12)

    def test_settled_garbled_fails(self):
        print("a settled value that is not a number fails")
        n = np.arange(27)
        with self.assertRaises(measure.MeasureError):
            measure.decay_fit(2e-12 - 8e-12 * np.exp(-n / 5.0), settled=float("nan"))

    def test_too_short_fails(self):
        print("a decay of three cycles fails")
        with self.assertRaises(measure.MeasureError):
            measure.decay_fit([1.0, 0.5, 0.25])


class ModelError(unittest.TestCase):
    def test_largest_part_both_orders(self):
        print("model error picks the largest of three unequal parts, in both orders")
        x = {"a": 10.0, "b": 1.0e-3, "c": -2.0e-4}
        m1 = {"a": 11.0, "b": 1.05e-3, "c": -2.5e-4}       # 10 %, 5 %, 25 %
        worst, part, _ = measure.model_error(x, m1)
        self.assertAlmostEqual(worst, 25.0, delta=1e-9)
        self.assertEqual(part, "c")
        m2 = {"a": 13.0, "b": 1.05e-3, "c": -2.2e-4}       # 30 %, 5 %, 10 %
        worst, part, _ = measure.model_error(x, m2)
        self.assertAlmostEqual(worst, 30.0, delta=1e-9)
        self.assertEqual(part, "a")
        x2 = dict(reversed(list(x.items())))
        self.assertEqual(measure.model_error(x2, m2)[1], "a")
        self.assertEqual(measure.model_error(x2, m1)[1], "c")

    def test_missing_part_fails(self):
        print("a missing or unusable part fails")
        with self.assertRaises(measure.MeasureError):
            measure.model_error({"a": 1.0, "b": 2.0}, {"a": 1.0})
        with self.assertRaises(measure.MeasureError):
            measure.model_error({"a": 0.0}, {"a": 1.0})
        with self.assertRaises(measure.MeasureError):
            measure.model_error({"a": 1.0}, {"a": math.nan})


if __name__ == "__main__":
    unittest.main()
