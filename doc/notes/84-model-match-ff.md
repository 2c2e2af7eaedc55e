# model_match at ff: the model's error decays about twice as fast as the transistors'

- **Failed:** with the loaded fit the model's side of the loop bench's period step reads
  (model bench parameter files of the design runs, `modelfit.model_response` at the
  code whose period at `vm` is 250 ps) tt 25 C, k = 31: tau 36.66 ns; ss 125 C, k = 1:
  59.08 ns; ff -40 C, k = 54: 23.37 ns. Against the transistor loop's 42.923, 54.566
  and 43.51 ns (part a of the clean-clone CI run of commit 4bb7972) part a differs by
  14.6, 8.3 and 46.3 %. Parts b and c were not compared: the transistor figures of
  that run are not recorded, so the row itself is not re-measured here. The model's g
  at ff is 0.157, while the transistors' 43.5 ns at 4 ns a cycle means g = 0.088.
- **Attempt 1, the loaded ring fit** (`doc/notes/82`): it moved the ss part from 29.8 %
  to 8.3 % but left ff at 46.3 % (45.6 % on the unloaded fit).
- **Attempt 2, the pump at small errors:** the fit measures the pump's slopes at
  e = +-30 ps, while the loop settles within a few ps. The same deck at e = +-5 ps
  (ff -40 C, vc = 0.3491 V, design run) gives up 33.70 and down 28.93 uA against
  25.90 and 25.20 uA at +-30 ps, a larger gain, not a smaller one. Fitting the pump
  at small errors would make the model faster still, so it was not taken.
- **Attempt 3, the ring's gain and lag at the lock point:** the ring on its own
  converter at ff -40 C, k = 54, vc stepped from 0.3391 to 0.3591 V (design run, 0.7
  minutes) runs 261.34 ps before and 250.39 ps after, so K_T = 0.548 ps/mV against
  the model's 0.517 ps/mV (255.72 and 245.38 ps, 2.2 % fast there because T_fix and K
  are linear in k between the fit codes). The period follows the step with a time
  constant of about 0.8 ns, a fifth of a reference cycle. Neither explains a loop
  that is 1.8 times slower than the model.
- **Stands:** the cause is not found. The transistor figure comes from the decay fit of
  an error that alternates by +-3 ps from cycle to cycle at ff (`doc/notes/70`), and
  that alternation has no counterpart in the model. model_match stays open at ff.
