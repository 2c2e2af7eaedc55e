* loop bench deck: the whole transistor MDLL (mdll_core) under a 20 fF clock
* load, driven by the logic's outputs as ideal sources. The bench script sets
* the code, the release of hold and preset, the preset before and after it,
* pd_en's rise, and appends the run (.control) for a calibration trial or a
* lock run.
*   code    line code k = 0..62 (A = ceil(k/2), B = floor(k/2))
*   t_rel   release of hold and of the reset preset (in a low phase of ref)
*   pre_h   preset while in reset: 1 = vm (pre1 pre0 = 01); pre_r after release:
*           0 none, 1 vm, 2 vl, 3 vh
*   t_en    rise of pd_en (after the launch, while sel is low)
.include header.spice
.include cells.spice
.include levels.spice
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)
.param h0=pre_h-2*floor(pre_h/2) h1=floor(pre_h/2) r0=pre_r-2*floor(pre_r/2) r1=floor(pre_r/2)
Vdd vdd 0 {vdd}
* reference: 50 % duty, 20 ps edges, rising through vdd/2 at 2 ns + n*tref (+1.3 ps:
* every source corner is kept off the step grid, where a breakpoint can abort the
* run, doc/notes; the script offsets its times likewise)
Vref ref 0 pulse(0 {vdd} {2n-10p+1.3p} 20p 20p {tref/2-20p} {tref})
* the logic's outputs are ideal sources behind 1 kohm, as a gate's output is;
* straight onto the gates they made ngspice lose its step at some
* breakpoints (doc/notes)
Vhold hold_drv 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+20p} 0)
Rhold hold_drv hold 1k
Vpre0 pre0_drv 0 pwl(0 {h0*vdd} {t_rel} {h0*vdd} {t_rel+20p} {r0*vdd})
Rpre0 pre0_drv pre0 1k
Vpre1 pre1_drv 0 pwl(0 {h1*vdd} {t_rel} {h1*vdd} {t_rel+20p} {r1*vdd})
Rpre1 pre1_drv pre1 1k
Vpden pd_en_drv 0 pwl(0 0 {t_en} 0 {t_en+20p} {vdd})
Rpden pd_en_drv pd_en 1k
Va0 ca0_drv 0 {a0*vdd}
Ra0 ca0_drv ca0 1k
Va1 ca1_drv 0 {a1*vdd}
Ra1 ca1_drv ca1 1k
Va2 ca2_drv 0 {a2*vdd}
Ra2 ca2_drv ca2 1k
Va3 ca3_drv 0 {a3*vdd}
Ra3 ca3_drv ca3 1k
Va4 ca4_drv 0 {a4*vdd}
Ra4 ca4_drv ca4 1k
Vb0 cb0_drv 0 {b0*vdd}
Rb0 cb0_drv cb0 1k
Vb1 cb1_drv 0 {b1*vdd}
Rb1 cb1_drv cb1 1k
Vb2 cb2_drv 0 {b2*vdd}
Rb2 cb2_drv cb2 1k
Vb3 cb3_drv 0 {b3*vdd}
Rb3 cb3_drv cb3 1k
Vb4 cb4_drv 0 {b4*vdd}
Rb4 cb4_drv cb4 1k
Xcore ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f
* the run starts from the reset state (uic): vc at the ladder's nominal vm
* (0.60 vdd), which the preset then holds; the ring held by hold
.ic v(vc)={0.60*vdd}
