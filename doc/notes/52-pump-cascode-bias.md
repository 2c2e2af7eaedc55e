# Pump: cascoded mirrors 8 % apart at the window's bottom

- **Failed:** the first cascoded pump used lvt cascodes biased through a 1 kohm
  drop. At ss 125 C it gave up and down 10.3 % apart at `vlc` and 7.8 % at `vl`
  (`benches/unit/cp_dc.sp`).
- **Cause:** the sources' drain voltage was set by the difference of the source's
  and the cascode's gate voltages, about 0.05 V at the window's bottom current. At
  1.5 kT/q a few mV of difference between the bias branch and the outputs moved
  the current by several %.
- **Fix:** slvt cascodes on lvt sources at twice the minimum length, with both
  gates on `ib`: the sources keep 0.09 to 0.10 V at every corner, which leaves the
  cascodes in saturation from `vlc` to `vhc`. With 24-fin cascodes the mismatch
  over `vl`..`vh` was -0.9 to +4.2 % at ss; 48-fin cascodes, which need less
  drain voltage, bring it to -0.3 to +1.5 % (tt), -0.5 to +3.0 % (ss) and -0.3 to
  +1.2 % (ff), and -2.9 to +3.9 % over `vlc`..`vhc` at ss.
