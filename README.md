# Lamtic — multiplying-DLL clock IP on ASAP7

Lamtic multiplies a 250 MHz reference by 16 to a 4.0 GHz clock for the transmit
side of an 8 Gb/s half-rate serial link (3.2 to 4.8 GHz from 200 to 300 MHz
references), on the ASAP7 predictive 7 nm FinFET kit at 0.7 V +-5 % and -40 to
125 C. It is a multiplying DLL: a three-stage ring whose every sixteenth rising
edge is replaced by the reference edge, trimmed by a charge-pump loop, with its
range set by a capacitor code over two 5-bit banks (binary search at start-up,
one-LSB drift tracking while locked, recalibration as the fallback). This is a
pre-layout design, hand-written SPICE simulated in ngspice 45.

## Block diagram

```
        ref ----------------------------------------------+
         |                                                |
         v          ring                                  v
   +----------+   +--------+   +--------+           +-----------+   up/dn  +------+
   | injmux   |-x>| csinv  |-y>| csinv  |--+-- fb -->| pfd       |--------->| cp   |--+-- vc
   | (AOI22)  |   | +bank A|   | +bank B|  |         | (sel-gated)|         +------+  |
   +----------+   +--------+   +--------+  |         +-----------+                    |  C_f
     ^  ^ sel/selb   ^ code A    ^ code B   |                                         === 1.5 pF
     |  |         latches x10 (open while sel)          +--------+  vbp,vbn,ib        |
     |  +--------- div16 (TSPC, sel, tc) <--- fb        | v2i    |<-------------------+
     +-- fb                                             +--------+                    |
                                                 vref: vl vm vh, preset --> vc        |
   fb --> outbuf --> ck_out (20 fF)             cmp_lo (vc < vl), cmp_hi (vc > vh) <--+
   lockdet: early = tc at ref; lock_err = |error| > T_out/4 (replica cell + bank A)
   logic (rtl/, not built yet): hold, preset, pd_en, code  <->  vc_lo vc_hi early lock_err tc
```

One block a file in `spice/`: `mdll_injmux`, `mdll_csinv`, `mdll_capbank`,
`mdll_latch`, `mdll_div16`, `mdll_pfd`, `mdll_cp`, `mdll_v2i`, `mdll_vref`,
`mdll_cmp`, `mdll_lockdet`, `mdll_outbuf`, and the levels above, `mdll_ring` and
`mdll_core` (with C_f).

## Results

Figures from the CI run of commit cdb1e3a (clean clone, `.ci/run`, 2026-12-20),
taken from each bench's output in `build/signoff/mdll/spec/`; the review decks'
from `build/review/`. The CI run of commit 8b95336 (clean clone, 41 minutes on 8
cores, `5 passed, 0 failed`) printed the same figures. Every row of the specification that is not met, or not built
yet, stands on `signoff/pending` with its reason; `signoff run` ends SIGNOFF OPEN,
not PASS.

| Row / figure | Limit | Measured | Status |
|---|---|---|---|
| lock_typical: `loop.locked`, tt | >= 1 | 1 (code 40 by the bench's own search; error over the last 64 cycles -12.9 ps mean, 13.4 ps worst, against T_out/4 = 62.5 ps; lock_err never high) | met |
| lock: `loop.locked`, every corner | >= 1 | tt 1, ss 1 (code 7), ff: bench stops in its first trial (ngspice time step) | pending |
| power: `loop.power_mw`, tt | <= 12 mW | 0.534 mW (core, 20 fF clock load, logic not built) | met |
| spur: `loop.spur_dbc` | <= -32 dBc | tt -20.3, ss -17.4, ff no value | pending (missed) |
| range_low: `line.f_min_ghz` | <= 3.2 GHz | nominal only: worst 3.09 GHz (ff 125 C); mismatch not run | pending |
| range_high: `line.f_max_ghz` | >= 4.8 GHz | nominal only: worst 4.99 GHz (ss 125 C); mismatch not run | pending |
| code_overlap / carry_overlap | >= 0.25 steps | nominal only: 76 / 100 steps (ss 125 C); mismatch not run | pending |
| largest code step (review DR-4) | <= 0.8 % of T_out under mismatch | nominal only: 0.74 % (ss -40 C), carry 0.57 % | open (mismatch) |
| duty, model_match, bandwidth, ramp, relock, no_fit, logic, jitter, flow | see the specification | benches not built yet | pending |

Ring at tt (line bench, window edges from the comparators: 0.287 to 0.553 V at
125 C): f = 3.92 to 5.33 GHz at mid-window over k = 62..0 (bank span 1.36x),
window span 1.73x at k = 31, gain 8.2 GHz/V at k = 31. Review decks at tt: DR-1
met (launch 13.1 ps after ref, `early` right for k = 0 and 62), DR-2 missed (see
`doc/notes/14-dr2-injection.md`), DR-3 met (trips at 0.97 to 1.01 of T_out/4 at
k = 0, 31, 62), DR-6 met (ring 0.68 GHz and pump 140 uA at vc = 0).

Plots: `doc/plots/loop_tt_25.png` (lock transient at tt), `doc/plots/loop_ss_125.png`
(ss), `doc/plots/line_tt_-40.png` (tuning curves at tt, -40 C).

## Commands

```
make loop     # main job: the whole transistor loop at tt from reset, lock plot in doc/plots/
make test     # the tests: `signoff run signoff/mdll.toml` and the review decks; .ci/run calls it
```

Both install numpy, scipy and matplotlib with pip. They need tools that the
project does not ship and that the `chip` machine has: ngspice 45 with the
BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off command (`signoff help`). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on `signoff/pending`, with its reason. Other targets: `make line
CORNER=ss TEMP=125` (tuning curves at one corner), `make review` (the review's
decks alone), `make signoff`.

## Layout of the project

`spice/` blocks · `benches/` ngspice decks and the bench scripts (`line.py`,
`loop.py`; `behav/` the behavioural loop that the transistor deck was built
against; `unit/` block decks) · `scripts/spice.py` the deck runner ·
`signoff/` configuration, locked limits, `pending` · `doc/` review table,
design notes (`doc/notes/`), plots · `rtl/` the logic's rules (not built yet) ·
`tests/` the test runner.
