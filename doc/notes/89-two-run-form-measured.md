# Two-run form on the lean blocks: the pair costs about as much as one whole run

- **Tried:** the specification's two-run form for the loop bench on the committed netlists.
  The settling run made the oscillator and divider one behavioural phase integrator (period
  from the fitted line at the latched code and `vc`, injection as a pull of the phase onto
  the reference edge while `sel` is high, `sel`, `selb` and `tc` decoded from the count) and
  kept every other block on transistors, the code latches included, with the logic in
  `d_cosim` on the loop bench's schedule (111 cycles). The second run was the whole
  transistor deck started at the settled lock point for 22 cycles.
- **Measured at tt, 25 C** (design runs, one to three other ngspice processes on the cores):
  the settling run took 31.0 minutes at a 5 ps step (16.8 s a cycle, 430,167 iterations,
  130,569 time points) and locked (error settled at cycle 41, static error +2.09 ps, decay
  after the period step 10.1 cycles). The transistor run took 5.4 minutes and showed 16 ring
  edges in every cycle from the third after the launch, with `vc` moving the way the error
  asked in 10 of 11 cycles. At a 10 ps step the settling run was about a quarter faster
  (102 cycles in 21.8 minutes by its files' times, 12.8 s a cycle) and stopped two cycles
  after the code step ("timestep too small" at the lock detector's replica bank). An aborted
  run prints twice its true analysis time and iteration count, so those are not quoted.
- **Lock point:** a transistor run of 50 cycles from the settling run's lock point pulled `vc`
  the right way in 38 of 39 cycles, toward about 1.8 mV lower (design run, 18.6 minutes). Most
  of the gap is the injected half period, which in the core is 11.8 ps shorter than T/2 and
  which the behavioural block lacked; with that lead added, the settling run stopped at cycle
  54 on a singular matrix.
- **Cause:** the step, not the ring, sets the cost. The 5 ps step bounds the time points at
  about 1,000 a cycle in both forms, and the blocks left on transistors (the ten latches alone
  hold 140 devices) cost nearly as much an iteration as the whole core. The pair (about 36
  minutes at tt) saves little against the whole transistor run (44.2 minutes at tt in the
  clean-clone CI run of commit 4bd00bc, with seven other processes on the cores).
- **Fix:** none in this form. The loop bench runs whole on transistors, and its cost was cut
  by the shorter schedule (111 cycles) and the cheaper code search instead
  (`doc/guide/loopbench.md`). The settling deck is not carried into the bench.
