# Range under mismatch, attempt 3: the window's current ratio at 2.43 (duty misses)

- **Failed:** both range rows are met at the end codes, but the duty at `ck_out` moves up by
  1.6 to 4.0 %, and duty_high misses at every corner. The netlist keeps the converter of commit
  f18ad4c.
- **Change:** the devices of attempt 2, step B (note 97), with the resistors moved so that the
  window's current ratio vh/vl rises from 2.33 to 2.43 (v0 from 0.162 to 0.175 vdd) with
  about 1 % less current at `vh`. A first step (`Rs` 258.4, `Rup` 1260 ohm, v0 = 0.170 vdd)
  read 2.893, 3.016 and 4.997 GHz at the three end points, which by the estimate of note 95
  left f_min at the limit (3.18 and 3.20 GHz), so the ratio went one step further.

| Device | Before (commit f18ad4c) | Attempt 3 |
|---|---|---|
| `Nia`, `Nib` (slvt) | 16 fins | 192 fins |
| `Nla`, `Nlo` | 8 fins, 40 nm | 64 fins, 160 nm |
| `Npt`, `Ntd`, `Nta` | 2, 8, 8 fins (tail i/24 of the old i) | 8, 16, 16 fins (i/24 of the new i, four times the old) |
| `Cc` | 150 fF | 300 fF |
| `Ncs` | 16 fins | 8 fins |
| `Npd` | 8 fins | 16 fins |
| `Nps` | 96 fins, 80 nm | 384 fins, 80 nm |
| `Npn`, `Nnd` | 48 fins | 384 fins |
| `Rs`, `Rup`, `Rfl` (ohm) | 1053, 7500, 33k | 259.66, 1225.7, 16.5k |
| v0 / vdd, vh/vl | 0.123, 2.10 | 0.175, 2.43 |

  The pass device carries four times the old i, and the cells still carry 11/6 of the old i
  (11/24 of the new). The pump's `ib` keeps its absolute current.

- **Figures:** the ring at its end code over seeds 1 to 20 and with nominal devices, through
  the line bench's own mismatch runs (`run_start` and `run_mc` of `benches/line.py`, one code
  a run, 20 ns to settle, 2 ps step), schematic, design runs on this netlist:

| | ff -40 C, k = 62, `vl` | ff 125 C, k = 62, `vl` | ss 125 C, k = 0, `vh` |
|---|---|---|---|
| nominal | 2.854 GHz | 2.982 GHz | 4.994 GHz |
| mean of the seeds | 2.870 GHz | 2.994 GHz | 5.000 GHz |
| sample sigma | 2.57 % | 1.93 % | 0.78 % |
| worst seed | 3.089 GHz | 3.149 GHz | 4.924 GHz |
| mismatch figure | 3.092 GHz | 3.167 GHz | 4.883 GHz |
| before (commit 74a2593 or fb7eff6) | 3.648 GHz | 3.607 GHz | 4.613 GHz |
| minutes, two processes | 10.2 | 9.3 | 9.3 |

  Both range rows are met at these three points by the specification's rule, f_min by 3.4 %
  (ff -40 C) and 1.0 % (ff 125 C), f_max by 1.7 % (ss 125 C). The spread fell to 35 to 40 %
  of what it was at ff (7.3 to 2.57 %, 4.8 to 1.93 %) and to a third at ss (2.3 to 0.78 %).
  The wider ratio put the nominal f_min about 4 to 5 % lower than before (2.972 and
  3.132 GHz on the end-point deck, which reads up to 0.5 % low), and f_max 1.1 % higher
  (4.940 GHz with nominal devices in the mismatch run of commit fb7eff6).
- **Cost:** the cells' slope di/dvc is 8 % higher (11/24 of 4.67 mS against 11/6 of
  1.08 mS), so K_T and the loop's bandwidth rise by about as much at every corner, which
  moves bandwidth_high at ff 0.735 V further out and bandwidth_low at ss toward its limit
  (neither is rerun here). The converter's current is about four times larger, and the loop
  bench's power at tt is 2.63 mW against 0.82 mW. The 4 GHz code at tt moved from 34 to 37.

## Checks on this converter

Schematic, design runs, one process each unless said:

| Check | Run folder | Result | Before | Minutes |
|---|---|---|---|---|
| `signoff sim signoff/mdll.toml loop --corner tt` | `build/loop_tt` | locked 1 at code 37, power 2.63 mW, spur -34.16 dBc, model_match 28.3 % | code 34, 0.82 mW, -31.2 dBc, 58.1 % (CI run of commit 1a638af) | 24.3 |
| line bench, nominal, ff 125 C (`--at temp=125`) | `build/line_ff` | f_min 2.981, f_max 7.023 GHz, least overlap 32.2 steps, carries 70.6, largest step 1.166 % | f_min 3.132 GHz | 8.3 |
| line bench, nominal, ss 125 C | `build/line_ss` | f_min 2.215, f_max 4.982 GHz, least overlap 43.1 steps, carries 86.9, largest step 0.989 % | f_max 4.928 GHz | 8.0 |
| duty bench, tt | `build/duty_tt` | nominal 52.80 %, 50.56 to 55.05 %, sigma 0.74 % | 49.72 %, 46.69 to 52.73 % | 4.7 |
| duty bench, ss | `build/duty_ss` | nominal 52.79 %, 50.14 to 55.50 %, sigma 0.88 % | 51.23 %, 48.76 to 53.70 % | 4.6 |
| duty bench, ff | `build/duty_ff` | nominal 52.83 %, 48.87 to 56.71 %, sigma 1.29 % | 48.87 %, 45.37 to 52.51 % | 4.8 |
| `benches/unit/v2i.sp`, tt, ss, ff | `build/ana/v2i_unit_*` | vh/vl 2.43, 2.41, 2.40; floor 70.5, 59.7, 90.5 uA; copy slope spread over `vl`..`vh` 1.18, 1.20, 1.12; regulation error at `vhc` -4.3, -12.8, -1.9 mV; pass drain room at `vhc` 0.249, 0.246, 0.259 V | 2.15, 2.20, 2.10; 71, 60, 90 uA; 1.29, 1.51, 1.19 | under 0.1 |
| `benches/unit/vbias_peak.sp`, tt | `build/ana/vbias_tt` | largest rise from 150 to 350 MHz -0.08 dB (`vbp`), -0.09 dB (`vbn`) | -0.15 dB | about 1 |

The regulation still settles after a step of `vc` from `vl` to `vh` and back (note 97, step B's
devices and 300 fF). The loop locks at tt, and its spur and model_match improve. The largest
nominal step at ff 125 C grows, because at `vl` a unit of the bank adds the same charge to a
smaller current, and DR-4 (0.8 %) was already missed.

## Duty

The duty bench's nominal duty at tt, 2 seeds each (`benches/duty.py --seeds 2`, run folders
`build/ana/repo_*`), with one part of this converter at a time on the converter of commit
f18ad4c:

| Converter | Code | Nominal duty |
|---|---|---|
| commit f18ad4c (duty bench of commit 4ba36de) | 34 | 49.72 % |
| window ratio of attempt 3 only | 27 | 49.75 % |
| amplifier only (pair, load, tail, 600 fF) | 33 | 49.93 % |
| `Ncs` at 4 fins only | 33 | 49.80 % |
| attempt 1 (note 96) | 40 | 52.08 % |
| attempt 3 with the pass device at 96 fins, diode and copies scaled to it | 27 | 51.17 % |
| attempt 3 with the pass device at 192 fins, diode and copies scaled to it | 34 | 51.98 % |
| attempt 3 with `Npn`, `Nnd` at 48 fins | 33 | 53.07 % |
| attempt 3 with `Npn`, `Nnd` at 192 fins | 36 | 52.56 % |
| attempt 3 with the pass device at 420 fins (every copy 9 % weaker) | 31 | 52.86 % |
| attempt 3 with `Nnd` at 420 fins (the cells' NMOS 9 % weaker) | 33 | 54.31 % |
| attempt 3 with `Nnd` at 330 fins (the cells' NMOS 16 % stronger) | 43 | 50.19 % |
| attempt 3 with `Nnd` at 300 fins (the cells' NMOS 28 % stronger) | 47 | 48.54 % |
| attempt 3 | 37 | 52.80 % |

The shift follows the bias side (the pass device, its diode and the copies), not the
amplifier or the window ratio, and it grows with the pass device's size. The larger devices
hold `vbp` and `vbn` steadier against the ring's kicks (note 96), which changes the ring's
edges at `fb` and so the duty that the buffer's first stage reads (doc/notes/91). The cells'
NMOS moves the duty the other way: 16 % more NMOS current (`Nnd` at 330 fins) brings it back
to 50.19 % at tt, but the ring then runs faster, so the 4 GHz code rises from 37 to 43 and
f_min rises with it. Attempt 4 (note 99) takes that trim with a wider ratio.

## Open

- The trim of the cells' NMOS, with the range it costs, is attempt 4 (note 99).
- A converter that keeps the bias side of commit f18ad4c and takes only the amplifier and
  the window ratio of attempt 3 keeps the duty, but it keeps the 48-fin NMOS copy and the
  96-fin pass device's spread, and by the estimate of note 95 f_max at ss 125 C falls below
  4.8 GHz. It is not run.
- The alternative is to keep attempt 3 and move the buffer's first-stage threshold again
  (doc/notes/91), which the duty rows of every corner would have to confirm.
- Attempt 3 was run at ff -40 C, ff 125 C and ss 125 C only; ss -40 C, the loop at ss and
  ff and the model bench's bandwidths are not run on it.
