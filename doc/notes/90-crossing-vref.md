# Ladder deck without an operating point at -40 C

At the crossings that are cold (ss at 0.665 V and ff at 0.735 V, both -40 C) the vref unit deck stops. At ss the preset to vl finds no operating point (gmin and source stepping fail, trouble at `p0m`, the deck's own preset driver), and at ff the first operating point, with the ladder's taps, fails the same way. The taps read 0.30, 0.35, 0.475, 0.60 and 0.65 of vdd wherever the point converges (schematic, `build/cross/vref_a` to `vref_d`, 2026-12-22).

Cause not found. The failing node is the driver inverter ahead of the preset gates, so the deck's start can be at fault rather than the ladder. Give the deck a `.nodeset` or a transient start as the other cold decks do, and run it again at both cases.
