# Model fit: the loaded ring's last window was too short for doubled wire loads

- **Failed:** with every wire load doubled (`make wire2`, cwire = 0.30 fF, commit f18ad4c)
  the model bench at ss, 0.665 V stopped in its fit: `measure tb62 when: out of interval` in
  the loaded-ring deck at 125 C, so bandwidth, ramp, relock and no_fit had no value there,
  and the loop bench's model side failed the same way at ss.
- **Cause:** each fit code was read over three periods in a 1.9 ns window at the end of its
  slot, which holds the four edges only down to about 2.1 GHz. At ss, 125 C, 0.30 fF the
  ring runs at k = 62 near 2.0 GHz at the lowest tap.
- **Fix:** windows of 2.9 ns (down to 1.4 GHz) in slots 1 ns longer, each window still
  starting 2.6 ns after its code change (first code 5.6 ns after the start), so the
  readings at 0.15 fF are taken at the same points. The model bench then runs at ss, 0.665 V,
  0.30 fF (design run, 4.6 minutes): bandwidth 2.64 to 4.03 MHz, ramp 0, no_fit 1, and
  relock 5.83 us, because no code reaches 300 MHz x 16 there (relock case d and the start
  at 300 MHz fail, the same shortfall as range_high at 0.30 fF).
