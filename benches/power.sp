Lamtic power bench deck: the locked core with each leaf block on its own supply
.include header.spice
.include cells.spice
.include power_levels.spice
.include drivers.spice

* bench drivers on their own supply, outside every block's figure
Vdrv vdrv 0 {vdd}

* reference through the clock buffer pair, as in the loop bench
.include loop_ref.spice
Xrb1 ref_src ref_mid vdrv 0 drvinv nf=4
Xrb2 ref_mid ref vdrv 0 drvinv nf=16

* line code bits of the preset
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)

* logic levels, inverted, into one kit inverter each as the logic's output stages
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
Vs12 s_pre0 0 {vdd}
Xo12 s_pre0 pre0 vdrv 0 drvinv nf=4
Vs13 s_pre1 0 {vdd}
Xo13 s_pre1 pre1 vdrv 0 drvinv nf=4

* launch: hold falls at t_rel, pd_en rises a reference period later, as the
* logic's close sequence orders them
Vs14 s_hold 0 pwl(0 0 {t_rel} 0 {t_rel+20p} {vdd})
Xo14 s_hold hold vdrv 0 drvinv nf=4
Vs11 s_pd_en 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+20p} 0)
Xo11 s_pd_en pd_en vdrv 0 drvinv nf=4

* the core, its supplies and the 20 fF clock load
.include power_core.spice
Cload ck_out 0 20f
Cw1 ref_mid 0 {cwire}
Cw2 ref 0 {cwire}

* start at the lock point with the ring parked by hold
.ic v(vc)={vc_lock}
* Hold vc for the first nanosecond. Under uic the MOS capacitor's PMOS half starts
* as if vdd were at 0 V, and the supply's step would lift vc by about 0.25 V.
Vvcs0 vc_start0 0 {vc_lock}
Svcs0 vc vc_start0 vcs_on 0 vc_start_sw
Vvcson vcs_on 0 pwl(0 1 1n 1 1.02n 0)
.model vc_start_sw sw vt=0.5 vh=0.1 ron=1 roff=1e15
