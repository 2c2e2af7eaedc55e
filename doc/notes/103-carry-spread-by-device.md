# Carry overlap under mismatch: the switches carry the spread

- **Failed:** carry_overlap and code_overlap by mean - 3 sigma are -104.5 (ff -40 C), -9.6
  (ff 125 C), -89.7 (ss 125 C) and -1298.9 steps (ss -40 C), although the least samples are
  tens of steps (line bench mismatch part, `--codes ends`, seeds 1 to 20, design runs of
  commit 7e91a56, schematic). The largest step at the carries under mismatch is 0.82 to
  1.14 % of the period against 0.8 %.
- **Cause:** the overlap divides by the larger of the pair's two steps, and at the major
  carries that step falls near zero or below in some seeds, so the figure in steps has a
  heavy tail. At ff -40 C, `vl`, the carry steps of the 20 seeds in that run have a sample
  sigma of 0.161 % (k = 30 to 31, nominal 0.375 %) and 0.171 % (k = 31 to 32, nominal
  0.682 %), so mean - 3 sigma is below zero at bank A's carry.

## Spread by device group

`benches/unit/carry_mc.py` runs the ring at k = 30, 31 and 32 and gives the line bench's draw
to one group of devices at a time. Each device gets the same value as in the line bench for
the same seed, and the rest keep nominal devices. The converter and ladder are nominal, so
every seed starts from the nominal devices' running state. The nominal carry steps in these
runs are 0.387 % (k = 30 to 31) and 0.728 % (k = 31 to 32). Sample sigmas of the carry steps
at ff -40 C, `vl`, seeds 1 to 20, sw = 1 (design runs of commit f8e0454, schematic, one
process each):

| Group drawn | Carry 30 to 31 | Carry 31 to 32 | Least step of a seed | Run | Minutes |
|---|---|---|---|---|---|
| switches of both banks (20 devices) | 0.126 % | 0.170 % | 0.126 % | `build/carry_ff-40_switches` | 6.6 |
| MOS capacitors of both banks (20 devices) | 0.021 % | 0.026 % | 0.336 % | `build/carry_ff-40_caps` | 6.5 |
| cells, mux and both banks (60 devices) | 0.175 % | 0.175 % | 0.098 % | `build/carry_ff-40_sw1_vl` | 7.0 |
| every device, line bench | 0.161 % | 0.171 % | 0.205 % | design run of commit 7e91a56 | |

The switches carry the spread. Their sigma is five to six times that of the capacitors, and
at bank B's carry it is the whole of the line bench's figure. The ring's devices alone give
the line bench's sigma, so the converter and ladder add nothing to it. At bank A's carry
they add about 0.12 % in quadrature to the switches alone. With slvt switches the same draw
gives 0.047 % (doc/notes/106), so that part is not the cells' draw by itself but most likely
the rvt switches' errors acting together with the cells' drive.

A switch's vt error changes its on-resistance, and the share of its unit capacitance that
the node sees within an edge follows that resistance. A bit of n units has n fins of switch,
so its vt sigma is 20 mV/sqrt(n) and its error in capacitance scales as sqrt(n). At the carry
bits 0 to 3 (15 units) turn off and bit 4 (16 units) turns on, so the variance splits about
evenly between bit 4 and bits 0 to 3 together, with each bit's share in proportion to its
units. Bit 0's 20 mV moves only one unit, so no single bit dominates and every switch must
be made stronger. This split follows from the sizes and was not run bit by bit.

With sw fins a unit the vt sigma falls as 1/sqrt(sw) and the resistance's share of the
delay as 1/sw, so the carry step's sigma should fall about as sw^-1.5. The attempts are in
doc/notes/104-carry-switches-2-fins, doc/notes/105-carry-switches-3-fins and
doc/notes/106-carry-switches-slvt.

Note that a carry step read in a slot depends on the converter's ripple at that slot. The
nominal table (4 ps) reads 0.602 and 0.697 %, the line bench's nominal devices' run 0.375
and 0.682 %, this deck 0.387 and 0.728 %, and this deck with 20 ns to the first code 0.515
and 0.547 %. A difference of 0.13 % between two reads of the same nominal step is most of a
mismatch sigma, so part of each seed's spread in either bench is the read and not the bank.
