# Carry overlap, attempt 3: switches in the slvt flavour (ff and ss -40 C only)

- **Result:** at ff -40 C the carry overlap is 37.4 steps and the largest carry step 0.777 %
  of the period, both within their rows, and nominal f_max at ss 125 C is unchanged. At ss
  -40 C the same rows are met (below). The other four corner-temperatures, the line bench's
  own mismatch part and the loop were not run, so the netlist keeps the rvt switches.
- **Change:** every switch of both banks (`Ns0n` to `Ns4p`) in `nmos_slvt` and `pmos_slvt` in
  place of the rvt flavour, one fin a unit as before, capacitors unchanged. The lower vt gives
  the switch more overdrive over the whole swing, so the same 20 mV/sqrt(nfin) moves its
  on-resistance by a smaller share, and the switch adds no capacitance at the cell's output.
- **Figures:** `benches/unit/carry_mc.py --group ring --flavour slvt`, ff -40 C, seeds 1 to
  20, cells, mux and both banks drawn, converter nominal (design runs of commit f8e0454,
  schematic, `build/carry_ff-40_slvt_vl` and `_vh`, 6.2 and 5.3 minutes on one process; end
  points `build/range_ss125_slvt` and `build/range_ff125_slvt`, 0.7 and 0.8 minutes). Steps
  are in % of the period, with the rvt switches of doc/notes/104 for reference.

| | rvt, sw = 1 | slvt, sw = 1 |
|---|---|---|
| carry 30 to 31 at `vl`: nominal, mean, sigma | 0.387, 0.427, 0.175 | 0.507, 0.503, 0.047 |
| carry 31 to 32 at `vl`: nominal, mean, sigma | 0.728, 0.662, 0.175 | 0.569, 0.566, 0.070 |
| carry 30 to 31 at `vh`: nominal, mean, sigma | 0.407, 0.388, 0.163 | 0.386, 0.369, 0.055 |
| carry 31 to 32 at `vh`: nominal, mean, sigma | 0.536, 0.534, 0.175 | 0.518, 0.502, 0.069 |
| least carry step of a seed | 0.048 | 0.274 |
| carry_overlap by the rule (steps) | -196.0 | 37.4 |
| least sample of the carry overlap (steps) | 44.6 | 55.0 |
| largest carry step by the rule | 1.186 | 0.777 |
| k = 30 at `vl`, nominal | 3.691 GHz | 3.584 GHz |
| f_max, k = 0 at `vh`, ss 125 C, nominal | 4.940 GHz | 4.944 GHz |
| f_min, k = 62 at `vl`, ff 125 C, nominal | 3.134 GHz | 3.039 GHz |

  overlap_min by the rule is at most the carry's 37.4 steps, and the other pairs were not run
  with these switches (30.4 steps on the rvt switches, nominal).
- **ss -40 C** (same deck, `build/carry_ss-40_slvt_vh` 5.9 minutes, and
  `build/carry_ss-40_slvt_vl19` 8.0 minutes at a 1.9 ps step, since `vl` stopped on
  "timestep too small" at 2 ps): carry steps at `vl` 0.173 and 0.512 % nominal, sigma 0.084
  and 0.063 %, at `vh` 0.301 and 0.474 %, sigma 0.057 and 0.079 %. The least step of a seed
  is 0.070 %, carry_overlap by the rule 33.5 steps (least sample 61.7) and the largest carry
  step 0.698 %. The line bench on the rvt switches, every device drawn, reads sigmas of 0.20
  to 0.25 % there and a least step of -0.149 % (design run of commit 7e91a56).
- **Cause:** the sigma falls by 2.5 to 3.7 times with the same cells drawn, so the spread that
  the switches alone did not explain in doc/notes/103 is not the cells' draw by itself. It
  most likely comes from the rvt switches' errors acting together with the cells' drive. f_max at code 0 is unchanged because every
  switch is off there. Codes with switches on are 3 % slower, since more of each unit is seen
  within an edge, which also lowers f_min at ff 125 C (range_low gains).
- **Open:** slvt switches leak more when off, which this deck does not measure. The loop with these switches, the line bench at every corner-temperature
  must be run before the netlist changes.
