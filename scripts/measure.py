"""Loop measurements: edges, timing error, spur, settling, balance, lock decision, decay fit, model error, kicks."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("need a time series of at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time is not finite and non-decreasing")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasureError(f"waveform has {v.size} points against {t.size} times")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds NaN or inf")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = _series(t, v)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def edge_errors(ref_edges, ring_edges, t_out):
    """Ring edge nearest each reference edge, minus the reference edge (positive: ring late).

    A reference edge with no ring edge within half an output period gets NaN."""
    ref_edges = _series(ref_edges) if np.size(ref_edges) > 1 else np.asarray(ref_edges, float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size == 0:
        raise MeasureError("no ring edges")
    err = np.full(ref_edges.size, np.nan)
    for i, r in enumerate(ref_edges):
        j = np.searchsorted(ring_edges, r)
        near = ring_edges[max(j - 1, 0):j + 1]
        d = near - r
        k = np.argmin(np.abs(d))
        if abs(d[k]) < t_out / 2:
            err[i] = d[k]
    return err


def injected_displacement(edges, ref_edges, n_div, offset=0.0):
    """How much shorter the injected interval is than the free ones, each reference cycle.

    The injected interval is the one between consecutive edges that holds
    ref + offset; the free ones are the n_div - 1 intervals before it. Positive:
    the injected edge came early against the ring's own (ring slow, late)."""
    edges = _series(edges)
    gaps = np.diff(edges)
    disp = []
    for r in np.asarray(ref_edges, float) + offset:
        i = np.searchsorted(edges, r) - 1          # interval edges[i] .. edges[i+1]
        if i < n_div - 1 or i + 1 >= edges.size:
            continue
        free = gaps[i - n_div + 1:i]
        disp.append(free.mean() - gaps[i])
    if not disp:
        raise MeasureError("no reference cycle with a full set of edges")
    return np.array(disp)


def without_injection(edges, ref_edges, n_div, offset=0.0):
    """The edges rebuilt with each injected interval set to the mean of its free ones.

    What is left of the spur then comes from the free cycles alone (their
    dependence on the reference level, for one)."""
    edges = _series(edges)
    gaps = np.diff(edges)
    fixed = gaps.copy()
    count = 0
    for r in np.asarray(ref_edges, float) + offset:
        i = np.searchsorted(edges, r) - 1
        if i < n_div - 1 or i + 1 >= edges.size:
            continue
        fixed[i] = gaps[i - n_div + 1:i].mean()
        count += 1
    if count == 0:
        raise MeasureError("no reference cycle with a full set of edges")
    return edges[0] + np.concatenate([[0.0], np.cumsum(fixed)])


def _edge_spectrum(edges, n_div, cycles):
    """Phase spectrum of exactly cycles * n_div output edges against their own straight line.

    Every interval must lie within 35 % of the fitted period: a missing edge
    doubles one, an extra edge splits one, and either would otherwise pass as
    a large spur."""
    edges = _series(edges)
    need = cycles * n_div
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"{cycles} reference cycles: an even number of at least 2 is needed")
    if edges.size != need:
        raise MeasureError(f"{edges.size} output edges where {cycles} reference cycles hold {need}")
    n = np.arange(edges.size)
    period, start = np.polyfit(n, edges, 1)
    if not period > 0:
        raise MeasureError("output edges do not advance")
    gaps = np.diff(edges)
    bad = np.where(np.abs(gaps - period) > 0.35 * period)[0]
    if bad.size:
        i = int(bad[0])
        kind = "missing" if gaps[i] > period else "extra"
        raise MeasureError(f"an edge is {kind} near edge {i}: interval {gaps[i] * 1e12:.1f} ps "
                           f"against a period of {period * 1e12:.1f} ps")
    phase = 2 * math.pi * (edges - (start + period * n)) / period
    return np.abs(np.fft.rfft(phase)) / edges.size, period


def spur_dbc(edges, n_div, cycles):
    """Sideband at the reference offset, from output edge times, and the output frequency.

    The edges' phase against their own straight line is transformed over a
    whole number of reference cycles; the bin at one reference frequency gives
    the sideband of a narrow-band phase modulation, |X|/N of the phase in
    radians."""
    spec, period = _edge_spectrum(edges, n_div, cycles)
    return 20 * math.log10(max(spec[cycles], 1e-15)), 1.0 / period


def half_spur_dbc(edges, n_div, cycles):
    """Sideband at half the reference offset: what an error alternating cycle to cycle leaves."""
    spec, _ = _edge_spectrum(edges, n_div, cycles)
    return 20 * math.log10(max(spec[cycles // 2], 1e-15))


def sawtooth_spur_dbc(f_out, step):
    """Sideband of a phase sawtooth with the given step each reference cycle."""
    return 20 * math.log10(abs(f_out * step))


def settling_point(err, final_cycles, tol):
    """First cycle from which the mean error of every two neighbouring cycles stays within
    tol of the final value, the mean of the last final_cycles (an even number).

    Means of neighbours drop an alternation from cycle to cycle. A sequence
    whose last pair is still outside tol never settled, and fails."""
    e = np.asarray(err, dtype=float)
    if final_cycles < 2 or final_cycles % 2 or e.size < final_cycles:
        raise MeasureError(f"settling needs an even final window of at least 2 cycles within "
                           f"{e.size} cycles (asked {final_cycles})")
    final = e[-final_cycles:]
    if not np.all(np.isfinite(final)):
        raise MeasureError("the final window holds a cycle with no ring edge")
    pairs = 0.5 * (e[:-1] + e[1:])
    inside = np.abs(pairs - final.mean()) <= tol
    if not inside[-1]:
        raise MeasureError(f"the error never settles: the last two cycles' mean lies "
                           f"{abs(pairs[-1] - final.mean()) * 1e12:.2f} ps from the final value")
    outside = np.where(~inside)[0]
    return int(outside[-1] + 1) if outside.size else 0


def steady_read(values, tol, count=2):
    """Index of the first value that closes `count` successive values within tol of each other.

    Returns None when no such run occurs. Preset levels are read only from that
    index on, so that a level still settling from its step is never read."""
    v = np.asarray(values, dtype=float)
    if count < 2 or v.ndim != 1 or v.size < count:
        raise MeasureError(f"steady read needs at least {max(count, 2)} values (got {v.size})")
    if not np.all(np.isfinite(v)):
        raise MeasureError("steady read: a value is not a number")
    if not tol > 0:
        raise MeasureError("steady read: the tolerance must be positive")
    for i in range(count - 1, v.size):
        run = v[i - count + 1:i + 1]
        if run.max() - run.min() <= tol:
            return i
    return None


def cycle_charge(t, i, edges, period):
    """Charge of a current over each cycle, from half a period before each edge to half after.

    Positive current flows into the held node's source, so a positive charge is
    what the pump would have put onto the filter capacitor."""
    t, i = _series(t, i)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("cycle charge needs finite edge times")
    lo, hi = edges - period / 2, edges + period / 2
    if lo.min() < t[0] or hi.max() > t[-1]:
        raise MeasureError("a cycle of the charge lies outside the waveform")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.interp(hi, t, q) - np.interp(lo, t, q)


def balance_error(err, charge):
    """Timing error at zero net charge a cycle, between the two neighbouring points that bracket it.

    Points are sorted by error; the charge must rise with the error (a late
    ring makes the pump raise vc). Outside the points the end pair is extended
    by at most one spacing, and further fails."""
    e = np.asarray(err, dtype=float)
    q = np.asarray(charge, dtype=float)
    if e.ndim != 1 or e.size < 2 or e.shape != q.shape:
        raise MeasureError("balance needs two or more (error, charge) pairs of equal length")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise MeasureError("balance: an error or a charge is not a number")
    order = np.argsort(e)
    e, q = e[order], q[order]
    if np.any(np.diff(e) <= 0):
        raise MeasureError("balance: two points share one error")
    if np.any(np.diff(q) <= 0):
        raise MeasureError("balance: the charge does not rise with the error (pump sign)")
    k = int(np.clip(np.searchsorted(q, 0.0) - 1, 0, e.size - 2))
    zero = e[k] - q[k] * (e[k + 1] - e[k]) / (q[k + 1] - q[k])
    reach = e[1] - e[0], e[-1] - e[-2]
    if zero < e[0] - reach[0] or zero > e[-1] + reach[1]:
        raise MeasureError(f"balance: zero charge at {zero * 1e12:.2f} ps lies too far outside the "
                           f"points ({e[0] * 1e12:.2f} to {e[-1] * 1e12:.2f} ps)")
    return float(zero)


def loop_gain(tau_cycles):
    """Loop gain g of a first-order sampled loop whose error decays with tau cycles."""
    tau = float(tau_cycles)
    if not (math.isfinite(tau) and tau > 0):
        raise MeasureError(f"loop gain: time constant {tau_cycles} is not a positive number")
    return 1.0 - math.exp(-1.0 / tau)


def lock_decision(err, lock_err, locked, t_out):
    """1 when every judged cycle has |error| < T_out/4 and lock_err low, and the logic's
    locked flag rises (or is high from the start) and, once high, stays high."""
    err = np.asarray(err, dtype=float)
    lock_err = np.asarray(lock_err, dtype=bool)
    locked = np.asarray(locked, dtype=bool)
    if err.size == 0 or not (err.size == lock_err.size == locked.size):
        raise MeasureError("judged cycles: error, lock_err and locked differ in length or are empty")
    if np.any(np.isnan(err)):
        return 0
    up = np.where(locked)[0]
    flag = up.size > 0 and bool(locked[up[0]:].all())
    return int(np.all(np.abs(err) < t_out / 4) and not lock_err.any() and flag)


def decay_fit(err, sign=None, settled=None):
    """Time constant (in cycles), settled value and amplitude of e(n) = e_inf + A exp(-n/tau).

    Fails when the sequence does not decay toward a settled value (a growing
    response is no decay), or when sign is given and A has the other sign. A
    sequence that alternates cycle to cycle is fitted on its neighbours' means.
    With settled, e_inf is that value (the level ahead of the step) and only A
    and tau are fitted, which holds the fit on a short or wandering sequence."""
    from scipy.optimize import curve_fit
    e = np.asarray(err, dtype=float)
    if e.size < 6 or not np.all(np.isfinite(e)):
        raise MeasureError("decay fit needs at least six finite cycles")
    if settled is not None and not np.isfinite(settled):
        raise MeasureError("the settled value is not a number")
    n = np.arange(e.size, dtype=float)
    tail = e[-max(3, e.size // 8):].mean() if settled is None else float(settled)
    scale = abs(e[0] - tail)
    if scale == 0:
        raise MeasureError("no step to fit")
    third = max(2, e.size // 3)
    d = np.abs(np.diff(e))
    early, late = d[:third].mean(), d[-third:].mean()
    # accept an alternating sequence whose distance from the settled value shrinks
    dev = np.abs(e - tail)
    alternates = not early > 1.5 * late
    if alternates and not (late < 2.0 * early and dev[:third].mean() > 1.5 * dev[-third:].mean()):
        raise MeasureError("the sequence does not settle (neither its changes nor its distance "
                           "from the settled value shrink)")
    if alternates:
        # fit the means of neighbouring cycles: they keep tau and drop the alternation
        e = 0.5 * (e[:-1] + e[1:])
        n = n[:-1]
    y = (e - tail) / scale
    below = np.where(np.abs(y) < 1 / math.e)[0]
    tau0 = max(float(below[0]), 1.0) if below.size else float(e.size)

    def model(n, amp, tau, inf):
        return inf + amp * np.exp(-n / tau)
    try:
        if settled is None:
            (amp, tau, inf), _ = curve_fit(model, n, y, p0=(y[0], tau0, 0.0),
                                           bounds=([-np.inf, 0.05, -np.inf], [np.inf, 1e4, np.inf]))
        else:
            inf = 0.0
            (amp, tau), _ = curve_fit(lambda n, amp, tau: model(n, amp, tau, 0.0), n, y, p0=(y[0], tau0),
                                      bounds=([-np.inf, 0.05], [np.inf, 1e4]))
    except RuntimeError as exc:
        raise MeasureError(f"decay fit did not converge: {exc}") from exc
    resid = y - model(n, amp, tau, inf)
    if abs(amp) < 3 * np.std(resid):
        raise MeasureError(f"no decay above the noise (amplitude {amp * scale:.3g})")
    if sign is not None and np.sign(amp) != np.sign(sign):
        raise MeasureError(f"the step's response has the wrong sign (amplitude {amp * scale:.3g})")
    if alternates:
        amp = 2.0 * amp / (1.0 + math.exp(-1.0 / tau))
    return float(tau), float(tail + inf * scale), float(amp * scale)


def settled_change(values, step, before=8, after=8):
    """Mean over the last `after` values less the mean over `before` values ahead of step."""
    v = np.asarray(values, dtype=float)
    if step < before or v.size - step < after or not np.all(np.isfinite(v)):
        raise MeasureError("not enough cycles around the step")
    return float(v[-after:].mean() - v[step - before:step].mean())


def excursion(values, step, before=8):
    """Largest deviation after the step from the mean of the cycles before it, with its sign."""
    v = np.asarray(values, dtype=float)
    if step < before or step >= v.size or not np.all(np.isfinite(v)):
        raise MeasureError("not enough cycles around the step")
    d = v[step:] - v[step - before:step].mean()
    return float(d[np.argmax(np.abs(d))])


def model_error(transistor, model):
    """Largest relative difference of the parts, in %, and the part that gave it."""
    if not transistor or set(transistor) != set(model):
        raise MeasureError("transistor and model parts differ")
    worst, which = -1.0, None
    parts = {}
    for key in transistor:
        x, m = float(transistor[key]), float(model[key])
        if not (math.isfinite(x) and math.isfinite(m)) or x == 0:
            raise MeasureError(f"part {key}: no usable transistor figure")
        parts[key] = 100 * abs(m - x) / abs(x)
        if parts[key] > worst:
            worst, which = parts[key], key
    return worst, which, parts


def duty_cycles(rise, fall):
    """High time over period (%) of every whole cycle, from rising and falling edge times."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1 or rise.size < 2:
        raise ValueError("duty needs at least two rising edges")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("edge times are not finite")
    if np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise ValueError("edge times are not increasing")
    out = []
    for a, b in zip(rise[:-1], rise[1:]):
        f = fall[(fall > a) & (fall < b)]
        if f.size != 1:
            raise ValueError(f"{f.size} falling edges between rises at {a:.4e} and {b:.4e} s")
        out.append(100.0 * (f[0] - a) / (b - a))
    return np.array(out)


def duty_figure(lows, highs):
    """Mismatch figure (low, high) in %: the worse of the worst sample and mean -/+ 3 sigma."""
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.size < 2 or lows.shape != highs.shape:
        raise ValueError("duty figure needs the same two or more samples of lows and highs")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise ValueError("duty samples are not finite")
    low = min(lows.min(), lows.mean() - 3 * lows.std(ddof=1))
    high = max(highs.max(), highs.mean() + 3 * highs.std(ddof=1))
    return float(low), float(high)


def kick_shifts(ref_edges, kicked_edges, kicks, period, guard):
    """Settled edge shift (s, positive: later) of each kick, and its residual.

    Edges of the kicked run are matched to the reference run's one by one. A kick's shift is
    the change of that difference from the last edge before the kick to the last edge before
    the next kick (or the last edge), each edge at least `guard` before the kick it precedes;
    the residual is the change between the last two of those edges, which is zero once the
    shift has settled."""
    ref_edges = _series(ref_edges)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be given in order")
    diff = edge_errors(ref_edges, np.asarray(kicked_edges, dtype=float), period)
    ends = np.append(kicks[1:] - guard, ref_edges[-1] + period / 4)
    shifts, residuals = [], []
    for tk, end in zip(kicks, ends):
        before = np.where(ref_edges < tk - guard)[0]
        after = np.where((ref_edges > tk + guard) & (ref_edges < end))[0]
        if before.size == 0 or after.size < 2:
            raise MeasureError(f"kick at {tk:.4e} s: no edge before it or under two edges after it")
        d0, d1, d2 = diff[before[-1]], diff[after[-2]], diff[after[-1]]
        if not np.all(np.isfinite([d0, d1, d2])):
            raise MeasureError(f"kick at {tk:.4e} s: an edge of the kicked run has no partner")
        shifts.append(d2 - d0)
        residuals.append(d2 - d1)
    return np.array(shifts), np.array(residuals)


def kick_phases(ref_rises, kicks, period):
    """Phase in [0, 1) of each kick after the reference run's last rising edge before it."""
    ref_rises = _series(ref_rises)
    out = []
    for tk in np.asarray(kicks, dtype=float):
        before = ref_rises[ref_rises <= tk]
        if before.size == 0:
            raise MeasureError(f"kick at {tk:.4e} s comes before the first rising edge")
        out.append(((tk - before[-1]) / period) % 1.0)
    return np.array(out)


def trial_read(t, ref, fb, tc, early, vdd, launch_src, read_src, n_div=16):
    """A calibration trial read as the logic reads it.

    launch_src and read_src are the source times of the launching reference rise and of the
    rise at which the logic's first synchroniser flop takes `early`; the first rise of `ref`
    after each is used. Returns how far the ring's 16th rise after the launch comes ahead of
    the sampling rise (positive: ring fast), tc's first toggle after the launch counted from the
    sampling rise (positive: after it), the ring's frequency over its free cycles and `early`
    as the synchroniser sees it (1 fast, 0 slow)."""
    t, ref = _series(t, ref)
    _, fb = _series(t, fb)
    _, tc = _series(t, tc)
    _, early = _series(t, early)
    thr = vdd / 2
    rises = crossings(t, ref, thr, rising=True)
    launch = rises[rises > launch_src]
    read = rises[rises > read_src]
    if launch.size < 2 or read.size == 0 or not read[0] > launch[1]:
        raise MeasureError("no launching, sampling or reading edge of ref")
    launch, sample, read = launch[0], launch[1], read[0]
    ring = crossings(t, fb, thr, rising=True)
    ring = ring[ring > launch]
    if ring.size < n_div:
        raise MeasureError(f"{ring.size} rises of fb after the launch, under {n_div}")
    toggles = np.sort(np.concatenate([crossings(t, tc, thr, True), crossings(t, tc, thr, False)]))
    toggles = toggles[toggles > launch]
    if toggles.size == 0:
        raise MeasureError("tc never toggles after the launch")
    before = t <= read - 1e-12
    if not np.any(before):
        raise MeasureError("no early sample before the reading edge")
    seen = float(early[before][-1])
    if thr - 0.1 * vdd < seen < thr + 0.1 * vdd:
        raise MeasureError(f"early at {seen:.3f} V at the reading edge, neither high nor low")
    return {"lead": sample - ring[n_div - 1], "tc_after": toggles[0] - sample,
            "f_ring": (n_div - 1) / (ring[n_div - 1] - ring[0]), "fast": int(seen > thr)}
