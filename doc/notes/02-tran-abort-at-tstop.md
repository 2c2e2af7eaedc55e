# ngspice aborted runs at a breakpoint on the step grid

- **Failed:** the line bench's ring deck stopped with "Timestep too small; time =
  tstop" for some codes (k = 29, 32, 33 among them) although every measurement of the
  run had been taken, and the log's error voided the whole sweep; later the T_fix
  deck stopped the same way at 13.2 ns, a corner of its vc source.
- **Cause:** a breakpoint (the stop time, or a corner of a PWL or pulse source) that
  falls exactly on the step grid (10.9 ns or 13.2 ns at 4 ps) can leave a sliver of a
  step on these cards (the log shows steps of 5e-24 s); which runs hit it depends on
  the step history.
- **Fix:** stop times and source corners are kept off the step grid (13.1937 ns,
  4.4013 ns, ...; the loop bench adds 1.3 ps to its stop times), with a comment in
  each deck. The runs that had failed then ran clean.
- **Later:** the deck runner (`scripts/spice.py`) now moves every literal stop time that
  lies on its step's grid a third of a step later, so the decks write round stop times.
