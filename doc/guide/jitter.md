# Jitter estimate

The jitter bench gives an estimate of the random jitter at `fb`, integrated from 1 to
125 MHz, with the ring at 4.0 GHz and the loop locked to a noiseless 250 MHz reference. It is
labelled as an estimate wherever it is printed. ngspice has no periodic noise analysis and its
devices are silent in transient, so the bench measures the ring's timing sensitivity with
charge kicks and the devices' noise with `.noise` at frozen bias points, and combines the two
in a model of the MDLL (`scripts/jitter.py`). No figure of the bench is the jitter of a
transient run.

Four sources are counted: the ring's own devices (white and flicker), the converter
(`mdll_v2i`) through the bias that the cells copy, and the pump (`mdll_cp`) through the charge
it puts on C_f while both sources conduct. The ring's accumulated phase is reset at every
sixteenth edge by the reference edge, and the loop trims the period once a reference cycle.

## How the estimate is made

### Operating point and loop gain

The bench finds the code and `vc` for 4.0 GHz with the duty bench's search (the ring on its own
converter with the core's loads, codes 16 and 48, then the chosen code at `vc` and ±20 mV).
K_T = |dT/dvc| is the slope, at `vc`, of a quadratic through the three refining periods. The
pump current icp is the mean of the up and down currents into `vc` held at the lock point,
each source alone (`benches/jitter_cp_noise.sp`), and C_f is the core's `Cf` line at the
corner's `cspread` (1.65 pF × cspread). The loop gain and bandwidth are

g = 16 K_T icp / C_f,  f_bw = −ln(1 − g) / (2π T_ref).

### Timing sensitivity (ISF)

`benches/jitter_isf.sp` runs the ring free through the mux (`sel` low) at the code and `vc`
found, with the core's loads on `fb` and `x` (divider parked, detector disabled, buffer into
20 fF), the code held by `codeword` drivers, and `vc` on C_f, set through 1 MΩ, with the pump
parked. The transient uses `method=trap` with a maximum step of T_out/200 (1.25 ps). From 3 ns
on, 48 triangular current pulses of 4 ps base are put into the stage outputs `x`, `y` and `fb`
in turn, one every 2 1/16 output cycles, so that each node meets 16 phases spread over the
cycle and each shift has settled before the next kick.

| Node | Charge a kick | Kicks |
|---|---|---|
| `x` (mux output) | 50 aC | 16 |
| `y` (cell 1 output) | 100 aC | 16 |
| `fb` (cell 2 output) | 100 aC | 16 |

The same deck runs with every pulse at zero (same breakpoints), and the `fb` edges of the two
runs (both directions, at vdd/2) are compared one by one. A kick's shift Δt is the change of
that difference from the last edge before the kick to the last edge before the next kick, and
the node's sensitivity at that phase is h = Δt/q (s/C, positive when the edge comes later).
The phase is read from the kicked run's own last rising `fb` edge before the kick, because the
kicks before it have moved the ring by up to a few picoseconds. `isf_settle_ps` is the largest
change between the last two edges before a kick, which is zero once a shift has settled.

A third run repeats the first 24 kicks with twice the charge, each kick later by the kicked
run's accumulated shift, so that the ring, late by twice that shift, meets each doubled kick
at the kicked run's phase (`isf_doubled_slip_ps` is the largest difference). The bench prints
the change of Σh² of those kicks (`isf_linearity_pct`) and the worst single kick among those
above a quarter of the largest shift (`isf_linearity_worst_pct`).

### Device noise of the ring

`benches/jitter_ring_noise.sp` holds the ring at 16 bias points of one cycle of the reference
run: `x`, `y` and `fb` (every stage's input and output) are held at the voltages that the
transient shows at that phase, `vbp` and `vbn` too, with every load in place. Each holding
source has a 0 V source in series, read by a noiseless CCVS, so one `.noise` run a node gives
the short-circuit noise current into that node from 1 kHz to 4 GHz. The cells' inner nodes are
left free and take their DC values. `vbp` and `vbn` come from noiseless sources, because the
converter's noise is counted in its own deck.

From each run the bench takes the white density S_k(φ), the mean from f_out/40 to f_out with
the flicker taken off, and each device's flicker coefficient K_kd(φ) = S_1/f,d(1 MHz) × 1 MHz
(the device's `1overf` part, read from a second run at 1 MHz with per-device output).

### Converter and pump

`benches/jitter_v2i_noise.sp` drives the converter from a noiseless `vc` and loads `vbp` and
`vbn` with two cells, one pulling up and one pulling down, their outputs held at vdd/2 through
sense sources. The output is the sum of the two starving currents, and only the converter's
own devices are counted. That noise is referred to `vc` by the converter's gain at 1 kHz,
S_vc(f) = S_i(f) / G(0)², so that it reaches the period through K_T. Summing the two currents
with equal weight assumes that the rising and falling halves of the period are equally
sensitive to their currents (the two starving currents are within 1.3 % of each other at
every corner).

`benches/jitter_cp_noise.sp` steers both pump sources into `vc`, held at the lock point through
a sense source, with the converter feeding `ib`. Its output noise is split into white S_w and
flicker S_fl(f) by the devices' `1overf` parts. The sources conduct into `vc` for the detector's
reset overlap t_on each reference cycle, the mean width of the up and down pulses at zero error
in the model fit's pump deck (`modelfit.deck_pump`) at this `vc`.

### The equations

With T = 1/f_out, N = 16 and ⟨⟩ the mean over one cycle of phase, each source is a one-sided
density of the ring's fractional period error y:

| Source | Density |
|---|---|
| ring, white | S_y = Σ_k ⟨h_k(φ)² S_k(φ)⟩ |
| ring, flicker | S_y(f) = (1/f) Σ_d (Σ_k ⟨h_k(φ) √K_kd(φ)⟩)² |
| converter | S_y(f) = (K_T / T)² S_vc(f) |

White noise is uncorrelated from one instant to the next, so its shifts add in power over the
cycle. A device's flicker is slow against the cycle, so its shifts over the cycle and over the
nodes it reaches add in amplitude, and different devices add in power. The pump gives a charge
q_n each reference cycle, with density T_ref² (d S_w + d² S_fl(f)) at f_ref, d = t_on/T_ref.

The MDLL is then run edge by edge, 2^21 output edges with seed 1. Edge Nn is the reference
edge (x = 0); edge Nn + j lies j periods of the ring later:

x_{Nn+j} = j ΔT_n + T Σ_{i<j} y_{Nn+i},
e_n = N ΔT_n + T Σ_{i<N} y_{Nn+i},
ΔT_{n+1} = ΔT_n − (g/N) e_n − (K_T/C_f) q_n,

where e_n is the error of the ring edge that the reference edge replaces, as the detector
sees it. The output's phase noise is L(f) = (2π f_out)² S_x(f)/2, with S_x the one-sided Welch
density of x (Hann, 2^16 edges a segment), and the jitter is

rj = √(2 ∫ L(f) df) / (2π f_out), from 1 to 125 MHz.

Each source runs alone with its own draw, and the total is the sum of their edge errors.

The tests (`tests/test_jitter.py`) check the script against white FM. For white FM, the period
jitter is σ_c² = L(Δf) Δf²/f_out³, and with ideal realignment every N edges the time-averaged
absolute jitter is σ² = σ_c² (N − 1)/2: at 4 GHz and −95 dBc/Hz at 1 MHz, σ_c = 70.3 fs and
σ = 192.5 fs. Independent blocks of N edges give the band-limited value, 143.2 fs from 1 to
125 MHz; the script reads 142.9 fs.

## Running it

```
make jitter CORNER=tt
signoff sim signoff/mdll.toml jitter --corner tt
```

`make jitter` runs the bench on three ngspice processes into `build/jitter_CORNER`, and copies
the tt plot to `doc/plots/jitter_tt.png`. Under `signoff` the bench runs on one process
(`--jobs 1`). `python3 scripts/jitter.py RUN --plot FILE` reruns the estimate on a run folder's
files (`loop.json`, `isf.csv`, `ring_white.csv`, `ring_flicker.csv`, `converter.csv`,
`pump.csv`).

| Figure | Meaning |
|---|---|
| `rj_ps` | estimate, 1 to 125 MHz, all sources |
| `rj_ring_ps`, `rj_ring_white_ps`, `rj_ring_flicker_ps` | the ring's devices |
| `rj_conv_ps`, `rj_pump_ps` | the converter and the pump |
| `g`, `bw_mhz` | loop gain and bandwidth from the bench's own K_T, icp and C_f |
| `l_1mhz_dbc`, `l_10mhz_dbc` | output phase noise at 1 and 10 MHz |
| `code`, `vc_v`, `f_ring_ghz` | operating point and the reference run's frequency |
| `k_t_ps_per_mv`, `icp_ua`, `cf_pf`, `t_on_ps` | the loop's measured parts |
| `isf_settle_ps`, `isf_linearity_pct`, `isf_linearity_worst_pct`, `isf_doubled_slip_ps` | checks of the kicks |
| `jitter_minutes` | the bench's own time |

## Flicker with the ASAP7 cards

The ASAP7 cards set none of BSIM-CMG's flicker parameters (`noia`, `noib`, `noic`, `em`,
`ef`), so the model's defaults set flicker. With them `.noise` gives a 1/f density (exponent
1.00 from 1 kHz to 1 MHz) whose corner against the channel's white noise depends on the bias:
for 8-fin devices of 20 nm at |Vds| = 0.35 V, tt, 25 C:

| Device | |Vgs| 0.25 V | 0.35 V | 0.45 V | 0.55 V |
|---|---|---|---|---|
| `nmos_lvt` | 0.13 MHz | 1.3 MHz | 4.1 MHz | 8.3 MHz |
| `nmos_slvt` | 0.63 MHz | 2.8 MHz | 6.5 MHz | 11 MHz |
| `pmos_lvt` | 0.12 MHz | 0.98 MHz | 3.4 MHz | 7.0 MHz |
| `pmos_slvt` | 0.49 MHz | 2.3 MHz | 5.6 MHz | 9.5 MHz |

In the ring the largest flicker sources are the cells' slvt switches (`npw`, `nnw`) and the
mux's fb devices, not the starving devices. Realignment and the loop suppress slow noise, so
the ring's flicker gives a few tens of femtoseconds. The figures would change with a kit's
own flicker coefficients.

## What it leaves out

- The reference's own noise, because the reference edge is ideal.
- Supply and substrate noise.
- The detector's and divider's timing noise, the select and latch feedthrough and the
  kickback of the parked blocks (0.5 ps in the architecture's budget).
- The output buffer's noise, because the estimate is taken at `fb`, not at `ck_out`.
- Mismatch, because the bench runs nominal devices.
- Kicks on the cells' inner nodes. Their noise reaches the estimate only through the output
  current that it modulates at the frozen bias point.
- The lock detector's replica load on `vbp` and `vbn`, which filters the converter's noise a
  little more.

## Figures

Estimates on the schematic at 4.0 GHz from `signoff sim signoff/mdll.toml jitter -j 3` on commit
5ae3ba9 (design runs, the three corners at once on one process each). Design runs of `make
jitter` on the same code read the same figures, and the same `signoff sim` on commit 4ebdc26
read them again in 4.23 (tt), 4.09 (ss) and 4.52 minutes (ff).

| Corner | rj_ps | ring (white, flicker) | converter | pump | g | bw (MHz) | L at 1 / 10 MHz (dBc/Hz) | Minutes |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 0.993 | 0.530 (0.530, 0.026) | 0.829 | 0.121 | 0.111 | 4.67 | -117.6 / -115.6 | 4.27 |
| ss, 0.665 V, 125 C | 1.197 | 0.612 (0.611, 0.030) | 1.019 | 0.121 | 0.071 | 2.93 | -115.9 / -113.8 | 5.24 |
| ff, 0.735 V, -40 C | 0.799 | 0.481 (0.480, 0.024) | 0.626 | 0.120 | 0.175 | 7.64 | -119.9 / -118.0 | 5.80 |

| Corner | Code | vc (V) | f_ring (GHz) | K_T (ps/mV) | icp (uA) | C_f (pF) | t_on (ps) | sigma_c, ring white (fs) |
|---|---|---|---|---|---|---|---|---|
| tt | 34 | 0.3327 | 4.004 | 0.561 | 20.32 | 1.650 | 62.1 | 255 |
| ss | 9 | 0.3152 | 3.997 | 0.531 | 16.56 | 1.980 | 85.2 | 297 |
| ff | 55 | 0.3494 | 4.005 | 0.552 | 26.06 | 1.320 | 46.1 | 230 |

The row (3.5 ps) and its stretch (2.5 ps) are met at every corner, ss the worst at 1.20 ps.
The converter carries the most at every corner, within its 1.5 ps of the architecture's
budget, and the ring's devices are well within their 1.5 ps. The converter's `vc`-referred
noise at tt is 15 nV/sqrt(Hz) at 10 MHz, 85 % of it from the amplifier's input pair and mirror
(`nia`, `nib`, `nla`, `nlo`), with a flicker corner near 0.1 MHz, so in the band it acts as
white FM. The pump adds 0.12 ps because it conducts into C_f for only 46 to 85 ps of each
4 ns. The loop gain follows K_T and icp as the model bench's does, so the bandwidth at ss
(2.9 MHz) is below the bandwidth row's 3 MHz there too (the bandwidth rows are judged by the
model bench, not here).

With every wire load doubled (`--at cwire=0.30e-15`, for the datasheet's margins) the
estimate moves little. These are design runs of `signoff sim` on commit 5ae3ba9 (ss, ff) and
ca86b03 (tt, after doc/notes/123).

| Corner | Code | rj_ps | ring | converter | pump | g | bw (MHz) | Minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 22 | 0.998 | 0.552 | 0.819 | 0.129 | 0.109 | 4.59 | 4.39 |
| ss | 2 | 1.251 | 0.785 | 0.962 | 0.129 | 0.069 | 2.83 | 5.12 |
| ff | 41 | 0.810 | 0.493 | 0.628 | 0.131 | 0.176 | 7.71 | 5.78 |

The sensitivities peak at 6.6 × 10³ s/C on `x`, 5.5 × 10³ on `y` and 5.3 × 10³ on `fb` at tt,
close to 1/I of the cells' 213 uA starving current on the slow nodes. The kick checks read
settled shifts to 0.014 ps or better, Σh² of the doubled kicks within 0.42 % and the worst
single kick within 4.4 %, with the doubled kicks within 0.03 ps of the kicked run's phases. A
design run at tt with 32 phases (96 kicks and 32 bias points, `--phases 32`, commit 5ae3ba9)
read rj_ring_white_ps 0.533 against 0.530, so 16 phases resolve the cycle.
