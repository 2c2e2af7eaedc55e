# Carry overlap, attempt 2: switches of 3 fins a unit (range_high misses)

- **Failed:** the carry overlap is met at ff -40 C, but the largest carry step grows to
  1.14 % of the period, and nominal f_max at ss 125 C falls to 4.272 GHz. The netlist keeps
  sw = 1.
- **Change:** `sw=3` on both bank instances (bit 0's switches 3 fins, bit 4's 48), with the
  capacitors unchanged.
- **Figures:** as in doc/notes/104 (`benches/unit/carry_mc.py --group ring --sw 3`, ff -40 C,
  seeds 1 to 20, converter nominal, design runs of commit f8e0454, schematic,
  `build/carry_ff-40_sw3`, 13.0 minutes on one process; end points `build/range_ss125_sw3`
  and `build/range_ff125_sw3`, 0.8 minutes each). Steps are in % of the period.

| | sw = 1 | sw = 2 | sw = 3 |
|---|---|---|---|
| carry 30 to 31 at `vl`: nominal, mean, sigma | 0.387, 0.427, 0.175 | 0.570, 0.511, 0.111 | 0.263, 0.374, 0.113 |
| carry 31 to 32 at `vl`: nominal, mean, sigma | 0.728, 0.662, 0.175 | 0.551, 0.580, 0.116 | 0.776, 0.635, 0.170 |
| carry 30 to 31 at `vh`: nominal, mean, sigma | 0.407, 0.388, 0.163 | 0.357, 0.337, 0.097 | 0.279, 0.270, 0.065 |
| carry 31 to 32 at `vh`: nominal, mean, sigma | 0.536, 0.534, 0.175 | 0.513, 0.513, 0.100 | 0.404, 0.384, 0.082 |
| least carry step of a seed | 0.048 | 0.142 | 0.145 |
| carry_overlap by the rule (steps) | -196.0 | 21.5 | 11.2 |
| least sample of the carry overlap (steps) | 44.6 | 51.7 | 62.8 |
| largest carry step by the rule | 1.186 | 0.929 | 1.145 |
| k = 30 at `vl`, nominal | 3.691 GHz | 3.238 GHz | 2.911 GHz |
| f_max, k = 0 at `vh`, ss 125 C, nominal | 4.940 GHz | 4.577 GHz | 4.272 GHz |
| f_min, k = 62 at `vl`, ff 125 C, nominal | 3.134 GHz | 2.719 GHz | 2.432 GHz |

  overlap_min by the rule is at most the carry's 11.2 steps. The other pairs were not run
  with the new switches.
- **Cause:** at `vh` the sigma falls again (0.065 and 0.082 %), but at `vl` bank B's carry
  is back at 0.170 %, and its nominal step is 0.78 %, so mean + 3 sigma reaches 1.14 %. That
  part of the spread does not fall with the switches' size (doc/notes/104), and the deck does
  not separate it further. A third fin a unit costs 13.5 % of f_max at ss 125 C, about twice
  the second fin's cost, for no gain in the largest step.
- **Fix:** as for doc/notes/104, a switch with more drive and no more capacitance
  (doc/notes/106).
