# The first behavioural loop pulled the wrong way

- **Failed:** the first 60 ns run of the behavioural loop (transistor ring,
  converter and ladder; XSPICE divider, detector and sampler; B-source pump) never
  locked: the ring ran at 2.25 GHz, the divider saw 16 edges in two reference
  periods, and vc drifted down (0.307 to 0.292 V) instead of up.
- **Cause:** the run started with vc at 0 V (uic) and the 6 ns preset through the
  ladder (about 3 ns a time constant) left vc at 0.30 V instead of vm; the ring was
  then slower than the reference by more than half an output period, outside the
  loop's capture range, and the detector compared the wrong edges.
- **Fix:** every loop deck starts vc at the ladder's nominal vm (`.ic`), and the
  preset holds it there through reset. The behavioural loop then locked (run
  behav45, code 45 with the fixed load then at 210 fins: over its last 64 cycles the
  error stayed within 7.4 ps, vc 0.416 V). The same lesson is the second review's
  case 1 for the logic: the loop must close inside its capture range.
