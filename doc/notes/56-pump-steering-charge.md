# Pump: a net charge at zero error that grows toward the window's bottom

- **Failed:** with the detector and the cascoded pump the charge per cycle at zero
  error was +0.10 fC at `vl`, +0.08 fC at `vm` and +0.03 fC at `vh` (tt,
  `benches/unit/pfd_cp.sp`), a static offset of -9.9, -5.1 and -1.2 ps at icp of
  10 to 22 uA. The detector's outputs were within 0.1 ps of each other (both
  pulses 51 ps).
- **Cause (found by elimination):** the charge scales with the steering gates'
  size (halving the NMOS halves cut it from 0.106 to 0.062 fC) and does not depend
  on the dump node's capacitor. The steering gates' thresholds move with vc: at the
  window's bottom the dump gate opens early in the `up` edge and the vc gate closes
  late, so for a moment both are off; the up source then charges its own drain and
  hands that charge to vc, while the down source's cascode has little room to do
  the same.
- **Fix so far:** NMOS halves of the gates at 2 fins, and cascodes of 48 fins
  (note 52): at tt the charge at zero error is now +0.050, +0.033 and +0.015 fC, a
  static offset of -4.9, -2.1 and -0.7 ps at `vl`, `vm`, `vh`; at ss -7.0, -2.9
  and +0.1 ps; at ff -4.0, -2.1 and -0.9 ps. **Still open:** a make-before-break drive of the steering gates;
  until then the offset is part of the spur budget's "pump mismatch x reset
  overlap" line and it is over it at the window's bottom.
