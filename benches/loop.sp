Lamtic loop bench deck: the transistor MDLL with the logic in d_cosim
.include header.spice
.include cells.spice
.include levels.spice
.include drivers.spice

* supplies: the core alone on vdd, so that i(vdd) is its power
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* reference: 20 ps edges through a clock buffer pair (4 and 16 fins)
.include loop_ref.spice
Xrb1 ref_src ref_mid vdrv 0 drvinv nf=4
Xrb2 ref_mid ref vdrv 0 drvinv nf=16

* logic beside the transistors
.include loop_logic.spice
Aref [ref vc_lo vc_hi early lock_err tc] [d_ref d_vc_lo d_vc_hi d_early d_lock_err d_tc] to_logic
Areset [d_rst_n] regs
Actrl [d_ref d_rst_n d_vc_lo d_vc_hi d_early d_lock_err d_tc]
+ [d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0 d_pd_en d_pre1 d_pre0 d_hold
+ d_locked d_lol d_cal_fail d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_armed] ctrl

* logic outputs: bridged inverted with 20 ps edges, then one kit inverter
* (4 fins) each, so every block input sees a real output stage
Aout [d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0 d_pd_en d_pre1 d_pre0 d_hold]
+ [s_a4 s_a3 s_a2 s_a1 s_a0 s_b4 s_b3 s_b2 s_b1 s_b0 s_pd_en s_pre1 s_pre0 s_hold] to_stage
Xo1 s_a0 a0 vdrv 0 drvinv nf=4
Xo2 s_a1 a1 vdrv 0 drvinv nf=4
Xo3 s_a2 a2 vdrv 0 drvinv nf=4
Xo4 s_a3 a3 vdrv 0 drvinv nf=4
Xo5 s_a4 a4 vdrv 0 drvinv nf=4
Xo6 s_b0 b0 vdrv 0 drvinv nf=4
Xo7 s_b1 b1 vdrv 0 drvinv nf=4
Xo8 s_b2 b2 vdrv 0 drvinv nf=4
Xo9 s_b3 b3 vdrv 0 drvinv nf=4
Xo10 s_b4 b4 vdrv 0 drvinv nf=4
Xo11 s_pd_en pd_en vdrv 0 drvinv nf=4
Xo12 s_pre0 pre0 vdrv 0 drvinv nf=4
Xo13 s_pre1 pre1 vdrv 0 drvinv nf=4
Xo14 s_hold hold vdrv 0 drvinv nf=4

* status flags: logged by the wrapper, not bridged

* the MDLL under its 20 fF clock load
Xcore ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f
Cw1 ref_mid 0 {cwire}
Cw2 ref 0 {cwire}

* Start from the preset: vc at the bench's value, the ring parked by hold.
* The transient skips the operating point (uic), so every other node starts at
* zero and settles during the park.
.ic v(vc)={vc0}
* Hold vc for the first nanosecond. Under uic the MOS capacitor's PMOS half starts
* as if vdd were at 0 V, and the supply's step would lift vc by about 0.25 V.
Vvcs0 vc_start0 0 {vc0}
Svcs0 vc vc_start0 vcs_on 0 vc_start_sw
Vvcson vcs_on 0 pwl(0 1 1n 1 1.02n 0)
.model vc_start_sw sw vt=0.5 vh=0.1 ron=1 roff=1e15
