# Pump bias: the ring's ripple on vbp takes a third off the pump's current

- **Failed:** in the whole core the detector and pump deliver 1.3 to 1.5 times less charge a
  picosecond of error than the same detector and pump on the converter alone, so the model's
  loop gain was 1.59 (tt), 1.32 (ss) and 1.46 (ff) times the transistors' (loop-g-match).
  The loop bench's balance run (pd_en high, `vc` held at the lock point, `ref` offset by +12,
  0 and -12 ps) read 14.2 aC a cycle per ps at tt 25 C (code 34, 0.3360 V) and 18.3 at ff
  -40 C (code 55, 0.3521 V), against 20 and 25 uA from the model fit's pump deck at the same
  `vc` and temperature at errors of 5 to 30 ps (schematic, design runs of commit 49bd947 in
  the balance decks of the clean-clone CI run, 2.5 ps step).
- **Cause:** `vbp`, which the cells' starving PMOS share with the converter's pass device,
  carries the ring's kicks: 85 mV peak to peak at tt and 69 mV at ff, at the output frequency.
  The pump's bias copy (`Npib`, a gate on `vbp`) passes them into the pump's diode, so `ib`
  swung 27 mV (tt) and 24 mV (ff) peak to peak. The detector's pulses always come at the
  same phase of the ring, where `ib` is near its low point, so the sources delivered about
  0.7 of their mean current. The mean of `ib` also sat 2.6 to 3.1 mV below the value without
  the ring, because the diode's voltage is the logarithm of a rippling current.
- **Fix:** 300 fF from `ib` to ground in the pump. On the diode's 2 kohm or so it filters at
  about 0.6 ns, so the ripple on `ib` falls to 1.8 mV (tt) and 2.8 mV (ff) and the mean is
  held. Run again with it, the balance decks read 18.6 uA at tt and 24.8 uA at ff a ps
  of lead (against 20 and 25 on the pump deck), and the zero-charge point moves from +6.7 to
  +1.9 ps of lead at tt and from +4.9 to +2.9 ps at ff. The operating point does not
  change, so the model's fit and the pump's unit decks read as before.
- **In the loop:** the loop bench at the three corners on the netlist with the capacitor
  (schematic, 2.5 ps step, design runs, three at once) balanced at -1.05 (tt), -2.11 (ss) and
  +0.30 ps (ff) of error against +3.36, +5.34 and +2.09 ps before, and g from the period step
  rose from 0.0692, 0.0524 and 0.1093 to 0.0940, 0.0673 and 0.1407. Because the sources now
  deliver the same current at the pulse as on average, the static error fell to -0.81, -2.06
  and +0.40 ps and the injected edge's displacement (`out_step`) to 3.54, 2.02 and 3.93 ps,
  so the spur reads -37.0, -42.5 and -36.1 dBc against -29.7, -28.5 and -32.6 before.
- **Left:** `vbp` itself still carries the ripple, and its mean under the running ring holds
  `ib` 2 to 3 mV below the value without the ring. The model fit measures that (the pump's
  decks at `vl` and `vh` rerun with `ib` held at the loaded ring deck's mean, doc/model.md).
  A converter whose output ignores the ring's activity is a separate item of the converter's
  review.
