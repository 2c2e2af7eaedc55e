# Logic bench blind to restarts in acquisition and to the lock_err count

- **Failed:** slips planted by hand in copies of the logic (logic run folder,
  `mut/`) were not caught by the first full bench: counting the end-code window
  during acquisition, and raising `lol` on 3 (not 4) `lock_err` cycles in 8, both
  gave `failures = 0`. Inverted `early`, closing from `vm` at k = 0, no tracker wait
  and an early `pd_en` were caught.
- **Cause:** the bench counted rising edges of `lol`, which stays high from the
  first loss of lock until `locked` rises, so repeated restarts during acquisition
  counted once. No case started an acquisition with `vc` outside the comparators'
  window, and the model's `lock_err` never came in 3 or 4 of 8 cycles.
- **Fix:** the bench counts closings (rising edges of `pd_en`) and requires one
  per relock, end-code start and offset case; case `override_relock` closes in
  override from `vc` forced to the supply, so the acquisition starts with `vc_hi`
  high; case `lock_rules` drives `lock_err` in 3 and in 4 of every 8 cycles and
  through acquisition. Both slips then failed the bench (2 failed checks each).
