# Range at the hot corners misses by about 1 %

- **Failed:** after the re-centring on the regulated converter and the window at
  0.35 to 0.60 vdd, the ring reaches 4.77 GHz at ss, 125 C, k = 0, `vh` and goes
  down to 3.24 GHz at ff, 125 C, k = 62, `vl` (fixed load 276 fins; runs
  `pts/F276_ss125_vh`, `pts/F276_ff125_vl`): range_high short by 0.6 % and
  range_low by 1.3 %, nominal devices.
- **Cause:** the two corners need f_max(ss) / f_min(ff) >= 1.5 and the line gives
  1.47. The bank span is held near 1.22 to 1.24 at 125 C by the 0.55 % step, and
  bank A's steps are still larger than bank B's (note 44), so the bank's span is
  smaller than the step allows.
- **Open:** even steps on the two banks (a bank B unit that is effective without
  breaking its carry) would give the few per cent that are missing. The fixed
  load shares the shortfall between the two corners.
