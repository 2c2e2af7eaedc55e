* mdll_cmp: window comparator with hysteresis
.subckt mdll_cmp inp inn out vdd vss
Rb vdd nb {300k*rspread} $ bias: (vdd - Vgs)/R, about 1.3 uA at tt
Nbd nb nb vss vss nmos_rvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ bias diode, 2x Lmin for the mirrors' output resistance
Ncb vss nb vss vss nmos_rvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ bias decoupling gate cap: holds nb when the tail node jumps at a decision
Nt tail nb vss vss nmos_rvt l=40n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.998e-06 pdej=1.998e-06 $ tail 4.5:1 of the bias, about 6 uA: 9 units a side against 1 per steering sink
Nn1 d1 inp tail vss nmos_lvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ input pair: 48 fins, sigma 2.9 mV each; lvt keeps the tail in saturation at 0.30 V
Nn2 o1 inn tail vss nmos_lvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Np3 d1 d1 vdd vdd pmos_slvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06 $ mirror diode: slvt keeps d1 above the tail at 0.60 V; 40 fins, 2x Lmin against DIBL offset
Np4 o1 d1 vdd vdd pmos_slvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06 $ mirror output: o1 rises when inp > inn
* hysteresis: ih = itail/18 from the winning side; each side has its own sink
* and switch, so no switch sees its drain-source voltage change sign (with
* one shared sink it did, and ngspice lost its step at every decision)
Nk1 h1 nb vss vss nmos_rvt l=180n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ ih sink, about 1/9 of one side's current; 8 fins at 4.5x L keep its mismatch down
Nk2 h2 nb vss vss nmos_rvt l=180n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nh1 d1 out h1 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ switch: ih from d1 while out is high (holds it high)
Nh2 o1 outb h2 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ switch: ih from o1 while out is low (holds it low)
Np5 o2 o1 vdd vdd pmos_slvt l=40n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06 $ second stage: 1/2 of the mirror diode, so it balances at o1 = d1
Nn6 o2 nb vss vss nmos_rvt l=40n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=5.4e-07 pdej=5.4e-07 $ its load: 9/8 of the bias, the diode's current / 2
Ni1p out o2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ output inverter: out = !o2, 2 fins for the synchroniser input and wire
Ni1n out o2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ni2p outb out vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ complement for the hysteresis steering
Ni2n outb out vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* ngspice on these cards loses its step at a fast decision under a slow input
* (timestep too small) unless the step is small: a ramp deck needs a maximum
* step of 20 ps. About 2 fF on each switching node keeps the edges to a few
* hundred ps (far inside the 20 ns budget), which helps it.
Co1 o1 vss {2f*cspread} $ gain node: slows the regenerative flip
Co2 o2 vss {2f*cspread} $ second-stage output
Cob outb vss {2f*cspread} $ steering gate
Cou out vss {2f*cspread} $ output
Cw1 inp 0 {cwire}
Cw2 inn 0 {cwire}
Cw3 out 0 {cwire}
Cw4 nb 0 {cwire}
Cw5 tail 0 {cwire}
Cw6 h1 0 {cwire}
Cw11 h2 0 {cwire}
Cw7 d1 0 {cwire}
Cw8 o1 0 {cwire}
Cw9 outb 0 {cwire}
Cw10 o2 0 {cwire}
.ends mdll_cmp
