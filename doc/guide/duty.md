# Duty bench

The duty bench checks the high time of `ck_out` over its period, at vdd/2, with the ring and
the output buffer at the code and `vc` that give 4.0 GHz. The ring free-runs through the mux
(`sel` low) with the core's loads on `fb` (divider parked, detector disabled) and drives
`mdll_outbuf` into 20 fF. The line code is set through real drivers (`codeword`), and the
converter is fed from `vc`.

The driver first finds the code and `vc` for 4.0 GHz with the loop bench's code search, the
ring on its own converter, once at codes 16 and 48 and then at the chosen code around the
estimate. It then runs `benches/duty.sp` once with nominal devices and once a seed (1 to 20)
in one ngspice process. Each seed draws `delvtrand` for every transistor of the converter,
pump, mux, cells, banks and buffer from a normal law of sigma 20 mV/sqrt(nfin); the alter
list is written from the netlist. Each run starts from the converter's operating point with
the ring nodes set, which settles within 4 ns, and duty is read over the 17 cycles after it.
The figure is the worse of the worst sample and the mean -/+ 3 sample sigmas.

You run it with

```
make duty CORNER=tt
```

and it prints `code`, `vc_v`, `f_nominal_ghz`, the starving devices' gm/I at the operating
point, `duty_nominal_pct`, `duty_min_pct`, `duty_max_pct` and `duty_minutes`.

## Figures

| Corner | Code | vc (V) | f (GHz) | gm/I PMOS, NMOS (1/V) | Nominal duty | Seeds |
|---|---|---|---|---|---|---|
| tt | 34 | 0.3321 | 3.998 | 16.3, 21.3 | 44.38 % (44.35 to 44.41) | 2 seeds only: 43.64 to 43.67 % |

These are schematic figures from a design run on 22 December 2026 with the bench of commit
da20beb. The nominal duty at tt is under the specification's 45 %, so `duty_low` is
missed before mismatch. The run with 2 seeds took 1.2 minutes in all (code search from the
deck cache), so 20 seeds should take about 9 minutes a corner against the 5 of the budget.
The 20-seed run and the ss and ff corners have not been run yet.
