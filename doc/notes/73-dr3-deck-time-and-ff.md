# DR-3 deck: too slow, no operating point at ff, and blind to the replica's filter

- **Failed:** `benches/review/dr3.sp` ran one transient a trial (a clearing comparison, then
  the test), 93 transients in all, each with its own operating point; it passed its
  3600 s time-out in a busy CI run and found no operating point at ff. With the
  replica's bias filter (doc/notes/71) it would also have measured the wrong thing:
  a 1.4 ns trial starts the filter at the operating point of the stopped ring, and
  its 15 ns time constant never lets it reach the running ring's average. The first
  cut of the faster deck also stopped at k = 0 ("Transient op failed, timestep too
  small").
- **Cause:** the cost was in the count of runs, not in the circuit. The operating
  point of the ring, the latches and the converter together is fragile, and each
  trial asked for it again.
- **Fix:** one run a code measures T_out and the ring's average `vbp` and `vbn` over
  6 ring periods, and a second run holds every comparison, one every 0.4 ns, with
  the replica's filter capacitors started at that average by `.ic`. The trip's
  resolution is 0.025 of T_out/4, enough for the 0.85 to 1.15 band. `rshunt` and a
  longer first Newton loop find the operating point at tt and ff. The deck with 22
  comparisons took 368 s of one core at tt and 402 s at ff (design runs on a shared
  machine), over the 6-minute budget, so it now sweeps 0.80 to 1.20 of T_out/4 (18
  comparisons), which still decides the band. Design runs of that deck on the block of
  doc/notes/72: trips 0.975 to 1.025 of T_out/4 at tt (275 s of one core) and 0.925
  to 1.025 at ff (249 s), on both sides at k = 0, 31 and 62.
