"""Model fit: the blocks measured in ngspice at one corner, both temperature ends."""
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
TEMPS = (-40.0, 125.0)
TAGS = {-40.0: "cold", 125.0: "hot"}
FIT_CODES = (0, 31, 62)
CARRY_STEP = 0.008          # code-step row's bound, fraction of T_out
CONV_POINTS = 36            # converter table, vc = 0 .. vdd
PUMP_ERR_PS = 30.0          # detector error either side of zero for the pump slopes
PUMP_BEYOND = 0.05          # pump levels this far past each comparator tap, fraction of vdd
RING_PERIODS = 3
# A window of 2.9 ns holds the four edges of three periods down to 1.4 GHz (k = 62 at the low
# taps, ss 125 C, wire loads doubled); each window starts 2.6 ns after its code change.
RING_SETTLE_NS = 8.5        # first code on the loaded converter, from its operating point
RING_SETTLE_UIC_NS = 30.0   # the same from 0 V
RING_SLOT_NS = 5.5          # each later code
RING_WINDOW_NS = 2.9        # periods measured at the end of each slot
TC_LEAD_NS = 5.4            # tc's lag is read from this long before the first slot ends: 16 periods of the slowest k = 0 ring and the lag
TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


class FitError(RuntimeError):
    pass


# ---- netlist reading

def netlist_text():
    """The leaf blocks as signoff hands them over, or spice/ outside signoff."""
    import os
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return spice.cells_text()


def subckts(text):
    """{name: (ports, body lines)} with continuation lines joined."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        m = SUBCKT.match(line)
        if m:
            ports = [p for p in m.group(2).split() if "=" not in p]
            cur = m.group(1).lower()
            out[cur] = (ports, [])
        elif cur and line.strip().lower().startswith(".ends"):
            cur = None
        elif cur:
            out[cur][1].append(line.split("$")[0].strip())
    return out


def instance(cells, name, cell, params="", **nets):
    """An instance line; every port is its own name unless given in nets."""
    if cell not in cells:
        raise FitError(f"netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    return f"{name} " + " ".join(str(nets.get(p, p)) for p in ports) + f" {cell}" + (f" {params}" if params else "")


def eval_value(expr, params):
    """A SPICE value like 800, 1.5p or {1.5p*cspread}."""
    suffix = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}
    expr = expr.strip().strip("{}'")
    expr = re.sub(r"(?i)(\d+\.?\d*(?:e[-+]?\d+)?)(meg|f|p|n|u|m|k|g)(?![a-z])",
                  lambda m: m.group(1) + suffix[m.group(2).lower()], expr)
    return float(eval(expr, {"__builtins__": {}}, dict(params)))


def filter_cap(params):
    """C_f from the core's Cf line, at the corner's cspread."""
    text = (ROOT / "spice" / "mdll_core.sp").read_text()
    for line in text.splitlines():
        tok = line.split("$")[0].split()
        if tok and tok[0].lower() == "cf":
            return eval_value(tok[3], params)
    raise FitError("spice/mdll_core.sp has no Cf line")


def converter_resistor(cells, params):
    """R of the converter: its resistor from an inner node to vss."""
    ports, body = cells["mdll_v2i"]
    vals = []
    for line in body:
        tok = line.split()
        if tok and tok[0][0].lower() == "r":
            a, b = tok[1], tok[2]
            if b == "vss" and a not in ports or a == "vss" and b not in ports:
                vals.append((eval_value(tok[3], params), tok[0].lower()))
    if len(vals) != 1:
        raise FitError(f"mdll_v2i: expected one resistor from an inner node to vss, found {len(vals)}")
    return vals[0]


def diode_line(cells):
    """The converter's diode on vbp (drain = gate = vbp), the cells' current reference."""
    for line in cells["mdll_v2i"][1]:
        tok = line.split()
        if tok and tok[0][0].lower() == "n" and len(tok) > 5 and tok[1] == "vbp" and tok[2] == "vbp":
            return tok
    raise FitError("mdll_v2i has no diode on vbp")


# ---- decks

def head(temp):
    return ("* model fit deck\n.include header.spice\n.include cells.spice\n"
            f".temp {temp:g}\nVdd vdd 0 {{vdd}}\n.subckt fitbuf in out vdd vss\n"
            "Nip1 m in vdd vdd pmos_rvt l=20n nfin=4\nNin1 m in vss vss nmos_rvt l=20n nfin=4\n"
            "Nip2 out m vdd vdd pmos_rvt l=20n nfin=8\nNin2 out m vss vss nmos_rvt l=20n nfin=8\n"
            "Cw1 m 0 {cwire}\n.ends fitbuf\n")


def replica(cells):
    """A copy of the diode whose drain follows vbp: it carries the cells' current i."""
    tok = diode_line(cells)
    return (f"Nrep rd vbp vdd vdd {' '.join(tok[5:])}\n"
            "Erep rdx 0 vbp 0 1\nVrep rd rdx 0\n")


def deck_taps(cells, temp, vdd, r_name):
    """Ladder taps and the converter's current over vc, 0 .. vdd (cells' mirror and R's)."""
    nets = {"pre0": 0, "pre1": 0, "vc": "vcx", "vdd": "vdd", "vss": 0}
    step = vdd / (CONV_POINTS - 1)
    return (head(temp) + instance(cells, "Xref", "mdll_vref", **nets) + "\nRvcx vcx 0 1e9\n"
            + "Vvc vc 0 0\n" + instance(cells, "Xv", "mdll_v2i", vss=0) + "\n"
            + instance(cells, "Xcp", "mdll_cp", up=0, dn=0, upb="vdd", dnb="vdd", vss=0) + "\n"
            + replica(cells)
            + ".control\noption rshunt=1e10\nop\n"
            + "".join(f'let t = v({n})\necho "tap_{n} = $&t"\n'
                      for n in ("vlc", "vl", "vm", "vh", "vhc") if n in cells["mdll_vref"][0])
            + f"save all @r.xv.{r_name}[i]\ndc vvc 0 {vdd + 0.5 * step:.6g} {step:.6g}\n"
            + f"let j = 0\nwhile j lt {CONV_POINTS}\n  let vv = v(vc)[j]\n  let ii = i(vrep)[j]\n"
            + f"  let bp = v(vbp)[j]\n  let bn = v(vbn)[j]\n  let ir = @r.xv.{r_name}[i][j]\n"
            + '  echo "conv_$&j = $&vv $&ii $&bp $&bn $&ir"\n  let j = j + 1\nend\n.endc\n.end\n')


def deck_ring(cells, temp, levels, bias, seg=3.0, codes=FIT_CODES, periods=None):
    """Open-loop ring at the fit codes, its bias stepped over the window levels (seg ns each).

    vbp and vbn are held at the converter's DC outputs for each level (bias), because
    the regulated converter settles more slowly than a level lasts.
    """
    periods = periods or RING_PERIODS
    pwl = {0: [], 1: []}
    for n, v in enumerate(levels):
        for side in (0, 1):
            b = bias[n][side]
            pwl[side] += [f"{n*seg + (0.0113 if n else 0):.4f}n {b:.5f}", f"{(n+1)*seg + 0.0013:.4f}n {b:.5f}"]
    stop = len(levels) * seg + 0.0037
    bits = ""
    for side in "ab":
        for j in range(5):
            bits += f"V{side}{j} {side}{j}_d 0 0\nR{side}{j} {side}{j}_d {side}{j} 1k\n"
            bits += f"V{side}{j}b {side}{j}b_d 0 {{vdd}}\nR{side}{j}b {side}{j}b_d {side}{j}b 1k\n"
    alters = ""
    for j in range(5):
        alters += (f"  let abit = floor(a/{2**j}) - 2*floor(a/{2**(j+1)})\n"
                   f"  let bbit = floor(b/{2**j}) - 2*floor(b/{2**(j+1)})\n"
                   f"  alter @va{j}[dc] = abit*vsup\n  alter @va{j}b[dc] = (1-abit)*vsup\n"
                   f"  alter @vb{j}[dc] = bbit*vsup\n  alter @vb{j}b[dc] = (1-bbit)*vsup\n")
    meas = ""
    for n in range(len(levels)):
        td = n * seg + 0.6
        meas += (f"  meas tran ta{n} when v(fb)=$&thr rise=1 td={td:.4f}n\n"
                 f"  meas tran tb{n} when v(fb)=$&thr rise={periods + 1} td={td:.4f}n\n"
                 f"  let tp = (tb{n}-ta{n})/{periods}\n  let over = tb{n} - {(n+1)*seg:.4f}n\n"
                 f'  echo "ring_{n}_$k = $&tp $&over"\n')
    return (head(temp) + "Vbp vbp 0 pwl(" + " ".join(pwl[0]) + ")\nVbn vbn 0 pwl(" + " ".join(pwl[1])
            + ")\n" + ring_core(cells)
            + bits
            + ".ic v(x)={vdd} v(y)=0 v(fb)={vdd}\n.control\noption method=trap rshunt=1e10\n"
            + "let vsup = @vdd[dc]\nlet thr = vsup/2\n"
            + f"foreach k {' '.join(str(k) for k in codes)}\n  let kk = $k\n"
            + "  let a = ceil(kk/2)\n  let b = floor(kk/2)\n" + alters
            + f"  tran 4p {stop:.4f}n uic\n" + meas + "  destroy all\nend\n.endc\n.end\n")


def code_sources(schedule):
    """Bank bits as PWL sources through 1 kohm: schedule is [(code, start ns), ...]."""
    out = ""
    for side in "ab":
        for j in range(5):
            pts, ptsb = [], []
            for n, (k, start) in enumerate(schedule):
                word = (k + 1) // 2 if side == "a" else k // 2
                bit = (word >> j) & 1
                t = 0.0 if n == 0 else start
                if n:
                    pts.append(f"{t - 0.02:.4f}n {{vdd*{pts_last}}}")
                    ptsb.append(f"{t - 0.02:.4f}n {{vdd*{1 - pts_last}}}")
                pts.append(f"{t:.4f}n {{vdd*{bit}}}")
                ptsb.append(f"{t:.4f}n {{vdd*{1 - bit}}}")
                pts_last = bit
            out += f"V{side}{j} {side}{j}_d 0 pwl({' '.join(pts)})\nR{side}{j} {side}{j}_d {side}{j} 1k\n"
            out += f"V{side}{j}b {side}{j}b_d 0 pwl({' '.join(ptsb)})\nR{side}{j}b {side}{j}b_d {side}{j}b 1k\n"
    return out


def ring_core(cells, hold=True):
    """Mux, cells, banks and the core's loads on fb, as the ring sees them in the core.

    With hold False the divider counts the free-running ring; the mux stays on fb."""
    return (instance(cells, "Xm", "mdll_injmux", vss=0) + "\n"
            + instance(cells, "X1", "mdll_csinv", **{"in": "x", "out": "y", "vss": 0}) + "\n"
            + instance(cells, "X2", "mdll_csinv", **{"in": "y", "out": "fb", "vss": 0}) + "\n"
            + instance(cells, "Xba", "mdll_capbank", n="y", vss=0,
                       **{f"d{j}": f"a{j}" for j in range(5)}, **{f"d{j}b": f"a{j}b" for j in range(5)}) + "\n"
            + instance(cells, "Xbb", "mdll_capbank", "cap=3", n="fb", vss=0,
                       **{f"d{j}": f"b{j}" for j in range(5)}, **{f"d{j}b": f"b{j}b" for j in range(5)}) + "\n"
            + instance(cells, "Xdiv", "mdll_div16", ck="fb", sel="dsel", selb="dselb", vss=0) + "\n"
            + instance(cells, "Xpfd", "mdll_pfd", en="pd_en", up="pu", upb="pub", dn="pd", dnb="pdb", vss=0) + "\n"
            + instance(cells, "Xob", "mdll_outbuf", **{"in": "fb", "out": "ck_out", "vss": 0}) + "\n"
            + "Cload ck_out 0 20f\nVref ref 0 0\nVsel sel 0 0\nVselb selb 0 {vdd}\n"
            + f"Vhold hold 0 {'{vdd}' if hold else 0}\n"
            + "Vpden pd_en 0 0\n")


def ring_schedule(codes=FIT_CODES, settle=RING_SETTLE_NS):
    """(code, start ns) of each slot, the stop time and each slot's measuring window."""
    starts = [0.0] + [settle + n * RING_SLOT_NS for n in range(len(codes) - 1)]
    stop = settle + (len(codes) - 1) * RING_SLOT_NS
    ends = starts[1:] + [stop]
    return list(zip(codes, starts)), stop, [(k, e - RING_WINDOW_NS, e) for k, e in zip(codes, ends)]


def deck_ring_loaded(cells, temp, level, codes=FIT_CODES, uic=False):
    """Open-loop ring on its own converter at one vc, the fit codes one slot each.

    The converter starts from its operating point, so it settles on the ring's load
    within a few ns; a code step settles within about 2 ns. With uic (for a point
    without an operating point) it starts from 0 V and gets RING_SETTLE_UIC_NS. The divider
    counts, so the deck also reads tc's lag after a 16th rise in the first slot.
    """
    settle = RING_SETTLE_UIC_NS if uic else RING_SETTLE_NS
    schedule, stop, windows = ring_schedule(codes, settle)
    # tc's lag in the first slot: the 16th rise is the first fb rise after sel rises
    td = settle - TC_LEAD_NS
    meas = (f"meas tran tcs when v(dsel)=$&thr rise=1 td={td:.4f}n\n"
            "meas tran tcf when v(fb)=$&thr rise=1 td=$&tcs\n"
            "meas tran tct when v(tc)=$&thr cross=1 td=$&tcf\n"
            'let tclag = tct - tcf\necho "ringtc_lag = $&tclag"\n')
    for k, start, end in windows:
        meas += (f"meas tran ta{k} when v(fb)=$&thr rise=1 td={start:.4f}n\n"
                 f"meas tran tb{k} when v(fb)=$&thr rise={RING_PERIODS + 1} td={start:.4f}n\n"
                 f"let tp = (tb{k}-ta{k})/{RING_PERIODS}\nlet over = tb{k} - {end:.4f}n\n"
                 f"meas tran ib{k} avg v(ib) from={start:.4f}n to={end:.4f}n\n"
                 f'echo "ringl_{k} = $&tp $&over"\necho "ringib_{k} = $&ib{k}"\n')
    return (head(temp) + f"Vvc vc 0 {level:.5f}\n"
            + instance(cells, "Xv", "mdll_v2i", vss=0) + "\n"
            + instance(cells, "Xcp", "mdll_cp", up=0, dn=0, upb="vdd", dnb="vdd", vss=0) + "\n"
            + ring_core(cells, hold=False) + code_sources(schedule)
            + ".ic v(x)={vdd} v(y)=0 v(fb)={vdd}\n.control\noption method=trap rshunt=1e10\n"
            + "let thr = @vdd[dc]/2\n"
            + f"tran 4p {stop:.4f}n{' uic' if uic else ''}\n" + meas + ".endc\n.end\n")


def parse_tc(text, level):
    """tc's lag (s) after the 16th rise in one loaded-ring run."""
    rec = records(text, "ringtc").get("lag")
    if rec is None or len(rec) != 1:
        raise FitError(f"loaded ring deck gave no tc lag at vc={level:.4f}")
    if not 0 < rec[0] < 1e-9:
        raise FitError(f"tc lag at vc={level:.4f} out of range ({rec[0]:g} s)")
    return rec[0]


def parse_ring_loaded(text, level):
    """{code: period} from one loaded-ring run."""
    rec = records(text, "ringl")
    out = {}
    for k in FIT_CODES:
        r = rec.get(str(k))
        if r is None or len(r) != 2:
            raise FitError(f"loaded ring deck gave no period for k={k} at vc={level:.4f}")
        if not 0 < r[0] < 2e-9 or r[1] > 0:
            raise FitError(f"loaded ring period for k={k} at vc={level:.4f} bad or past its slot ({r})")
        out[k] = r[0]
    return out


def deck_pump(cells, temp, level, vib=None):
    """Detector and pump on the converter, vc held at one level; charge per reference cycle.

    The ring edge that sel selects comes 30 ps later each reference cycle, so the
    three cycles of the transient see e = -30, 0 and +30 ps. With vib the pump's bias
    is held at that voltage in place of the converter's copy, and the records are
    named pumpl.
    """
    e = PUMP_ERR_PS
    fb_period = 250.0 + e / 16.0
    # Cap the step at 3 ps, a third of the time of 1 ps steps: the slopes then differ from
    # those of 1 ps steps by up to 3 % (tt 125 C, vm), the static error by under 0.5 ps.
    meas = ""
    for n, name in ((0, "m"), (1, "z"), (2, "p")):
        t0 = 2.0 + 4.0 * n - 0.4
        meas += (f"meas tran q{name} integ i(vvc) from={t0:.4f}n to={t0 + 4.0:.4f}n\n"
                 f"meas tran ua{name} when v(up)=$&thr rise=1 td={t0:.4f}n\n"
                 f"meas tran ub{name} when v(up)=$&thr fall=1 td={t0:.4f}n\n"
                 f"let w{name} = ub{name} - ua{name}\n")
    return (head(temp)
            + "Vrefd refd 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)\n"
            + f"Vfbd fbd 0 pulse(0 {{vdd}} {2000.0 - e:.4f}p 20p 20p 105p {fb_period:.4f}p)\n"
            + f"Vseld seld 0 pulse(0 {{vdd}} {2000.0 - 2 * e - 100.0:.4f}p 20p 20p {240.0 + 2 * e:.4f}p "
            + f"{4000.0 + e:.4f}p)\n"
            + "Vend end 0 pwl(0 0 1n 0 1.02n {vdd})\n"
            + "Xb1 refd ref vdd 0 fitbuf\nXb2 fbd fb vdd 0 fitbuf\nXb3 seld sel vdd 0 fitbuf\nXb4 end en vdd 0 fitbuf\n"
            + instance(cells, "Xpfd", "mdll_pfd", vss=0) + "\n"
            + instance(cells, "Xcp", "mdll_cp", vss=0) + "\n"
            + (instance(cells, "Xv", "mdll_v2i", vss=0) if vib is None else f"Vib ib 0 {vib:.6f}") + "\n"
            + f"Vvc vc 0 {level:.5f}\n.control\noption method=trap rshunt=1e10\nlet thr = @vdd[dc]/2\n"
            + "tran 1p 13.6n 0 3p\n" + meas + "meas tran ibq avg v(ib) from=1.2n to=1.9n\n"
            + f'echo "{"pump" if vib is None else "pumpl"}_{level:.5f} = $&qm $&qz $&qp $&wm $&wz $&wp"\n'
            + f'echo "pumpib_{level:.5f} = $&ibq"\n.endc\n.end\n')


def deck_trips(cells, temp):
    """Comparators on the ladder's taps, vc ramped slowly through each trip and back."""
    ports = cells["mdll_vref"][0]
    lo_tap = "vlc" if "vlc" in ports else "vl"
    hi_tap = "vhc" if "vhc" in ports else "vh"
    span, ramp, hold = 0.015, 0.075, 0.05
    return (head(temp) + instance(cells, "Xref", "mdll_vref", pre0=0, pre1=0, vc="vcx", vss=0)
            + "\nRvcx vcx 0 1e9\n"
            + f"Vr r 0 pwl(0 -{span} {hold}u -{span} {hold+ramp}u {span} {hold+2*ramp}u -{span})\n"
            + f"Bl vcl 0 v=v({lo_tap})+v(r)\nBh vch 0 v=v({hi_tap})+v(r)\n"
            + instance(cells, "Xlo", "mdll_cmp", inp=lo_tap, inn="vcl", out="vc_lo", vss=0) + "\n"
            + instance(cells, "Xhi", "mdll_cmp", inp="vch", inn=hi_tap, out="vc_hi", vss=0) + "\n"
            + ".control\noption method=trap rshunt=1e10\n"
            + f"tran 20p {hold+2*ramp:.4f}u uic\nlet thr = @vdd[dc]/2\n"
            + f"meas tran th_up when v(vc_hi)=$&thr rise=1 td={hold}u\n"
            + f"meas tran th_dn when v(vc_hi)=$&thr fall=1 td={hold}u\n"
            + f"meas tran tl_rel when v(vc_lo)=$&thr fall=1 td={hold}u\n"
            + f"meas tran tl_trip when v(vc_lo)=$&thr rise=1 td={hold+ramp}u\n"
            + "meas tran vh_trip find v(vch) at=th_up\nmeas tran vh_rel find v(vch) at=th_dn\n"
            + "meas tran vl_rel find v(vcl) at=tl_rel\nmeas tran vl_trip find v(vcl) at=tl_trip\n"
            + 'echo "trip_hi = $&vh_trip $&vh_rel"\necho "trip_lo = $&vl_trip $&vl_rel"\n.endc\n.end\n')


TAU_FRACTIONS = [0.13 + 0.03 * j for j in range(18)]


def deck_tau(cells, temp, bias, t_out, k=31):
    """Lock detector at code k, vc = vm: up first, dn |e| later, |e| from 0.13 to 0.64 T."""
    a = (k + 1) // 2
    bits = ""
    for j in range(5):
        on = (a >> j) & 1
        bits += f"Va{j} a{j}_d 0 {{vdd*{on}}}\nRa{j} a{j}_d a{j} 1k\n"
        bits += f"Va{j}b a{j}b_d 0 {{vdd*{1 - on}}}\nRa{j}b a{j}b_d a{j}b 1k\n"
    up, dn, meas = ["0 0"], ["0 0"], ""
    edge = 10e-12
    spacing = 0.4e-9 + 1.4 * t_out
    lead = 0.25e-9 + 0.5 * t_out

    # two clearing pairs while the detector settles, then one trial a spacing
    pairs = [(1e-9, 0.0, False), (2e-9, 0.0, False)]
    for j, f in enumerate(TAU_FRACTIONS):
        pairs.append((3e-9 + spacing * j, f * t_out, True))
    for t0, e, trial in pairs:
        for src, rise, fall in ((up, t0, t0 + 30e-12), (dn, t0, t0 + 30e-12)):
            src += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
        if trial:
            t1 = t0 + lead
            for src, rise, fall in ((up, t1, t1 + e + 30e-12), (dn, t1 + e, t1 + e + 30e-12)):
                src += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}",
                        f"{fall + edge:.6e} 0"]
            meas += f"meas tran le{len(meas.splitlines())} find v(lock_err) at={t1 + 0.8 * t_out + 0.1e-9:.6e}\n"
    stop = 3e-9 + spacing * len(TAU_FRACTIONS) + 0.1e-9
    return (head(temp) + f"Vbp vbp 0 {bias[0]:.5f}\nVbn vbn 0 {bias[1]:.5f}\nVref ref 0 0\nVtc tc 0 0\n"
            + "Vupd upd 0 pwl(" + " ".join(up) + ")\nVdnd dnd 0 pwl(" + " ".join(dn) + ")\n"
            + "Xbu upd up vdd 0 fitbuf\nXbd dnd dn vdd 0 fitbuf\n"
            + instance(cells, "Xld", "mdll_lockdet", vss=0) + "\n" + bits
            # start the latch idle and the replica's filtered bias at the held bias, with vdd
            # at its level: uic would start the filter's capacitor on vdd at zero, and its RC
            # (about 15 ns) outlasts the deck
            + ".ic v(up)=0 v(dn)=0 v(lock_err)=0 v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd}\n"
            + ".ic v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0 v(vdd)={vdd}\n"
            + f".ic v(xld.vbpr)={bias[0]:.5f} v(xld.vbnr)={bias[1]:.5f}\n"
            + ".control\noption method=trap rshunt=1e10\n"
            + f"tran 2p {stop:.6e} uic\n" + meas
            + 'echo "tau_trials = ' + " ".join(f"$&le{j}" for j in range(len(TAU_FRACTIONS))) + '"\n'
            + ".endc\n.end\n")


EARLY_ERRORS = [5e-12 - 3e-12 * j for j in range(16)]    # fb's rise against ref's, +5 to -40 ps
EARLY_PERIOD = 1e-9


def deck_early(cells, temp, bias):
    """The early sampler fed by the divider: one fb rise a reference period, each at its own
    error against ref; the divider is held, so sel stays high as after a count of 15."""
    edge = 10e-12
    ref, fb, meas = ["0 0"], ["0 0"], ""
    for j, e in enumerate(EARLY_ERRORS):
        t0 = 1e-9 + EARLY_PERIOD * (j + 1)
        ref += [f"{t0:.6e} 0", f"{t0 + edge:.6e} {{vdd}}", f"{t0 + EARLY_PERIOD / 2:.6e} {{vdd}}",
                f"{t0 + EARLY_PERIOD / 2 + edge:.6e} 0"]
        fb += [f"{t0 + e:.6e} 0", f"{t0 + e + edge:.6e} {{vdd}}", f"{t0 + e + 0.3e-9:.6e} {{vdd}}",
               f"{t0 + e + 0.3e-9 + edge:.6e} 0"]
        meas += (f"meas tran tr{j} when v(ref)=$&thr rise={j + 1}\n"
                 f"meas tran tf{j} when v(fb)=$&thr rise={j + 1}\n"
                 f"meas tran ev{j} find v(early) at={t0 + EARLY_PERIOD / 2:.6e}\n"
                 f"let d{j} = tf{j} - tr{j}\n"
                 f'echo "early_{j} = $&d{j} $&ev{j}"\n')
    stop = 1e-9 + EARLY_PERIOD * (len(EARLY_ERRORS) + 1)
    return (head(temp) + f"Vbp vbp 0 {bias[0]:.5f}\nVbn vbn 0 {bias[1]:.5f}\n"
            + "Vrefd refd 0 pwl(" + " ".join(ref) + ")\nVfbd fbd 0 pwl(" + " ".join(fb) + ")\n"
            + "Xbr refd ref vdd 0 fitbuf\nXbf fbd fb vdd 0 fitbuf\nVhold hold 0 {vdd}\nVx x 0 {vdd}\n"
            + "Vup up 0 0\nVdn dn 0 0\n"
            + instance(cells, "Xdiv", "mdll_div16", ck="fb", vss=0) + "\n"
            + instance(cells, "Xld", "mdll_lockdet", vss=0,
                       **{f"a{j}": 0 for j in range(5)}, **{f"a{j}b": "vdd" for j in range(5)}) + "\n"
            + ".ic v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd} v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0\n"
            + f".ic v(vdd)={{vdd}} v(xld.vbpr)={bias[0]:.5f} v(xld.vbnr)={bias[1]:.5f}\n"
            + ".control\noption method=trap rshunt=1e10\nlet thr = @vdd[dc]/2\n"
            + f"tran 2p {stop:.6e} uic\n" + meas + ".endc\n.end\n")


def parse_early(text, vdd):
    """The sampler's offset t_early (s): early is high when fb's rise comes before ref's by
    more than t_early, i.e. when e + t_early < 0 with e = fb - ref."""
    rec = records(text, "early")
    pts = []
    for j in range(len(EARLY_ERRORS)):
        r = rec.get(str(j))
        if r is None or len(r) != 2:
            raise FitError(f"early deck printed no reading {j}")
        pts.append((r[0], r[1] > 0.5 * vdd))
    pts.sort()
    high = [e for e, h in pts if h]
    low = [e for e, h in pts if not h]
    if not high or not low:
        raise FitError("early does not change over the deck's errors")
    if max(high) > min(low):
        raise FitError(f"early not monotonic in the error: high up to {max(high):g} s, low from {min(low):g} s")
    return -0.5 * (max(high) + min(low))


def parse_tau(text, vdd):
    """tau over T/4 from the first trial that raised lock_err."""
    rec = records(text, "tau")
    trials = rec.get("trials")
    if trials is None or len(trials) != len(TAU_FRACTIONS):
        raise FitError("lock-detector deck printed no trials")
    high = [v > 0.5 * vdd for v in trials]
    if high[0] or not high[-1]:
        raise FitError(f"lock_err does not change inside 0.13..0.64 T: {trials}")
    j = high.index(True)
    if not all(high[j:]):
        raise FitError(f"lock_err not monotonic in |e|: {trials}")
    return 4.0 * 0.5 * (TAU_FRACTIONS[j - 1] + TAU_FRACTIONS[j])


# ---- log reading

def check_temp(text, temp, name):
    seen = [float(t) for t in TEMP_LINE.findall(text)]
    if not seen:
        raise FitError(f"{name}: the log shows no analysis temperature")
    bad = [t for t in seen if abs(t - temp) > 1e-6]
    if bad:
        raise FitError(f"{name}: devices ran at {bad[0]:g} C, not {temp:g} C")


def records(text, prefix):
    """Lines `prefix_TAG = v1 v2 ...` as {TAG: [v1, v2, ...]}."""
    out = {}
    pat = re.compile(rf"^\s*{prefix}_(\S+)\s*=\s*(.+)$")
    for line in text.splitlines():
        m = pat.match(line)
        if m:
            try:
                out[m.group(1)] = [float(x) for x in m.group(2).split()]
            except ValueError as exc:
                raise FitError(f"garbled line in log: {line.strip()}") from exc
    return out


def parse_taps(text):
    taps = {k: v[0] for k, v in records(text, "tap").items()}
    for need in ("vl", "vm", "vh"):
        if need not in taps:
            raise FitError(f"taps deck printed no {need}")
    if not taps["vl"] < taps["vm"] < taps["vh"]:
        raise FitError(f"ladder taps out of order: {taps}")
    conv = records(text, "conv")
    if len(conv) != CONV_POINTS:
        raise FitError(f"converter sweep gave {len(conv)} of {CONV_POINTS} points")
    pts = sorted((int(k), v) for k, v in conv.items())
    if any(len(p[1]) != 5 for p in pts):
        raise FitError("converter sweep line without vc, i, vbp, vbn and i_R")
    vc = np.array([p[1][0] for p in pts])
    cur = np.array([p[1][1] for p in pts])
    bias = np.array([[p[1][2], p[1][3]] for p in pts])
    i_r = np.array([abs(p[1][4]) for p in pts])
    if not np.all(np.isfinite(cur)) or cur[-1] <= 0 or not np.all(np.isfinite(bias)) or i_r[-1] <= 0:
        raise FitError("converter current not finite or not positive")
    return taps, vc, cur, bias, i_r


def fit_line(period, current):
    """Least squares of T = T_fix + K/i: returns (T_fix, K, worst relative residual)."""
    period, current = np.asarray(period, float), np.asarray(current, float)
    if period.size < 2 or np.any(current <= 0) or np.any(period <= 0):
        raise FitError("line fit needs two or more positive periods and currents")
    x = 1.0 / current
    a = np.vstack([np.ones_like(x), x]).T
    (tfix, k), *_ = np.linalg.lstsq(a, period, rcond=None)
    resid = np.max(np.abs(a @ np.array([tfix, k]) - period) / period)
    if k <= 0:
        raise FitError(f"line fit: period does not fall with current (K = {k:g})")
    return float(tfix), float(k), float(resid)


def parse_bias(text, prefix, keys):
    """The pump bias's mean (V) in each record prefix_key, all of them present and positive."""
    rec = records(text, prefix)
    out = []
    for key in keys:
        r = rec.get(key)
        if r is None or len(r) != 1 or not 0 < r[0] < 2:
            raise FitError(f"no pump bias {prefix}_{key} in the log ({r})")
        out.append(r[0])
    return out


def load_ratio(up, dn, up_l, dn_l, at, levels):
    """The pump's currents under the ring's load: each level scaled by the ratio at the
    loaded points `at` (interpolated in vc, held past the ends)."""
    ru, rd = np.asarray(up_l) / np.asarray(up)[at], np.asarray(dn_l) / np.asarray(dn)[at]
    if not (np.all(ru > 0) and np.all(rd > 0)):
        raise FitError(f"loaded pump currents not positive (ratios {ru}, {rd})")
    x = np.asarray(levels, float)[at]
    order = np.argsort(x)
    return (np.asarray(up) * np.interp(levels, x[order], ru[order]),
            np.asarray(dn) * np.interp(levels, x[order], rd[order]), ru, rd)


def parse_pump(text, levels, prefix="pump"):
    """Up and down currents from the charge's slope either side of e = 0."""
    rec = records(text, prefix)
    up, dn, wup, wdn = [], [], [], []
    e = PUMP_ERR_PS * 1e-12
    for v in levels:
        r = rec.get(f"{v:.5f}")
        if r is None or len(r) != 6:
            raise FitError(f"pump deck gave no charges at vc={v:.5f}")
        qm, q0, qp = r[0], r[1], r[2]
        iu = (qp - q0) / e
        idn = (q0 - qm) / e
        w0 = r[4]
        # At vc = 0 the down source has no headroom, so its slope reads zero or a little below;
        # that level then takes the down source of the next level up, where the loop can use it.
        floor = v == 0.0 and idn <= 0 and len(levels) > 1
        if iu <= 0 or (idn <= 0 and not floor) or not w0 > 0:
            raise FitError(f"pump at vc={v:.5f}: up {iu:g} A, down {idn:g} A, reset {w0:g} s")
        up.append(iu)
        dn.append(idn if not floor else float("nan"))
        wup.append(w0)
        wdn.append((iu * w0 - q0) / idn if not floor else float("nan"))
    for j in range(len(dn) - 2, -1, -1):
        if math.isnan(dn[j]):
            dn[j], wdn[j] = dn[j + 1], wdn[j + 1]
    if any(math.isnan(x) for x in dn):
        raise FitError("pump deck: no level with a down current")
    return np.array(up), np.array(dn), np.array(wup), np.array(wdn)


def pump_grid(taps, vdd):
    """Pump levels: 0 V, past and at both comparator taps, and the presets."""
    vl, vm, vh = taps["vl"], taps["vm"], taps["vh"]
    vlc, vhc = taps.get("vlc", vl), taps.get("vhc", vh)
    beyond = PUMP_BEYOND * vdd
    return sorted({0.0, round(max(vlc - beyond, 0.5 * vlc), 5), round(vlc, 5), round(vl, 5), round(vm, 5),
                   round(vh, 5), round(vhc, 5), round(min(vhc + beyond, vdd), 5)})


def static_error(pump, index):
    """The loop's static error (s) at pump level index: where the net charge a cycle is zero."""
    up, dn, wup, wdn = pump
    # net charge a cycle at e = 0, then along the slope on the side that cancels it
    q0 = up[index] * wup[index] - dn[index] * wdn[index]
    return -q0 / dn[index] if q0 > 0 else -q0 / up[index]


def parse_trips(text):
    rec = records(text, "trip")
    if "lo" not in rec or "hi" not in rec or len(rec["lo"]) != 2 or len(rec["hi"]) != 2:
        raise FitError("comparator deck printed no trip points")
    lo_trip, lo_rel = rec["lo"]
    hi_trip, hi_rel = rec["hi"]
    if not (lo_rel >= lo_trip and hi_trip >= hi_rel and lo_trip < hi_trip):
        raise FitError(f"comparator trips out of order: lo {rec['lo']}, hi {rec['hi']}")
    return lo_trip, lo_rel - lo_trip, hi_trip, hi_trip - hi_rel


# ---- the whole fit

def run_deck(text, run_dir, name, temp):
    # a fit deck's result is its log, so a deck run before at this corner is reused
    log = spice.run(text, run_dir, name, cache=True)
    check_temp(log, temp, name)
    return log


def fit_temp(c, temp, out, cells, r_name, say):
    """Every block at one temperature: a dict of fitted figures."""
    tag = TAGS[temp]
    d = spice.prepare(out / f"fit_{tag}", c)
    t0 = time.time()
    taps, cvc, ci, cbias, cir = parse_taps(run_deck(deck_taps(cells, temp, c["vdd"], r_name), d,
                                                   "model_taps", temp))
    at = lambda v: [float(np.interp(v, cvc, cbias[:, 0])), float(np.interp(v, cvc, cbias[:, 1]))]
    vl, vm, vh = taps["vl"], taps["vm"], taps["vh"]
    ring_levels = [vl, vh]
    pump_levels = pump_grid(taps, c["vdd"])
    say(f"  {tag}: taps and converter done ({time.time()-t0:.0f} s)")
    trips = parse_trips(run_deck(deck_trips(cells, temp), d, "model_trips", temp))
    say(f"  {tag}: comparator trips done ({time.time()-t0:.0f} s)")
    pump_log = ""
    for n, v in enumerate(pump_levels):
        # step a level 5 mV into the window where the deck finds no operating point
        for attempt in range(3):
            try:
                pump_log += run_deck(deck_pump(cells, temp, v), d, f"model_pump_{n}", temp)
                break
            except spice.SpiceError as exc:
                if attempt == 2 or "operating point" not in open(d / f"model_pump_{n}.log").read():
                    raise
                say(f"  {tag}: no operating point at vc = {v:.4f} V ({exc}); 5 mV further in")
                v += 0.005 if v < vm else -0.005
        pump_levels[n] = v
    pump = parse_pump(pump_log, pump_levels)
    say(f"  {tag}: detector and pump done ({time.time()-t0:.0f} s)")
    # the ring on its own converter, one run a level: the fitted line
    loaded, loaded_bias, tc_lags = {}, {}, []
    for n, v in enumerate(ring_levels):
        name = f"model_ring_loaded_{n}"
        try:
            log = run_deck(deck_ring_loaded(cells, temp, v), d, name, temp)
        except spice.SpiceError as exc:
            # start from 0 V where the operating point does not converge
            if "operating point" not in (d / f"{name}.log").read_text():
                raise
            say(f"  {tag}: no operating point for the loaded ring at vc = {v:.4f} V ({exc}); from 0 V")
            log = run_deck(deck_ring_loaded(cells, temp, v, uic=True), d, name, temp)
        loaded[v] = parse_ring_loaded(log, v)
        loaded_bias[v] = float(np.mean(parse_bias(log, "ringib", [str(k) for k in FIT_CODES])))
        tc_lags.append(parse_tc(log, v))
    ring = {}
    for k in FIT_CODES:
        per = [loaded[v][k] for v in ring_levels]
        ring[k] = fit_line(per, [float(np.interp(v, cvc, ci)) for v in ring_levels]) + (per,)
    say(f"  {tag}: loaded ring done, tc {' and '.join(f'{x * 1e12:.1f}' for x in tc_lags)} ps after the "
        f"16th rise at k = 0 ({time.time()-t0:.0f} s)")

    # the pump on the bias that the running ring leaves it, at the ring's levels
    free_bias = parse_bias(pump_log, "pumpib", [f"{v:.5f}" for v in pump_levels])
    near = [int(np.argmin(np.abs(np.array(pump_levels) - v))) for v in ring_levels]
    held = ""
    for n, j in enumerate(near):
        held += run_deck(deck_pump(cells, temp, pump_levels[j], vib=loaded_bias[ring_levels[n]]), d,
                         f"model_pump_loaded_{n}", temp)
    up_l, dn_l, _, _ = parse_pump(held, [pump_levels[j] for j in near], prefix="pumpl")
    up, dn, ru, rd = load_ratio(pump[0], pump[1], up_l, dn_l, near, pump_levels)
    pump = (up, dn, pump[2], pump[3])
    say(f"  {tag}: pump under the ring's load: bias " + ", ".join(
        f"{loaded_bias[v]:.4f} against {free_bias[j]:.4f} V at {v:.4f} V" for v, j in zip(ring_levels, near))
        + "; up x " + " ".join(f"{x:.3f}" for x in ru) + ", down x " + " ".join(f"{x:.3f}" for x in rd))

    # the same points on the converter's unloaded DC bias, for the loading ratio
    slowest = max(max(p.values()) for p in loaded.values())
    seg = max(2.2, 0.6 + (RING_PERIODS + 1) * 1e9 * 1.15 * slowest)
    unl = records(run_deck(deck_ring(cells, temp, ring_levels, [at(v) for v in ring_levels], seg), d,
                           "model_ring", temp), "ring")
    ratio = {}
    for n, v in enumerate(ring_levels):
        for k in FIT_CODES:
            r = unl.get(f"{n}_{k}")
            if r is None or len(r) != 2 or not r[0] > 0 or r[1] > 0:
                raise FitError(f"unloaded ring deck gave no period for k={k} level {n} ({r})")
            ratio[(k, n)] = loaded[v][k] / r[0]
    say(f"  {tag}: unloaded ring done ({time.time()-t0:.0f} s)")
    t_vm = ring[31][0] + ring[31][1] / float(np.interp(vm, cvc, ci))
    tau = parse_tau(run_deck(deck_tau(cells, temp, at(vm), t_vm), d, "model_tau", temp), c["vdd"])
    t_early = parse_early(run_deck(deck_early(cells, temp, at(vm)), d, "model_early", temp), c["vdd"])
    say(f"  {tag}: lock detector done, early needs fb {t_early * 1e12:.1f} ps ahead of ref ({time.time()-t0:.0f} s)")
    return {"tau_ratio": tau, "taps": taps, "conv_vc": cvc, "conv_i": ci, "conv_ir": cir, "trips": trips,
            "pump_vc": np.array(pump_levels), "pump": pump, "ring": ring, "ring_levels": ring_levels,
            "ring_ratio": ratio, "t_tc": float(np.mean(tc_lags)), "t_early": t_early}


def fit(c, out, say=print, jobs=2):
    """Fit the model at corner c (supply, process, spreads) at both temperature ends."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells = subckts(netlist_text())
    params = {"rspread": c["rspread"], "cspread": c["cspread"], "cwire": c["cwire"]}
    cf = filter_cap(params)
    r, r_name = converter_resistor(cells, params)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {t: pool.submit(fit_temp, c, t, out, cells, r_name, say) for t in TEMPS}
        res = {t: f.result() for t, f in futs.items()}
    return {"corner": c, "cf": cf, "r": r, "temps": res}


def slope_figures(result):
    """FC-3 (di/dvc times R over the window) and FC-4 (pump up/down mismatch over it)."""
    out = {}
    r = result["r"]
    g_all, mis_all = [], []
    for t, f in result["temps"].items():
        vl, vh = f["taps"]["vl"], f["taps"]["vh"]
        vc, i = f["conv_vc"], f["conv_ir"]
        grid = np.linspace(vl, vh, 9)
        h = 0.5 * (vc[1] - vc[0])
        g = (np.interp(grid + h, vc, i) - np.interp(grid - h, vc, i)) / (2 * h)
        g_all += list(g * r)
        up, dn = f["pump"][0], f["pump"][1]
        sel = (f["pump_vc"] >= vl - 1e-9) & (f["pump_vc"] <= vh + 1e-9)
        mis_all += list(np.abs(up[sel] - dn[sel]) / (0.5 * (up[sel] + dn[sel])) * 100)
    out["conv_gr_min"] = min(g_all)
    out["conv_gr_max"] = max(g_all)
    out["pump_mismatch_pct"] = max(mis_all)
    return out


def code_line(ring, k):
    """T_fix(k) and K(k) from the fit codes, with the carries set to the row's bound."""
    pts = {kk: (v[0], v[1]) for kk, v in ring.items()}
    t31, k31 = pts[31]
    pts[30] = (t31 / (1 + CARRY_STEP), k31 / (1 + CARRY_STEP))
    pts[32] = (t31 * (1 + CARRY_STEP), k31 * (1 + CARRY_STEP))
    ks = sorted(p for p in pts if p != 31 or True)
    lower = [p for p in ks if p <= 30]
    upper = [p for p in ks if p >= 32]
    if k == 31:
        return pts[31]
    seg = lower if k <= 30 else upper
    xs = np.array(seg, float)
    return (float(np.interp(k, xs, [pts[p][0] for p in seg])),
            float(np.interp(k, xs, [pts[p][1] for p in seg])))


def write_params(result, path, generator):
    """The model's parameter file: `name value` a line."""
    c = result["corner"]
    lines = [f"# {generator}",
             f"# corner {c['name']} process {c['process']} vdd {c['vdd']} rspread {c['rspread']} "
             f"cspread {c['cspread']}: fitted at {TEMPS[0]:g} and {TEMPS[1]:g} C",
             f"vdd {c['vdd']:.6g}", f"cf {result['cf']:.6g}", f"r_conv {result['r']:.6g}",
             f"temp_cold {TEMPS[0]:g}", f"temp_hot {TEMPS[1]:g}", f"carry_step {CARRY_STEP:g}",
             f"conv_n {CONV_POINTS}", f"pump_n {len(result['temps'][TEMPS[0]]['pump_vc'])}"]
    for t in TEMPS:
        f = result["temps"][t]
        tag = TAGS[t]
        for n in ("vl", "vm", "vh"):
            lines.append(f"{n}_{tag} {f['taps'][n]:.6g}")
        lo_trip, lo_hyst, hi_trip, hi_hyst = f["trips"]
        lines += [f"cmp_lo_trip_{tag} {lo_trip:.6g}", f"cmp_lo_hyst_{tag} {lo_hyst:.6g}",
                  f"cmp_hi_trip_{tag} {hi_trip:.6g}", f"cmp_hi_hyst_{tag} {hi_hyst:.6g}"]
        for j, (v, i) in enumerate(zip(f["conv_vc"], f["conv_i"])):
            lines.append(f"conv_vc_{tag}.{j} {v:.6g}")
            lines.append(f"conv_i_{tag}.{j} {i:.6g}")
        up, dn, wup, wdn = f["pump"]
        for j, v in enumerate(f["pump_vc"]):
            lines += [f"pump_vc_{tag}.{j} {v:.6g}", f"icp_up_{tag}.{j} {up[j]:.6g}",
                      f"icp_dn_{tag}.{j} {dn[j]:.6g}", f"t_rst_up_{tag}.{j} {wup[j]:.6g}",
                      f"t_rst_dn_{tag}.{j} {wdn[j]:.6g}"]
        for k in range(63):
            tfix, kk = code_line(f["ring"], k)
            lines.append(f"t_fix_{tag}.{k} {tfix:.6g}")
            lines.append(f"k_line_{tag}.{k} {kk:.6g}")
        lines.append(f"tau_ratio_{tag} {f['tau_ratio']:.4g}")
        lines.append(f"t_tc_{tag} {f['t_tc']:.4g}")
        lines.append(f"t_early_{tag} {f['t_early']:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ---- the fitted line in Python, for lock points and the bench's figures

class Params:
    """A parameter file read back: the model's equations on its numbers."""

    def __init__(self, path):
        self.values = {}
        for n, line in enumerate(Path(path).read_text().splitlines()):
            if not line.strip() or line.startswith("#"):
                continue
            tok = line.split()
            if len(tok) != 2:
                raise FitError(f"{path}:{n + 1}: garbled parameter line")
            try:
                self.values[tok[0]] = float(tok[1])
            except ValueError as exc:
                raise FitError(f"{path}:{n + 1}: garbled parameter value") from exc
        for need in ("vdd", "cf", "temp_cold", "temp_hot", "conv_n", "pump_n"):
            if need not in self.values:
                raise FitError(f"{path}: no {need}")
        self.vdd, self.cf = self.values["vdd"], self.values["cf"]
        self.t0, self.t1 = self.values["temp_cold"], self.values["temp_hot"]

    def table(self, name, tag, n):
        try:
            return np.array([self.values[f"{name}_{tag}.{j}"] for j in range(n)])
        except KeyError as exc:
            raise FitError(f"parameter {exc} missing") from exc

    def end(self, name, temp, n=None, index=None):
        cold = self.values[f"{name}_cold" + (f".{index}" if index is not None else "")]
        hot = self.values[f"{name}_hot" + (f".{index}" if index is not None else "")]
        return cold + (temp - self.t0) / (self.t1 - self.t0) * (hot - cold)

    def _vc_table(self, xname, yname, n, vc, temp):
        y = [np.interp(vc, self.table(xname, tag, n), self.table(yname, tag, n)) for tag in ("cold", "hot")]
        return y[0] + (temp - self.t0) / (self.t1 - self.t0) * (y[1] - y[0])

    def current(self, vc, temp):
        return self._vc_table("conv_vc", "conv_i", int(self.values["conv_n"]), vc, temp)

    def pump(self, vc, temp):
        n = int(self.values["pump_n"])
        return (self._vc_table("pump_vc", "icp_up", n, vc, temp),
                self._vc_table("pump_vc", "icp_dn", n, vc, temp))

    def period(self, k, vc, temp):
        return self.end("t_fix", temp, index=k) + self.end("k_line", temp, index=k) / self.current(vc, temp)

    def taps(self, temp):
        return tuple(self.end(n, temp) for n in ("vl", "vm", "vh"))

    def lock_vc(self, k, t_ref, temp, lo, hi):
        """vc in [lo, hi] where 16 T(k, vc) = t_ref, or None."""
        f = lambda v: 16.0 * self.period(k, v, temp) - t_ref
        if f(lo) * f(hi) > 0:
            return None
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if f(lo) * f(mid) <= 0:
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi)

    def kt16(self, k, vc, temp):
        """16 |dT/dvc| (s/V): the error's change at the detector a volt of vc."""
        h = 1e-3
        return 16.0 * abs(self.period(k, vc + h, temp) - self.period(k, vc - h, temp)) / (2 * h)

    def loop_gain(self, k, vc, temp):
        """g = 16 |dT/dvc| icp / C_f at a lock point, and T_fix/T."""
        up, dn = self.pump(vc, temp)
        return self.kt16(k, vc, temp) * 0.5 * (up + dn) / self.cf, self.end("t_fix", temp, index=k) / self.period(k, vc, temp)


# ---- figures from the model's runs

def decay(errors, t_ref, step_ps, before=None):
    """Time constant (s) and g of the error's decay after a reference period step.

    errors: the timing error (ps) at each reference edge, from the first edge
    after the step; before: the settled error ahead of the step (without it, the
    mean of the last 20 errors stands in). A longer reference period makes the
    ring early, so the first change must be negative for a positive step.
    """
    e = np.asarray(errors, float)
    if e.size < 40 or not np.all(np.isfinite(e)):
        raise FitError("decay fit needs 40 or more finite errors")
    jump = e[0] - (float(np.mean(e[-20:])) if before is None else before)
    if step_ps > 0 and not jump < 0 or step_ps < 0 and not jump > 0:
        raise FitError(f"first error change {jump:.3g} ps has the wrong sign for a {step_ps:+g} ps step")
    if not 0.5 * abs(step_ps) <= abs(jump) <= 1.5 * abs(step_ps):
        raise FitError(f"first error change {jump:.3g} ps does not match the {step_ps:+g} ps step")
    # successive differences decay at the same rate and need no settled value
    dd = np.diff(e)
    n = 0
    while n < dd.size and dd[n] * dd[0] > 0 and abs(dd[n]) > 0.02 * abs(dd[0]):
        n += 1
    if n < 3:
        raise FitError("error decays in under three cycles: no time constant")
    slope = np.polyfit(np.arange(n), np.log(np.abs(dd[:n])), 1)[0]
    if slope >= 0:
        raise FitError("error does not decay")
    return -t_ref / slope, 1.0 - math.exp(slope)


def read_trace(path):
    """A model_loop trace: (rows array, {event: time_ps})."""
    rows, marks = [], {}
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.startswith("#"):
            tok = line[1:].split()
            if len(tok) == 2:
                marks[tok[0]] = float(tok[1])
            continue
        tok = line.split()
        if len(tok) != 9:
            raise FitError(f"{path}: garbled trace line: {line[:60]}")
        rows.append([float(x) for x in tok])
    if "end" not in marks or not rows:
        raise FitError(f"{path}: trace cut short")
    return np.array(rows), marks


# trace columns
T_PS, ERR, VC, CODE, LOCKED, LOL, CAL_FAIL, T_OUT, TEMP = range(9)


def in_lock(rows):
    """Cycles judged in lock: flag high and the error within a quarter output period."""
    return (rows[:, LOCKED] > 0) & (np.abs(rows[:, ERR]) < 0.25 * rows[:, T_OUT])


def relock_time(rows, t_event, hold=64):
    """Seconds from the event to lock that then holds to the end, or None."""
    after = rows[rows[:, T_PS] >= t_event]
    good = in_lock(after)
    if after.shape[0] < hold or not np.all(good[-hold:]):
        return None
    bad = np.where(~good)[0]
    t_ok = after[bad[-1] + 1, T_PS] if bad.size else after[0, T_PS]
    return (t_ok - t_event) * 1e-12


# ---- the model's step responses, for the loop bench's comparison

def compile_model(run_dir, harness="model_steps"):
    """Compile the model with one of its harnesses; returns the vvp file."""
    exe = Path(run_dir) / f"{harness}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(ROOT / "model" / "mdll_model.sv"),
                        str(ROOT / "tb" / "modelbench" / f"{harness}.sv")], capture_output=True, text=True)
    if p.returncode != 0:
        raise FitError(f"iverilog {harness}: {(p.stdout + p.stderr).strip()[:800]}")
    return exe


def run_steps(exe, params, cases, run_dir, name="steps"):
    """Run model_steps on case lines; returns {case: [(n, err_ps, vc, t_out_ps), ...]}."""
    run_dir = Path(run_dir)
    (run_dir / f"{name}_cases.txt").write_text("\n".join(cases) + "\n")
    out = run_dir / f"{name}_out.txt"
    p = subprocess.run(["vvp", "-n", str(exe), f"+params={params}", f"+cases={run_dir / (name + '_cases.txt')}",
                        f"+out={out}"], capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(p.stdout + p.stderr)
    text = p.stdout + p.stderr
    if p.returncode != 0 or "FATAL" in text or "ERROR" in text.upper() or "done" not in p.stdout:
        raise FitError(f"model run {name} failed (exit {p.returncode}); see {run_dir / (name + '.log')}")
    rec = {}
    for line in out.read_text().splitlines():
        tok = line.split()
        if len(tok) != 5:
            raise FitError(f"{out}: garbled line {line[:60]}")
        rec.setdefault(int(tok[0]), []).append((int(tok[1]), float(tok[2]), float(tok[3]), float(tok[4])))
    return {k: sorted(v) for k, v in rec.items()}


def model_response(params, code, f_ref, temp, run_dir, settle=300, record=300):
    """The model from lock at (code, f_ref, temp): +10 ps period step and +T_out/8 phase step.

    Returns tau_s (decay time constant of the error after the period step),
    dvc_v (settled change of vc after it), vc_excursion_v (largest change of vc
    after the phase step) and g.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    par = Params(params)
    t_ref = 1.0 / f_ref
    vc = par.lock_vc(code, t_ref, temp, 0.0, par.vdd)
    if vc is None:
        raise FitError(f"code {code} reaches no lock at {f_ref / 1e6:g} MHz at {temp:g} C")
    phase = 1e12 * t_ref / 16.0 / 8.0
    cases = [f"0 {temp:g} {code} {vc:.6f} {t_ref * 1e12:.3f} {settle} 10 0 {record}",
             f"1 {temp:g} {code} {vc:.6f} {t_ref * 1e12:.3f} {settle} 0 {phase:.3f} {record}"]
    rec = run_steps(compile_model(run_dir), params, cases, run_dir, "model_match")
    if set(rec) != {0, 1}:
        raise FitError("model_match run is missing a case")
    period = rec[0]
    before = np.mean([r[2] for r in period if r[0] < 0])
    tau, g = decay([r[1] for r in period if r[0] >= 1], t_ref, 10.0,
                   before=float(np.mean([r[1] for r in period if r[0] < 0])))
    dvc = float(np.mean([r[2] for r in period[-20:]]) - before)
    ph = rec[1]
    before = np.mean([r[2] for r in ph if r[0] < 0])
    excursion = max((r[2] - before for r in ph if r[0] >= 0), key=abs)
    return {"tau_s": tau, "dvc_v": dvc, "vc_excursion_v": float(excursion), "g": g}
