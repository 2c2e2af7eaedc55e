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

RESULTS

## Margins at both wire loads

MARGINS

## Plots

| Plot | File |
|---|---|
| Tuning curves at tt, -40 C | `doc/plots/line_tt_-40.png` |
| Lock transient at tt, ss and ff | `doc/plots/loop_tt_25.png`, `loop_ss_125.png`, `loop_ff_-40.png` |
