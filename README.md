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

RESULTS_TABLE

## Commands

```
make loop     # main job: the whole transistor loop at tt from reset, lock plot in docs/plots/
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
`signoff/` configuration, locked limits, `pending` · `docs/` review table,
design notes (`docs/notes/`), plots · `rtl/` the logic's rules (not built yet) ·
`tests/` the test runner.
