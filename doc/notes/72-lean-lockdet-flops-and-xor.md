# Lock detector: four faults met while cutting it to 78 devices

The block went from 100 to 78 devices: TSPC flip-flops with a weak keeper in place
of the two static master-slave flops, an AOI21 on the start NOR's output in place
of the AOI22 XOR and its input inverters, and no `cb` inverter. Four faults came
up on the way.

- **Replica driven from the latch's second NAND.** To save the `qi` inverter the
  replica took its input from `qr`. After `c` cleared the latch, `qr` fell again
  while `sb` was still low (an error beyond tau), so the replica fired a second time
  and `c` sampled `up` xor `dn` again, after the second edge had come (`benches/review/dr3.sp`
  at tt). The replica is driven from `q` through `qi` again, so it returns only once
  `q` falls.
- **Keeper stronger than the TSPC's last stage.** With 1-fin keepers at 80 nm the
  early flop's output node reached only 0.25 V against a 1+1-fin series pull-up,
  so `early` never fell (`benches/unit/lockdet_early.sp`, tt). The keepers are now
  1 fin at 160 nm and the last stages 2 and 4 fins; the deck reads right at tt, ss
  and ff.
- **XOR glitch at the detector's reset.** `x` = NOR(`sb`, `up`·`dn`) rises for the
  time `sb` takes to rise after `up` and `dn` fall together. When `c` rose inside
  that window the flop read an error that was not there (k = 62, error 0.7 of
  T_out/4, `benches/review/dr3.sp` at tt). The NOR's pull-up is now 4 fins a device, so `sb`
  rises soon after the reset, and the AOI21's pull-up is slow (2x Lmin), so `x`
  cannot rise within that window. A slow pull-up also delays the real error, which
  moved the trip at k = 0 with the ring late up to 1.175 of T_out/4 with rvt devices;
  the lvt devices at 2x Lmin are the compromise. With ideal pulses from 0.05 to 1.30
  of T_out/4 (`benches/unit/lockdet.sp`, tt) no comparison below the trip raises
  `lock_err` at k = 0, 31 or 62, and the trips read 0.925 to 1.025.
- **Trip early and flat in code.** On the filtered bias the first cut tripped at
  0.725 to 0.775 of T_out/4 at k = 31 and below 0.70 at k = 62 (`benches/review/dr3.sp`,
  tt). The sense inverter (12+1 fins) fired early in `r`'s fall, which halved the
  replica's slope with the code, and the replica bank's 4-fin units gave less than
  the ring's mix of 4- and 6-fin units. Design runs at tt: with 6-fin units alone
  the trip read 0.775 at every code; with a 3+2-fin sense inverter as well, 0.825 to
  0.875. A dummy load on `r` set the offset: 32+32 slvt fins (3.7 fF) gave 0.925 to
  0.975 at k = 0 and 31, and the block keeps an ideal 2.5 fF instead, which leaves
  it at 78 devices. Trips now read 0.975 to 1.025 at tt and 0.925 to 1.025 at ff.
