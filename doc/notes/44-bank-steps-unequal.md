# Bank A's steps were almost twice bank B's

- **Failed:** the line bench at tt, 25 C (fixed load 220 fins, both banks alike,
  regulated converter) printed a largest step of 0.74 % of the period, above the
  0.55 % that the code step needs without mismatch, while the other steps were
  near 0.37 %: k 0->1 0.65 %, 1->2 0.37 %, 2->3 0.70 %, 3->4 0.36 % at `vl` (run
  `line2/tt_25`). The same pattern showed at ss, 125 C (0.55 % against 0.34 %).
- **Cause:** a step of k adds one unit to bank A (cell 1's output, which drives
  cell 2) or to bank B (`fb`), in turn, and a unit on cell 1's output moves the
  period more. A unit is also mostly switch, junction and wire: a unit capacitor
  2.5 times larger on bank B alone moved its step by only 9 % (run
  `pts/capB_tt_03`), because the 1-fin transmission gate shields it.
- **Fix:** `mdll_capbank` takes the unit's capacitor and switch fins as
  parameters (`cap`, `sw`). Bank A and the lock detector's replica use the
  smallest unit (1 and 1), bank B twice the capacitor (2 and 1). With the fixed
  load at 260 fins and 56-fin starving devices, the largest step is 0.50 % at
  ff, 125 C and 0.53 % at ss, 125 C (runs `line4/ff_125`, `line4/ss_125`).
- **Tried and dropped:** bank B with a 2-fin switch and a 3-fin capacitor evened
  the two banks (0.47, 0.49, 0.53, 0.45 % for k 0->4 at tt, run `pts/Q_tt_vl`) and
  widened the bank, but its major carry (k 31->32) went to -0.04 % at `vl` and
  0.00 % at `vh` at ff, 125 C (run `line3/ff_125`): bits 0 to 3 then load `fb`
  more than bit 4. The cause was not found in the time there was.
