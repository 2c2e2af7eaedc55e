# Lamtic — multiplying-DLL clock IP on ASAP7

Lamtic multiplies a 250 MHz reference by 16 to a 4.0 GHz clock for the transmit side of an
8 Gb/s half-rate serial link (3.2 to 4.8 GHz from 200 to 300 MHz references), on the ASAP7
predictive 7 nm FinFET kit at 0.7 V +-5 % and -40 to 125 C. It is a multiplying DLL: a
three-stage ring whose every sixteenth rising edge is replaced by the reference edge, trimmed
by a charge-pump loop, with its range set by a capacitor code over two 5-bit banks. The logic
(SystemVerilog) calibrates the code by binary search at start-up, steps it by one LSB while
locked to keep the control voltage inside its window, and falls back to a full recalibration
on loss of lock. This is a pre-layout design: hand-written SPICE simulated in ngspice 45, the
logic in Icarus, and a real-number model of the loop fitted to the transistors at every corner.

## Block diagram

```
 ref --+---------------------------------------------------+
       |   ring                                            |
       +-> injmux -x-> csinv+bank A -y-> csinv+bank B -+-> fb --> outbuf --> ck_out (20 fF)
           (clocked     ^ a[4:0]          ^ b[4:0]     |
            inverters)  latches x10 (open while sel)   |
                                                       v
   div16 (TSPC, sel, tc) <-- fb       pfd (replica mux inputs, sel-gated)
        |                                  | up/dn
        |                                  v
        |                        cp (cascoded, icp = i/11.7) --+-- vc -- C_f 1.65 pF
        |                                                      |
   lockdet: early, lock_err (replica cell + bank A)            +--> v2i (regulated) --> vbp, vbn, ib
        |                                                      +--> cmp_lo (vc < vlc), cmp_hi (vc > vhc)
        v                                                      +--- vref: vlc vl vm vh vhc, presets
   mdll_ctrl (rtl/, clk = ref): search, window check, lock/loss, tracker, fallback, registers
        --> a, b, pd_en, preset[1:0], hold        <-- vc_lo, vc_hi, early, lock_err, tc
```

One leaf block a file in `spice/` (`mdll_injmux`, `mdll_csinv`, `mdll_capbank`, `mdll_latch`,
`mdll_div16`, `mdll_pfd`, `mdll_cp`, `mdll_v2i`, `mdll_vref`, `mdll_cmp`, `mdll_lockdet`,
`mdll_outbuf`), and the levels above, `mdll_ring` and `mdll_core`. The logic is
`rtl/mdll_ctrl.sv`, the model `model/mdll_model.sv`.

## Results

Every figure says where it comes from: *schematic* (transistors with estimated wire loads,
ngspice), *model* (the real-number model fitted at that corner and supply, with the logic in
Icarus) or *logic* (the logic's testbench around the tt model). The figures below come from
design runs on the committed netlists and logic (the run is named in each row); the CI run
prints the same benches. The line, model and loop figures below were printed again, to the digits given, by the clean-clone CI run of commit 76b4d5c, whose netlists are these. Every row that is not met, or not built yet, stands on
`signoff/pending` with its reason, so `signoff run` ends SIGNOFF OPEN, not PASS.

| Row | Limit | Measured | Source, run | Status |
|---|---|---|---|---|
| logic_bench | 0 failures | 0 of 19 cases failed | logic, `tb/run.py` on the tt parameters of the CI run of commit 76b4d5c | met |
| ramp_tracking | 0 cycles | 0 at every corner and supply (largest error 0.6 to 37 ps, no code step) | model, model bench design runs at 9 points on the cells of `doc/notes/63` | met |
| no_fit | flagged | 1 at every corner and supply | model, model bench design runs at 9 points on the cells of `doc/notes/63` | met |
| relock | <= 2 us | tt 0.87 us, ss 0.81 to 0.84 us, ff 8.7 us (case c: the line does not reach 3.2 GHz at 125 C) | model, model bench design runs at 9 points on the cells of `doc/notes/63` | missed at ff |
| bandwidth_low | >= 3 MHz | tt 3.10, ff 5.31, ss 2.01 MHz | model, model bench design runs at 9 points on the cells of `doc/notes/63` | missed at ss |
| bandwidth_high | <= 12 MHz | tt 5.37, ss 3.37, ff 8.79 MHz | model, model bench design runs at 9 points on the cells of `doc/notes/63` | met |
| lock_typical, lock | locked | 1 at tt, ss and ff: `locked` rises 68 to 69 cycles after the launch, no `lol`, all 1024 judged output edges; static error -4.1 (tt), 2.2 (ss), -6.6 ps (ff) | schematic, loop bench design runs (cells of `doc/notes/63`) | met |
| power | <= 12 mW | 0.82 mW (tt), 0.65 (ss), 1.11 (ff) | schematic, loop bench design runs (cells of `doc/notes/63`) | met |
| spur | <= -32 dBc | -21.1 (tt), -33.7 (ss), -19.9 dBc (ff) | schematic, loop bench design runs (cells of `doc/notes/63`) | missed at tt and ff |
| model_match | <= 20 % | 10.7 % (tt), 29.8 % (ss), 45.6 % (ff, with the decay fit of `doc/notes/70`) | schematic against model, loop bench, clean-clone CI run of commit 4bb7972 | missed at ss, ff |
| range_low, range_high | 3.2, 4.8 GHz | nominal 3.14 GHz (ff 125 C), 4.59 GHz (ss 125 C) | schematic, line bench, CI run of commit 76b4d5c | mismatch not run; range_high missed nominally |
| code_overlap, carry_overlap | >= 0.25 steps | nominal 35 and 64 steps or more (ff -40 C lowest) | schematic, line bench, CI run of commit 76b4d5c (6 corner-temperatures) | mismatch not run |
| duty, jitter, flow | see the specification | benches not built yet | | pending |

Every model figure above carries one known error: the model's line is 12 to 21 % faster than the line bench, because its ring is fitted on the converter's unloaded bias (`doc/notes/69`, `model-line-unloaded-bias` on `signoff/pending`). A fit on the loaded converter was run and is not adopted yet. The loop bench runs whole on transistors; the two-run form was tried and is not built (`doc/notes/68`).

The loop bench's bandwidth computation, the model's fit and every design run are described in
the user guides: `doc/logic.md`, `doc/model.md`, `doc/guide/ring.md`, `doc/guide/loop.md`,
`doc/guide/loopbench.md` and `doc/guide/benches.md`. The review's findings and where each
stands are in `doc/design_review.rst`; each design failure met on the way is a note in
`doc/notes/`.

## Commands

```
make loop     # main job: the whole transistor loop at tt with its logic, lock plot in doc/plots/
make test     # the tests: `signoff run signoff/mdll.toml`, the measurement tests and the review decks
```

Both install numpy, scipy and matplotlib with pip. They need tools that the project does not
ship and that this machine has: ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus
Verilog 13, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command
(`signoff help`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed stands on `signoff/pending`, with its reason. `.ci/run`
calls `make test` and prints `signoff/pending`.

Other targets: `make logic` (the logic's testbench), `make model CORNER=ss` (the model bench at
one corner), `make line CORNER=ss TEMP=125` (tuning curves), `make review` (the review decks),
`make signoff`.

## Where things are

| Folder | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, sizes with their reasons beside the devices |
| `rtl/` | the control logic |
| `model/` | the real-number model and its tt parameter file (generated by the fit) |
| `tb/` | the logic's testbench (`tb/run.py`) and the model bench's harnesses (`tb/modelbench/`) |
| `benches/` | the bench scripts (`line.py`, `model.py`, `loop.py`), their decks, the review decks (`dr*.sp`), unit decks (`unit/`) |
| `scripts/` | the deck runner, the model fit, the loop measurements, the divider generator |
| `signoff/` | the sign-off configuration, the locked limits, `pending` |
| `doc/` | user guides (`logic.md`, `model.md`, `guide/`), the review table (`design_review.rst`), design notes (`notes/`), plots |
| `tests/` | the test runner, measurement tests, test inputs (`cases/`), planted faults (`faults/`) |

A new block goes in `spice/` as one subcircuit and joins `[library] cells` in
`signoff/mdll.toml` and the `cell` lists of the benches that simulate it. A new bench is a
script in `benches/` that uses `scripts/spice.py` (it writes the header, the cells and the
levels into the bench's run folder, under signoff or by hand), prints `name = number` lines,
and joins `signoff/mdll.toml` as a `[[bench]]`; its measurements get tests in `tests/`.
