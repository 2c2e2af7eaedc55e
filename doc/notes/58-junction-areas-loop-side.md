# Loop side without junction capacitance

- **Failed:** no device of the converter, ladder, pump, detector, comparators or
  lock detector carried `asej`, `adej`, `psej` or `pdej`, so the cards computed no
  junction capacitance there (review FC-6).
- **Cause:** the parameters default to zero.
- **Fix:** every device carries them from its fin count by the ring guide's rule
  (W = nfin x 27 nm, L = 27 nm, asej = adej = W L, psej = pdej = 2 (W + L)). The
  comparator's delay for 10 mV of overdrive at 0.33 V rose from 2.05 to 2.81 ns
  (rising) and from 0.73 to 1.06 ns (falling) at tt (`benches/unit/cmp.sp`); its
  trip points and hysteresis moved by less than 0.3 mV. The lock detector's trip
  moved late (note 59).
