# Duty bench

The duty bench checks the high time of `ck_out` over its period, at vdd/2, with the ring and
the output buffer at the code and `vc` that give 4.0 GHz. The ring free-runs through the mux
(`sel` low) with the core's loads on `fb` (divider parked, detector disabled) and drives
`mdll_outbuf` into 20 fF. The line code is set through real drivers (`codeword`), and the
converter is fed from `vc`.

The driver first finds the code and `vc` for 4.0 GHz with the loop bench's code search, the
ring on its own converter, once at codes 16 and 48 and then at the chosen code around the
estimate. It then runs `benches/duty.sp` once with nominal devices and once a seed (1 to 20),
the seeds dealt over two ngspice processes of one thread each (the nominal run and 10 seeds,
and the other 10 seeds). Under `signoff sim` it runs on one process (`--jobs 1`), so that the
simulator processes stay within the eight cores. It is not yet a bench of `signoff run`,
because the CI run has no room for it until the loop's lock runs are shorter. Each seed draws `delvtrand` for every transistor of the converter,
pump, mux, cells, banks and buffer from a normal law of sigma 20 mV/sqrt(nfin); the alter
list is written from the netlist. The bench stops if any two seeds report the same vt shift
for one buffer device, because that means the mismatch was not drawn afresh
(doc/notes/91-duty-seeds-unset).

Each run starts from the converter's operating point with the ring nodes set and lasts 7 ns.
Duty is read over every whole cycle after 2.5 ns (15 to 19 cycles, 16 to 18 in most runs). The
mean duty read after 2 ns is within 0.02 % of that read after 4 ns at tt, ss and ff, and the
bench prints `duty_drift_pct`, the largest difference over all runs between the mean duty of
the second half of the cycles and that of the first. The figure is the worse of the worst
sample and the mean -/+ 3 sample sigmas, taken over each seed's lowest and highest cycle.

You run it with

```
make duty CORNER=tt
```

and it prints `code`, `vc_v`, `f_nominal_ghz`, the starving devices' gm/I at the operating
point, `duty_nominal_pct`, `duty_min_pct`, `duty_max_pct`, the seeds' `duty_mean_pct` and
`duty_sigma_pct`, `duty_drift_pct` and `duty_minutes`.

## Figures

| Corner | Code | vc (V) | f (GHz) | gm/I PMOS, NMOS (1/V) | Nominal | Seeds' mean, sigma | Seeds' cycles | duty_min_pct | duty_max_pct | Drift | Minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 34 | 0.3327 | 3.998 | 16.3, 21.3 | 49.72 % | 49.74 %, 0.99 % | 47.82 to 51.52 % | 46.69 | 52.73 | 0.06 % | 2.64 |
| ss | 9 | 0.3152 | 3.993 | 12.3, 17.4 | 51.23 % | 51.24 %, 0.82 % | 49.75 to 52.86 % | 48.76 | 53.70 | 0.02 % | 2.45 |
| ff | 55 | 0.3494 | 4.000 | 20.0, 24.5 | 48.87 % | 48.92 %, 1.16 % | 46.70 to 50.82 % | 45.37 | 52.51 | 0.04 % | 2.86 |

These are schematic figures from design runs of commit 4ba36de, one corner at a time with 20
seeds and the deck cache empty, so each includes its code search (0.9 to 1.0 minutes); the
seeds took 1.55 to 1.82 minutes on two processes, about 4.4 core-minutes a corner in all.
`signoff sim signoff/mdll.toml duty -j 3` on commit 02c609f read the same figures on one
process a corner, in 4.36 (tt), 4.19 (ss) and 4.62 minutes (ff).
duty_low and duty_high are met at the three corners. The smallest margin is at ff, 0.37 %
above 45 %, where the ring's own `fb` is furthest from 50 % (45.1 % at vdd/2 with nominal
devices). Within one seed the cycles differ by up to 0.33 % (ff), and the figure takes that
in. The NMOS starving device's gm/I is above 15 V⁻¹ at every corner, and the PMOS's at ff. The
duty budget keeps gm/I at or below 15 V⁻¹ at the window's low edge, which this bench does not
visit, so it is not judged here.

The bench of commit da20beb read 44.38 % nominal at tt with the earlier buffer
(doc/notes/91-duty-buffer-threshold), and its two seeds were one mismatch draw.
