# Loop side: converter, window, pump, detector, comparators, lock detector

The loop side turns the detector's timing error into the cells' starving current.
The detector `mdll_pfd` compares the reference edge with the ring edge that it
replaces, the pump `mdll_cp` moves the control voltage `vc` on the filter
capacitor C_f, and the converter `mdll_v2i` turns `vc` into the bias of the cells
and of the pump. The ladder `mdll_vref` sets the window that `vc` must stay in,
two comparators `mdll_cmp` report when it leaves, and `mdll_lockdet` flags a
timing error beyond a quarter of the output period.

## Window

Every tap of the ladder is a fixed fraction of the supply, so the window moves
with `vdd`. The logic presets `vc` to `vl`, `vm` or `vh` through `pre1 pre0`
(10, 01, 11; 00 releases it), and calibration's window check uses `vl` and `vh`.
The comparators trip at their own taps, 0.05 vdd outside the presets, which is
room for three sigma of their offset plus their hysteresis.

| Tap | Fraction of vdd | tt, 0.700 V | ss, 0.665 V | ff, 0.735 V | Use |
|---|---|---|---|---|---|
| `vhc` | 0.65 | 0.455 V | 0.432 V | 0.478 V | `vc_hi` rises above it |
| `vh` | 0.60 | 0.420 V | 0.399 V | 0.441 V | window top: preset and window check |
| `vm` | 0.475 | 0.333 V | 0.316 V | 0.349 V | mid-window preset |
| `vl` | 0.35 | 0.245 V | 0.233 V | 0.257 V | window bottom: preset and window check |
| `vlc` | 0.30 | 0.210 V | 0.200 V | 0.221 V | `vc_lo` rises below it |

The ladder is 8 kohm in all (70 to 90 uA). A preset ties `vc` to its tap
through an 8-fin transmission gate. You can check the taps and the presets with
`benches/unit/vref.sp`.

The top of the window sits at 0.65 vdd because the pump stacks a source, a
cascode and a switch between `vc` and each rail. At ss, 125 C and 0.665 V that
leaves 0.23 V above `vhc` and 0.20 V below `vlc`, just enough for both sides.

## Converter

An amplifier holds the top of two resistors (node `s`) at `vc`, and a PMOS pass
device sources their current, so the converter's current is

i = (vc - v0)/R, with R = Rs || Rup = 1.21 kohm x rspread and v0 = 0.123 vdd.

`Rup` runs from `vdd` to `s` and sets v0, which gives the window its current
ratio of 2.1. The amplifier drives an NMOS stage into the bias diode on `vbp`, so
`vbp` is a low-impedance node for the ring's kicks, and the pass device, the
cells' starving PMOS devices, the NMOS leg that makes `vbn` and the pump's leg
`ib` are all copies of that diode. The pass device's drain room is vdd - vc, at
least 0.22 V at `vhc` (ss). It is twice the minimum length, so its current moves
less with that drain voltage than a starving device's would.

A floor resistor keeps the diode conducting when the amplifier has nothing to
regulate (vc below about 0.15 V), so the cells and the pump stay biased at
`vc = 0` (review DR-6). The floor is a minimum, not an offset: inside the window
it changes nothing. At `vc = 0` the ring runs at 2.2 to 2.6 GHz and the pump's up
current is 5.4 to 7.9 uA (`benches/review/dr6.sp`), but `fb` swings only 0.24 to 0.31 V
there, so you should not count on the divider at the floor.

The table gives the current of a 48-fin starving PMOS with its drain at vdd/2
(`benches/unit/v2i.sp`, design runs with Rs = 1053 and Rup = 7500 ohm). The NMOS side is
within 4 % of it. The ring's cells carry 88-fin starving devices, so a cell's current is
11/6 of the table's, and the pump's alpha below is 1/27 of a cell's current; the model bench
fits the currents that the netlists give, and its bandwidths replace the hand computation in
"Loop gain".

| Corner | vc = 0 | `vlc` | `vl` | `vm` | `vh` | `vhc` | vh/vl |
|---|---|---|---|---|---|---|---|
| tt | 71 uA | 121 uA | 154 uA | 236 uA | 329 uA | 375 uA | 2.15 |
| ss | 60 uA | 98 uA | 123 uA | 190 uA | 271 uA | 314 uA | 2.20 |
| ff | 90 uA | 157 uA | 199 uA | 304 uA | 418 uA | 471 uA | 2.10 |

The slope of the converter's own current stays within 0.98 to 1.01 of 1/R from
`vl` to `vh` at every corner. The slope of a 48-fin copy with its drain at vdd/2 rises
toward the top of the window, where the starving devices run close to the edge of
saturation: over `vl`..`vh` it spreads by 1.29 (tt), 1.51 (ss) and 1.19 (ff). In the
cells the starving drains follow the output instead (doc/notes/63); that copy is not
measured here.

| Figure (`benches/unit/v2i.sp`) | tt | ss | ff |
|---|---|---|---|
| 1/R (mS) | 1.083 | 0.903 | 1.354 |
| converter slope at `vl` / `vm` / `vh` (mS) | 1.07 / 1.08 / 1.09 | 0.89 / 0.91 / 0.91 | 1.34 / 1.35 / 1.37 |
| copy slope at `vl` / `vm` / `vh` (mS) | 0.93 / 0.98 / 1.20 | 0.77 / 0.85 / 1.16 | 1.14 / 1.17 / 1.35 |
| regulation error s - vc at `vm` (mV) | 2.8 | 6.2 | 2.2 |
| pass device's drain room at `vhc` (V) | 0.242 | 0.226 | 0.254 |

On the earlier resistors (1375 and 9800 ohm) and cells, after a step of `vc` from `vl` to `vh` the cell current settled to within 2 uA
in 1.7 ns (tt), 4.1 ns (ss) and 1.0 ns (ff); back down it takes 2.9, 6.2 and
1.2 ns (`benches/unit/v2i_step.sp`).

## Pump

The pump's current is icp = ib, and `ib` is the converter's copy at 4 fins
against its pass device (48 fins at 40 nm equivalent), so icp = i/11.7, which is
alpha = 1/27 of a cell's current. Each source (a 24-fin lvt source at twice the minimum length under a
48-fin slvt cascode, both gates on the bias) runs all the time and is steered either
into `vc` or into the dump node `r` by transmission gates. A follower holds `r`
at `vc`, so a source's drain does not move when it is steered. The slvt cascode
leaves the source 0.09 to 0.10 V of drain voltage, which keeps every source and
cascode in saturation from `vlc` to `vhc` at ss and ff. With `ib` off, a
keeper and a leaker hold the follower's output stage off and `r` low.

| Figure (`benches/unit/cp_dc.sp`) | tt | ss | ff |
|---|---|---|---|
| up / down at `vl` (uA) | 10.3 / 10.2 | 8.6 / 8.3 | 13.3 / 13.2 |
| up / down at `vh` (uA) | 21.9 / 22.0 | 18.6 / 18.7 | 27.7 / 27.8 |
| mismatch over `vl`..`vh` | -0.3 to +1.5 % | -0.5 to +3.0 % | -0.3 to +1.2 % |
| mismatch over `vlc`..`vhc` | -0.9 to +1.9 % | -2.9 to +3.9 % | -0.7 to +1.5 % |

With the detector in front (`benches/unit/pfd_cp.sp`) the charge per cycle
against the phase error gives up and down within 2.5 % (tt), 4.4 % (ss) and
2.6 % (ff) at `vl`, `vm` and `vh`, and a static offset that grows toward the
bottom of the window: -4.9, -2.1 and -0.7 ps at `vl`, `vm` and `vh` (tt), -7.0,
-2.9 and +0.1 ps (ss), -4.0, -2.1 and -0.9 ps (ff). Its cause is the steering gates'
thresholds, which move with `vc` (note 56).

Everything on `vc` together (converter input, pump, follower, presets and both
comparators) leaks less than 0.1 nA into or out of C_f at every tap, at tt, ss
and ff (`benches/unit/vc_leak.sp`; at ff the operating point at `vh` does not
converge, and the taps on either side read 0.02 and 0.07 nA).

## Detector

`ref` and `fb` each enter the detector through a copy of the injection mux,
`ref` with the mux in its `sel` state and `fb` in its `selb` state, each loaded
like `x` (cell 1's switches). The two edges that reach the detector's gates then
have the shape that `x` has in each state, so a sharp reference edge is not
compared with a slow ring edge. The two copies follow the mux as it stands
(two clocked inverters of 8 slvt fins). If you change the mux, change them too.
With a 5 ps reference edge and a 64 ps ring edge each copy falls within 0.4 ps of
the real mux's `x`, and the gated edges are 1.2 ps (tt) and 0.65 ps (ss) apart
relative to `x` (`benches/unit/pfd_paths.sp`; at ff, -40 C that deck finds no
operating point). The rest of that skew comes from the gates, whose delay still
depends on how fast each copy falls (note 55).

After the copies, identical NOR gates let an edge through only while `sel` is
high. Each gated edge becomes a short set pulse for a static latch, and the
reset loop holds both outputs on for about 51 ps at tt, well past the pump's
switching time, so there is no dead zone. `sel` and `pd_en` each drive one small
inverter inside the block.

## Comparators and lock detector

The comparators are the first cut's, with junction areas. Their common mode now
runs from 0.20 V (`vlc` at ss) to 0.48 V (`vhc` at ff), and they hold their trips
there (`benches/unit/cmp.sp`):

| Figure | tt | ss | ff |
|---|---|---|---|
| hysteresis at 0.20 / 0.33 / 0.48 V (mV) | 10.4 / 7.8 / 7.3 | 11.3 / 9.9 / 9.5 | 12.4 / 6.2 / 5.8 |
| offset at 0.20 / 0.33 / 0.48 V (mV) | -0.3 / 0.1 / 0.2 | 1.3 / 2.3 / 2.7 | -0.8 / 0.1 / 0.1 |
| rising delay, 10 mV overdrive, at 0.20 V (ns) | 3.9 | 4.6 | 3.4 |

Over 20 mismatch seeds at tt (`benches/unit/cmp_mc.sp`) the offset's sigma is
6.0 mV at 0.20 V and 5.9 mV at 0.33 V, and the mismatch figure (mean plus three
sigma) 19.0 and 17.7 mV. With the largest hysteresis at that common mode
(12.4 mV, ff) that is 31 mV, inside the 33 mV (0.05 vdd at 0.665 V) between each
comparator tap and its preset, with little to spare. The run stopped at 0.48 V,
where one seed's operating point failed.

The lock detector raises `lock_err` when `up` and `dn` still differ a delay tau
after the first of them rose. Tau comes from a replica of ring cell 1 with a
replica of bank A on the latched code, so it follows bias and code as the ring
does. The fixed gates of the start and clock path take longer than the half mux
delay that they stand for, because the mux is now slvt, so the replica runs
with little dummy load and the sense inverter's threshold sits well above vdd/2.
The XOR of `up` and `dn` and the sampling flop are lvt, so that at ss and 125 C
the XOR's output still reaches the flop before its clock. `benches/review/dr3.sp` drives
the detector from `mdll_pfd` and reads the trip as a fraction of T_out/4, which
must lie within 0.85 to 1.15:

| Code | tt, ring early / late | ss, ring early / late |
|---|---|---|
| k = 0 | 0.98 / 0.97 | 1.10 / 1.05 |
| k = 31 | 0.98 / 0.91 | 1.02 / 0.98 |
| k = 62 | 1.00 / 0.99 | 0.95 / 0.93 |

At ff, -40 C the deck finds no operating point (the ring, detector and converter
together), so the trip there is not measured yet.

`early` is `sel`·`fb` sampled on the rising edge of `ref`, with `fb` taken from the divider's
buffered `fbi` so that the ring's node carries no new load. With `sel` high after the count of
15, `fb` is high at the sample only once the ring's 16th rise has come, so a trial compares
16 periods with the reference period, and `fb` must lead `ref` by 14 ps at ff and 24 to 27 ps
at ss (the model fit's early deck, design runs). `tc` lags the 16th rise by 97 to 177 ps
after the divider's ripple, which is why it is not sampled (doc/notes/164).
`benches/unit/lockdet_early.sp` checks the sampler, `sel` low included (right at tt, clock to
output 56 ps, design run).

## Loop gain

Per reference cycle the timing error shrinks by

g = alpha T_ref (1 - T_fix/T) (di/dvc) / C_f,

and the bandwidth that the specification judges is -ln(1 - g)/(2 pi T_ref). The
passive spreads enter through di/dvc (1/rspread) and C_f (cspread). The other
factors are the reference (200 to 300 MHz), the lock point (the slope of the
cell copy at `vl`, `vm` and `vh`) and T_fix/T, which was 0.10 to 0.26 on the
ring as it stood (k = 31, `vlc` to `vhc`, tt). With alpha = 1/11.7 the extremes
are ss at 300 MHz and `vl` with T_fix/T = 0.26, and ff at 200 MHz and `vh` with
T_fix/T = 0.10. C_f = 1.65 pF x cspread puts them at nearly equal margins:

| Case | g | Bandwidth |
|---|---|---|
| lowest: ss, 300 MHz, `vl`, T_fix/T 0.26 | 0.064 | 3.14 MHz |
| tt, 250 MHz, `vm`, T_fix/T 0.20 | 0.13 | 5.4 MHz |
| highest: ff, 200 MHz, `vh`, T_fix/T 0.10 | 0.30 | 11.6 MHz |

The margins were 5 % and 4 % on the earlier cells. The computation rests on T_fix/T of
the ring at tt, and the model bench's fit at each corner replaces it: on the cells of
doc/notes/63 the model bench gives T_fix/T of 0.41 to 0.76 and bandwidths of 2.01 to
8.79 MHz (ss 2.01 to 3.37, tt 3.10 to 5.37, ff 5.31 to 8.79; design runs at all nine
corner-supply points), so the lowest misses 3 MHz.

## Benches

| Bench | What it shows |
|---|---|
| `benches/unit/v2i.sp` | cell current, slope and ratio over the window, floor at vc = 0 |
| `benches/unit/v2i_step.sp` | converter settling after a step from `vl` to `vh` and back |
| `benches/unit/vref.sp` | ladder taps and presets |
| `benches/unit/cp_dc.sp` | pump currents and mismatch over the window |
| `benches/unit/pfd_paths.sp` | detector input paths against the mux, sharp `ref` and slow `fb` |
| `benches/unit/pfd_cp.sp` | detector and pump: charge per cycle against phase offset at `vl`, `vm`, `vh`, leakage |
| `benches/unit/cp_limits.sp` | pump with `ib` off, near vc = 0, and with `pd_en` low |
| `benches/unit/vc_leak.sp` | leakage on `vc` of every block |
| `benches/unit/cmp.sp`, `cmp_mc.sp` | comparator trips, hysteresis and delay; offset over 20 seeds |
| `benches/unit/lockdet.sp`, `lockdet_early.sp` | lock detector with ideal pulses; the early sampler |
| `benches/review/dr3.sp` | lock detector trip against code, driven by the detector |
| `benches/review/dr6.sp` | ring and pump at vc = 0 |

You run any of them at a corner with

```
python3 scripts/spice.py benches/unit/v2i.sp --corner ss
```
