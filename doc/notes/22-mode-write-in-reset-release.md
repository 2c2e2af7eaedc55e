# Fallback-only cases ran with tracking on

- **Failed:** in the testbench's `windows` case, started in fallback only (mode
  register written to 0 after reset), the tracker stepped the code from 31 to 30
  while the reference was ramped, and the window's loss of lock never came; case
  `relock_e` had passed with tracking on as well (scratch run of the logic's run
  folder, before the fitted parameters existed).
- **Cause:** the testbench wrote the mode register on the first falling edge after
  `rst_n` rose. The reset is released through a two-flop synchroniser, so the
  registers were still held in reset for that write and it was lost.
- **Fix:** the testbench waits two rising edges after `rst_n` rises before it
  writes, and reads the mode back and checks it. The user guide of the logic
  states the two cycles.
