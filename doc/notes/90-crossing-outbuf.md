# Output buffer deck without an operating point at -40 C

- **Failed:** the outbuf unit deck found no initial operating point at ss, 0.665 V, -40 C
  (spreads 1.2) and at the nominal ff corner (0.735 V, -40 C), with NaN at every node and
  `vhc` named as the trouble node. It printed no duty.
- **Cause:** the deck, not the buffer. The deck holds the ladder, the converter, a ring cell
  with its bank and the buffer, and its operating point meets the same NaN from the
  BSIM-CMG cards at -40 C as the vref deck (doc/notes/90-crossing-vref). `vhc` is only the
  first node in the list. The operating point alone converged at both corners once every
  node had 10 Gohm to ground (`rshunt`), as the injmux, tfix and pfd_paths decks already
  have. `itl1=500` was enough at ff but not at ss.
- **Fix:** the deck sets `rshunt=1e10`. The hot crossings give the same figures as before to
  the last digit, so the shunts do not load the circuit. Design runs of commit d1b1e70,
  schematic, `build/cross/outbuf_<case>`:

| Case | Output duty, 3.2 / 4.8 GHz | Buffer delay, rise / fall at 4.8 GHz | Minutes |
|---|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | 45.6, 45.1 % | 52.1, 48.3 ps | 1.8 |
| b (ff, 0.665 V, 125 C, 0.8) | 47.7, 48.2 % | 38.3, 35.6 ps | 1.7 |
| c (ss, 0.665 V, 125 C, 0.8) | 48.8, 49.2 % | 51.6, 48.6 ps | 1.7 |
| d (ff, 0.735 V, -40 C, 1.2) | 45.3, 45.1 % | 34.8, 32.8 ps | 1.8 |
| ss (0.665 V, 125 C, 1.2) | 47.6, 47.7 % | 54.2, 50.3 ps | 1.7 |
| ff (0.735 V, -40 C, 0.8) | 45.6, 45.7 % | 32.3, 30.0 ps | 1.8 |

- **Open:** the duty at both cold crossings is 45.1 %, within 0.2 % of the 45 % limit of
  rows `duty_low` and `duty_high`, with no mismatch. Most of it comes from the deck's own
  input: the ring cell with its bank gives the buffer 46.0 to 47.3 % at -40 C, and the buffer
  takes off 0.9 to 1.8 % more because its rise is 2 to 4 ps slower than its fall. The rows are
  judged by the duty bench at 4 GHz with mismatch, which already reads below 45 % at tt and
  was not run at these crossings.

With the lvt first stage of doc/notes/91-duty-buffer-threshold the deck reads 49.6 to 54.4 % over the four crossings (commit 0476d3d, same folders).
