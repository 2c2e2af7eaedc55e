# Line bench mismatch runs: the converter's operating point is not its running state

- **Failed:** the sign-off form of the mismatch part first started every seed from its own
  operating point of the ladder and converter (a deck without the ring, whose gates draw no
  DC current) and read the first code after 1 ns, twice in a row. At ff, -40 C, `vl`,
  k = 29 the two reads differed by -0.41 % with nominal devices and by -2.46 % with seed 13,
  and seed 13 read a step of 5 % from k = 29 to 30 (design runs of commit f18ad4c,
  schematic).
- **Cause:** the ring's ripple on `vbp` and `vbn` moves the converter's running state off
  its operating point. After 40 ns with the ring running at k = 29, `o1` sat 5.9 mV below
  the operating point with nominal devices and 17.2 mV below with seed 13, and `s` 20 and
  29 mV below `vc`. With `o1` held by a source, a code's frequency moves by about 3.3 % a
  millivolt of `o1` (3.920 GHz at the operating point, 3.722 GHz 6 mV lower), so `o1` must
  sit within a few microvolts of its running value for 0.01 %. Seed 13 settles with a time
  constant of about 3.4 ns at `vl`, nominal devices with about 1 ns. The operating point of
  the ladder and converter also fails with some draws (seed 4 at ff, -40 C, "gmin stepping
  failed" on the driver `xp0`).
- **Also tried:** a negative capacitance on `o1` to speed the converter's loop for the first
  nanoseconds (the loop oscillated, and one run stuck at 2.715 GHz); `o1` held and its
  source current driven to zero (read to about 0.2 uA over a nanosecond, against a slope of
  0.19 uA/mV); the settled `o1` extrapolated from three window means (the means scatter by
  tens of microvolts). None gives `o1` to microvolts.
- **Fix:** the start deck (`benches/line_start.sp`) finds every seed's point by a 200 ns
  transient from zero at a 0.2 ns step, in one ngspice run for all seeds (0.3 minutes at
  ss, 125 C). The nominal devices run first with 20 ns to their first code, and the running
  shift of each converter node is added to every seed's own point. A seed then waits 8 ns
  at `vl` and 4 ns at `vh`, reads its first code twice, and is run again with 20 ns where the
  two reads differ by more than 0.01 %. A 20 ns run once stopped with "timestep too small"
  inside a slot (seed 1, ff, -40 C, `vl`, at 24.48 ns); such a run is repeated at 1.9 ps.
- **Open:** the running state also depends on the code, so every reading after a code change
  carries the codes before it. At ss, 125 C the sign-off form and the earlier form differ by up
  to 0.29 % on single codes (k = 62 and k = 29 at `vl`), while f_min, f_max and the carry
  steps agree within 0.02 % and 0.074 % of period. Seed 13 at ss, -40 C, `vl` still drifts by
  0.073 % after 20 ns. The part takes 43 to 46 minutes a corner-temperature on one process
  against 12, and a third of its runs at ss are repeated with the long wait (design runs of
  commit 7e91a56, doc/guide/ring.md).
