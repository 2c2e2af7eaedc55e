# Range under mismatch, attempt 2: the load out of weak inversion, a wider current ratio

- **Failed:** four times the amplifier's tail current, a longer load and a wider current
  ratio brought the spread down further and the nominal f_min back to where it was, but by the
  estimate f_min stays above 3.2 GHz at ff (3.25 and 3.26 GHz), and the first form rang.
- **Change** (on attempt 1, note 96), in two steps:

| Device | Attempt 1 | Step A | Step B |
|---|---|---|---|
| `Npt`, `Ntd`, `Nta` | 2, 8, 8 fins | 8, 16, 16 fins: tail four times larger | as A |
| `Nla`, `Nlo` | 32 fins, 80 nm | 64 fins, 160 nm | as A |
| `Nia`, `Nib` (slvt) | 96 fins | 192 fins | as A |
| `Nps` | 192 fins, 80 nm | as attempt 1 | 384 fins, 80 nm |
| `Npn`, `Nnd` | 192 fins | as attempt 1 | 384 fins |
| `Npd`, `Rfl`, `Ncs` | 8 fins, 33 kohm, 4 fins | as attempt 1 | 16 fins, 16.5 kohm, 8 fins |
| `Cc` | 150 fF | 150 fF | 300 fF |
| `Rs`, `Rup` (ohm) | 526.5, 3750 | 512.8, 2917 | 256.9, 1328.5 |
| v0 / vdd | 0.123 | 0.150 | 0.162 |

  Step A's resistors raise the current ratio vh/vl from 2.10 to 2.25 at the same current at
  `vh`. Step B doubles the pass device again (the resistors halve with it) and raises the ratio
  to 2.33 with 1.5 % less current at `vh`.
- **Figures** (schematic, design runs; replica deck of note 95 and end-point deck of note 87):

| | ff -40 C, `vl` | ff 125 C, `vl` | ss 125 C, `vh` |
|---|---|---|---|
| current sigma, step A | 2.96 % | 2.31 % | 1.29 % |
| nominal end point, step A | 2.976 GHz | 3.104 GHz | 4.991 GHz |
| mismatch figure, step A, estimated | 3.29 GHz | 3.30 GHz | 4.86 GHz |
| current sigma, step B | 2.78 % | 2.22 % | 1.20 % |
| nominal end point, step B | 2.959 GHz | 3.074 GHz | 5.019 GHz |
| mismatch figure, step B, estimated | 3.25 GHz | 3.26 GHz | 4.89 GHz |

- **Cause:** the load now runs at 0.62 times the pair's gm/I (17.3 against 28.1 V^-1 at
  ff 125 C), and the amplifier's offset fell to 3.2 to 3.4 mV (sigma) at `vl`. What is left
  is shared by the load (1.4 %), the pair (1.0 %), the NMOS copy and the pass device (each
  0.7 to 1.0 % at ff) and the cells' own devices (1.1 to 1.6 %). The nominal f_min moved down
  only 1 to 4 % for the 6 to 10 % less current at `vl`, because the larger `Nps`, `Npn` and
  `Nnd` steady the bias lines and speed the ring up again (note 96).
- **Ringing:** four times the tail current is four times the pair's gm, and with the same
  150 fF the regulation loop rang. A step of `vc` from `vl` to `vh` (copy of
  `benches/unit/v2i_step.sp` that also reads the overshoot, ff) overshot by 14.9 % in step A
  and 20.7 % with step B's devices. With `Cc` at 600 fF it overshot 5.0 %, but at ss it took
  8.4 ns to settle against 3.7 and 5.3 ns before. Twice the diode's fins (with `Rfl` halved,
  so the floor stays) halve the loop's gain through `Ncs`; with 4 fins left on `Ncs` the
  regulation failed at ss 125 C, `vh` (`s` 37 mV below `vc`), because `Ncs` could not sink the
  diode's doubled current. With `Ncs` at 8 fins and 300 fF, step B settles in 1.38 and
  1.45 ns at ff with 5.9 % overshoot, 1.69 and 2.21 ns at tt (0.6 %) and 4.68 and 5.60 ns at
  ss (none).
- **Fix:** attempt 3 (note 98) widens the ratio further on step B's devices.
