# Reset test: Icarus reports unknown bits that are not there

- **Failed:** the testbench's reset test failed in every case at the first edge
  after reset, with the message printing the same outputs all known (run folder
  of the logic, case `cold_250`).
- **Cause:** Icarus 13 returns 1 from `$isunknown` on a concatenation that mixes
  wires and variables, though no bit is x or z. Copied into one variable first, the
  same bits read 0. A `case` on a `string` also failed in Icarus at run time
  ("operand width mismatch") and ran the wrong branch.
- **Fix:** the testbench copies the outputs into one vector before `$isunknown`,
  and selects cases and events with `if` chains on strings.
