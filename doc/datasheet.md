# Lamtic MDLL datasheet

Lamtic is a multiplying-DLL clock generator for ASAP7. It multiplies a 200 to 300 MHz reference
by 16 to a 3.2 to 4.8 GHz clock, 4.0 GHz from 250 MHz for an 8 Gb/s half-rate transmitter. A
three-stage current-starved ring has every sixteenth rising edge replaced by the reference
edge, a charge pump trims its delay, and a 6-bit capacitor code over two 5-bit banks sets its
range. The logic calibrates the code by binary search at start-up, steps it by one LSB while
locked to keep the control voltage inside its window, and recalibrates after a loss of lock.

This is a pre-layout datasheet. Every figure names its source: *schematic* (transistors with
estimated wire loads in ngspice), *model* (the real-number model fitted at that corner and
supply, with the logic in Icarus) or *logic* (the logic's testbench), and the run that made
it. No analog block is drawn, so the layout's effect is estimated by running every bench again
with each wire load doubled (0.30 fF in place of 0.15 fF). Figures not yet met stand on
`signoff/pending`.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.70 V +-5 % (0.665 to 0.735 V), an ideal source |
| Junction temperature | -40 to 125 C |
| Process corners | tt (0.70 V, 25 C), ss (0.665 V, 125 C), ff (0.735 V, -40 C), with designed R and C at 1.0, 1.2 and 0.8 of nominal |
| Reference | 200 to 300 MHz square wave, 50 % duty, through a clock-buffer inverter pair |
| Output | 3.2 to 4.8 GHz at 16 times the reference, into 20 fF |
| Wire load | 0.15 fF on every local net (0.30 fF for the margins) |

## Analog ports

The analog core is `mdll_core` (`spice/mdll_core.sp`); the logic `mdll_ctrl` drives its code and
control inputs and reads its status outputs.

| Port | Direction | Meaning |
|---|---|---|
| `ref` | in | reference clock |
| `a0`..`a4`, `b0`..`b4` | in | bank codes from the logic, A = ceil(k/2), B = floor(k/2) |
| `pd_en` | in | detector enable |
| `pre0`, `pre1` | in | control-voltage preset: none, `vm`, `vl` or `vh` |
| `hold` | in | parks the divider with `sel` high |
| `ck_out` | out | output clock, 20 fF load |
| `vc` | out | control voltage (on the loop filter, for test) |
| `vc_lo`, `vc_hi` | out | comparators: `vc` below the low trip, above the high trip |
| `early` | out | the ring's 16th edge came before `ref` |
| `lock_err` | out | timing error beyond T_out/4 in this cycle |
| `tc` | out | divider's terminal count, toggles once a reference cycle |
| `vdd`, `vss` | supply | 0.70 V and ground |

## Logic ports and registers

The logic runs on `ref`. Its ports and the register map are given in the logic's guide
(`doc/logic.md`, sections Ports and Registers). You reach the registers through `reg_addr[2:0]`,
`reg_wdata[7:0]`, `reg_we` and `reg_rdata[7:0]`.

| Address | Name | Use |
|---|---|---|
| 0 | mode | tracking on or fallback only, code override |
| 1 | code | the line code k, written in override |
| 2 | status | `locked`, `lol`, `cal_fail`, `pd_en`, `vc_lo`, `vc_hi` |
| 3 | steps | tracker code steps |
| 4 | relocks | restarts after a loss of lock |
| 5 | acquisition | cycles after closing before loss of lock and tracking are armed |

## Results

The table below gives every row of the specification with its limit, its source and its
figure at each corner, temperature or supply where it is judged, at the corners' wire load of
0.15 fF and with every wire load doubled to 0.30 fF, and the margin to the limit (positive
when met). The 0.15 fF column is the clean-clone CI run of commit 07dda7a (`signoff run`); the
0.30 fF column is `make wire2 CORNER=all` on commit 49aa5b7 (schematic and model, design run),
with the line bench at ss, -40 C from a rerun on commit 54eadca whose ring deck
lengthens its slots for the slowest codes. A figure marked *(nominal)* comes from nominal
devices, because the line bench in sign-off runs its nominal part only (below). *no value*
means that the run printed no figure for that row.

Every figure not met stands on `signoff/pending` with its reason. In short:

- **Lock** holds at every corner at both wire loads, through the period, phase and one-LSB
  code steps. At ss with doubled wire loads it held only after the divider's select reset was
  strengthened (doc/notes/100).
- **Range and overlap** are met with nominal devices at both loads (f_min 3.13 GHz at ff 125 C
  and 0.15 fF; 2.81 GHz at 0.30 fF). Under mismatch (seeds 1 to 20, `make line-mc
  CODES=ends`, design runs of commit 7e91a56, 0.15 fF) f_min is 3.642 GHz (ff -40 C) and
  3.602 GHz (ff 125 C) and f_max 4.614 GHz (ss 125 C) and 4.349 GHz (ss -40 C), so both range
  rows miss, and the carries' overlap misses by the mean - 3 sigma rule at every corner
  (-9.6 to -1298.9 steps). With doubled wire loads f_max at ss falls to 4.67 GHz with nominal
  devices, so range_high misses there too, and the model's relock at ss 0.665 V then fails
  (no code reaches 300 MHz x 16).
- **Spur** misses at ss (-29.6 dBc) and is met at tt and ff at 0.15 fF; it misses at tt and ss with doubled wire loads (the injected edge's displacement, review DR-2).
- **Duty** is met at every corner under mismatch at both loads and at the four crossings of
  corners (doc/guide/crossings.md).
- **Bandwidth** misses at ss (low) at both loads, and at ff 0.735 V (high) at 0.15 fF.
- **Model match** misses at every corner (28 to 48 %).
- **Power** is under a tenth of the limit.
- **Jitter** and the logic's **flow** are not built yet.

## Figures and margins at both wire loads

<!-- margins table: generated by scripts/margins.py, do not edit by hand -->
| Row | Where | Limit | Source | 0.15 fF | Margin | 0.30 fF | Margin |
|---|---|---|---|---|---|---|---|
| lock_typical | tt | >= 1 | schematic | 1 | +0 | 1 | +0 |
| lock | ff | >= 1 | schematic | 1 | +0 | 1 | +0 |
| lock | ss | >= 1 | schematic | 1 | +0 | 1 | +0 |
| lock | tt | >= 1 | schematic | 1 | +0 | 1 | +0 |
| range_low | ff temp=-40 | <= 3.2 GHz | schematic | 2.972 (nominal) | +0.2278 | 2.651 (nominal) | +0.5485 |
| range_low | ff temp=125 | <= 3.2 GHz | schematic | 3.132 (nominal) | +0.0677 | 2.808 (nominal) | +0.3918 |
| range_low | ss temp=-40 | <= 3.2 GHz | schematic | 2.287 (nominal) | +0.9132 | 2.035 (nominal) | +1.165 |
| range_low | ss temp=125 | <= 3.2 GHz | schematic | 2.316 (nominal) | +0.8841 | 2.057 (nominal) | +1.143 |
| range_low | tt temp=-40 | <= 3.2 GHz | schematic | 2.617 (nominal) | +0.5829 | 2.326 (nominal) | +0.8742 |
| range_low | tt temp=125 | <= 3.2 GHz | schematic | 2.7 (nominal) | +0.4995 | 2.406 (nominal) | +0.7941 |
| range_high | ff temp=-40 | >= 4.8 GHz | schematic | 6.828 (nominal) | +2.028 | 6.531 (nominal) | +1.731 |
| range_high | ff temp=125 | >= 4.8 GHz | schematic | 7.151 (nominal) | +2.351 | 6.838 (nominal) | +2.038 |
| range_high | ss temp=-40 | >= 4.8 GHz | schematic | 4.954 (nominal) | +0.1538 | 4.7 (nominal) | -0.0996 |
| range_high | ss temp=125 | >= 4.8 GHz | schematic | 4.928 (nominal) | +0.1285 | 4.675 (nominal) | -0.1254 |
| range_high | tt temp=-40 | >= 4.8 GHz | schematic | 5.865 (nominal) | +1.065 | 5.585 (nominal) | +0.7849 |
| range_high | tt temp=125 | >= 4.8 GHz | schematic | 5.975 (nominal) | +1.175 | 5.689 (nominal) | +0.8891 |
| code_overlap | ff temp=-40 | >= 0.25 steps | schematic | 30.46 (nominal) | +30.21 | 27.66 (nominal) | +27.41 |
| code_overlap | ff temp=125 | >= 0.25 steps | schematic | 42.12 (nominal) | +41.87 | 38.46 (nominal) | +38.21 |
| code_overlap | ss temp=-40 | >= 0.25 steps | schematic | 50.93 (nominal) | +50.68 | 42.02 (nominal) | +41.77 |
| code_overlap | ss temp=125 | >= 0.25 steps | schematic | 47.21 (nominal) | +46.96 | 41.76 (nominal) | +41.51 |
| code_overlap | tt temp=-40 | >= 0.25 steps | schematic | 39.45 (nominal) | +39.2 | 37.24 (nominal) | +36.99 |
| code_overlap | tt temp=125 | >= 0.25 steps | schematic | 44.33 (nominal) | +44.08 | 39.36 (nominal) | +39.11 |
| carry_overlap | ff temp=-40 | >= 0.25 steps | schematic | 52.23 (nominal) | +51.98 | 48.84 (nominal) | +48.59 |
| carry_overlap | ff temp=125 | >= 0.25 steps | schematic | 73.44 (nominal) | +73.19 | 66.58 (nominal) | +66.33 |
| carry_overlap | ss temp=-40 | >= 0.25 steps | schematic | 78.28 (nominal) | +78.03 | 58.21 (nominal) | +57.96 |
| carry_overlap | ss temp=125 | >= 0.25 steps | schematic | 83.13 (nominal) | +82.88 | 66.95 (nominal) | +66.7 |
| carry_overlap | tt temp=-40 | >= 0.25 steps | schematic | 63.73 (nominal) | +63.48 | 52.98 (nominal) | +52.73 |
| carry_overlap | tt temp=125 | >= 0.25 steps | schematic | 80.03 (nominal) | +79.78 | 65.78 (nominal) | +65.53 |
| spur | ff | <= -32 dBc | schematic | -33.11 | +1.109 | -35.1 | +3.098 |
| spur | ss | <= -32 dBc | schematic | -29.61 | -2.39 | -26.46 | -5.538 |
| spur | tt | <= -32 dBc | schematic | -32.15 | +0.153 | -29.83 | -2.172 |
| duty_low | ff | >= 45 % | schematic | 45.36 | +0.364 | 45.35 | +0.355 |
| duty_low | ss | >= 45 % | schematic | 48.76 | +3.761 | 48.82 | +3.817 |
| duty_low | tt | >= 45 % | schematic | 46.7 | +1.697 | 46.72 | +1.715 |
| duty_high | ff | <= 55 % | schematic | 52.51 | +2.494 | 52.46 | +2.542 |
| duty_high | ss | <= 55 % | schematic | 53.7 | +1.3 | 53.6 | +1.398 |
| duty_high | tt | <= 55 % | schematic | 52.73 | +2.272 | 52.68 | +2.319 |
| power | tt | <= 12 mW | schematic | 0.8235 | +11.18 | 0.8347 | +11.17 |
| model_match | ff | <= 20 % | schematic | 47.55 | -27.55 | 54.97 | -34.97 |
| model_match | ss | <= 20 % | schematic | 28.11 | -8.11 | 16.13 | +3.87 |
| model_match | tt | <= 20 % | schematic | 33.54 | -13.54 | 39.65 | -19.65 |
| bandwidth_low | ff vdd=0.665 | >= 3 MHz | model | 6.132 | +3.132 | 6.075 | +3.075 |
| bandwidth_low | ff vdd=0.7 | >= 3 MHz | model | 6.103 | +3.103 | 6.046 | +3.046 |
| bandwidth_low | ff vdd=0.735 | >= 3 MHz | model | 6.321 | +3.321 | 6.632 | +3.632 |
| bandwidth_low | ss vdd=0.665 | >= 3 MHz | model | 2.601 | -0.399 | 2.642 | -0.358 |
| bandwidth_low | ss vdd=0.7 | >= 3 MHz | model | 2.507 | -0.493 | 2.576 | -0.424 |
| bandwidth_low | ss vdd=0.735 | >= 3 MHz | model | 2.823 | -0.177 | 2.762 | -0.238 |
| bandwidth_low | tt vdd=0.665 | >= 3 MHz | model | 3.744 | +0.744 | 3.739 | +0.739 |
| bandwidth_low | tt vdd=0.7 | >= 3 MHz | model | 3.975 | +0.975 | 3.648 | +0.648 |
| bandwidth_low | tt vdd=0.735 | >= 3 MHz | model | 4.066 | +1.066 | 3.962 | +0.962 |
| bandwidth_high | ff vdd=0.665 | <= 12 MHz | model | 8.414 | +3.586 | 9.013 | +2.987 |
| bandwidth_high | ff vdd=0.7 | <= 12 MHz | model | 10.17 | +1.83 | 10.45 | +1.55 |
| bandwidth_high | ff vdd=0.735 | <= 12 MHz | model | 12.67 | -0.67 | 11.51 | +0.49 |
| bandwidth_high | ss vdd=0.665 | <= 12 MHz | model | 3.684 | +8.316 | 4.027 | +7.973 |
| bandwidth_high | ss vdd=0.7 | <= 12 MHz | model | 3.851 | +8.149 | 4.3 | +7.7 |
| bandwidth_high | ss vdd=0.735 | <= 12 MHz | model | 4.299 | +7.701 | 4.365 | +7.635 |
| bandwidth_high | tt vdd=0.665 | <= 12 MHz | model | 5.173 | +6.827 | 5.523 | +6.477 |
| bandwidth_high | tt vdd=0.7 | <= 12 MHz | model | 5.916 | +6.084 | 6.052 | +5.948 |
| bandwidth_high | tt vdd=0.735 | <= 12 MHz | model | 6.499 | +5.501 | 6.441 | +5.559 |
| ramp_tracking | ff vdd=0.665 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | ff vdd=0.7 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | ff vdd=0.735 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | ss vdd=0.665 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | ss vdd=0.7 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | ss vdd=0.735 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | tt vdd=0.665 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | tt vdd=0.7 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| ramp_tracking | tt vdd=0.735 | <= 0 cycles | model | 0 | +0 | 0 | +0 |
| relock | ff vdd=0.665 | <= 2 us | model | 0.835 | +1.165 | 0.815 | +1.185 |
| relock | ff vdd=0.7 | <= 2 us | model | 0.83 | +1.17 | 0.82 | +1.18 |
| relock | ff vdd=0.735 | <= 2 us | model | 0.835 | +1.165 | 0.82 | +1.18 |
| relock | ss vdd=0.665 | <= 2 us | model | 0.805 | +1.195 | 5.829 | -3.829 |
| relock | ss vdd=0.7 | <= 2 us | model | 0.805 | +1.195 | 0.805 | +1.195 |
| relock | ss vdd=0.735 | <= 2 us | model | 0.805 | +1.195 | 0.805 | +1.195 |
| relock | tt vdd=0.665 | <= 2 us | model | 0.83 | +1.17 | 0.805 | +1.195 |
| relock | tt vdd=0.7 | <= 2 us | model | 0.84 | +1.16 | 0.805 | +1.195 |
| relock | tt vdd=0.735 | <= 2 us | model | 0.84 | +1.16 | 0.805 | +1.195 |
| no_fit | ff vdd=0.665 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | ff vdd=0.7 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | ff vdd=0.735 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | ss vdd=0.665 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | ss vdd=0.7 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | ss vdd=0.735 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | tt vdd=0.665 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | tt vdd=0.7 | >= 1 | model | 1 | +0 | 1 | +0 |
| no_fit | tt vdd=0.735 | >= 1 | model | 1 | +0 | 1 | +0 |
| logic_bench | tt | <= 0 | logic | 0 | +0 | not run |  |
<!-- end of margins table -->

## Line under mismatch

The line bench's mismatch part measures the end codes and the carries (k = 62 and 29 to 33 at
`vl`, k = 0 and 29 to 33 at `vh`) over seeds 1 to 20 and takes each figure as the worse of
nominal devices and the mismatch figure. It takes 31 to 46 minutes a corner-temperature on
one process, so it runs as `make line-mc CODES=ends` and not in sign-off. Schematic, 0.15 fF,
`signoff sim` design runs of commit 7e91a56 (doc/guide/ring.md, Mismatch):

| Corner | f_min (GHz) | f_max (GHz) | Carry overlap (steps) | Largest step (% of T_out) | Least step (%) |
|---|---|---|---|---|---|
| ss, 125 C | 2.705 | 4.614 | -89.7 | 0.817 | -0.043 |
| ss, -40 C | 2.841 | 4.349 | -1298.9 | 1.139 | -0.342 |
| ff, -40 C | 3.642 | 6.062 | -104.5 | 1.084 | -0.062 |
| ff, 125 C | 3.602 | 6.816 | -9.6 | 0.871 | 0.069 |
| limit | <= 3.2 | >= 4.8 | >= 0.25 | <= 0.8 (DR-4) | |

The converter's amplifier offset carries most of the range's spread (doc/notes/95). A larger
converter meets both range rows at the end codes but moves the output duty above 55 %
(doc/notes/96 to 99), so the netlist keeps the smaller one. The tt corner and the doubled wire
load are not run under mismatch.

## Plots

| Plot | File |
|---|---|
| Tuning curves at tt, -40 C | `doc/plots/line_tt_-40.png` |
| Lock transient at tt, ss and ff | `doc/plots/loop_tt_25.png`, `loop_ss_125.png`, `loop_ff_-40.png` |
