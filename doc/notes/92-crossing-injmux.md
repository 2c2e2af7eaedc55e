# Injection mux deck: the ring's cycle seemed to follow the level of ref

- **Failed:** at ss, 0.665 V, -40 C (spreads 1.2) the injmux unit deck printed free cycles
  of 336.7 ps with ref high against 392.2 ps with ref low, a difference of -55.5 ps, against
  +6.8 ps at the nominal ss corner. The figure is the one of doc/notes/46: with `sel` low the
  ref branch reaches `x` only through its off enable devices. A cycle that moved with the
  level of ref would make the eight cycles with ref high differ from the eight with ref low,
  a pattern at f_ref that the loop bench reads as a spur and that counts against the 1 ps
  allowed between the injected cycle and the others (review DR-2).
- **Cause:** the deck, not the mux. The ring shared its converter with part 1 of the deck,
  where two buffers and two loaded cells switch at 1 GHz. Their kicks on `vbp` and `vbn`
  beat the ring (about 3.3 GHz) against their third harmonic, so its cycle swung between 267 and
  334 ps with a period of about 3 ns at the nominal ss corner, and the mean of eight cycles
  depended on where the window fell. At -40 C the converter was also still starting: the
  cycle fell from 600 ps at 15 ns to 290 ps at 28 ns, across the windows read from 19 to
  31 ns (design runs of the deck with the converter's and ring's nodes written out, 80 ns).
- **Fix:** part 2 has its own converter, the free cycles are read from 30 ns, and sixteen
  cycles with ref high (38 to 48 ns) are compared with sixteen before and sixteen after.
  The ring's cycle then holds within 0.3 ps from 28 ns on in case a, and ref's level moves
  it by less than 0.05 ps in every case (table). The mux is not changed. With 0.04 ps a
  cycle the edges of a reference period stray at most 0.16 ps (four times the difference)
  from even spacing, so ref's level costs the spur and DR-2 budgets nothing that matters. Design runs of commit d1b1e70, schematic,
  `build/cross/injmux_<case>`:

| Case | Free cycle, ref low | Ref high less ref low | Minutes |
|---|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | 289.88 ps | +0.001 ps | 1.3 |
| b (ff, 0.665 V, 125 C, 0.8) | 220.52 ps | +0.027 ps | 1.3 |
| c (ss, 0.665 V, 125 C, 0.8) | 245.96 ps | +0.037 ps | 1.2 |
| d (ff, 0.735 V, -40 C, 1.2) | 272.41 ps | +0.009 ps | 1.3 |
| ss (0.665 V, 125 C, 1.2) | 292.14 ps | +0.040 ps | 1.2 |
| ff (0.735 V, -40 C, 0.8) | 220.49 ps | +0.020 ps | 1.3 |

- **Open:** part 1 drives fb and ref from the same waveform, so with both branches alike the
  fb and ref falling delays are equal by construction (8.37 ps each in case a). The deck
  shows the delay of the mux, not a difference between its paths. The 0.9 ps left open in
  doc/notes/46 was read with the shared converter and is not borne out by this deck.
