# Lamtic logic

The logic (`rtl/mdll_ctrl.sv`, module `mdll_ctrl`) starts the MDLL, calibrates its line
code, closes the loop, watches the lock and keeps the control voltage inside its window. It is
plain synthesisable SystemVerilog: one clock (`ref`), flip-flops, counters and one state
machine, with no latches. The state machine runs on the rising edge of `ref`. Every control
that reaches the analog blocks (`a`, `b`, `hold`, `pd_en`, `preset`) is re-timed on the falling
edge, so you see each of them change only while `ref` is low. The sequence follows "Lamtic
MDLL — architecture", sections 2 and 3, with the rules R2-1, R2-2 and R3-1 of "Lamtic MDLL —
design review of the plan".

## Normal operation

After reset the logic parks the ring: `hold` is high, `preset` ties `vc` to `vm` and `pd_en` is
low. Four cycles later it starts the binary search over the line code k = 0..62, MSB first. Each
trial sets one more bit on top of the bits kept so far, launches the ring from `hold` and reads
`early`. When `early` is high the ring was fast with the trial code at `vm`, so the bit is kept.
A trial code above 62 can only arise for the last bit, and that trial is skipped (the bit is
dropped). The banks get A = ceil(k/2) on `a` and B = floor(k/2) on `b`.

The window check follows with the code that the search found: one trial with `vc` preset to
`vl`, which must come out slow (`early` low), and one with `vc` preset to `vh`, which must come
out fast (`early` high). A window trial parks for 20 cycles before its launch, not 4, because its
preset moves `vc` by up to a quarter of the supply through the ladder, with a time constant of
about 14 ns at ss and -40 C. When both agree the loop is closed from the fast side. `vc` is preset
to `vm` when the search kept at least one bit, and to `vh` when it kept none (k = 0), because a
ring that starts early waits for the injected edge and converges, while a late one can stall
(R2-1). The ring is launched, and on the next falling edge the preset is released and `pd_en`
rises. The divider is then half-way through its count with `sel` low, so the first comparison
of the detector is an injected edge.

Acquisition lasts 128 cycles from closing. During it nothing restarts the sequence. `locked`
rises after 64 consecutive cycles with `lock_err` low, and this count runs during acquisition
too, so the earliest lock comes 64 cycles after closing.

After acquisition the tracker keeps `vc` inside its window. When `vc_hi` has been high for 8
consecutive cycles the code steps down by one (a faster ring), and when `vc_lo` has been high
for 8 the code steps up by one. After a step the tracker waits 256 cycles before it looks again.
The new code reaches `a` and `b` on the next falling edge of `ref`, and the latches of the ring
take it inside the next injected cycle.

## Loss of lock and fallback

After acquisition, any of these raises `lol`, drops `locked` and restarts the sequence from
the park (the fallback):

- `lock_err` high in 4 of the last 8 cycles;
- `tc` not toggling between two falling edges of `ref` (the ring has stopped);
- with tracking on, the window left at an end code for 8 consecutive cycles: `vc_hi` at k = 0
  or `vc_lo` at k = 62, where the tracker cannot step (R3-1);
- with tracking off (fallback only), `vc_hi` or `vc_lo` for 8 consecutive cycles at any code.

`lol` stays high until `locked` rises again. Every restart by loss of lock adds one to the
relock count.

The fallback's search waits out the cause of the loss. A search or window trial counts only
when it is sound: `tc` toggled after the trial's launch (the ring ran), and `vc_lo` and `vc_hi`
stayed low in every cycle of the trial (`vl`, `vm` and `vh` all lie inside the comparators'
window, so a flag means that `vc` is not at its preset). A trial that is not sound decides
nothing and runs again with the same code, and the first sound trial after it runs once more
before it counts, so that a cause that ends inside a trial decides no bit. While the ring
stands still or `vc` is held away from its preset, the logic repeats that trial with `lol`
high and `cal_fail` low. Once the cause has gone, the search and the window check run as from
reset. In the model (relock cases f to h of the model bench, design runs on the tt, ss and ff
parameter files) the loop is back in lock 0.93 to 0.97 µs after a ring stop or a rail on `vc`
that lasts 200 ns into the search. The same rule holds for the calibration after reset.

In lock `tc` toggles a few tens of ps after the rising edge of `ref`. A sample on that edge
would race with the toggle, so `tc` is sampled on the falling edge, half a reference period
away, synchronised there, and successive samples are compared (R2-2).

## Special cases

**No code fits.** When a sound window trial fails (possible only at k = 0 or 62), `cal_fail`
rises and the logic stays parked with `hold` high, `pd_en` low and `vc` preset to `vm`. It
does not retry. A trial made while the ring stood still or `vc` was held away from its preset
is not sound, so it never raises `cal_fail`. A reset, or a write that changes the override bit, starts a new attempt.

**Code override.** With the override bit set, the logic skips the search and the window check.
It closes at the code held in the code register with no preset (`vc` stays where it was), and
then runs acquisition, lock, loss-of-lock detection and tracking (if tracking is on) as usual.
A write to the code register while in override reaches `a` and `b` on the next falling edge
of `ref`. Loss of lock in override reruns the closing at the same code, without a search.
Writing the mode register with a different override bit restarts the sequence. You can also set
the override from reset with the parameter `MODE_RESET` (and the first code with
`CODE_RESET`), which suits a mixed-signal deck that must start in override.

**Code writes outside override** are ignored. A code write and a tracker step in the same
cycle resolve to the written code.

**Stopped reference.** Every flop of the logic runs on `ref`, so while `ref` stands still
nothing in the logic moves: `locked` stays high and `lol` low for as long as the reference is
missing, and the output is not flagged. When `ref` returns, the stopped `tc` and the large
error raise `lol` within a few cycles (4 in the testbench, after 1 µs without `ref`), and the
fallback relocks as after any other loss of lock (0.75 µs there). No watchdog is built,
because it would need a second clock. If your system must know that the reference has
stopped, you must watch `ref` with a clock of your own.

## Timing of a trial

Cycles count rising edges of `ref` from the start of the trial; "falling" is the falling edge
that follows that rising edge.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0 | trial starts (the previous one decided here) | `hold` high, preset for this trial |
| 1 | | trial code on `a`, `b` (latches open, ring parked) |
| 4 | | `hold` released (ring ready with `x = !ref`) |
| 5 | ring launched as an injected edge | |
| 6 | lock detector samples `sel`·`fb` into `early` | |
| 7, 8 | `early` through the two-flop synchroniser | |
| 8 | `tc`'s first toggle seen (9 when the 16th rise comes over half a reference period after `ref`) | |
| 9 | `early` loaded into the trial flop; the last cycle in which the toggle counts | |
| 10 | bit kept or dropped, next trial starts | `hold` high again |

The divider's first stage stays parked until `fb` is high after `hold` falls, so the `fb` rise
that follows the fall of `ref` at cycle 4 is not counted, and the divider counts the ring's own
sixteen rises after the launch. After the count of 15 `sel` is high and the mux waits for
`ref`, so `fb` is high at cycle 6 only if the 16th rise has come. The lock detector samples
`sel`·`fb` there; `fb` must lead `ref` by 14 to 27 ps (ff to ss, model fit) to read as fast.

A window trial runs the same steps with its launch 16 cycles later (`hold` released on the
falling edge of cycle 20, `early` loaded at cycle 25, decided at 26). A search trial takes 10
cycles and a window trial 26, so a full calibration (park, six trials, two window trials)
takes about 116 cycles, 0.58 µs at 200 MHz. The ring runs open loop (`pd_en` low) from its launch
until the decision, so `early` is the same at every sample of the trial. At the decision the trial counts only if
it was sound (see Loss of lock and fallback); else cycle 10 starts the same trial again.

## Timing of closing

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0 | closing starts | `hold` high, preset `vm` (k > 0) or `vh` (k = 0), none in override |
| 4 | | `hold` released |
| 5 | ring launched; acquisition starts | preset released, `pd_en` high (`sel` low) |
| 6 | first comparison, on the injected edge | |
| 69 | earliest `locked` (64 clean cycles, synchroniser included) | |
| 133 | acquisition ends; loss of lock and tracking armed | |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `ref` | in | 1 | reference clock, the logic's clock |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released on `ref` |
| `vc_lo`, `vc_hi` | in | 1 | comparators: `vc` below the low trip, above the high trip |
| `early` | in | 1 | lock detector: the ring's 16th rising edge after the launch came before `ref` (ring fast) |
| `lock_err` | in | 1 | lock detector: error beyond T_out/4 in this cycle |
| `tc` | in | 1 | divider's terminal count, toggles once a reference cycle |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_we` | in | 1 | write strobe, sampled on the rising edge of `ref` |
| `reg_rdata` | out | 8 | read data of the addressed register |
| `a`, `b` | out | 5 each | bank codes, A = ceil(k/2), B = floor(k/2) |
| `pd_en` | out | 1 | detector enable |
| `preset` | out | 2 | `vc` preset: 00 none, 01 `vm`, 10 `vl`, 11 `vh` |
| `hold` | out | 1 | parks the divider with `sel` high |
| `locked`, `lol`, `cal_fail` | out | 1 each | status |

`vc_lo`, `vc_hi`, `lock_err` and `early` pass two-flop synchronisers on the rising edge; `tc`
passes two flops on the falling edge. Note that `ref` is a keyword of SystemVerilog, so the
port is declared as the escaped name `\ref ` and is connected as `.\ref (clock)`.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | mode | read, write | 0: tracking on (0 is fallback only); 1: code override | `MODE_RESET` (01) |
| 1 | code | read always, write in override | 5:0 the line code k on the banks; writes above 62 give 62 | `CODE_RESET` (0) |
| 2 | status | read | 0 `locked`, 1 `lol`, 2 `cal_fail`, 3 `pd_en`, 4 `vc_lo`, 5 `vc_hi` (synchronised) | 0 |
| 3 | steps | read, a write clears | tracker code steps, saturating at 255 | 0 |
| 4 | relocks | read, a write clears | restarts by loss of lock, saturating at 255 | 0 |
| 5 | acquisition | read, write | acquisition cycles after closing before loss of lock and tracking are armed; a write of 0 gives 1 | `N_ACQ` (128) |
| 6, 7 | | read as 0 | | |

During the search the code register reads the trial code that is on the banks. The reset is
released through a two-flop synchroniser, so a write in the first two rising edges after
`rst_n` rises is lost: wait for the third.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| `K_MAX` | 62 | highest line code |
| `PARK_CYCLES` | 4 | cycles with `hold` high and the code and preset applied before a launch |
| `WINDOW_PARK` | 20 | the same before a window trial's launch |
| `N_ACQ` | 128 | acquisition cycles after closing |
| `N_LOCK` | 64 | consecutive cycles with `lock_err` low that raise `locked` |
| `LOL_SPAN`, `LOL_ERRS` | 8, 4 | `lock_err` in `LOL_ERRS` of the last `LOL_SPAN` cycles raises `lol` |
| `N_WINDOW` | 8 | consecutive cycles outside the window that raise `lol` |
| `N_TRACK` | 8 | consecutive cycles outside the window before a code step |
| `TRACK_WAIT` | 256 | cycles after a code step before the tracker looks again |
| `MODE_RESET`, `CODE_RESET` | 01, 0 | mode and code registers after reset |

## Testbench

`tb/mdll_tb.sv` closes the logic's loops around the real-number model (`model/`), with the
model's parameters from `model/params_tt.txt`. Each case runs in its own simulation and checks
itself. Throughout every case the testbench also asserts that no output of the logic is unknown
(x or z) from the first reset on, that `a`, `b`, `hold`, `pd_en` and `preset` change only while
`ref` is low, that the banks always hold a line code, that `pd_en` rises exactly one reference
period after `hold` falls and never with a preset applied, and that `locked` never stays high
for more than 12 cycles with the model's timing error beyond T_out/4.

You run it with `python3 tb/run.py` (all cases, or name some; `--out` sets the run folder;
`--params` another parameter file),
which compiles with `iverilog -g2012`, prints each case's progress and ends with
`failures = N`, the failed checks and assertions over all cases. It exits non-zero when the
compile or a simulation fails, or when a case ends without its count. In sign-off it is the
`logic` bench (`signoff sim signoff/mdll.toml logic --corner tt`).

The edges of the range are found by bisection on the reference, with the logic and the model
themselves: the highest and the lowest reference at which calibration still closes the loop.
A lock is held when `locked` stays high, `lol` and `cal_fail` low, `lock_err` low and the
model's error inside T_out/4 in every cycle of the window watched (512 cycles unless said). A
closing is a rising edge of `pd_en`; "no restart" means exactly one.

| Case | What it does | Passes when |
|---|---|---|
| `reset` | reads the registers after reset; resets in calibration and in lock, between edges | reset values appear at once, the logic locks again after each |
| `cold_200`, `cold_250`, `cold_300` | cold start at 200, 250 and 300 MHz | locked within 2 µs of reset with no `lol`, then the lock held |
| `nofit` | starts 10 % outside each edge of the range | `cal_fail` high, no lock, the loop never released, the code still, no retry for 2000 cycles |
| `end_codes` | starts 2 % inside each edge, so the search ends at k = 0 or 62 (R2-1) | ends at the end code, closes from `vh` at k = 0 (`vm` at 62), locks with one closing and no `lol` |
| `offsets` | the same references with both comparators offset by +27 and -27 mV, 3 sigma of the architecture's 9 mV (R3-1) | locks or raises `cal_fail`, one closing, no `lol` over 2000 cycles |
| `track` | ramps the reference up, then (after a new start) down, until the tracker has stepped 3 times | steps of one LSB in the right direction, at least 256 cycles apart, counted in the steps register, no `lol` |
| `windows` | tracking off, ramps the reference until `vc` leaves the window; then at each end code with tracking on, ramps it out of the range | `lol` after 8 or more cycles outside the window with the code unchanged; relock in fallback; `cal_fail` after one `lol` at the end codes |
| `relock_a` to `relock_e` | `vc` forced to 0 V and to the supply for 50 ns, 250 to 200 MHz and 250 to 300 MHz, a 165 °C step (-40 to 125 °C) with tracking off | back in lock (locked, error inside T_out/4) within 2 µs with at most one closing, then held; the relocks register equal to the `lol` count |
| `relock_f` to `relock_h` | the ring stopped, `vc` forced to 0 V, `vc` forced to the supply, each for 200 ns, so that the cause lasts into the search; run on the tt, ss and ff parameters | as `relock_a` |
| `tc` | sweeps the model's `tc` lag over ±50 ps, then drives `tc` within ±50 ps of the rising edge at random, then stops it (R2-2) | no `lol` while `tc` toggles, `lol` within a few cycles once it stops |
| `override` | ignores a code write outside override, enters override, writes the code up and down by one LSB while locked | one closing with no preset, each code on the banks at the next falling edge, lock held |
| `override_relock` | in override, `vc` forced to the supply for 50 ns, at k = 0 with tracking on and at the 250 MHz code in fallback only | back in lock within 2 µs with one closing from where `vc` was left, the code unchanged |
| `lock_rules` | drives `lock_err` in 3, then 4, of every 8 cycles, then through 100 cycles of the next acquisition | no `lol` at 3, `lol` within 11 cycles at 4; no restart in acquisition and `locked` 64 to 67 cycles after `lock_err` clears |
| `override_reset` | the logic compiled with `MODE_RESET` = 11 and `CODE_RESET` = 31, started from reset at 250 MHz | no preset in reset, one closing at k = 31 with no search, lock held |
| `trips` | from lock at 250 MHz, 25 °C (10 MHz further at a time while the code has no room for three steps in the drift's direction), moves the reference until `vc` is within 5 mV of `vm`, then drifts it (as `track`) until the tracker has stepped 3 times, down and then up; run on the tt, ss and ff parameters (R4-3) | the comparator trips, steps of one LSB in the right direction, no `lol`, and every error from 64 cycles after a step on within half the lock detector's threshold |
| `ref_stop` | from lock at 250 MHz, holds `ref` low for 1 µs | `locked` high and `lol` low through the stop (R4-6); `lol` within 8 cycles of the reference's return; back in lock within 2 µs |
| `acq_length` | reads the acquisition register after reset, writes 0 and then 24, then drives `lock_err` high from the next closing on | 128 after reset, 0 reads as 1, 24 read back; `lol` 24 to 35 cycles after the closing; the length kept through the fallback, 128 after a new reset |

The last case needs its own compile, which `tb/run.py` makes beside the first.

## Results

From `python3 tb/run.py` on the parameter files that the model bench's design runs fitted on
the ring's own converter (`model/params_tt.txt` at tt 0.70 V, and for the `trips` case also
`params_ss.txt` at ss 0.665 V and `params_ff.txt` at ff 0.735 V for the `trips` and
`relock_f` to `relock_h` cases). The bench printed `failures = 0` in 55 s of one core (design
run of the logic with the sound-trial rule, doc/notes/165). Temperature 25 °C unless said.

| Case | Figures |
|---|---|
| cold starts | locked 0.971 µs after reset at 200 MHz (k = 62), 0.749 µs at 250 MHz (k = 35), 0.624 µs at 300 MHz (k = 7) |
| range | calibration closes from 164.87 to 367.43 MHz; `cal_fail` at 164.87 and 367.45 MHz |
| end codes | k = 0 at 360.08 MHz closed from `vh`, locked 0.217 µs after reset; k = 62 at 168.17 MHz closed from `vm`, locked 0.505 µs |
| offsets | all four locked at their end code, no `lol` in 2000 cycles |
| tracker | 3 steps each way (k 35 to 32 ramping up to 322.5 MHz, 35 to 38 ramping down to 159.6 MHz), no `lol` |
| trips | tt: from `vm` at k = 35, 3 steps to k = 38 with `vc` down to 0.2025 V (159.6 MHz) and to k = 32 with `vc` up to 0.4610 V (322.5 MHz), largest settled error 9.3 and 9.9 ps (0.22 and 0.47 of half the threshold); ss: k = 9 to 12 (0.1888 V) and to 6 (0.4388 V), 9.4 and 12.8 ps (0.20, 0.52); ff: started at 260 MHz, k = 52 to 55 (0.2143 V), and k = 58 to 55 (0.4832 V), 7.9 and 8.2 ps (0.20, 0.40); no `lol` |
| relock | (a) 0.853, (b) 0.853, (c) 0.996, (d) 0.641 µs, one `lol` and one closing each; (e) lock held through the step, back inside T_out/4 after 0.013 µs; (f) 0.953, (g) 0.973, (h) 0.973 µs on each corner's parameters, at the lock code (k = 35, 9, 58 at tt, ss, ff), one `lol` and one closing each |
| reference stopped | `locked` high and `lol` low through 1 µs without `ref`; `lol` 4 cycles after it returned; back in lock 0.754 µs after that |
| acquisition register | 128 after reset; with 24 written, `lock_err` from the closing raised `lol` 28 cycles after it |
| override | locked 0.292 µs after entering override; one-LSB code writes held lock (largest error 28.7 ps against 62.5 ps) |
| lock rules | `lol` 8 cycles into 4 of 8; `locked` 67 cycles after `lock_err` cleared |
| override from reset | locked 0.349 µs after reset at k = 31 |
