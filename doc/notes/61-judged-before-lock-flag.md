# The judged cycles began before the logic raised locked

- **Failed:** the loop bench at ss (run of the preset code 0, 0.4214 V) printed
  `locked = 0` although the timing error over the judged cycles stayed within
  19.6 ps of zero, against T_out/4 = 62.5 ps, and `lock_err` never rose there. The
  logic's `locked` rose 68 reference cycles after the launch; the bench began to
  judge 66 cycles after it, so the first two judged cycles saw the flag low.
- **Cause:** the schedule assumed the earliest lock flag (64 clean cycles counted
  from the close). The lock detector's first evaluations after the launch, while
  the ring and `pd_en` start, can restart that count, which moves the flag a few
  cycles later.
- **Fix:** the judged cycles begin 72 cycles after the launch, eight beyond the
  logic's 64, and the steps that follow move by six cycles (period step at edge 146,
  phase step at 194, code write at 210, end at 226).
