# Model harness: a case on a string ran the wrong branch

- **Failed:** in the model bench's first runs at tt the ramp started with vc forced
  to the supply (error -1267 ps, 139 cycles out of lock), and every relock case gave
  the same time; vvp printed "%cmp/u operand width mismatch".
- **Cause:** Icarus compiles a `case` on a `string` without an error but compares
  it as a vector, so the harness took the first branch (force vc) for every event.
  Icarus also rejects a string concatenation as a `$sscanf` format and a keyword
  (`table`) as an argument name.
- **Fix:** events chosen by `if` on string equality; parameter names split at the
  dot by `substr` and `atoi`. The bench now fails when vvp prints any error.
