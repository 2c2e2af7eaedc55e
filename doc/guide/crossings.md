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

Schematic, design runs of 2026-12-22, one run folder a case (`build/cross/<deck>_<case>`). Minutes are one core each, with three runs side by side.

| Block | Deck | Case | Key figures | Works | Minutes |
|---|---|---|---|---|---|
| mdll_v2i | v2i | a | slope spread vl..vh 1.20, vlc..vhc 1.39, floor 50.1 uA, vh/vl 2.13 | yes | under 0.1 |
| mdll_v2i | v2i | b | slope spread 1.57, 2.00, floor 90.8 uA, regulation error up to 14.5 mV | yes, spread as at ff (review FC3) | under 0.1 |
| mdll_v2i | v2i | c | slope spread 1.47, 1.59, floor 82.5 uA | yes, spread as above | under 0.1 |
| mdll_v2i | v2i | d | slope spread 1.17, 1.42, floor 63.1 uA | yes | under 0.1 |
| mdll_cp | cp_dc | a | up/down mismatch over vl..vh -0.61 to +0.84 %, 10.1 uA at vl | yes | under 0.1 |
| mdll_cp | cp_dc | b | mismatch -1.12 to +3.28 % (vlc..vhc -4.30 to +4.42 %) | yes | under 0.1 |
| mdll_cp | cp_dc | c | mismatch -4.48 to +3.45 % (vlc..vhc -11.0 to +4.8 %, down 38.8 against up 34.8 uA at vhc) | yes, largest mismatch at vhc | under 0.1 |
| mdll_cp | cp_dc | d | mismatch -0.24 to +1.24 % | yes | under 0.1 |
| mdll_vref | vref | a | taps 0.30, 0.35, 0.475, 0.60, 0.65 of vdd, presets to vm and vh within 0.1 uV, the preset to vl finds no operating point (node p0m) | no | 0.2 |
| mdll_vref | vref | b | taps as in a, every preset within 0.1 uV | yes | under 0.1 |
| mdll_vref | vref | c | taps as in a, every preset within 0.1 uV | yes | under 0.1 |
| mdll_vref | vref | d | the taps' operating point fails, presets to vl and vh within 0.1 uV | no | 0.4 |
| mdll_lockdet | lockdet_early | a | ld_early_ok 1, clock to output 68.1 ps | yes | 0.1 |
| mdll_lockdet | lockdet_early | b | ld_early_ok 1, 56.7 ps | yes | 0.1 |
| mdll_lockdet | lockdet_early | c | ld_early_ok 1, 79.1 ps | yes | 0.1 |
| mdll_lockdet | lockdet_early | d | ld_early_ok 1, 42.8 ps | yes | 0.1 |
| mdll_pfd | pfd_paths | a | path skew -0.59 ps | no, outside +-0.5 ps | 1.5 |
| mdll_pfd | pfd_paths | b | path skew +0.17 ps | yes | 1.5 |
| mdll_pfd | pfd_paths | c | path skew +0.33 ps | yes | 1.6 |
| mdll_pfd | pfd_paths | d | path skew -0.92 ps | no, outside +-0.5 ps | 1.6 |
| mdll_injmux | injmux | a | fb and ref path falls 8.37 ps each, cycle with ref low less ref high -55.5 ps | yes, the cycle depends on the level of ref | 1.6 |
| mdll_injmux | injmux | b | 7.11 ps each, cycle difference +2.9 ps | yes | 1.6 |
| mdll_injmux | injmux | c | 9.68 ps each, cycle difference -0.2 ps | yes | 1.5 |
| mdll_injmux | injmux | d | 5.75 ps each, cycle difference +5.4 ps | yes | 1.5 |
| mdll_outbuf | outbuf | a | the transient finds no operating point (node vhc) | no | 0.1 |
| mdll_outbuf | outbuf | b | output duty 47.7 % (3.2 GHz), 48.2 % (4.8 GHz) | yes | 2.9 |
| mdll_outbuf | outbuf | c | output duty 48.8 %, 49.2 % | yes | 2.8 |
| mdll_outbuf | outbuf | d | output duty 45.3 %, 45.1 % | yes | 2.8 |
| mdll_div16 | div16_speed | a to d | 2 `tc` edges and 2 `sel` rises after the release in every case, `tc` high level at least 0.662 V | not judged (see below) | 3.9 to 4.5 |
| mdll_csinv, mdll_capbank | tfix | a | k = 0 periods 437 to 202 ps, k = 62 706 to 335 ps over the current steps | yes | 4.1 |
| mdll_csinv, mdll_capbank | tfix | b | k = 0 212 to 151 ps, k = 62 326 to 257 ps | yes | 4.1 |
| mdll_csinv, mdll_capbank | tfix | c | k = 0 first step 243 ps, k = 62 351 ps | yes | 4.3 |
| mdll_csinv, mdll_capbank | tfix | d | k = 0 first step 265 ps, k = 62 427 ps | yes | 4.4 |
| mdll_cmp | cmp | b | hysteresis 10.3, 9.2, 8.8 mV at 0.20, 0.33, 0.48 V, rise delay 1.74 to 2.64 ns | yes | 1.5 |
| mdll_cmp | cmp | c | hysteresis 11.5, 9.7, 9.2 mV, rise delay 2.94 ns at 0.20 V | yes | 1.3 |
| mdll_cmp | cmp | d | hysteresis 10.8, 6.4, 6.0 mV, rise delay 4.94 ns at 0.20 V | yes | 1.2 |
| mdll_cmp | cmp | a | trips 0.207 and 0.190 V at 0.20 V (hysteresis 17.1 mV), 6.7 mV at 0.33 V, rise delay 6.96 ns | yes | 1.4 |

The nominal corners were run for the short decks (`build/cross/<deck>_ss`, `<deck>_ff`). They read a path skew of -0.27 ps (ss) and -0.04 ps (ff) for pfd_paths, a cycle difference of +6.8 ps (ss) and +2.9 ps (ff) for injmux, and every ladder tap and preset at both corners. The outbuf deck fails its operating point at the nominal ff corner (-40 C) as well, so its failure belongs to the deck at -40 C and not only to the crossing. The injmux cycle difference of -55.5 ps in case a is about eight times the nominal ss figure. The nominal runs of div16_speed, tfix and cmp were stopped unfinished, so those decks are judged only by their own criteria. The div16_speed figures print a negative `tc` delay in every case, which the deck's title does not explain, so the divider is not judged here. mdll_latch has no unit deck of its own (tfix drives the code bits from inverter pairs in its place) and was not run. The failures are kept on `signoff/pending` as `crossing-vref`, `crossing-outbuf` and `crossing-pfd`.
