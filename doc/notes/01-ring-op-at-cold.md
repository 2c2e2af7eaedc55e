# Ring deck found no operating point at -40 C

- **Failed:** the open-loop ring deck (injmux, two csinv with banks, v2i) aborted at
  every corner at -40 C with "Transient op failed, timestep too small" and NaN node
  voltages; the same deck ran at 25 and 125 C.
- **Cause:** the DC point of a closed ring is a metastable balance; on the ASAP7
  BSIM-CMG cards at -40 C gmin and source stepping do not reach it.
- **Fix:** the ring's benches skip the operating point (`tran ... uic`) and start from
  `.ic` values that put the ring in a defined state (x high, y low, fb high); the
  converter settles in well under 0.5 ns, inside each bench's settling time. Checked:
  tt 25 C gave 4.164 GHz with and without `uic` (runs `pvt_tt_25`, `pvt_h25`,
  design runs of the first cut).
