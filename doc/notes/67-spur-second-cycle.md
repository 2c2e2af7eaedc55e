# Loop: the second cycle after each injected edge is long

- **Failed:** with the loop locked at every corner (loop bench design runs on the cells
  of doc/notes/63), the spur is -21.1 dBc at tt and -19.9 dBc at ff against -32
  (-33.7 dBc at ss). The static error at the detector alone would give -35.7 dBc (tt).
- **Cause:** not found yet. Read from `ck_out` over 56 locked cycles at tt, the 16
  output cycles of a reference cycle are 253.4, 264.7, 250.1 ps and then 248.6 ps
  each: the second cycle after the injected edge is 16 ps longer than the ring's own
  (at ff the first two are 263.8 and 259.8 ps). The bench's free-cycle figures
  (251.5 ps with ref high, 248.6 ps with ref low at tt) carry the same cycle. Events
  in that window: `sel` falls and the code latches close, the lock detector's replica
  cell switches on `vbp` and `vbn`, the pump's sources are steered, ck16 falls and
  `tc` toggles. The starving drains now swing with the output, so each switching cell
  on the shared bias kicks it harder than before.
- **Fix:** none yet. The next runs split the suspects: the open-loop deck with the pump
  and the lock detector disabled, then a decoupling capacitor on `vbp` and `vbn`.
