Lamtic calibration trial bench: the window trial at vh and k = 0 on the whole core
.include header.spice
.include cells.spice
.include levels.spice
.include drivers.spice
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* reference: 20 ps edges through 50 ohm and a clock buffer pair (4 and 16 fins)
.include caltrial_src.spice
Rsrc ref_src ref_r 50
Xrb1 ref_r ref_mid vdrv 0 drvinv nf=4
Xrb2 ref_mid ref vdrv 0 drvinv nf=16

* logic outputs: each through one kit inverter (4 fins), so the sources are inverted
Xo1 s_hold hold vdrv 0 drvinv nf=4
Xo2 s_pre0 pre0 vdrv 0 drvinv nf=4
Xo3 s_pre1 pre1 vdrv 0 drvinv nf=4
Vpden s_pd_en 0 {vdd}
Xo4 s_pd_en pd_en vdrv 0 drvinv nf=4
Vcode s_code 0 {vdd}
Xo5 s_code code0 vdrv 0 drvinv nf=4

* the MDLL at k = 0 under its 20 fF clock load
Xcore ref code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f
Cw1 ref_mid 0 {cwire}
Cw2 ref 0 {cwire}
Cw3 ref_r 0 {cwire}
Cw4 code0 0 {cwire}

* Start from vl, where the trial at vl leaves vc. The transient skips the
* operating point (uic), so the converter starts from 0 V and settles in the park.
.ic v(vc)={vl0}
.include caltrial_control.spice
.end
