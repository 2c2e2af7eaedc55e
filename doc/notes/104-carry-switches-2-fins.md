# Carry overlap, attempt 1: switches of 2 fins a unit (range_high misses)

- **Failed:** the carry overlap is met at ff -40 C, but the largest carry step is 0.93 % of
  the period against 0.8 %, and nominal f_max at ss 125 C falls from 4.940 to 4.577 GHz,
  below the 4.8 GHz that the range needs. The netlist keeps sw = 1.
- **Change:** `sw=2` on both bank instances (bit 0's switches 2 fins, bit 4's 32), so each
  switch has 1/sqrt(2) of the vt sigma and half the on-resistance (doc/notes/103). The
  capacitors are unchanged (cap = 2 in bank A, 3 in bank B).
- **Figures:** `benches/unit/carry_mc.py --group ring --sw 2`, ff -40 C, k = 30 to 32 at both
  taps, seeds 1 to 20, with the cells, the mux and both banks drawn as in the line bench and
  the converter nominal (design runs of commit f8e0454, schematic, `build/carry_ff-40_sw2`,
  13.2 minutes on one process). The same deck with sw = 1 (`build/carry_ff-40_sw1_vl` and
  `_vh`, 7.0 and 6.1 minutes) gives the reference. Steps are in % of the period.

| | sw = 1 | sw = 2 |
|---|---|---|
| carry 30 to 31 at `vl`: nominal, mean, sigma | 0.387, 0.427, 0.175 | 0.570, 0.511, 0.111 |
| carry 31 to 32 at `vl`: nominal, mean, sigma | 0.728, 0.662, 0.175 | 0.551, 0.580, 0.116 |
| carry 30 to 31 at `vh`: nominal, mean, sigma | 0.407, 0.388, 0.163 | 0.357, 0.337, 0.097 |
| carry 31 to 32 at `vh`: nominal, mean, sigma | 0.536, 0.534, 0.175 | 0.513, 0.513, 0.100 |
| least carry step of a seed | 0.048 | 0.142 |
| carry_overlap by the rule (steps) | -196.0 | 21.5 |
| least sample of the carry overlap (steps) | 44.6 | 51.7 |
| largest carry step by the rule | 1.186 | 0.929 |
| k = 30 at `vl`, nominal | 3.691 GHz | 3.238 GHz |
| f_max, k = 0 at `vh`, ss 125 C, nominal | 4.940 GHz | 4.577 GHz |
| f_min, k = 62 at `vl`, ff 125 C, nominal | 3.134 GHz | 2.719 GHz |

  The end points come from the same deck with nominal devices (`--seeds 0`,
  `build/range_ss125_sw1`, `_sw2`, `build/range_ff125_sw1`, `_sw2`, 0.8 minutes each).
  overlap_min by the rule is at most the carry's 21.5 steps. The other pairs' nominal
  overlaps were not run with the new switches, and on sw = 1 the least of them is 30.4 steps.
  The deck with sw = 1 reads -196.0 steps where the line bench read -104.5 (all 105 devices,
  design run of commit 7e91a56), because its seeds leave the converter nominal and its slots
  start 1.5 ns after the running state.
- **Cause:** the sigma of the carry step fell by about 40 %, not by the factor of 2.8 that
  sw^-1.5 gives for the switches alone. About 0.1 % of sigma does not fall with the
  switches' size. With more fins each unit is seen more fully within an edge (k = 30 is 12 %
  slower but code 0 only 7 %), so the switch still sets how much of a unit the node sees.
  Where each seed's slot falls in the converter's ripple also moves a nominal carry step by
  up to 0.13 % in this deck (doc/notes/103). The larger switches add drain and overlap
  capacitance at the cell's output that no code removes, so every code is slower by 7 to
  13 %, and range_high misses at ss 125 C.
- **Fix:** a switch with more drive and no more capacitance (doc/notes/106).
