# Output buffer deck without an operating point at ss, -40 C

At ss, 0.665 V, -40 C with rspread = cspread = 1.2 the outbuf unit deck finds no initial operating point (trouble at `vhc`), so it prints no duty. At the other three crossings the output duty is 45.1 to 49.2 % (schematic, `build/cross/outbuf_a` to `outbuf_d`, 2026-12-22).

The nominal ff corner (0.735 V, -40 C) fails the same way (`build/cross/outbuf_ff`), so the cold start of the deck is at fault at both. Cause not found. `vhc` is a ladder tap, so this matches the ladder's failure at the cold crossings (note 90-crossing-vref). Start the deck from a transient (`uic`) or with the taps held, and run the case again.
