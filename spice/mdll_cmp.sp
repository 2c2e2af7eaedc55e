* mdll_cmp: continuous-time window comparator, out high when inp > inn.
* Two-stage: NMOS pair into a PMOS mirror (node o1), a PMOS common-source
* stage matched to the mirror diode (so o1 trips at the diode's level: no
* systematic offset from unequal drain voltages), then two inverters. Hysteresis by steering a small current ih into the
* side that holds the present decision (ih from d1 while out is high, from o1
* while it is low): the trip moves by ih/gm of the pair either way, so the
* width is about 2*n*Ut*ih/(itail/2), about 7 mV at tt; ih and the tail come
* from one mirror, so the ratio holds over corners (the width follows
* temperature as n*Ut does).
* Weak inversion: every device's mismatch counts about 1:1 at the input, so
* pair and mirror are wide (sigma(offset) about 5 mV for 20 mV/sqrt(nfin)).
* Input pair lvt: the tail stays above 0.1 V at 0.30 V common mode and the
* drains above the tail at 0.60 V, at 0.665..0.735 V supply.
* Self-biased: a designed resistor sets the bias current.
.subckt mdll_cmp inp inn out vdd vss
Rb vdd nb {300k*rspread} $ bias: (vdd - Vgs)/R, about 1.3 uA at tt
Nbd nb nb vss vss nmos_rvt l=40n nfin=8 $ bias diode, 2x Lmin for the mirrors' output resistance
Ncb vss nb vss vss nmos_rvt l=40n nfin=16 $ bias decoupling gate cap: holds nb when the tail node jumps at a decision
Nt tail nb vss vss nmos_rvt l=40n nfin=36 $ tail 4.5:1 of the bias, about 6 uA: 9 units a side against 1 per steering sink
Nn1 d1 inp tail vss nmos_lvt l=20n nfin=48 $ input pair: 48 fins, sigma 2.9 mV each; lvt keeps the tail in saturation at 0.30 V
Nn2 o1 inn tail vss nmos_lvt l=20n nfin=48
Np3 d1 d1 vdd vdd pmos_slvt l=40n nfin=40 $ mirror diode: slvt keeps d1 above the tail at 0.60 V; 40 fins, 2x Lmin against DIBL offset
Np4 o1 d1 vdd vdd pmos_slvt l=40n nfin=40 $ mirror output: o1 rises when inp > inn
* hysteresis: ih = itail/18 from the winning side; each side has its own sink
* and switch, so no switch sees its drain-source voltage change sign (with
* one shared sink it did, and ngspice lost its step at every decision)
Nk1 h1 nb vss vss nmos_rvt l=180n nfin=8 $ ih sink, about 1/9 of one side's current (8 fins at 4.5x L: a quarter of the diode's current a fin); 8 fins keep its mismatch, and so the width's spread, down
Nk2 h2 nb vss vss nmos_rvt l=180n nfin=8
Nh1 d1 out h1 vss nmos_rvt l=20n nfin=2 $ switch: ih from d1 while out is high (holds it high)
Nh2 o1 outb h2 vss nmos_rvt l=20n nfin=2 $ switch: ih from o1 while out is low (holds it low)
Np5 o2 o1 vdd vdd pmos_slvt l=40n nfin=20 $ second stage: 1/2 of the mirror diode, so it balances at o1 = d1
Nn6 o2 nb vss vss nmos_rvt l=40n nfin=9 $ its load: 9/8 of the bias, the diode's current / 2
Ni1p out o2 vdd vdd pmos_rvt l=20n nfin=2 $ output inverter: out = !o2, 2 fins for the synchroniser input and wire
Ni1n out o2 vss vss nmos_rvt l=20n nfin=2
Ni2p outb out vdd vdd pmos_rvt l=20n nfin=1 $ complement for the hysteresis steering
Ni2n outb out vss vss nmos_rvt l=20n nfin=1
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
