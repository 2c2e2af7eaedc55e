# Range at the hot corners after junction capacitance

- **Failed:** with junction capacitance, one capacitor device a bank bit and the
  mux with clocked branches, the ring at 125 C reached only 4.04 GHz at ss, k = 0,
  `vh`, and went no lower than 3.30 GHz at ff, k = 62, `vl` (line deck at one
  code, first window and converter, runs `pts/ss125_0` and `pts/ff125_62`): a
  ratio of 1.23 where range needs 4.8 / 3.2 = 1.5.
- **Cause:** the part of the period that no current controls (T_fix) had grown.
  A fit of the period against converter current at ss, 125 C, k = 0 gave
  T_fix = 138 ps of a 261 ps period (run `tfix_ss125`). The rvt mux is not starved
  at all, and the lvt switches of the cells are weak at 0.665 V and 125 C. Both
  also drive their own junctions now.
- **Fix:** slvt for the mux and for the cells' switching devices. At ss, 125 C,
  k = 0, a lvt mux alone gave 4.51 GHz at `vh`, slvt switches alone 4.37 GHz, and
  both in slvt 5.34 GHz, with 4.21 GHz at ff, 125 C, k = 62, `vl` (ratio 1.27).
  With the first converter and window the line bench then printed 4.37 GHz at
  ss, 125 C and 3.55 GHz at ff, 125 C (fixed load 285 fins; runs `line/ss_125`,
  `line/ff_125`). The regulated converter and the window at 0.35 to 0.60 vdd
  raised the ratio to 1.55 (runs `pts/n_ss125_vh`, `pts/n_ff125_vl`), and the
  line was re-centred on them (note 44).
