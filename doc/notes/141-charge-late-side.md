# Charge table: late errors past about +40 ps are compressed, past about +60 ps missed

- **Failed:** with planned errors up to +0.32 T_out (the first form of the charge deck, tt,
  design runs on this branch, schematic, 2.5 ps step) the errors read at the core followed
  the plan with a slope of about 1 on the early side but about 0.6 beyond +40 ps (-40 C, low
  trip: planned steps of 50 and 78 ps read 50 and 63 ps), and at `vm` a planned late error
  of about +70 ps read no `fb` rise near `ref`, with about +37 fC in that cycle and the next.
  At 125 C the same happened at the low trip (+3104 ps read, +29 fC).
- **Cause:** the late edge of the injection window. After an injected edge the mux passes
  `fb` again only once `sel` has fallen, and with the ring late `sel` falls after `fb` has
  fallen again, so the injected cycle stretches and the next edge comes later still (design
  note 100). Past the point where the divider loses its count the detector misses the edge.
- **Fix:** the table's late side stops at +0.1 T_out (about +25 ps at 4 GHz), and the model
  carries the last segment's slope on beyond it. The model still replaces a late edge up to
  half an output period, which is wider than the core's window, so the model is optimistic
  for a ring that acquires from well below its lock point. This is left as it is: from `vh`
  the ring comes early, and a missed late edge leaves `up` high, which drives vc the right
  way.
