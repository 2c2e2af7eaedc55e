# Lamtic MDLL datasheet

Lamtic is a multiplying-DLL clock generator for ASAP7. It multiplies a 200 to 300 MHz reference
by 16 to a 3.2 to 4.8 GHz clock, 4.0 GHz from 250 MHz for an 8 Gb/s half-rate transmitter. A
three-stage current-starved ring has every sixteenth rising edge replaced by the reference
edge, a charge pump trims its delay, and a 6-bit capacitor code over two 5-bit banks sets its
range. The logic calibrates the code by binary search at start-up, steps it by one LSB while
locked to keep the control voltage inside its window, and recalibrates after a loss of lock.

This is a pre-layout datasheet. Every figure names its source and the run that made it. The
sources are *schematic* (transistors with estimated wire loads in ngspice), *model* (the
real-number model fitted at that corner and supply, with the logic in Icarus), *logic* (the
logic's testbench), *layout* (the logic routed by the kit's OpenROAD flow, timed with its
extracted wires) and *estimate* (jitter and area, built from simulated sensitivities or
device counts by a stated rule). No analog block is drawn, so the layout's effect on the
analog core is estimated by running every bench again with each wire load doubled (0.30 fF in
place of 0.15 fF). Figures not yet met stand on `signoff/pending`.

Unless a figure says otherwise, it comes from one of two runs of commit 18a34c9, each on a
clean clone: `signoff run signoff/mdll.toml --release` (the release run, 0.15 fF) and `make
wire2 CORNER=all` (0.30 fF), both design runs with four processes each, side by side.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.70 V +-5 % (0.665 to 0.735 V), an ideal source |
| Junction temperature | -40 to 125 C |
| Process corners | tt (0.70 V, 25 C), ss (0.665 V, 125 C), ff (0.735 V, -40 C), with designed R and C at 1.0, 1.2 and 0.8 of nominal |
| Reference | 200 to 300 MHz square wave, 50 % duty, through a clock-buffer inverter pair |
| Output | 3.2 to 4.8 GHz at 16 times the reference, into 20 fF |
| Wire load | 0.15 fF on every local net (0.30 fF for the margins) |
| Logic clock | the reference; the logic is timed at 500 MHz |

## Analog ports

The analog core is `mdll_core` (`spice/mdll_core.sp`). The logic `mdll_ctrl` drives its code and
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
| `early` | out | the ring's 16th rising edge after a launch came before `ref` (`sel`·`fb` sampled at `ref`) |
| `lock_err` | out | timing error beyond T_out/4 in this cycle |
| `tc` | out | divider's terminal count, toggles once a reference cycle |
| `vdd`, `vss` | supply | 0.70 V and ground |

## Logic ports

The logic `mdll_ctrl` (`rtl/mdll_ctrl.sv`) runs on `ref`. Its behaviour, timing and parameters
are described in the logic's guide (`doc/logic.md`).

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `ref` | in | 1 | reference clock, the logic's clock |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released on `ref` |
| `vc_lo`, `vc_hi` | in | 1 | comparators of the core |
| `early`, `lock_err` | in | 1 | lock detector of the core |
| `tc` | in | 1 | divider's terminal count |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_we` | in | 1 | write strobe, sampled on the rising edge of `ref` |
| `reg_rdata` | out | 8 | read data of the addressed register |
| `a`, `b` | out | 5 each | bank codes |
| `pd_en`, `preset`, `hold` | out | 1, 2, 1 | detector enable, `vc` preset (00 none, 01 `vm`, 10 `vl`, 11 `vh`), divider park |
| `locked`, `lol`, `cal_fail` | out | 1 each | status |

`ref` is a keyword of SystemVerilog, so the port is declared as the escaped name `\ref `.

## Registers

You reach the registers through `reg_addr`, `reg_wdata`, `reg_we` and `reg_rdata`. A write in
the first two rising edges of `ref` after `rst_n` rises is lost, so wait for the third.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | mode | read, write | 0: tracking on (0 is fallback only); 1: code override | 01 |
| 1 | code | read always, write in override | 5:0 the line code k on the banks; writes above 62 give 62 | 0 |
| 2 | status | read | 0 `locked`, 1 `lol`, 2 `cal_fail`, 3 `pd_en`, 4 `vc_lo`, 5 `vc_hi` | 0 |
| 3 | steps | read, a write clears | tracker code steps, saturating at 255 | 0 |
| 4 | relocks | read, a write clears | restarts by loss of lock, saturating at 255 | 0 |
| 5 | acquisition | read, write | cycles after closing before loss of lock and tracking are armed; a write of 0 gives 1 | 128 |
| 6, 7 | | read as 0 | | |

## Results

The table below gives every row of the specification with its limit, its source and its
figure at each corner, temperature or supply where it is judged, at the corners' wire load of
0.15 fF and with every wire load doubled to 0.30 fF, and the margin to the limit (positive
when met). A figure marked *(nominal)* comes from nominal devices, because the line bench in
sign-off runs its nominal part only (see Line under mismatch). The flow rows do not depend on
the analog wire load and are not run at 0.30 fF.

Every figure not met stands on `signoff/pending` with its reason. In short:

- **Lock** holds at every corner at both wire loads, through the period, phase and one-LSB
  code steps.
- **Calibration at the range's top**: the window trial at `vh` and k = 0 with a 300 MHz
  reference reads fast at ss 0.665 V, the 16th rise 86.5 ps (-40 C) and 58.9 ps (125 C)
  ahead of the sampling edge (schematic, caltrial bench, design runs of commit 53e4197,
  doc/notes/164). The model's cold starts at 200 and 300 MHz lock at every corner and supply,
  and the longest relock takes 0.97 to 1.01 us (model bench, same commit).
- **Fallback** waits out the cause of a loss of lock: a calibration trial counts only when the
  ring ran after its launch and `vc` stayed inside the comparators' window, so with the ring
  stopped or `vc` held at a rail for 200 ns the loop is back in lock at its own code within
  0.952 us (ring stopped) and 0.972 us (`vc` held) of the event at all nine corner-supply
  points, and never raises `cal_fail` for it (model, relock cases f to h of the model bench,
  clean-clone CI run of commit 0792a6e, doc/notes/165).
  The margins table below predates this and the two items above.
- **Range and overlap** are met with nominal devices at 0.15 fF (f_min 3.13 GHz at ff 125 C,
  f_max 4.93 GHz at ss 125 C). Under mismatch both range rows miss and the carries' overlap
  misses at every corner (see Line under mismatch). With doubled wire loads f_max at ss falls
  to 4.67 GHz with nominal devices, so range_high misses there too, and at ss 0.665 V the
  model then relocks in 5.83 us and locks in 2 of its 4 cold starts.
- **Spur** is met at every corner at 0.15 fF since the pump's bias capacitor of doc/notes/163:
  -37.1 (tt), -43.6 (ss) and -36.2 dBc (ff), with the injected edge 1.8 to 3.9 ps off the
  ring's own (schematic, loop bench, design runs of commit 53e4197). Before it, the
  margins table below read misses at ss, and at tt and ss with doubled wire loads.
- **Duty** is met at every corner under mismatch at both loads.
- **Bandwidth** misses at ss (low) at both loads, and at ff 0.735 V (high) at 0.15 fF. On the
  model with the pump's currents under the ring's load it reads 2.34 MHz at ss 0.70 V and
  12.87 MHz at ff 0.735 V (model bench, design runs of commit 53e4197).
- **Model match** is met at every corner since the pump's bias capacitor and the loaded pump
  fit: 7.5 (tt), 6.9 (ss) and 6.2 % (ff), the model's g within 11 % of the transistors'
  (loop bench, design runs of commit 53e4197). The margins table below predates both
  and reads 28 to 55 %.
- **Power** is under a tenth of the limit.
- **Jitter** (estimate) is met at every corner with more than 2.2 ps of margin.
- **Flow**: the routed logic meets setup and hold at the kit's slow and fast corners with a
  5 % derate and has no design-rule violation.

`signoff run --release` ends SIGNOFF FAIL on this commit: 13 of 21 rows pass, and 3 of the 4
planted faults are caught (the fourth, a smaller loop filter capacitor, can't be judged while
bandwidth_high already fails without it).

## Figures and margins at both wire loads

The table comes from the runs of commit 18a34c9 at a 5 ps loop step, before the pump's bias
capacitor (doc/notes/163) and the loaded pump fit, so its spur, model_match and bandwidth rows
are those of that design. The figures above and in the README are the current ones.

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
| jitter | ff | <= 3.5 ps | schematic, estimate | 0.799 | +2.701 | 0.81 | +2.69 |
| jitter | ss | <= 3.5 ps | schematic, estimate | 1.197 | +2.303 | 1.251 | +2.249 |
| jitter | tt | <= 3.5 ps | schematic, estimate | 0.993 | +2.507 | 0.998 | +2.502 |
| flow_setup | tt | >= 0 ns | layout, extracted RC | 0.1807 | +0.1807 | not run |  |
| flow_hold | tt | >= 0 ns | layout, extracted RC | 0.0243 | +0.0243 | not run |  |
| flow_drc | tt | <= 0 | layout, extracted RC | 0 | +0 | not run |  |
<!-- end of margins table -->

## Jitter

Random jitter at `fb` with the ring at 4.0 GHz, locked to a noiseless 250 MHz reference,
integrated from 1 to 125 MHz. It is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The jitter bench measures each stage's
timing sensitivity with 48 charge kicks in one transient, takes the devices' noise from
`.noise` at 16 bias points of the cycle, the converter's and the pump's from their own `.noise`
runs, and carries them edge by edge through the MDLL, whose reference edge realigns the ring
every sixteenth edge and whose loop trims the period by g each reference cycle
(`doc/guide/jitter.md`). The ASAP7 cards carry no flicker coefficients, so BSIM-CMG's default
flicker parameters set the devices' flicker noise. The reference's own noise, supply noise and
the output buffer are not included.

| Corner | Code | Jitter (ps rms) | Ring (ps) | of it flicker (ps) | Converter (ps) | Pump (ps) | K_T (ps/mV) | g | Bandwidth (MHz) | L at 1 MHz (dBc/Hz) | L at 10 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 34 | 0.993 | 0.530 | 0.026 | 0.829 | 0.121 | 0.561 | 0.111 | 4.67 | -117.6 | -115.6 |
| ss | 9 | 1.197 | 0.612 | 0.030 | 1.019 | 0.121 | 0.531 | 0.071 | 2.93 | -115.9 | -113.8 |
| ff | 55 | 0.799 | 0.481 | 0.024 | 0.626 | 0.120 | 0.552 | 0.175 | 7.64 | -119.9 | -118.0 |
| limit | | <= 3.5 (stretch 2.5) | | | | | | | | | |

Schematic, estimate, release run. With doubled wire loads the estimate is 0.998 (tt), 1.251
(ss) and 0.810 ps (ff). The converter's amplifier carries most of it. The bandwidth here is
the jitter bench's own g = 16 K_T icp / C_f at its operating point, not the model bench's
figure.

![Phase noise by source at tt](plots/jitter_tt.png)

## Logic flow

The logic goes from `rtl/mdll_ctrl.sv` to a routed block through the kit's stock
OpenROAD-flow-scripts on the asap7 cells with a 2.0 ns clock (`flow/run.py`,
`doc/guide/flow.md`). The routed block is timed with its extracted wires at the cells' slow
corner (SS, 0.63 V, 100 C) and fast corner (FF, 0.77 V, 0 C), one at a time, with every cell
and net delay derated by 5 % early and late. The kit's cell views bracket the supply of
0.665 to 0.735 V but stop at 0 and 100 C, so the logic's timing is not judged at -40 or 125 C.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack | 0.181 ns | 0.400 ns | >= 0 |
| Hold slack | 0.052 ns | 0.024 ns | >= 0 |
| Design-rule violations (detailed route) | 0 | | 0 |
| Cells (143 registers) | 1155 | | |
| Standard-cell area | 139.79 um² (312.74 um² with tap and fill cells, a 21.9 um square block) | | |
| Power (inputs toggling once in ten cycles, 500 MHz) | 0.230 mW | 0.384 mW | |

Layout, release run (the flow took 4.4 minutes on one core).

![Routed logic, M1 to M6](plots/flow_layout.png)

## Power

The analog core draws 0.824 mW at tt, locked at 4.0 GHz with 20 fF on `ck_out` (schematic,
loop bench, release run), 0.644 mW at ss and 1.107 mW at ff. The logic is excluded from that
figure. The power bench runs the core locked with each leaf block on its own supply and gives
the split below (schematic, `make power`, design run of commit e4e7c6c, tt; its total reads
0.3 % above the loop bench's, because its `vc` sits 1.3 mV higher).

| Block | Power (uW) | Share |
|---|---|---|
| Converter (`mdll_v2i`) | 426.4 | 51.6 % |
| Ring cells (two `mdll_csinv`) | 115.8 | 14.0 % |
| Output buffer, with its 20 fF load | 92.7 | 11.2 % |
| Charge pump | 65.4 | 7.9 % |
| Reference ladder (`mdll_vref`) | 61.3 | 7.4 % |
| Injection mux | 18.8 | 2.3 % |
| Detector | 17.2 | 2.1 % |
| Comparators (two) | 12.1 | 1.5 % |
| Divider | 11.2 | 1.4 % |
| Lock detector | 5.3 | 0.6 % |
| Latches and banks | under 0.02 | 0.0 % |
| Analog core | 826.1 | |
| Logic (flow, fast corner) | 384 | |

The banks' switched charge is drawn through the cells, and the latches' through the divider
that drives `sel`, so their own supplies read nearly nothing.

## Area

The logic's area comes from its flow (above). The analog core is not drawn, so its area is an
estimate from its devices (`make area`, `scripts/area.py`, `doc/guide/power-area.md`). A device
of nfin fins and gate length L is counted as (nfin + 2) fin pitches (27 nm) by (L/20 nm,
rounded up, + 1) contacted gate pitches (54 nm), its own diffusion island with a fin pitch of
spacing on each side and a gate pitch for its contacts. Every designed capacitor, the loop
filter's C_f of 1.65 pF among them, is counted as slvt NMOS gate capacitance at 14.1 fF/um²,
the lowest density of one unit over the window at tt (`benches/unit/moscap.sp`). Resistors
(13, 850 kohm in all) and wires are not counted.

| Part | Area (um²) |
|---|---|
| Lock detector | 24.0 |
| Converter | 12.3 |
| Charge pump | 31.0 |
| Comparators (two) | 4.0 |
| Ring cells, banks, latches, mux | 5.4 |
| Detector, divider, ladder, output buffer | 3.6 |
| Loop filter C_f (MOS capacitor) | 116.8 |
| Analog core, estimate (539 transistors) | 197.2 |
| Logic, standard cells with taps and fill (flow) | 312.7 |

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
| Phase noise by source at tt (estimate) | `doc/plots/jitter_tt.png` |
| Routed logic | `doc/plots/flow_layout.png` |
