# Swapping the behavioural blocks for transistors, one at a time

Runs at tt, code 45, 200 ns from reset (decks written by `benches/behav/swap.py
FILE --stop 200 BLOCK...`, run folders swap/runM1..4 of design runs that were not kept);
the timing error is the nearest fb rise to each ref rise, analysed from the deck's
`loop_behav.txt`.

| Step | Transistor blocks besides ring, converter, ladder | Error at 200 ns | vc |
|---|---|---|---|
| 0 (run behav45, 400 ns, fixed load then 210 fins) | none | -4.5 to -7.4 ps over the last 64 cycles | 0.416 V |
| 1 | pump | -11.1 ps, still settling (-107 ps at 36 ns) | 0.404 V |
| 2 | pump, detector | -17.2 ps, still settling | 0.406 V |
| 3 | pump, detector, divider | -12.2 ps, settled (-13.4 ps at 108 ns) | 0.418 V |
| 4 | pump, detector, divider, lock detector | -12.1 ps, settled | 0.418 V |

- **Failed on the way:** the deck's own `err_max_ps` print read 240 ps in step 1
  where the error was -11 ps: it looked for fb only from 120 ps before ref, and an
  early ring's 16th edge lay before that window. Fixed to half an output period
  (125 ps); the table's figures come from the waveform file, not from that print.
- **Seen:** with the transistor divider in (step 3) the loop settles near the same
  -12 ps static error as the whole transistor core (-12.9 ps, CI runs); steps 1
  and 2 had not settled by 200 ns (the divider's load slows the ring, so they start
  further off), so where that offset enters is not yet separated: the spur work
  starts there.
