# Ladder deck without an operating point at -40 C

- **Failed:** at the cold crossings the vref unit deck stopped on its operating point (gmin
  and source stepping failed, NaN at every node). At ss, 0.665 V, -40 C (spreads 1.2) the
  preset to `vl` failed, and at ff, 0.735 V, -40 C (spreads 1.2) the first point, with the
  taps, failed.
- **Cause:** the solver, not the ladder. The failure moves from state to state with small
  changes that leave the circuit the same. With the ladder driven through 1 kohm in place of
  the deck's inverters, the preset to `vl` still failed at ss, -40 C, while at ff, -40 C the
  preset to `vm` passed. With the ladder's taps set by `.nodeset` the `vl` case passed and the
  `vm` case failed. With a full `.nodeset` every state converged, but only after dynamic gmin
  stepping had failed once. The circuit is static logic, resistors and pass gates, with one
  operating point in every preset state, and wherever a point converges the taps read 0.30,
  0.35, 0.475, 0.60 and 0.65 of vdd. The NaN comes from the BSIM-CMG cards during the
  Newton steps at -40 C, as in the ring and pump decks (doc/notes/01, doc/notes/35).
- **Fix:** the deck starts every preset state from a transient under `uic`, with `vc` at the
  far end of the window (`vlc` for `vm` and `vh`, `vhc` for `vl`), and reads the taps and
  the preset error after 150 ns. It also prints the time that `vc` needs to come within 1 mV
  of its tap. Every case and both nominal corners now run (table below, design runs of
  commit d1b1e70, schematic, `build/cross/vref_<case>`, under 0.1 minute each). The block is
  not changed.

| Case | Preset error, vm / vl / vh | Time to 1 mV from the far end, vm / vl / vh |
|---|---|---|
| a (ss, 0.665 V, -40 C, 1.2) | -0.9, 0.0, -0.6 uV | 52.8, 41.9, 61.5 ns |
| b (ff, 0.665 V, 125 C, 0.8) | under 0.1 uV | 15.2, 15.6, 18.8 ns |
| c (ss, 0.665 V, 125 C, 0.8) | under 0.1 uV | 21.3, 21.2, 27.3 ns |
| d (ff, 0.735 V, -40 C, 1.2) | under 0.1 uV | 25.9, 25.8, 32.3 ns |
| ss (0.665 V, 125 C, 1.2) | under 0.2 uV | 36.7, 37.0, 46.3 ns |
| ff (0.735 V, -40 C, 0.8) | under 0.1 uV | 14.3, 14.1, 18.1 ns |

- **Open:** the presets are slower than the block's comment on its pass gates says. The
  gates are about 4.7 kohm at `vm` in case a and about 1.9 kohm at tt (from the settling time
  constants, 13.6 and 6.2 ns into 1.92 and 1.6 pF, less the ladder's own source resistance),
  not 0.3 kohm, because both devices of a gate have little overdrive at mid-supply. In
  the logic's window check `vc` steps from `vm` to `vl` or `vh`, and the ring is launched
  about four reference cycles (16 ns) later. At 16 ns `vc` is still 6.9 mV above `vl` and 18.0 mV
  below `vh` in case a, and 5.4 and 9.3 mV at the nominal ss corner (design runs of the
  deck with both steps from `vm`). Each is inside the 0.05 vdd between a preset tap and its
  comparator tap, but a window check at `vl` sees a ring slightly faster than at `vl`.
  Wider or low-threshold pass gates would shorten the presets, and would change the loop
  bench's runs. They are not changed here.
