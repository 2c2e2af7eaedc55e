"""Tests of the jitter estimate and the ISF extraction."""
import contextlib
import importlib.util
import io
import json
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import jitter  # noqa: E402
import measure  # noqa: E402

# the bench shares its module name with scripts/jitter.py
_SPEC = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
WHITE_FM = CASES / "jitter_white_fm"
F_OUT = 4e9
N_DIV = 16
T_OUT = 1 / F_OUT


def band_limited_white_fm(sigma_c, n_div=N_DIV, f_out=F_OUT, band=jitter.BAND):
    """Band-limited jitter of white FM with ideal realignment every n_div edges.

    Blocks of n_div edges are independent random walks from zero, so the time-averaged
    one-sided PSD of the edge times is 2 E|X(theta)|^2 / (n_div f_out), with
    E|X|^2 = sigma_c^2 sum_jl min(j, l) cos((j - l) theta) and theta = 2 pi f / f_out."""
    j = np.arange(n_div)
    weight = np.minimum.outer(j, j)
    lag = np.subtract.outer(j, j)
    f = np.linspace(band[0], band[1], 4001)
    theta = 2 * np.pi * f / f_out
    e = np.array([np.sum(weight * np.cos(lag * th)) for th in theta]) * sigma_c ** 2
    return math.sqrt(np.trapezoid(2 * e / (n_div * f_out), f))


class Integral(unittest.TestCase):
    def test_flat_phase_noise_gives_known_rms(self):
        f = np.logspace(5, 9, 801)
        level = 1e-10
        # sigma = sqrt(2 L (f2 - f1)) / (2 pi f_out) = 6.266 ps for -100 dBc/Hz over 124 MHz
        known = math.sqrt(2 * level * (125e6 - 1e6)) / (2 * math.pi * F_OUT)
        self.assertAlmostEqual(known * 1e12, 6.266, places=3)
        got = jitter.rms_jitter(f, np.full(f.size, level), F_OUT)
        self.assertAlmostEqual(got / known, 1.0, places=4)
        doubled = jitter.rms_jitter(f, np.full(f.size, 2 * level), F_OUT)
        self.assertAlmostEqual(doubled / known, math.sqrt(2), places=4)

    def test_band_edges_are_respected(self):
        f = np.logspace(5, 9, 801)
        l = np.where((f < 0.5e6) | (f > 200e6), 1e-6, 1e-10)
        self.assertAlmostEqual(jitter.rms_jitter(f, l, F_OUT) * 1e12, 6.266, places=3)

    def test_short_or_bad_spectrum_fails(self):
        f = np.logspace(6.5, 9, 100)
        with self.assertRaises(jitter.JitterError):
            jitter.rms_jitter(f, np.full(f.size, 1e-10), F_OUT)
        f = np.logspace(5, 9, 100)
        with self.assertRaises(jitter.JitterError):
            jitter.rms_jitter(f[::-1], np.full(f.size, 1e-10), F_OUT)


class WhiteFm(unittest.TestCase):
    """-95 dBc/Hz at 1 MHz of white FM at 4 GHz: sigma_c = 70 fs, sigma = 193 fs for N = 16."""

    def setUp(self):
        self.level = 10 ** -9.5
        self.sigma_c = math.sqrt(self.level * 1e6 ** 2 / F_OUT ** 3)

    def test_period_jitter_and_total(self):
        self.assertAlmostEqual(self.sigma_c * 1e15, 70.3, places=1)
        self.assertAlmostEqual(self.sigma_c * math.sqrt((N_DIV - 1) / 2) * 1e15, 192.5, places=1)

    def test_script_stays_under_the_total_and_near_the_band_value(self):
        print("\n  white FM case through the whole estimate", flush=True)
        r = jitter.estimate(WHITE_FM)
        self.assertAlmostEqual(r["sigma_c_s"] / self.sigma_c, 1.0, places=3)
        total = self.sigma_c * math.sqrt((N_DIV - 1) / 2)
        band = band_limited_white_fm(self.sigma_c)
        got = r["rj_s"]["total"]
        print(f"  band-limited {got * 1e15:.1f} fs, derived {band * 1e15:.1f} fs, total {total * 1e15:.1f} fs",
              flush=True)
        self.assertLess(got, total)
        self.assertAlmostEqual(got / band, 1.0, delta=0.03)
        # realignment holds the output well under the free ring's -95 dBc/Hz at 1 MHz
        self.assertLess(r["l_1mhz"], 10 * math.log10(self.level) - 20)

    def test_loop_adds_little_and_stays_under_the_total(self):
        rng = np.random.default_rng(3)
        sy = 2 * self.level * 1e6 ** 2 / F_OUT ** 2
        y = jitter.noise_sequence(lambda f: np.full_like(f, sy), 2 ** 20, F_OUT, rng)
        free = jitter.mdll_edges(F_OUT, N_DIV, 1e-9, y=y)
        looped = jitter.mdll_edges(F_OUT, N_DIV, 0.1, y=y)
        self.assertAlmostEqual(np.sqrt(np.mean(free ** 2)) / (self.sigma_c * math.sqrt(7.5)), 1.0, delta=0.02)
        f, l = jitter.phase_noise(looped, F_OUT)
        self.assertLess(jitter.rms_jitter(f, l, F_OUT), self.sigma_c * math.sqrt(7.5))

    def test_noise_sequence_has_its_density(self):
        rng = np.random.default_rng(5)
        x = jitter.noise_sequence(lambda f: np.full_like(f, 2e-20), 2 ** 18, 1e9, rng)
        # variance of a white sequence is S f_s / 2
        self.assertAlmostEqual(np.var(x) / (2e-20 * 1e9 / 2), 1.0, delta=0.02)


class EdgeModel(unittest.TestCase):
    def test_period_error_moves_later_edges_and_the_loop_takes_it_back(self):
        y = np.zeros(4 * N_DIV)
        y[3] = 0.01                                 # one long period in the first reference cycle
        x = jitter.mdll_edges(F_OUT, N_DIV, 0.25, y=y).reshape(4, N_DIV)
        step = 0.01 * T_OUT
        self.assertTrue(np.allclose(x[0, :4], 0.0))
        self.assertTrue(np.allclose(x[0, 4:], step))
        # the next cycle starts on the reference and runs short by g/N of the late edge
        self.assertAlmostEqual(x[1, 0], 0.0)
        self.assertAlmostEqual(x[1, 1] / (-0.25 / N_DIV * step), 1.0, places=9)
        self.assertAlmostEqual(x[2, 1] / (-0.75 * 0.25 / N_DIV * step), 1.0, places=9)

    def test_pump_charge_shortens_the_next_period(self):
        q = np.zeros(4)
        q[0] = 1e-15
        x = jitter.mdll_edges(F_OUT, N_DIV, 0.1, q=q, k_t_over_c=1e-10 / 1e-12).reshape(4, N_DIV)
        self.assertTrue(np.allclose(x[0], 0.0))
        self.assertAlmostEqual(x[1, 1] / -1e-13, 1.0, places=9)

    def test_loop_gain_and_bandwidth(self):
        loop = {"n_div": 16, "k_t_s_per_v": 0.56e-9, "icp_a": 20e-6, "c_f_f": 1.65e-12, "f_out_hz": 4e9}
        g, bw = jitter.loop_gain(loop)
        self.assertAlmostEqual(g, 16 * 0.56e-9 * 20e-6 / 1.65e-12, places=12)
        self.assertAlmostEqual(bw, -math.log(1 - g) / (2 * math.pi * 4e-9), places=3)
        loop["icp_a"] = 400e-6
        with self.assertRaises(jitter.JitterError):
            jitter.loop_gain(loop)


class Sensitivities(unittest.TestCase):
    def test_white_needs_both_h_and_noise_in_the_same_phases(self):
        p = np.arange(16) / 16
        h = np.where(p < 0.5, 2e3, 0.0)
        isf = {"x": (p, h)}
        on = {"x": (p, np.where(p < 0.5, 1e-23, 0.0))}
        off = {"x": (p, np.where(p < 0.5, 0.0, 1e-23))}
        self.assertAlmostEqual(jitter.ring_white(isf, on) / (0.5 * 4e6 * 1e-23), 1.0, delta=0.07)
        self.assertLess(jitter.ring_white(isf, off), 0.07 * 0.5 * 4e6 * 1e-23)

    def test_flicker_adds_in_amplitude_within_a_device_and_in_power_across(self):
        p = np.arange(4) / 4
        isf = {"x": (p, np.full(4, 1e3)), "y": (p, np.full(4, 1e3))}
        rows = [{"node": n, "phase": q, "device": "a", "k_a2": 1e-18} for n in "xy" for q in p]
        same = jitter.ring_flicker(isf, rows)
        rows = [{"node": n, "phase": q, "device": n, "k_a2": 1e-18} for n in "xy" for q in p]
        apart = jitter.ring_flicker(isf, rows)
        self.assertAlmostEqual(same / (2e3 * 1e-9) ** 2, 1.0, places=9)
        self.assertAlmostEqual(apart / (2 * (1e3 * 1e-9) ** 2), 1.0, places=9)

    def test_device_at_one_bias_point_has_none_at_the_others(self):
        p = np.arange(4) / 4
        isf = {"x": (p, np.full(4, 1e3))}
        rows = [{"node": "x", "phase": q, "device": "a", "k_a2": 1e-18} for q in p]
        rows.append({"node": "x", "phase": 0.5, "device": "b", "k_a2": 16e-18})
        # b: 4e-9 at one of four points, a triangle of mean 1e-9 after interpolation
        got = jitter.ring_flicker(isf, rows) - (1e3 * 1e-9) ** 2
        self.assertAlmostEqual(got / (1e3 * 1e-9) ** 2, 1.0, places=6)


class KickShifts(unittest.TestCase):
    def setUp(self):
        self.edges = 1e-9 + np.arange(60) * T_OUT / 2
        self.kicks = np.array([3.1e-9, 5.13e-9, 7.2e-9])
        self.shift = np.array([0.5e-12, -0.3e-12, 0.2e-12])   # late, early, late
        self.kicked = self.edges.copy()
        for tk, s in zip(self.kicks, self.shift):
            self.kicked[self.edges > tk + 20e-12] += s

    def test_shifts_and_signs(self):
        s, r = measure.kick_shifts(self.edges, self.kicked, self.kicks, T_OUT, 7e-12)
        self.assertTrue(np.allclose(s, self.shift, atol=1e-18))
        self.assertTrue(np.allclose(r, 0.0, atol=1e-18))
        h = s / 0.1e-15
        self.assertGreater(h[0], 0)
        self.assertLess(h[1], 0)
        self.assertAlmostEqual(h[0], 5e3, places=6)

    def test_swapped_runs_give_the_opposite_sign(self):
        s, _ = measure.kick_shifts(self.kicked, self.edges, self.kicks, T_OUT, 7e-12)
        self.assertTrue(np.allclose(s, -self.shift, atol=1e-18))

    def test_unsettled_kick_shows_a_residual(self):
        late = self.kicked.copy()
        late[np.argmin(np.abs(self.edges - 5.0e-9))] += 0.1e-12
        _, r = measure.kick_shifts(self.edges, late, self.kicks, T_OUT, 7e-12)
        self.assertGreater(abs(r[0]), 0.05e-12)

    def test_phases(self):
        rises = self.edges[::2]
        p = measure.kick_phases(rises, [rises[4] + 0.25 * T_OUT, rises[7] + 0.9 * T_OUT], T_OUT)
        self.assertTrue(np.allclose(p, [0.25, 0.9]))

    def test_missing_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.kick_shifts(self.edges, self.kicked, [0.5e-9], T_OUT, 7e-12)
        with self.assertRaises(measure.MeasureError):
            measure.kick_shifts(self.edges, self.kicked[:10], self.kicks, T_OUT, 7e-12)
        with self.assertRaises(measure.MeasureError):
            measure.kick_phases(self.edges, [0.5e-9], T_OUT)


def write_raw(path, vectors):
    """A binary rawfile of real vectors, as ngspice writes a noise plot."""
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage" for j, n in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


class NoiseFiles(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.f = np.logspace(3, np.log10(4e9), 34)
        white, k = 2e-23, 4e-18
        self.white, self.k = white, k
        # two devices: a's white and flicker, b's white; the components carry suffixes
        a = np.sqrt(white / 2 + k / self.f)
        b = np.sqrt(white / 2 * np.ones_like(self.f))
        write_raw(self.tmp / "n.raw", {
            "frequency": self.f, "inoise_spectrum": 10 * a, "onoise_n.xv.na": a,
            "onoise_n.xv.na_1overf": np.sqrt(k / self.f), "onoise_n.xv.na_id": np.sqrt(white / 2 * np.ones_like(self.f)),
            "onoise_n.x1.nb": b, "onoise_spectrum": np.sqrt(a ** 2 + b ** 2)})

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_device_totals_without_components(self):
        f, s = bench.noise_total(self.tmp / "n.raw", "n.xv.")
        self.assertTrue(np.allclose(s, self.white / 2 + self.k / f, rtol=1e-12))
        _, s = bench.noise_total(self.tmp / "n.raw")
        self.assertTrue(np.allclose(s, self.white + self.k / f, rtol=1e-12))
        with self.assertRaises(bench.spice.SpiceError):
            bench.noise_total(self.tmp / "n.raw", "n.xq.")

    def test_flicker_and_white_level(self):
        parts = bench.flicker_parts(self.tmp / "n.raw")
        self.assertEqual(list(parts), ["n.xv.na"])
        k = float(np.interp(1e6, self.f, parts["n.xv.na"])) * 1e6
        self.assertAlmostEqual(k / self.k, 1.0, delta=0.05)
        f, total = bench.noise_total(self.tmp / "n.raw")
        self.assertAlmostEqual(bench.white_level(f, total, self.k, 4e9) / self.white, 1.0, places=9)
        # leaving the flicker in reads high
        self.assertGreater(bench.white_level(f, total, 0.0, 4e9), self.white)
        with self.assertRaises(bench.spice.SpiceError):
            bench.white_level(f[:10], total[:10], self.k, 4e9)

    def test_missing_or_cut_raw_fails(self):
        with self.assertRaises((OSError, bench.spice.SpiceError)):
            bench.noise_total(self.tmp / "none.raw")
        data = (self.tmp / "n.raw").read_bytes()
        (self.tmp / "cut.raw").write_bytes(data[:-96])
        with self.assertRaises(bench.spice.SpiceError):
            bench.noise_total(self.tmp / "cut.raw")


class Inputs(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.run = self.tmp / "run"
        shutil.copytree(WHITE_FM, self.run)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def quiet_main(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return jitter.main([str(self.run), "--edges", str(2 ** 16)])

    def test_case_runs(self):
        self.assertEqual(self.quiet_main(), 0)

    def test_missing_file_fails(self):
        (self.run / "pump.csv").unlink()
        with self.assertRaises(jitter.JitterError):
            jitter.estimate(self.run, 2 ** 16)
        self.assertNotEqual(self.quiet_main(), 0)

    def test_garbled_number_fails(self):
        shutil.copy(CASES / "jitter_garbled_isf.csv", self.run / "isf.csv")
        with self.assertRaises(jitter.JitterError):
            jitter.estimate(self.run, 2 ** 16)
        self.assertNotEqual(self.quiet_main(), 0)

    def test_wrong_columns_fail(self):
        (self.run / "converter.csv").write_text("f_hz,s\n1e3,0\n")
        self.assertNotEqual(self.quiet_main(), 0)

    def test_bad_loop_file_fails(self):
        data = json.loads((self.run / "loop.json").read_text())
        del data["t_on_s"]
        (self.run / "loop.json").write_text(json.dumps(data))
        self.assertNotEqual(self.quiet_main(), 0)
        (self.run / "loop.json").write_text("{ f_out_hz")
        self.assertNotEqual(self.quiet_main(), 0)


if __name__ == "__main__":
    unittest.main()
