# Loop bench: the spur window held 257 output edges at ff

- **Failed:** the ff lock run at the 2.5 ps step (code 55, design run) printed "257 output
  edges where 16 reference cycles hold 256" for the spur and the injected edge, so neither
  `spur_dbc` nor `out_step_ps` was measured there.
- **Cause:** the window took every `ck_out` rise from the first judged reference edge to the
  one after the window. An output edge lies within a fraction of a picosecond of the
  reference edge, and at ff one fell just after the first boundary and one just before the
  last, so the window held one edge too many.
- **Fix:** the window starts at the output edge nearest its first reference edge and takes
  exactly 16 × 16 edges, so a missing or extra edge inside it still fails the count of
  intervals. Read again on the same run, ff gives -31.70 dBc and an `out_step` of 6.40 ps;
  tt and ss read as before (-28.35 and -26.98 dBc).
