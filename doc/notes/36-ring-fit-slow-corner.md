# Model fit: ring levels too short at ss and -40 C

- **Failed:** at ss, 0.70 V, -40 C the ring deck's measurements ran past their vc
  levels ("measure tb2 out of interval"): the open-loop ring runs at 542 to 756 ps
  (1.3 to 1.8 GHz) over k = 0..62 and the window there, and its period moves little
  with vc (566 to 542 ps at k = 0 from vl to vh).
- **Cause:** 3.0 ns levels hold four periods of at most 600 ps.
- **Fix:** when a level overruns, the deck runs once more with levels long enough for
  the slowest period it saw (1.3 times, plus settling). The slow ring itself is a range
  problem of the ring and converter at that corner, which the line bench judges.
