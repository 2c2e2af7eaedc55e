Lamtic loop bench preset deck: the transistor MDLL open loop at set vc levels
.include header.spice
.include cells.spice
.include levels.spice
.include drivers.spice

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* reference through the clock buffer pair, as in the lock run
.include loop_ref.spice
Xrb1 ref_src ref_mid vdrv 0 drvinv nf=4
Xrb2 ref_mid ref vdrv 0 drvinv nf=16

* line code bits
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)
.param pre0=0 pre1=0

* logic levels, inverted, through the same output stages as the lock run
Vs1 s_a0 0 {(1-a0)*vdd}
Xo1 s_a0 a0 vdrv 0 drvinv nf=4
Vs2 s_a1 0 {(1-a1)*vdd}
Xo2 s_a1 a1 vdrv 0 drvinv nf=4
Vs3 s_a2 0 {(1-a2)*vdd}
Xo3 s_a2 a2 vdrv 0 drvinv nf=4
Vs4 s_a3 0 {(1-a3)*vdd}
Xo4 s_a3 a3 vdrv 0 drvinv nf=4
Vs5 s_a4 0 {(1-a4)*vdd}
Xo5 s_a4 a4 vdrv 0 drvinv nf=4
Vs6 s_b0 0 {(1-b0)*vdd}
Xo6 s_b0 b0 vdrv 0 drvinv nf=4
Vs7 s_b1 0 {(1-b1)*vdd}
Xo7 s_b1 b1 vdrv 0 drvinv nf=4
Vs8 s_b2 0 {(1-b2)*vdd}
Xo8 s_b2 b2 vdrv 0 drvinv nf=4
Vs9 s_b3 0 {(1-b3)*vdd}
Xo9 s_b3 b3 vdrv 0 drvinv nf=4
Vs10 s_b4 0 {(1-b4)*vdd}
Xo10 s_b4 b4 vdrv 0 drvinv nf=4
Vs11 s_pd_en 0 pwl(0 {vdd} {t_pden} {vdd} {t_pden+20p} {(1-pd_en)*vdd})
Xo11 s_pd_en pd_en vdrv 0 drvinv nf=4
Vs12 s_pre0 0 {(1-pre0)*vdd}
Xo12 s_pre0 pre0 vdrv 0 drvinv nf=4
Vs13 s_pre1 0 {(1-pre1)*vdd}
Xo13 s_pre1 pre1 vdrv 0 drvinv nf=4
Vs14 s_hold 0 pwl(0 0 {t_rel} 0 {t_rel+20p} {vdd})
Xo14 s_hold hold vdrv 0 drvinv nf=4

* vc held by the bench at its levels; with pd_en the pump's charge flows
* into the source
.include loop_vc.spice

Xcore ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f
Cw1 ref_mid 0 {cwire}
Cw2 ref 0 {cwire}
