# Crossings of corners

Before the corners count as closed, each leaf block's shortest unit deck is run once by hand, outside CI, at four crossings of process, supply, temperature and passives:

| Case | Process | Supply | Temperature | rspread, cspread |
|---|---|---|---|---|
| a | ss | 0.665 V | -40 C | 1.2 |
| b | ff | 0.665 V | 125 C | 0.8 |
| c | ss | 0.665 V | 125 C | 0.8 |
| d | ff | 0.735 V | -40 C | 1.2 |

You run a case with the runner's overrides, for example

```
python3 scripts/spice.py benches/unit/v2i.sp --corner ss --temp -40 --vdd 0.665 --rspread 1.2 --cspread 1.2 --dir build/cross/v2i_a
```

and check the run folder's `header.spice` for the supply, temperature and spreads.

## Results

Schematic, design runs of 2026-12-22 at the commit that each row names, one run folder a case (`build/cross/<deck>_<case>`). Minutes are one core each, with two or three runs side by side.

| Block | Deck | Case | Key figures | Works | Commit | Minutes |
|---|---|---|---|---|---|---|
| mdll_v2i | v2i | a | slope spread vl..vh 1.20, vlc..vhc 1.39, floor 50.1 uA, vh/vl 2.13 | yes | 195194d | under 0.1 |
| mdll_v2i | v2i | b | slope spread 1.57, 2.00, floor 90.8 uA, regulation error up to 14.5 mV | yes, spread as at ff (review FC3) | 195194d | under 0.1 |
| mdll_v2i | v2i | c | slope spread 1.47, 1.59, floor 82.5 uA | yes, spread as above | 195194d | under 0.1 |
| mdll_v2i | v2i | d | slope spread 1.17, 1.42, floor 63.1 uA | yes | 195194d | under 0.1 |
| mdll_cp | cp_dc | a | up/down mismatch over vl..vh -0.61 to +0.84 %, 10.1 uA at vl | yes | 195194d | under 0.1 |
| mdll_cp | cp_dc | b | mismatch -1.12 to +3.28 % (vlc..vhc -4.30 to +4.42 %) | yes | 195194d | under 0.1 |
| mdll_cp | cp_dc | c | mismatch -4.48 to +3.45 % (vlc..vhc -11.0 to +4.8 %, down 38.8 against up 34.8 uA at vhc) | yes, largest mismatch at vhc | 195194d | under 0.1 |
| mdll_cp | cp_dc | d | mismatch -0.24 to +1.24 % | yes | 195194d | under 0.1 |
| mdll_vref | vref | a | taps 0.30, 0.35, 0.475, 0.60, 0.65 of vdd, presets within 0.9 uV, 1 mV reached from the far end in 52.8, 41.9, 61.5 ns (vm, vl, vh) | yes | d1b1e70 | under 0.1 |
| mdll_vref | vref | b | taps as in a, presets within 0.1 uV, 15.2, 15.6, 18.8 ns | yes | d1b1e70 | under 0.1 |
| mdll_vref | vref | c | taps as in a, presets within 0.1 uV, 21.3, 21.2, 27.3 ns | yes | d1b1e70 | under 0.1 |
| mdll_vref | vref | d | taps as in a, presets within 0.1 uV, 25.9, 25.8, 32.3 ns | yes | d1b1e70 | under 0.1 |
| mdll_lockdet | lockdet_early | a | ld_early_ok 1, clock to output 68.1 ps | yes | 195194d | 0.1 |
| mdll_lockdet | lockdet_early | b | ld_early_ok 1, 56.7 ps | yes | 195194d | 0.1 |
| mdll_lockdet | lockdet_early | c | ld_early_ok 1, 79.1 ps | yes | 195194d | 0.1 |
| mdll_lockdet | lockdet_early | d | ld_early_ok 1, 42.8 ps | yes | 195194d | 0.1 |
| mdll_pfd | pfd_paths | a | path skew -0.59 ps, fb edge 59.8 ps | no, outside +-0.5 ps | d1b1e70 | 0.6 |
| mdll_pfd | pfd_paths | b | path skew +0.17 ps, fb edge 46.1 ps | yes | d1b1e70 | 0.6 |
| mdll_pfd | pfd_paths | c | path skew +0.33 ps, fb edge 48.0 ps | yes | d1b1e70 | 0.6 |
| mdll_pfd | pfd_paths | d | path skew -0.92 ps, fb edge 63.0 ps | no, outside +-0.5 ps | d1b1e70 | 0.6 |
| mdll_injmux | injmux | a | fb and ref path falls 8.37 ps each, free cycle 289.88 ps, ref high less ref low +0.001 ps | yes | d1b1e70 | 1.3 |
| mdll_injmux | injmux | b | 7.11 ps each, 220.52 ps, +0.027 ps | yes | d1b1e70 | 1.3 |
| mdll_injmux | injmux | c | 9.68 ps each, 245.96 ps, +0.037 ps | yes | d1b1e70 | 1.2 |
| mdll_injmux | injmux | d | 5.75 ps each, 272.41 ps, +0.009 ps | yes | d1b1e70 | 1.3 |
| mdll_outbuf | outbuf | a | output duty 49.6 % (3.2 GHz), 50.9 % (4.8 GHz), input 47.3 and 47.0 % | yes | 0476d3d | 1.8 |
| mdll_outbuf | outbuf | b | output duty 50.7 %, 52.6 % | yes | 0476d3d | 1.8 |
| mdll_outbuf | outbuf | c | output duty 52.2 %, 54.4 % | yes, 0.6 % under the duty rows' 55 % at 4.8 GHz without mismatch | 0476d3d | 1.8 |
| mdll_outbuf | outbuf | d | output duty 48.8 %, 50.1 % | yes | 0476d3d | 1.8 |
| mdll_div16 | div16_speed | a | 2 `tc` edges and 2 `sel` rises, `tc` 161.3 ps and `sel` fall 68.0 ps after the 16th rise, `tc` high at least 0.664 V | yes | 4fc7681 | 2.2 |
| mdll_div16 | div16_speed | b | 2 `tc` edges and 2 `sel` rises, `tc` 121.2 ps and `sel` fall 51.6 ps after the 16th rise, `tc` high at least 0.663 V | yes | 4fc7681 | 2.1 |
| mdll_div16 | div16_speed | c | 2 `tc` edges and 2 `sel` rises, `tc` 172.8 ps and `sel` fall 71.6 ps after the 16th rise, `tc` high at least 0.662 V | yes | 4fc7681 | 2.1 |
| mdll_div16 | div16_speed | d | 2 `tc` edges and 2 `sel` rises, `tc` 97.6 ps and `sel` fall 44.2 ps after the 16th rise, `tc` high at least 0.734 V | yes | 4fc7681 | 2.3 |
| ring and mdll_outbuf | duty bench, 20 seeds | a | k = 10, vc 0.3175 V, duty_min 45.79 %, duty_max 52.40 % (sigma of the mean 1.07 %) | duty yes; the bench stops (below) | 448a5cc | 5.0 |
| ring and mdll_outbuf | duty bench, 20 seeds | b | k = 57, vc 0.3157 V, duty_min 48.12 %, duty_max 53.81 %, gm/I of the starving PMOS and NMOS 12.9 and 17.3 /V | yes | 448a5cc | 4.0 |
| ring and mdll_outbuf | duty bench, 20 seeds | c | k = 38, vc 0.3169 V, duty_min 49.23 %, duty_max 54.21 %, nominal 51.69 %, gm/I 10.9 and 16.3 /V | yes | 448a5cc | 4.0 |
| ring and mdll_outbuf | duty bench, 20 seeds | d | k = 24, vc 0.3486 V, duty_min 45.10 %, duty_max 53.33 % (sigma 1.34 %) | duty yes; the bench stops (below) | 448a5cc | 5.1 |
| mdll_csinv, mdll_capbank | tfix | a | k = 0 periods 437 to 202 ps, k = 62 706 to 335 ps over the current steps | yes | 195194d | 4.1 |
| mdll_csinv, mdll_capbank | tfix | b | k = 0 212 to 151 ps, k = 62 326 to 257 ps | yes | 195194d | 4.1 |
| mdll_csinv, mdll_capbank | tfix | c | k = 0 first step 243 ps, k = 62 351 ps | yes | 195194d | 4.3 |
| mdll_csinv, mdll_capbank | tfix | d | k = 0 first step 265 ps, k = 62 427 ps | yes | 195194d | 4.4 |
| mdll_cmp | cmp | b | hysteresis 10.3, 9.2, 8.8 mV at 0.20, 0.33, 0.48 V, rise delay 1.74 to 2.64 ns | yes | 195194d | 1.5 |
| mdll_cmp | cmp | c | hysteresis 11.5, 9.7, 9.2 mV, rise delay 2.94 ns at 0.20 V | yes | 195194d | 1.3 |
| mdll_cmp | cmp | d | hysteresis 10.8, 6.4, 6.0 mV, rise delay 4.94 ns at 0.20 V | yes | 195194d | 1.2 |
| mdll_cmp | cmp | a | trips 0.207 and 0.190 V at 0.20 V (hysteresis 17.1 mV), 6.7 mV at 0.33 V, rise delay 6.96 ns | yes | 195194d | 1.4 |
| mdll_latch | latch | a | d to q 42.0 ps (rise), 47.4 ps (fall), sel to q 32.3, 37.1 ps, held levels within 4 uV of the rails | yes | d1b1e70 | under 0.1 |
| mdll_latch | latch | b | d to q 30.6, 35.0 ps, sel to q 23.5, 27.5 ps, held levels within 17 uV | yes | d1b1e70 | under 0.1 |
| mdll_latch | latch | c | d to q 44.4, 53.3 ps, sel to q 33.5, 41.0 ps, held levels within 13 uV | yes | d1b1e70 | under 0.1 |
| mdll_latch | latch | d | d to q 24.6, 26.1 ps, sel to q 19.0, 20.7 ps, held levels within 7 uV | yes | d1b1e70 | under 0.1 |

The nominal corners were run for the short decks (`build/cross/<deck>_ss`, `<deck>_ff`). At commit d1b1e70 they read every ladder tap and preset at both corners (1 mV reached from the far end in 36.7 to 46.3 ns at ss and 14.1 to 18.1 ns at ff), an output duty of 47.6 and 47.7 % (ss) and 45.6 and 45.7 % (ff), a cycle difference of +0.040 ps (ss) and +0.020 ps (ff) for injmux, and a path skew of -0.27 ps (ss) and -0.04 ps (ff) for pfd_paths (-0.32 ps at tt). The latch deck gives the same figures at ss as in case c and at ff as in case d, since it holds no resistor or capacitor that the spreads scale.

The vref deck starts every preset from a transient, because the operating point at -40 C ends in NaN in both the deck and the ladder alone. The outbuf deck gives every node 10 Gohm to ground for the same reason. The injmux deck gives the ring its own converter and reads its cycles after the converter has settled, because the cycle difference of -55.5 ps in case a was the converter starting and beating with the deck's 1 GHz clocks, not the mux. Each cause, with the attempts and figures, is in the notes on the crossings (doc/notes/90 and 92).

The path skew of pfd_paths follows the fb edge, by about -0.045 ps a picosecond, and the deck's fixed `vc` gives the slowest edges at the cold crossings with spreads of 1.2. With fb taken from a free ring at its 4 GHz point (`benches/unit/pfd_ring.sp`), the skew is -1.01 ps in case d and -0.75 ps at the nominal ff corner, -0.42 to -0.51 ps in case a and +0.50 ps in case c, so the cold fast cases fail at the ring's own edge too, and the nominal ff corner passes the fixed-`vc` deck only because its fb edge there is 43 ps against the ring's 62 ps. As a static offset, 1 ps alone makes an f_ref sideband near -48 dBc. The detector is not changed, and the cold cases stay open on `signoff/pending` as `crossing-pfd`. The outbuf rows are of the buffer whose first stage has an lvt NMOS (doc/notes/91-duty-buffer-threshold), rerun on commit 0476d3d. With the earlier buffer both cold crossings read 45.1 % (commit d1b1e70). Case c now reads 54.4 % at 4.8 GHz without mismatch, so the duty bench should be run at the crossings before the corners count as closed.

The nominal runs of tfix, cmp and div16_speed were made at commit d1b1e70 (0.7 to 2.1 minutes each). Over the current steps tfix reads k = 0 periods of 293 to 203 ps (ss) and 210 to 146 ps (ff), and k = 62 periods of 436 to 281 ps and 336 to 218 ps, inside the span of the crossings. cmp reads a hysteresis of 11.3, 9.9 and 9.5 mV (ss) and 12.4, 6.2 and 5.8 mV (ff) at 0.20, 0.33 and 0.48 V, with a rise delay at 0.20 V of 4.60 and 3.44 ns, against 6.96 ns in case a. div16_speed printed a negative `tc` delay there, as at every crossing, because it counted the 16th rise one edge late (doc/notes/92-crossing-div16-count). With the count mended (commit 4fc7681) it reads a `tc` delay of 175.4 ps (ss) and 95.2 ps (ff) and a `sel` fall 78.7 and 41.9 ps after the 16th rise, and the crossings were run again (rows above).

The duty bench ran at the four crossings through `signoff sim signoff/mdll.toml duty --corner ss --at vdd=0.665 --at temp=-40 --at rspread=1.2 --at cspread=1.2` and the like (schematic, design runs of commit 448a5cc, one process, build/cross_duty_<case>). Every crossing keeps the duty inside 45 to 55 %. In cases a and d the bench stopped with an error, because the operating point that it computes before the nominal transient for the starving devices' gm/I fails at -40 C ("timestep too small", node xv.tail, after gmin and source stepping). The 21 transients then ran, and the duty figures of those rows were read from their waveforms with the bench's own functions, so no gm/I is given there. The operating point's failure at the cold crossings is open on `signoff/pending` as `crossing-open`.

