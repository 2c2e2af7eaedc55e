# Fallback: no relock when the cause of a loss of lock lasts into the search

- **Failed:** in fallback only (mode 00) at 250 MHz, with the ring stopped for 200 ns or `vc`
  held at ground or at the supply for 200 ns from 300 cycles after lock, the model ended in
  `cal_fail` and never relocked: ring stopped at tt 125 C and ff at both ends, `vc` at ground
  at tt 125 C and ff at both ends, `vc` at the supply at ss at both ends. Nine of the other
  ten relocked at a wrong code (k = 3 or 60 against 33, 9 and 55) with `vc` near a window edge
  (model bench's relock cases f, g and h on the committed parameter files of tt 0.70 V,
  ss 0.665 V and ff 0.735 V, logic of commit f44fc27). The logic bench failed 12 checks in
  the same three cases on the ss and ff parameters.
- **Cause:** on `lol` the logic parks for 4 cycles and starts the binary search. It did not
  wait for the ring to run again or for `vc` to come back. Each trial made while the ring
  stood still or `vc` sat at a rail read slow, so its bit was dropped (or, with `vc` at the
  supply, read fast and kept). The window check then failed where those bits matter, and
  `ST_FAIL` is final, so `cal_fail` rose although the lock just lost shows that a code fits.
  Relock cases (a) and (b) hold `vc` for 50 ns, which ends before the search's first launch,
  so no case had let the cause last into the search.
- **Fix:** a search or window trial now counts only when the ring ran and `vc` stayed put:
  `tc` must toggle after the launch (its first toggle shows 3 or 4 cycles after the
  release), and `vc_lo` and `vc_hi` must stay low in every cycle of the trial (`vl`, `vm`
  and `vh` all lie inside the comparators' window). Otherwise the trial runs again
  undecided, and once more after the first sound one, so that a cause ending inside a trial
  decides no bit. Three flops and their gating in `rtl/mdll_ctrl.sv`; nothing changes in a
  trial where the ring runs and `vc` is at its preset.
- **After:** on the same parameter files all eight relock cases relock at the lock code at
  both ends: ring stopped 0.93 to 0.95 us, `vc` held 0.95 to 0.97 us, cases (a) and (b)
  0.83 to 0.85 us (0.75 to 0.77 before: the first trial after the loss now sees `vc`
  coming back and runs again). Cold starts, no-fit and the other relock cases are unchanged.
  A design sweep outside the benches, the stop or the rail lasting 52 to 395 ns in steps of
  7 ns on the model's harness (900 runs over tt, ss, ff and both ends), relocked every run
  within 0.81 us of the cause's end at the code held before it; without the second run of
  the first sound trial, 20 of the 900 (ring stopped, ff) relocked at k = 31 in place of 55
  or 62.
  The logic bench passes with the new cases on the tt, ss and ff parameters, and a planted
  copy that lets every trial count (`tests/faults/logic_trial_unwatched.patch`) fails it
  with 12 checks.
