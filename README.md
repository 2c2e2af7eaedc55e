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
   lockdet: early, lock_err (replica cell + bank A, RC-fed)    +--> v2i (regulated) --> vbp, vbn, ib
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
Icarus), *logic* (the logic's testbench around the tt model) or *layout* (the logic routed by
the kit's OpenROAD flow), and names its run. Every row that is not met stands on
`signoff/pending` with its reason, so `signoff run` ends SIGNOFF OPEN, not PASS, and
`signoff run --release` ends SIGNOFF FAIL (release run of commit 18a34c9: 13 of 21 rows and 3
of 4 faults pass; the clean-clone CI run of commit 0792a6e passes 17 of 23 rows, the calibration
trial, the model's cold starts and its relock cases among them). The rows below come from that
run, on the netlists with the early sampler, divider hold and window park of doc/notes/164 and
the logic's sound-trial rule of doc/notes/165.
The core holds 539 devices.

| Row | Limit | Measured | Source, run | Status |
|---|---|---|---|---|
| logic_bench | 0 failures | 0 failures | logic, `tb/run.py`, clean-clone CI run of commit 0792a6e | met |
| lock_typical, lock | locked | 1 at tt (code 33), ss (9) and ff (55), each settled by the judged window (cycles 29, 37 and 28) and judged from there to the end (105 cycles at a 2.5 ps step), through the phase, period and one-LSB code steps (largest error after the code step 26.1, 25.3, 24.0 ps) | schematic, loop bench, clean-clone CI run of commit 0792a6e, one process a corner | met |
| power | <= 12 mW | 0.816 mW (tt), 0.644 (ss), 1.104 (ff) | schematic, same runs | met |
| spur | <= -32 dBc | -37.09 (tt), -43.57 (ss), -36.15 dBc (ff); f_ref/2 sideband -82.3, -83.8, -77.6 dBc; the injected edge lands 3.5, 1.8 and 3.9 ps off the ring's own since the pump's bias capacitor (doc/notes/163) | schematic, same runs | met (stretch -38 met at ss) |
| model_match | <= 20 % | 7.5 % (tt), 6.9 % (ss), 6.2 % (ff); the model's g is 1.002, 0.899 and 1.047 times the transistors' (g_loop 0.0969, 0.0712, 0.1395) | schematic against model, loop bench, same runs | met |
| range_low, range_high | 3.2, 4.8 GHz | nominal f_min 3.132 GHz (ff 125 C), f_max 4.928 GHz (ss 125 C) and 4.954 (ss -40 C); under mismatch f_min 3.642 (ff -40 C) and 3.602 GHz (ff 125 C), f_max 4.614 (ss 125 C) and 4.349 GHz (ss -40 C) | schematic; nominal: line bench, clean-clone CI run of commit 0792a6e; mismatch (seeds 1 to 20 at the end codes and carries, `make line-mc CODES=ends`, not in sign-off: 31 to 46 minutes a corner-temperature): `signoff sim` design runs of commit 7e91a56 | nominal met; missed under mismatch (four attempts, doc/notes/95 to 99) |
| code_overlap, carry_overlap | >= 0.25 steps | nominal 31.3 and 46.1 steps or more (ff -40 C lowest); under mismatch mean - 3 sigma at the major carries -9.6 (ff 125 C) to -1298.9 steps (ss -40 C) | schematic, same runs as range | nominal met; missed under mismatch (three attempts, doc/notes/103 to 106) |
| cal_vh_trial | fast (1) | 1 at ss 0.665 V, -40 and 125 C: the ring's 16th rise 86.5 and 58.9 ps ahead of the 300 MHz edge, `vc` 0.59 and 0.12 mV short of the simulated `vh` tap | schematic, caltrial bench, clean-clone CI run of commit 0792a6e; at tt and ff, where sign-off does not run it, 592 to 1082 ps ahead (design runs of commit 53e4197) | met |
| bandwidth_low | >= 3 MHz | tt 3.59 to 3.76, ss 2.34 to 2.60, ff 5.61 to 5.87 MHz | model, model bench at 9 corner-supply points, clean-clone CI run of commit 0792a6e | missed at ss |
| bandwidth_high | <= 12 MHz | tt 5.04 to 6.62, ss 3.68 to 4.34, ff 8.41 to 12.87 MHz | model, same runs | missed at ff 0.735 V |
| relock | <= 2 us | 0.965 to 1.005 us (case c, 250 to 200 MHz, the longest); case d 0.64 to 0.78 us; the ring stopped 0.952 us, `vc` held at ground or at the supply 0.972 us (cases f, g, h: the cause lasts 200 ns, into the search, doc/notes/165) at every point | model, same runs | met |
| coldstart | 4 of 4 | 4 at every point (200 and 300 MHz, both temperature ends) | model, same runs | met |
| ramp_tracking | 0 cycles | 0 at every point (no code step: the start lies 25 to 78 mV from its trip, and vc moves -11.9 to +1.5 mV over the ramp) | model, same runs | met |
| no_fit | flagged | 1 at every point | model, same runs | met |
| duty_low, duty_high | 45 to 55 % | 46.78 to 52.79 % (tt), 48.78 to 53.72 % (ss), 45.40 to 52.38 % (ff) over 20 mismatch seeds | schematic, duty bench, clean-clone CI run of commit 0792a6e | met |
| jitter, jitter_stretch | <= 3.5 ps (stretch 2.5) | estimate 1.015 (tt), 1.202 (ss), 0.818 ps (ff), integrated 1 to 125 MHz; converter 0.63 to 1.02, ring 0.51 to 0.63, pump 0.12 ps | schematic, estimate (ISF and `.noise`), jitter bench, same run | met |
| flow_setup, flow_hold, flow_drc | >= 0 ns, >= 0 ns, 0 | setup 0.251 ns (slow), hold 0.025 ns (fast), 0 violations; 1212 cells, 146.13 um², 0.350 mW at the fast corner | layout, flow bench (`flow/run.py`), clean-clone CI run of commit 0792a6e | met |

With every wire load doubled (0.30 fF, `make wire2`) the loop locks at every corner and duty holds, but f_max at ss falls to 4.675 GHz with nominal devices, so range_high and the model's relock at 300 MHz miss there; `doc/datasheet.md` gives each row's figure and margin at both wire loads, the power by block, the area (the logic's from its flow, the analog core's an estimate of 197 um² from its devices) and the phase noise by source.

Each leaf block's shortest unit deck has been run once, outside CI, at the four crossings of
process, supply, temperature and passives (`doc/guide/crossings.md`, design runs of commits
195194d, d1b1e70 and 4fc7681, schematic). Every block that the decks judge works at every crossing
except the detector, whose path skew is -0.59 and -0.92 ps against 0.5 ps at the two cold
crossings. With fb from a free ring at 4 GHz it is -1.01 ps in the cold fast case and
-0.75 ps at the nominal ff corner (`doc/notes/90-crossing-pfd.md`). That failure stands on
`signoff/pending`.

The model's line now comes from the ring on its own converter and agrees with the line bench
within 0.3 % at the points compared (`doc/notes/82`). The loop bench runs whole on transistors
(105 reference cycles at a 2.5 ps step, started at its balance point; the lock run took 55.3 to 64.6 minutes a corner in the clean-clone CI run of commit 0792a6e, eight processes at once, over the 30 minutes past which the specification's two-run form serves, `loop-two-run-form` on `signoff/pending`). An earlier two-run form was built and measured at the 5 ps step, and saved too little to replace the whole run (`doc/notes/89`).

The loop bench's bandwidth computation, the model's fit and every design run are described in
the user guides: `doc/logic.md`, `doc/model.md`, `doc/guide/ring.md`, `doc/guide/loop.md`,
`doc/guide/loopbench.md`, `doc/guide/jitter.md`, `doc/guide/flow.md`, `doc/guide/power-area.md`
and `doc/guide/benches.md`. The review's findings and where each
stands are in `doc/design_review.rst`; each design failure met on the way is a note in
`doc/notes/`.

## Commands

```
make loop     # main job: the whole transistor loop at tt with its logic, lock plot in doc/plots/
make test     # the tests: `signoff run signoff/mdll.toml`, the measurement tests and the review decks
```

Both install numpy, scipy, matplotlib and klayout with pip into a virtual environment, `build/venv`,
which every target puts first on `PATH` (so the benches that `signoff` starts use it too). They need tools that the project does not
ship and that this machine has: ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus
Verilog 13, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command
(`signoff help`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed stands on `signoff/pending`, with its reason. `.ci/run`
calls `make test` and prints `signoff/pending`.

Other targets: `make logic` (the logic's testbench), `make caltrial CORNER=ss TEMP=-40` (the
window trial at `vh` and 300 MHz on transistors), `make model CORNER=ss` (the model bench at
one corner), `make line CORNER=ss TEMP=125` (tuning curves), `make line-mc CORNER=ff TEMP=-40
CODES=ends` (the line under mismatch at the end codes and carries; `CODES=selected` or `all`
for the full sweeps), `make review` (the review decks), `make unit DECK=tfix` (one unit deck),
`make duty CORNER=tt` (duty under mismatch), `make jitter CORNER=tt` (the jitter estimate and
its phase-noise plot), `make flow` (the logic from RTL to routed GDS on asap7, timed at slow
and fast, layout picture in doc/plots/), `make power` (power by block at tt), `make area` (the
analog area estimate), `make wire2 CORNER=all JOBS=8` (every transistor bench with the wire
load doubled, for the datasheet's margins), `make signoff`. The margins
table in `doc/datasheet.md` is written by `python3 scripts/margins.py SPEC_015 SPEC_030 --doc
doc/datasheet.md` from the two runs' `spec` folders.

## Where things are

| Folder | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, sizes with their reasons beside the devices |
| `rtl/` | the control logic |
| `flow/` | the logic's OpenROAD flow: script, `config.mk`, constraints, timing script |
| `model/` | the real-number model and its tt parameter file (generated by the fit) |
| `tb/` | the logic's testbench (`tb/run.py`) and the model bench's harnesses (`tb/modelbench/`) |
| `benches/` | the bench scripts (`line.py`, `model.py`, `loop.py`, `duty.py`, `jitter.py`, `power.py`), their decks, the review decks (`review/`), unit decks (`unit/`), the bench drivers (`drivers.sp`) |
| `scripts/` | the deck runner and its deck cache, the model fit, the loop measurements, the jitter estimate, the flow's report readers, the area estimate, the margins table |
| `signoff/` | the sign-off configuration, the locked limits, `pending` |
| `doc/` | user guides (`logic.md`, `model.md`, `guide/`), the review table (`design_review.rst`), design notes (`notes/`), plots |
| `tests/` | the test runner, measurement tests, test inputs (`cases/`), planted faults (`faults/`) |

A new block goes in `spice/` as one subcircuit and joins `[library] cells` in
`signoff/mdll.toml` and the `cell` lists of the benches that simulate it. A new bench is a
script in `benches/` that uses `scripts/spice.py` (it writes the header, the cells, the
levels and the drivers into the bench's run folder, under signoff or by hand), prints
`name = number` lines, and joins `signoff/mdll.toml` as a `[[bench]]`; its measurements get
tests in `tests/`. A block's unit deck goes in `benches/unit/` and runs with `make unit
DECK=name`. A review deck goes in `benches/review/` and joins the review list of
`tests/run.py` with its pass bands, so that `make review` and `make test` run it. A new
bench's inputs are driven through `benches/drivers.sp` (`.include drivers.spice`): `linedrv`
for a control line (`n1=4 n2=16` for a clock), `linebit` for one code bit, `codeword` for a
static code k and `drvinv` for one inverter stage, as the logic's outputs in the loop decks.
