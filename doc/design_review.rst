Design review
=============

Every finding of the reviews of the plan and of the first transistor cut is kept in the
table below, with the case that showed it, how serious it is, the fix (or why there is
none), the test or run that covers it and where it stands. A finding whose test is not
built, or whose test misses, also stands on ``signoff/pending``. Figures name the run
that made them, and say whether they come from the model or the schematic.

Severity is *high* where the case stops the loop from locking or calibrating, *medium*
where it costs a row's margin, and *low* where it costs time or clarity only.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 24 18 17

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - DR-1
     - ``hold`` parked the divider before a replaced edge, so the launching ``ref`` rise
       made ``fb`` fall and the ring stood until ``ref`` fell; every trial compared 16
       periods with half a reference period.
     - high
     - Park the divider at count 0 with ``sel`` high; ``sel`` falls after the injected
       edge, so the launch is an ordinary injected cycle.
     - ``benches/review/dr1.sp`` (schematic, tt), in ``make test``.
     - met at tt (schematic, clean-clone CI run of commit f35be9f: launch right, ``early`` 1 fast and 0 slow, 12.5 minutes with the start from zero of doc/notes/80)
   * - DR-2
     - ``sel`` fell a fixed delay after the 16th ``fb`` rise; with a code step's error the
       windows at 3.2 and 4.8 GHz did not overlap, so an early ring missed its injection
       and a late one stretched the injected cycle.
     - high
     - ``sel`` falls a short delay after the later of the injected ``x`` fall and the
       16th ``fb`` rise (``x`` and ``ref`` are ports of ``mdll_div16``).
     - ``benches/review/dr2.sp`` (schematic, tt): reference shifted by 0.4 T_out either way at
       3.2 and 4.8 GHz, no missed injection, injected cycle within 1 ps.
     - missed at tt (schematic, clean-clone CI run of commit f35be9f, ripple divider of doc/notes/74): with the ring 0.4 T_out early the cycle after its wait is 13.0 ps (3.2 GHz) and 9.7 ps (4.8 GHz) off the ring's own; with the ring late it stalls a reference period at 3.2 GHz (4619 ps) and misses one injection at 4.8 GHz (15.6 ps); each case 2 to 3 minutes; on ``signoff/pending``. With every wire load doubled the late side also lost lock in the loop at ss after the one-LSB code step (``sel`` fell after ``fb``); the select reset of doc/notes/100 mends it (design runs of commit 7012c5e), and the late cases of dr2.sp at tt are unchanged (4620.8 ps, 15.43 ps)
   * - DR-3
     - ``up`` and ``dn`` sampled at ``ref`` + T/4 missed a fast ring, and replica stages
       without a bank moved the trip with the code.
     - high
     - ``lock_err`` is ``up`` xor ``dn`` still high tau after the first rose; tau from
       replica cells with a replica bank on code A.
     - ``benches/review/dr3.sp`` (schematic, tt): trips at T_out/4 within 15 % on both sides at
       k = 0, 31, 62.
     - met at tt (schematic, clean-clone CI run of commit f35be9f: trips 0.975 to 1.125 of T_out/4 at k = 0, 31, 62, 3.8 minutes) and at ff (design run of doc/notes/73: 0.925 to 1.025)
   * - DR-4
     - A code step at the major carry moved the replaced edge by about 61 ps, over the
       62.5 ps lock bound with the spur budget's offset.
     - high
     - Interleaved banks (A = ceil(k/2), B = floor(k/2)); every step under mismatch at
       most 0.8 % of T_out; the model's carry steps are set to that bound.
     - Line bench (``step_max_pct``, ``step_carry_pct``, nominal); the loop bench's
       one-LSB code step written through the register port while locked.
     - missed: under mismatch (seeds 1 to 20 at k = 29 to 33, line bench mismatch part, design runs of commit 7e91a56) the largest step is 1.084 % (ff -40 C), 0.871 % (ff 125 C), 0.817 % (ss 125 C) and 1.139 % (ss -40 C), and seed 18's carry from k = 30 to 31 at ss -40 C is non-monotonic (doc/notes/102); nominal steps 0.86 to 1.20 % at the line bench's 4 ps step (doc/notes/93); the loop bench's one-LSB step keeps lock with its largest error 27.5 (tt), 32.4 (ss) and 19.4 ps (ff) (design runs of commit 7012c5e); on ``signoff/pending``
   * - DR-5
     - Calibration tested only at mid-window failed at ss and ff, and no-fit references
       at fixed frequencies fell inside the ff line's reach.
     - high
     - Window check with presets ``vl`` and ``vh`` after the search; ``cal_fail`` only
       when the end code's window misses; no-fit references 10 % outside the fitted
       line's own reach.
     - Model bench (``model``): cold start at 200 and 300 MHz at both temperature ends,
       and the two no-fit references (row no_fit); logic bench cases.
     - met (model): the no-fit references raise ``cal_fail`` and the four cold starts lock at every corner and supply (``coldstart_locked`` = 4 at all nine points, ``signoff run --release`` of commit 18a34c9); with every wire load doubled, 2 of 4 lock at ss 0.665 V, where no code reaches 300 MHz x 16 (``wire2-range-high`` on ``signoff/pending``)
   * - DR-6
     - ``vc`` forced to 0 V stopped ring, divider and pump with ``locked`` high; with
       tracking off a drift at k = 12 left ``vc`` outside its window unseen.
     - high
     - ``i_floor`` in the converter; loss of lock when ``tc`` stops toggling and, with
       tracking off, when the window is left at any code; model tables down to 0 V.
     - ``benches/review/dr6.sp`` (schematic, tt); relock cases (a), (b), (e) in the model bench
       (row relock) and the logic bench.
     - met: ``benches/review/dr6.sp`` at tt (ring 2.216 GHz, pump up current 6.205 uA at vc = 0, clean-clone CI run of commit 1a638af) and relock cases (a), (b) within 0.66 us in the model at every corner and supply
   * - DR-7
     - 8-fin starving devices at gm/I of about 25 per volt gave a duty spread of 6 to
       11 % (3 sigma) against 5 %.
     - medium
     - Starving devices of at least 32 fins, switching devices of at least 4, gm/I at
       most 15 per volt at the window's low edge.
     - Duty bench at the 4 GHz code and ``vc`` with the starving devices' gm/I.
     - met in sign-off (duty bench, 20 seeds at the 4 GHz code and ``vc`` of each corner, figures in the README and the datasheet); the NMOS starving device's gm/I is 16 to 17 per volt at the 4 GHz point, above 15, and the window's low edge is not visited by the bench; duty holds at the four crossings (45.10 to 54.21 %, doc/guide/crossings.md)
   * - DR-8
     - The bandwidth derivation used g instead of -ln(1 - g) and dropped T_fix/T, which
       used up the margin to 3 MHz.
     - medium
     - Budget with -ln(1 - g) and K_T = (T - T_fix)/(vc - v0); T_fix/T kept low;
       bandwidth judged at references of 200 to 300 MHz.
     - Model bench prints g, T_fix/T and the bandwidth for every code and lock point.
     - built: the model bench prints g (0.055 to 0.24) and T_fix/T (0.20 to 0.56) with the bandwidth; the bandwidth rows miss (ss 2.72 MHz, ff 0.735 V 12.62 MHz)
   * - DR-9
     - The line bench as planned was several core-hours, and a loop run 17 to 70 minutes
       a corner.
     - medium
     - Batch each run into few ngspice processes, measure a line point and a loop cycle,
       then set the budget.
     - Each bench's minutes in the closing record of every change.
     - measured (design runs): line bench 7 to 14 minutes a corner-temperature, model bench about 3.3 minutes a point on two cores, loop bench about 80 minutes a corner
   * - R2-1
     - The slowest part at a 300 MHz reference ended the search at k = 0 and closed from
       ``vm``, about 4 T_out early, where a late ring stalls and ``lock_err`` restarted
       calibration forever.
     - high
     - Close from the fast side (``vh`` when the search kept no bit); no restart on
       ``lock_err`` during 128 cycles of acquisition.
     - Logic bench end-code cases; model bench cold starts at 200 and 300 MHz.
     - met (logic bench, tt model): k = 0 at 321 MHz closes from ``vh`` and locks without a restart; model cold starts at 300 MHz close from ``vh`` at k = 0
   * - R2-2
     - In lock ``tc`` toggles 36 to 43 ps after ``ref`` rises, so a sample on that edge
       plus a clock-tree delay reads it twice and declares a stopped ring.
     - high
     - Sample ``tc`` on the falling edge of ``ref``, synchronise, compare successive
       samples.
     - Logic bench with ``tc`` toggling within 50 ps of ``ref``'s rise either way.
     - met (logic bench): no ``lol`` with ``tc`` swept or jittered within 50 ps of ``ref``'s rise; the planted fault that samples on the rising edge is caught
   * - R3-1
     - ``vh`` was both a preset and ``cmp_hi``'s reference, so an offset of a few mV put
       ``vc_hi`` high at release at k = 0 and the part cycled without ``cal_fail``.
     - high
     - Comparator taps ``vlc`` and ``vhc`` outside the presets by 0.05 vdd (about 3 sigma
       of offset plus hysteresis); the end-code window condition counts after
       acquisition only, for 8 cycles.
     - Logic bench with a 3 sigma comparator offset either way at the edge of the range.
     - met (logic bench): offsets of 27 mV either way on both comparators at both range edges lock with one closing and no ``lol``
   * - R3-2
     - After a reference phase step the MDLL's error lasts one cycle plus a tail of g
       times the step, and ``vc`` moves by microvolts.
     - medium
     - Compare model and transistors on a +10 ps period step (decay and settled change
       of ``vc``) and a +T_out/8 phase step (excursion of ``vc``).
     - Loop bench prints the three parts and ``model_err_pct``.
     - built: the loop bench prints the three parts; ``model_err_pct`` 10.7 % at tt, 29.8 % at ss (part a), 45.6 % at ff (part a, with the decay fit of doc/notes/70; clean-clone CI run of commit 4bb7972); the model's line is 12 to 21 % fast (doc/notes/69); on ``signoff/pending``
   * - R3-3
     - At a fixed code T_fix/T scales with the lock frequency, so (1 - T_fix/T) alone
       spans 1.54 times over the references.
     - medium
     - Keep T_fix/T at most 0.25 at the highest lock point, a flat converter slope, and
       set the centre on the computed extremes.
     - Model bench prints g, T_fix/T and the bandwidth for every corner, supply,
       reference, code and lock point.
     - built: the model bench prints g, T_fix/T and the bandwidth for every code and lock point at every corner and supply; on the cells of doc/notes/63 T_fix/T is 0.41 to 0.76 (design runs at 9 points), far over the 0.25 aim: the cells' input inverters are fixed delay, and the bandwidth spreads 4.4x (2.01 to 8.79 MHz)
   * - R3-4
     - At 11 s a line point and 15 s a loop cycle, the benches needed about 7.5
       core-hours against 360 core-minutes.
     - medium
     - One capacitor device a bank bit, overlap normalised by the larger edge step with
       no mid-window points, model carry steps at the row's bound, the code step folded
       into the loop run.
     - Each bench's minutes in the CI run; ``.ci/run`` within 45 minutes.
     - met for the time: ``.ci/run`` took 39 minutes in the clean-clone CI run of commit 07dda7a (loop corners 23.3 to 29.3 minutes, lock runs 18.2 to 24.8; line runs 8.1 to 9.0; model points 5.6 to 6.2; duty 4.4 to 5.4; faults 8.7 in all), with the duty bench and its fault in the run; the line's mismatch part in its sign-off form (seeds at the end codes and carries) takes 31 to 46 minutes a corner-temperature on one process, about 230 core-minutes, so it stays a make target (``signoff/pending``)
   * - R3-5
     - 20 log10(f_out Delta) gives -25.8 dBc for -12.9 ps, yet the first cut printed
       -20.3 dBc.
     - medium
     - A known-answer test of the spur measurement; the detector's offset and the
       injected edge's displacement printed apart.
     - ``tests/test_measure.py`` (a 12.9 ps sawtooth reads -25.8 dBc); loop bench.
     - met for the measurement (``tests/test_measure.py``: a 12.9 ps sawtooth reads -25.8 dBc); the loop bench prints the detector's offset and the output's step apart; on the cells of doc/notes/63 they give -35.7 and -36.8 dBc at tt, but the free cycles alone give -22.5 dBc and the spur is -21.1 dBc (loop bench design runs on the cells of doc/notes/63 and the divider of doc/notes/64); spur on ``signoff/pending``
   * - FC-1
     - In the AOI22 mux the ref PMOS adds pull-up on ``x`` while ref is low, so free
       cycles were 252.6 ps with ref high and 247.8 ps with ref low (tt, code 40).
     - high
     - A mux whose ref devices are cut off from ``x`` while ``sel`` is low.
     - Loop bench prints the free cycles with ref high and low, and the spur.
     - met: free cycles 250.40 ps with ref high and 250.44 ps with ref low at tt, 250.55 and 250.59 at ss (schematic, loop bench, clean-clone CI run of commit f35be9f); the long second cycle of doc/notes/67 came from the lock detector's replica (R4-1)
   * - FC-2
     - The detector compared a 12 ps ``ref`` edge with a 66 ps ``fb`` edge through equal
       gates: -11.4 ps of the -13 ps static error.
     - high
     - Replica mux stages on both detector inputs, loaded like ``x``.
     - Loop bench prints the static error at the detector and at ``x``.
     - met at the detector's inputs: the lean detector's gated edges lie -0.32 ps apart at tt on the merged netlists (``benches/unit/pfd_paths.sp``, design run; +0.08, +0.23, +0.30 ps at tt, ss, ff on the cells of doc/notes/63), against 0.5 ps; the loop's static error is below with the loop figures
   * - FC-3
     - The converter's input device added its 1/gm to R and ran out of drain room at the
       window top: di/dvc fell to 0.16 mS at ss.
     - high
     - Regulate the input device and give it at least 0.15 V of drain room.
     - Model bench's fit prints di/dvc over the window at every corner.
     - partly met: with Rs = 1053 and Rup = 7500 ohm the converter's slope is within 0.98 to 1.01 of 1/R from ``vl`` to ``vh`` at every corner with 0.23 V of drain room at ``vhc`` (``benches/unit/v2i.sp``, design runs); a 48-fin copy at vdd/2 spreads 1.29 (tt), 1.51 (ss) and 1.19 (ff); the cells' own copies (starving drains on the output since doc/notes/63) are not measured; on ``signoff/pending``
   * - FC-4
     - The pump had no cascodes and 0.057 V of headroom at the window top at ss 125 C.
     - high
     - Window top lowered to about 0.65 vdd; both sources cascoded.
     - Model bench's fit prints the pump's up/down currents over the window.
     - met (schematic, unit decks): cascoded sources, up and down within 3.9 % over the window at every corner, net leakage on ``vc`` at most 0.07 nA
   * - FC-5
     - ``hold``, a gate-only net fed through 1 kohm, was kicked by the divider's dynamic
       nodes and stalled ngspice at ff -40 C.
     - high
     - Buffer every logic input inside its block; drive the benches from real logic
       output stages.
     - Loop bench runs at ff.
     - met: every logic input is buffered inside its block; the loop bench drives them from kit inverters and runs at ff -40 C past its preset into the lock run without a time-step stop (CI run of commit 33881c9, not seen to its end)
   * - FC-6
     - No device carried junction areas, so every timing margin was optimistic; benches
       drove ideal edges into unloaded blocks.
     - high
     - Junction areas and perimeters on every device from its fin count (W = nfin x
       27 nm, L = 27 nm); benches through real drivers into next-stage loads.
     - A unit deck prints a device's junction capacitance; line and loop benches rerun.
     - met: junction areas on every device (``benches/unit/junction.sp`` prints 0.57 and 0.68 fF on the cell switches' drains); benches driven through kit inverter pairs into next-stage loads
   * - R4-1
     - Open loop at tt with ``pd_en`` high, the 16 output cycles read 255.6, 264.4,
       249.6, then about 248.5 ps (-20.3 dBc): the lock detector's replica cell, on the
       ring's own ``vbp``/``vbn``, dipped the bias by 8 to 11 mV for the second cycle.
     - high
     - The replica takes ``vbp``/``vbn`` through 100 kohm into 150 fF on each line
       (corner 10.6 MHz, 20 times its gate load); no decoupling on the ring's bias lines.
     - ``benches/unit/openloop_pden.sp`` (16 cycles within 1 ps), ``benches/unit/vbias_peak.sp``
       (peaking from 150 to 350 MHz), the loop bench's spur at every corner.
     - met at tt in the open-loop deck (schematic, design runs of doc/notes/71: the 16 cycles within 0.92 ps, against 36.5 ps before, free-cycle spur -49.2 dBc; no peaking above 1 MHz's gain from 150 to 350 MHz, -0.15 dB); at ff the cycles spread 1.93 ps and the peaking deck finds no operating point (on ``signoff/pending``); in the loop the free cycles alone give -55.4 (tt), -55.8 (ss) and -59.3 dBc (ff) against -22.5 before, and the spur is -31.2, -28.7 and -35.2 dBc, set now by the injected edge's displacement (DR-2) (schematic, loop bench, clean-clone CI run of commit f35be9f)
   * - R4-2
     - The model's ring ran on the converter's unloaded bias, 12 to 21 % faster than the
       ring on its own converter, and every model row carried that error.
     - high
     - The fit runs the ring on its own converter at ``vl`` and ``vh`` from its operating
       point; the model bench prints the loaded-to-unloaded period ratio.
     - Model bench; the model's line against the line bench at k = 0, 31, 62.
     - met (model against schematic, design runs of doc/notes/82): within 0.3 % of the line
       bench at every point compared (tt -40 C at k = 0, 31, 62; the ss and ff end points);
       loaded-to-unloaded ratio 1.03 to 1.21
   * - R4-3
     - The model's pump, fitted at four levels, gave about -72 ps of static error at the low
       trip, so calibrated at 300 MHz and ramped down, ``lock_err`` raised ``lol`` before the
       tracker stepped.
     - high
     - The pump is fitted at eight levels, at and beyond both comparator taps; the
       transistor pump's static error at both trips is printed against half the lock
       detector's threshold.
     - Model bench (``static_err_over_limit``); logic-bench case ``trips`` at the tt, ss and
       ff parameters: slow drift to each trip, single-LSB steps, no ``lol``.
     - met (schematic pump, model and logic, design runs of doc/notes/83): static error at
       the trips at most 0.39 of the limit at every corner, so the taps stay where they are;
       ``trips`` passes at tt, ss and ff
   * - R4-4
     - The spur measurement returned -32.73 dBc for an edge list with one edge missing.
     - medium
     - The spur needs exactly 16 edges a reference cycle, an even cycle count and every
       interval within 35 % of the fitted period.
     - ``tests/test_measure.py``: a missing-edge and an extra-edge case, each failing.
     - met (``tests/test_measure.py``)
   * - R4-5
     - The loop deck's 735 devices made a 206-cycle lock run about 45 minutes alone and 66
       to 105 in CI; over 20 ngspice processes shared 8 cores and review decks ran past
       their time-outs; ``.ci/run`` took 92 to 110 minutes.
     - high
     - Ripple TSPC divider (78 devices), detector of two TSPC flip-flops (64), latches
       sharing ``selb`` (14 each), lean lock detector (78): the core held 534 devices (539 since doc/notes/164);
       the loop bench saves only the vectors it reads and judges 16 settled cycles;
       ``signoff run -j 3`` and two review decks at once; review decks cut to minutes.
     - Each bench's minutes alone and in the CI run (``doc/guide/benches.md``).
     - missed in the clean-clone CI run of commit 0792a6e, which took 122 minutes (sign-off's spec check 85.9, its faults 35.8) with lock runs of 55.3 to 64.6 minutes (``loop-two-run-form`` on ``signoff/pending``); earlier met: the core held 534 devices (675 before), the lock run is 111 cycles with only the read vectors saved, the preset's code search runs on the ring alone, the fit's decks are cached by content, every bench run holds one process under ``signoff run -j 7`` and the review decks run one at a time beside it (DR-1 3.2 minutes, the others 0.3 to 2.2); ``.ci/run`` took 29 minutes in the clean-clone CI run of commit 1a638af, with lock runs of 18.6 to 23.2 minutes a corner (ff 1.2 over the 22 of the budget, in a run with eight processes); the earlier machine took 58 minutes for commit 379b7ec
   * - R4-6
     - With ``ref`` stopped for 1 us, ``locked`` stays high and ``lol`` low until ``ref``
       returns.
     - low
     - None in the logic: a watchdog needs a second clock. The logic's user guide says so.
     - Logic-bench case ``ref_stop``, written as the logic behaves.
     - met (logic bench: ``lol`` rises 4 cycles after ``ref`` returns, relock in 0.626 us)
   * - R5-1
     - With N_acq = 128 the shortened loop run would have ended inside acquisition, where
       no loss-of-lock rule is armed.
     - high
     - Acquisition length as register 5 (128 after reset); the loop bench writes 32, so its
       judged cycles and steps fall after the end of acquisition plus 8 cycles.
     - Loop bench prints the acquisition's last cycle and ``lol`` over the rest; logic-bench
       case ``acq_length``.
     - met (schematic, clean-clone CI run of commit ac89b1c): the bench writes 16, acquisition ended at cycle 26 at tt, ss and ff, ``lol`` low in all 85 cycles after it; logic-bench case ``acq_length`` passes
   * - R5-2
     - Separate bias legs for the replica would lose the ring's own loading, and
       ``benches/review/dr3.sp`` found no operating point at ff.
     - medium
     - The replica keeps the ring's ``vbp``/``vbn`` through an RC; its trip re-centred with
       the ring on its converter (replica bank of 6-fin units, 3+2-fin sense inverter).
     - ``benches/review/dr3.sp`` at tt (in ``make test``) and ff: trips within 15 % of T_out/4.
     - met (schematic): ``benches/review/dr3.sp`` at tt in the CI run of commit f35be9f (0.975 to 1.125) and at ff in a design run (0.925 to 1.025), each under 5 minutes
   * - R5-3
     - A detector of about 45 devices could not keep the replica stages and buffered
       ``en``.
     - medium
     - Budget of 64 devices, replica stages and buffered ``en`` kept.
     - ``benches/unit/pfd_paths.sp``.
     - met (schematic, design runs): 64 devices; path skew 0.08 ps on the cells of doc/notes/63
       and -0.32 ps on the cells of doc/notes/87 (tt), against 0.5 ps
   * - R5-4
     - Sharing ``selb`` saved 2 devices a latch, not 4, and the budget came to about 470
       core-minutes, 59 minutes on 8 cores.
     - medium
     - Acquisition register and a short run (135 cycles, then 111); budget 380 core-minutes, ``.ci/run``
       within 60 minutes; two-run form where a corner needs over 30.
     - Each bench's minutes alone and in the CI run (``doc/guide/benches.md``).
     - met: ``.ci/run`` took 29 minutes in the clean-clone CI run of commit 1a638af, about 190 core-minutes against the budget's 380; lock runs 18.6 to 23.2 minutes a corner against 22 (ff over by 1.2, so the two-run form is not needed under its 30); see R4-5
   * - R5-5
     - At ff the detector's error alternates cycle to cycle, so no single cycle settles
       within 0.25 ps and the spur would never be read.
     - medium
     - Settled on the mean of each two neighbouring cycles; an even number of judged
       cycles; the f_ref/2 sideband printed beside the spur.
     - ``tests/test_measure.py`` (settling point, f_ref/2 sideband); loop bench at ff.
     - partly met: the measurement is tested (``tests/test_measure.py``) and the f_ref/2 sideband is printed (-67.3 dBc at tt, -73.0 at ss, -54.8 at ff, clean-clone CI run of commit ac89b1c); the 0.25 ps rule on neighbouring means is not met by the judged window (0.65, 0.42 and 2.13 ps at tt, ss and ff), so the bench judges from the window and says so (``loop-settling`` on ``signoff/pending``)
   * - Watch 1
     - The ASAP7 cards carry no flicker coefficients, so BSIM-CMG's defaults set the
       devices' flicker noise, and a jitter estimate could rest on numbers that the kit
       never meant.
     - low
     - None in the circuits; the jitter estimate reads flicker from ``.noise`` with the
       defaults and says so, and the datasheet states it.
     - Jitter bench (``jitter``, in sign-off): ring white and flicker, converter and pump
       from ``.noise``; ``doc/guide/jitter.md`` lists each device's flicker corner.
     - met as a caveat (schematic, estimate): the ring's flicker gives 0.024 to 0.030 ps of
       the 0.80 to 1.20 ps estimate (``signoff sim`` design runs of commit 4ebdc26); a kit
       with flicker coefficients would change the converter's and the ring's share
   * - Watch 2
     - With ``igcmod = 1`` gate current on ``vc`` above about 1 nA net moves the static
       offset by about 0.5 ps at ``icp`` near 10 uA.
     - low
     - Count gate current in the 1 nA leakage budget of ``vc``; lvt steering switches
       in the pump (doc/notes/53).
     - ``benches/unit/vc_leak.sp`` at every tap, tt, ss and ff.
     - met (schematic, design runs): every block on ``vc`` together leaks under 0.1 nA at
       every tap (``doc/guide/loop.md``, Pump); C_f built as a MOS capacitor would leak up to
       5 nA at tt (doc/notes/130), which that design must count against this budget
   * - R6-1
     - After the +10 ps period step the transistor error decays with tau = 10.5, 15.7 and
       10.9 cycles at tt, ss and ff, the model's with 8.5, 13.8 and 5.7, because the model's
       detector and pump, fitted alone on ideal pulses, give 1.3 to 1.5 times the charge a
       picosecond that the core delivers.
     - high
     - The core's charge a picosecond was low because the ring's ripple on ``vbp`` reached
       the pump's bias and the pulses sampled it near its low point: 300 fF on ``ib`` holds
       it (doc/notes/163). The fit runs the pump decks at ``vl`` and ``vh`` once more with
       ``ib`` held at the loaded ring's mean and scales the pump's currents by the ratio.
       Both g figures are printed. A charge table from the core's open-loop deck was tried
       first (doc/notes/140 to 144) and is not used.
     - Loop bench: ``g_loop``, ``g_model`` (the model's blocks at the preset code and the
       transistors' lock point), ``g_model_over_loop``; model_match at every corner; the
       balance run's charge a picosecond.
     - met in design runs: the cause was the ring's ripple on the pump's bias, which a 300 fF capacitor on ``ib`` removes (doc/notes/163), and the fit scales the pump's currents by the ring's load on that bias (doc/model.md); g_loop 0.0940, 0.0673 and 0.1407 at tt, ss and ff against g_model 0.0967, 0.0636 and 0.1462 (ratios 1.029, 0.944 and 1.040), model_match 10.5, 3.9 and 6.0 % (schematic against model, loop bench design runs, preset and lock run on the netlist with the capacitor, model side read again with ``--reread`` on the corrected fit; the same figures in the clean-clone CI run of commit f6af8e8); at the range's corners (``--fref``, design runs) 200 MHz at ff 125 C (code 62) reads g 0.2042 against 0.2299 (1.126), model_match 17.1 % and spur -32.98 dBc, and 300 MHz at ss -40 C (code 0, preset by hand at 0.384 V because the preset's two fastest levels stalled) 0.0479 against 0.0508 (1.060), model_match 20.7 % with the run not settled by the judged window, spur -41.76 dBc; the charge table of doc/notes/140 to 144 is not used
   * - R6-2
     - The ss lock run's tau of 15.7 cycles is 2.5 MHz, so bandwidth_low misses on
       transistors too; R C_f (2.25 times) and 1 - T_fix/T carry the spread, which moving
       C_f or the fit cannot change.
     - high
     - After R6-1, re-centre the pump's copy alpha; T_fix/T at most 0.35 at ss's highest
       lock point; a MOS C_f that follows the process instead of cspread.
     - bandwidth_low and bandwidth_high on the corrected model; ``benches/unit/cf.sp``;
       ``benches/unit/tfix.sp`` and ``tfix_fast.sp``.
     - missed: on the corrected model bandwidth_low reads 2.342 MHz (ss 0.70 V) and bandwidth_high 12.98 MHz (ff 0.735 V) (model bench, clean-clone CI run of commit f6af8e8); on transistors the ss loop's g is 0.0673 at 4 GHz, about 2.8 MHz; the complementary MOS C_f is flat within 1.020 to 1.054 but pushes 8 to 27 nA onto ``vc`` against 1 nA (doc/notes/160), so the netlist keeps the ideal C_f; T_fix/T at ss is 0.572 (125 C) and 0.460 (-40 C), 0.49 to 0.52 and 0.39 with a faster mux and input stage that costs range_low at ff (doc/notes/162); alpha not re-centred, because a larger copy raises both ends together (``cf-mos-capacitor``, ``tfix-ss-highest-lock`` and the bandwidth rows on ``signoff/pending``)
   * - R6-4
     - The ss lock run starts near 0 ps and still moves from 3.75 to 4.49 ps through the
       judged window; at tt and ff the 5 ps step scatters the error by 1.31 ps rms, against
       0.03 ps at 2.5 ps.
     - medium
     - Lock run at 2.5 ps at most, started at its balance point from the preset's open-loop
       charge, the preset read once its period is steady; two-run form past 30 minutes.
     - Loop bench ``settled`` at every corner; two design runs at 2.5 and 1.25 ps at tt.
     - met in the bench: 2.5 ps step, balance run and a launch run that cancels vc's move at the launch (doc/notes/150 to 152); settled = 1 at tt, ss and ff (cycles 32, 20 and 31, spread 0.05, 0.04 and 0.00 ps; schematic, loop bench design runs with the pump's bias capacitor); 1.25 ps reads 0.08 dB from 2.5 ps over the judged window at tt (-36.94 against -37.02 dBc from the same preset, design runs with the capacitor; 0.13 dB before it); the lock run took 32.2, 30.0 and 35.3 minutes in the clean-clone CI run of commit f6af8e8 (eight processes at once) and 25.1, 23.3 and 27.6 minutes in design runs three at once; no run alone was timed, and the two-run form is not built (``loop-two-run-form`` on ``signoff/pending``)
   * - R6-5
     - The phase step's vc kick was read against the period step's fitted settling 28
       cycles after it, so ff read 13.3 % and 47.6 % in two runs of nearly the same circuits.
     - medium
     - Phase step first, from the settled window, its kick read against the window's flat
       vc; then the period step, then the code step.
     - Loop bench's schedule (``doc/guide/loopbench.md``); part (c) of model_match.
     - met in the bench: phase step at cycle 56 after the judged window at 40 to 55, kick -0.336 (tt), -0.247 (ss), -0.523 mV (ff) (schematic, loop bench design runs with the pump's bias capacitor); part (c) at ff read 1.485 % in the design run on the corrected model and 1.485 % in the clean-clone CI run of commit f6af8e8, the same circuits and start
   * - R6-6
     - The model bench's ramp starts 64 mV above the low trip at tt, not a tenth of the
       window (26 mV), and the whole ramp moves vc 13.6 mV, so no ramp makes a code step.
     - medium
     - Start a tenth of the window from the trip the drift moves vc toward; if no step
       occurs, give the drift against the window.
     - Model bench ramp figures (design runs of commit 8dfbabf).
     - missed: the model bench prints ``ramp_start_from_trip_mv``, ``ramp_vc_drift_mv`` and ``ramp_window_mv``; at tt 0.70 V the fastest code, k = 0, locks no nearer than 39.95 mV (0.156 of the window) above the low trip at -40 C, at ff 0.735 V the start is 26.4 mV (a tenth), and vc drifts 9.4 and 11.8 mV over the ramp against windows of 256 and 267 mV, so no ramp steps the code (model bench design runs; doc/notes/142; ``ramp-code-steps`` on ``signoff/pending``)
   * - R7-3
     - R C_f 2.25 times (1 - T_fix/T) times di/dvc times the row's -ln(1 - g) is 3.87
       against the 4.0 that 3 to 12 MHz allows, even with T_fix/T at 0.35.
     - medium
     - C_f as a complementary slvt MOS capacitor, flat over the window, its gate current
       inside the 1 nA on ``vc``.
     - ``benches/unit/cf.sp`` (C against vc, gate current) and ``benches/unit/vc_leak.sp``.
     - missed: flat (1.020 to 1.054 over vl..vh at five corner-temperatures) but 8.2 to 26.9 nA onto ``vc`` (design runs of commit f4ec9be, doc/notes/160); gate tunnelling scales with gate area, so no gate length or NMOS to PMOS ratio brings 1.65 pF inside 1 nA (``cf-mos-capacitor`` on ``signoff/pending``)
   * - CAL-1
     - Window trial at ``vh``, k = 0, 300 MHz, ss 0.665 V: ``early`` read slow.
     - high
     - Sample ``sel``·``fb``, not ``tc``; hold stage 0 until ``fb`` rises; 20-cycle window park.
     - ``benches/caltrial.py``, row ``cal_vh_trial``.
     - met (design runs; doc/notes/164)
   * - CAL-2
     - Ring stopped or ``vc`` railed 200 ns: fallback trials misread, ``cal_fail``.
     - high
     - Count a trial only after ``tc`` toggled, ``vc_lo``, ``vc_hi`` low throughout.
     - Relock cases f to h; logic bench.
     - met (model, design runs; doc/notes/165)
