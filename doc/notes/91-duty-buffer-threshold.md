# Duty at ck_out set by the buffer's first-stage threshold

The duty bench read 44.38 % at `ck_out` at tt with nominal devices (design run of commit
da20beb, schematic), under the 45 % bound before any mismatch.

## Cause

The ring's own `fb` is not at 50 %, and the output buffer made it worse. `fb` is driven by a
starved cell with bank B on it, so its edges are slow and unequal: at tt it rises at about
6.9 mV/ps and falls at 11.8 mV/ps. Read at vdd/2, its duty is 46.96 % at tt, 48.89 % at ss and
45.10 % at ff, and it changes by about 0.65 % for every 1 % of vdd that the threshold moves.
`fb` has half its period high at a threshold of about 0.45 vdd (tt), 0.48 vdd (ss) and
0.435 vdd (ff). The first buffer stage (5 PMOS to 4 NMOS fins, both rvt) switched above vdd/2,
and the buffer took another 2.6 % (tt), 2.9 % (ss) and 1.7 % (ff) off the duty, almost all of
it in that stage.

| Corner | Code, vc (V) | fb at vdd/2 | ck_out, old buffer | ck_out, new buffer |
|---|---|---|---|---|
| tt | 34, 0.3321 | 46.96 % | 44.38 % | 49.72 % |
| ss | 10, 0.3179 | 48.89 % | 46.01 % | 51.16 % |
| ff | 56, 0.3515 | 45.10 % | 43.40 % | 48.86 % |

These are nominal schematic figures from the duty deck at the code and `vc` found with the old
buffer, 16 cycles after 2 ns (design runs of commit 0ea7bc8 with the first stage changed in the
run folder's netlist).

## Fix

The first stage now has 5 PMOS fins (rvt) and 5 NMOS fins (lvt). The lvt NMOS lowers the
threshold toward 0.45 vdd, and `fb` sees 10 fins of gate instead of 9. The other three stages
are unchanged. Other first stages, with ck_out at tt, ss and ff:

| First stage (PMOS : NMOS fins) | Gate on fb | tt | ss | ff |
|---|---|---|---|---|
| 4 : 8, rvt | 12 | 49.25 % | 51.53 % | 47.85 % |
| 4 : 9, rvt | 13 | 49.81 % | 52.16 % | 48.25 % |
| 4 : 5, NMOS lvt | 9 | 50.96 % | 52.64 % | 49.90 % |
| 4 : 4, NMOS lvt | 8 | 49.71 % | 51.27 % | 48.77 % |
| 5 : 5, NMOS lvt | 10 | 49.72 % | 51.16 % | 48.86 % |

With rvt only, a lower threshold needs more NMOS fins on `fb`, and the spread from ss to ff
stays at 3.7 to 3.9 %. With an lvt NMOS it is 2.3 to 2.7 %. The 5 : 5 stage centres the three
corners on 50 % and keeps both devices at 5 fins against their vt mismatch. The spread that is
left comes from `fb` itself (the code differs from 9 at ss to 55 at ff, so bank B differs) and
cannot be removed by a fixed threshold. The 20-seed figures of the new buffer are in the duty
bench's guide.
