# Loop bench: the two-run form's settling run was no faster and stopped

- **Failed:** the specification's two-run form for the loop bench (a settling run with
  a behavioural ring and divider fitted at the corner, and ten reference cycles on
  transistors started in lock). Design runs at tt, code 28, on one core alone:
  - Ring and divider in Icarus inside `d_cosim`, timing each edge to the
    femtosecond: ngspice stopped with "time reversal ... in Icarus Shim VPI" at the
    first `sel` fall. Edges that Icarus times by itself reach ngspice as events at
    time steps that ngspice can still reject, and Icarus cannot step back (the
    same cause as note 65). Quantising `vc` into Icarus added more such events.
  - Ring and divider as ngspice sources (two ramps taking turns, each rising 1/16
    of the model's period T(k, vc) a ring cycle, fb's 16th edge and `sel` at set
    heights, `tc` from an XSPICE toggle), the logic in `d_cosim` as in the full run:
    with a 25 or 50 ps largest step ngspice stopped ("timestep too small") at the
    first `pd_en` edge or at the first `sel` edge; with the logic, the toggle and the
    code and current tables all replaced by fixed sources it still stopped there,
    so the stiffness is in the transistor blocks at those edges, not in the sources.
    With a 10 ps step the run went 178 reference cycles in 20.7 minutes (7 s a
    cycle, 5.6 Newton iterations a point, against 3.7 in the full run) and then
    stopped the same way; with 5 ps it ran but at 4.8 s a cycle over 31 cycles.
  - The transistor run (the full deck from the launch at the preset's lock point,
    12 cycles after it) took 5.5 minutes alone and is not the problem. Its first
    two cycles after the launch carry 15 ring edges each (the launch itself), the
    ring then sat 17 to 21 ps late: the preset's lock point (free period = T_out)
    is about 2.5 mV off the closed loop's, by the injected cycle's displacement.
- **Cause:** removing the ring and divider takes away about half the devices but
  not the edges that set the time step: the detector, lock detector and the bench's
  output stages still switch at every reference edge, and a step above 10 ps fails
  at them. A settling run of 206 cycles would take about 24 minutes alone, against
  about 45 for the whole transistor run: not the factor the 30-minute bound needs.
- **Fix:** none yet. The two-run form stays unbuilt, and the loop bench runs whole
  on transistors (R3-4 on `signoff/pending`). What would help: a settling run on
  fewer transistor blocks (the specification names only the oscillator and dividers
  as behavioural), or a detector and lock detector that ngspice can step over at
  25 ps or more.
