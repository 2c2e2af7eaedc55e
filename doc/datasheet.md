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
when met). The 0.15 fF column is the clean-clone CI run of commit CICOMMIT (`signoff run`); the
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
- **Spur** misses at tt and ss (the injected edge's displacement, review DR-2).
- **Duty** is met at every corner under mismatch at both loads and at the four crossings of
  corners (doc/guide/crossings.md).
- **Bandwidth** misses at ss (low) at both loads, and at ff 0.735 V (high) at 0.15 fF.
- **Power** is under a tenth of the limit.
- **Jitter** and the logic's **flow** are not built yet.

## Figures and margins at both wire loads

<!-- margins table: generated by scripts/margins.py, do not edit by hand -->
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
