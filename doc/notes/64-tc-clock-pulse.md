# Divider: tc stopped toggling once the loop was locked

- **Failed:** in the tt loop design run on the cells of doc/notes/63, `tc` toggled
  three times after the launch and then stayed high, while the ring was locked
  (static error -4.1 ps). The logic saw `tc` stand still, raised `lol` at cycle 139,
  parked the ring and launched it again.
- **Cause:** the toggle flop's clock was ck16 = fb.sel. With the 16th rise of `fb` at
  the reference edge, `sel` falls about 30 ps after it (the injected `x` fall resets
  the select), and `fb` reaches ck16 through two gates, so ck16 was high for about
  20 ps: too short for the flop's second stage to evaluate. On the earlier cells the
  ring's slow `fb` edge had hidden it.
- **Fix:** ck16 = fb.(sel + ck16): the 16th rise of `fb` sets it while `sel` is high,
  and it holds itself until `fb` falls, about 100 ps (an OAI gate with its own
  inverter in `scripts/gen_div16.py`). The rise of ck16 keeps its timing, so the
  early sampler sees `tc` as before. Design run at tt, code 28, reference edges moved
  at random by up to +-12 ps: ck16 is 100 to 140 ps wide and `tc` toggles every cycle,
  35 to 70 ps after the reference edge.
