# mdll_ctrl: the logic (not built yet)

`rtl/mdll_ctrl.sv` is the subject of a later issue. Its interface and behaviour are
those of the architecture ("Lamtic MDLL — architecture", sections 2 and 3). Until
it exists, the loop bench's own binary search stands in for the calibration, and
the rows that need the logic stand on `signoff/pending`.

Rules that the logic must keep, found since the architecture was written (the
second review of the plan; see `doc/review.md`):

- **R2-1, acquisition at the end codes.** When the search ends at k = 0 and the
  ring at vm is slower than the reference's target (or at k = 62 and faster), the
  loop must not close from vm: close from vh at k = 0 (vl at k = 62), so that the
  ring starts on the side from which it converges, and do not restart calibration
  on `lock_err` during a bounded acquisition time (counted in reference cycles,
  long enough for the slowest corner's loop to settle from the window edge).
- **R2-2, sampling tc.** In lock, tc toggles a few tens of ps after the rising edge
  of ref (the loop bench prints the lag as `tc_lag_ps`), so a sample on that edge
  is a race. The ring-stopped check samples tc on the falling edge of ref, half a
  reference period (8 output periods) from its toggle, synchronises that sample,
  and compares successive samples. (`early`, which the lock detector samples on
  ref's rising edge, is used only in calibration trials; there a race near the
  chosen code only decides between two neighbouring codes, which the loop's
  window absorbs.)
