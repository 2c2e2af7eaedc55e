# Divider: tc toggles late after the ripple

- **Failed:** in the lean divider `tc` is a fifth ripple stage clocked by the rise of
  qb3, so it toggles after the carry of the 16th rise has passed all four count
  stages. In `benches/unit/div16_speed.sp` at tt and 4 GHz it toggled 168 ps after
  the 16th rise on the first cut and 128.5 ps once the stages were resized; in
  `benches/unit/div16_ring.sp` at tt (4.73 GHz) 127 ps (design runs, schematic). The
  divider it replaced toggled `tc` 35 to 70 ps after the reference edge in lock
  (note 64). The ring deck's tc window, which opened half a ring period after each
  injection, then found no tc edge at all, and its check run stopped at a reference
  fall (time step too small) while it integrated with trap.
- **Cause:** each ripple stage adds the rise of its dynamic node and of qb, about
  22 ps at tt with 3-fin pull-ups, four times over, plus the tc stage and its output
  inverter. A clock for `tc` taken from `fb` and `sel` (note 64) costs eight more
  devices than the budget of about 80 holds.
- **Fix:** none in the divider. The clock of the tc stage is held for eight cycles,
  so note 64's short pulse cannot return. The delay moves the calibration's decision:
  the search takes a ring whose 16 cycles plus the delay fit the reference period,
  about 8 ps a cycle fast at tt and 4 GHz; the model's `t_tc` is still 0. The ring
  deck opens its tc window two ring periods after each injection and integrates with
  Gear; design run at tt: no missed injection, one tc edge in each reference cycle.
