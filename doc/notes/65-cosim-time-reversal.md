# Loop bench: a register write from a d_source stopped the run

- **Failed:** the tt loop design run stopped at 778 ns, the end of the code step's
  write, with "time reversal ... in Icarus Shim VPI": 70 minutes of simulation, and
  no figure.
- **Cause:** the register writes came from a `d_source` into the `d_cosim` instance.
  An event at a time step that ngspice later rejects has already reached Icarus,
  which cannot step back. The writes at cycles 2 and 3 happened to pass.
- **Fix:** the bench's wrapper `benches/loop_ctrl.sv` makes the writes itself, from
  a count of reference rises (mode at 2, code at 3, the code step at the schedule's
  cycle), so the only input from a `d_source` is the reset pulse before the first
  reference edge. The inputs from the transistors come through `adc_bridge`s at
  crossings, as before.
