# The logic's clock port is a SystemVerilog keyword

- **Failed:** the first compile of `rtl/mdll_ctrl.sv` with `iverilog -g2012` stopped
  with "syntax error" and "Errors in port declarations" at the port list, and again
  at every `@(posedge ref)`.
- **Cause:** `ref` is a reserved word of SystemVerilog (an argument direction), and
  the port list of the interface names the clock `ref`.
- **Fix:** the port is declared and used as the escaped name `\ref ` (a backslash
  and a space after it), which keeps the port's name `ref`. Instances connect it
  as `.\ref (clock)`. Icarus, Verilator's lint and Yosys's `read_slang` then read
  the file clean.
