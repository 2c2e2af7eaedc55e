# Window: pump sources out of saturation at the top, comparators on the presets

- **Failed:** with the window at 0.47 to 0.73 vdd the pump's up source had 0.128 V
  at vc = 0.50 V and 0.057 V at 0.58 V (ss 125 C), so it could not be cascoded;
  `vh` was both a preset and a comparator reference (R3-1).
- **Cause:** the window's top sat too close to vdd for two stacked devices.
- **Fix:** the ladder taps are now `vlc` 0.30, `vl` 0.35, `vm` 0.475, `vh` 0.60 and
  `vhc` 0.65 vdd. The converter's offset v0 = 0.123 vdd keeps the current ratio
  over `vl`..`vh` at 2.10 to 2.22 (cell copies, tt, ss, ff). The comparator taps
  sit 0.05 vdd (33 mV at 0.665 V) outside the presets. The cascoded pump keeps
  its up and down currents within 3.0 % over `vl`..`vh` at ss, 0.665 V, 125 C
  (`benches/unit/cp_dc.sp`).
