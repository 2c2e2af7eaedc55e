# Detector: input paths 1.8 ps apart, and a unit deck without an operating point

- **Failed:** `benches/unit/pfd_paths.sp` at tt on the lean detector first stopped
  at its operating point (transient solution failed). Once it ran, the gated ref edge
  reached the flip-flop 1.8 ps before the gated fb edge, against 0.5 ps (design run,
  schematic).
- **Cause:** the flip-flops' outputs su and sd are dynamic while their clocks are
  low, so with `en` and `sel` high and no shunt they have no DC path. The skew came
  from the replica stages: with the same lumped load, the fb replica fell 3.7 ps
  after the real mux's x under the ring's 52 ps fb edge, the ref replica 2.7 ps
  after it under the 5 ps ref edge.
- **Fix:** the deck starts su and sd high and gives every node 10 Gohm to ground,
  as the other decks do. The fb replica's load is 13+16 slvt fins in place of
  19+24: design runs at tt gave -0.87 ps with 16+20 fins and +0.08 ps with 13+16.
- **With the 12-fin mux of doc/notes/87:** the replica stages stay at 8 fins. On the
  merged netlists `benches/unit/pfd_paths.sp` at tt gives a path skew of -0.32 ps with
  8-fin replicas and -0.49 ps with 12-fin ones (design runs, schematic, 1.5 minutes
  each); the 12-fin replicas follow `x` closer (1.9 against 3.5 ps behind it) but the
  two paths part further, and the skew is what the detector sees.
