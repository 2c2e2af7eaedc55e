pfd_paths: detector input paths against the mux, sharp ref and slow fb
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vvc vc 0 {0.475*vdd}
Xv vc vbp vbn ib vdd 0 mdll_v2i
Nib ib ib 0 0 nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Vhi hi 0 {vdd}
Vlo lo 0 0
* ref: clock buffer
Vrs rs 0 pulse(0 {vdd} 1n 20p 20p 0.48n 1n)
Nr1p rm rs vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nr1n rm rs 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nr2p ref rm vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nr2n ref rm 0 0 nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
* fb: a ring cell, input from a clock buffer, loaded by bank B at 15
Vfs fs 0 pulse({vdd} 0 1.2n 20p 20p 0.48n 1n)
Nf1p fm fs vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nf1n fm fs 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nf2p fi fm vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nf2n fi fm 0 0 nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Xc2 fi fb vbp vbn vdd 0 mdll_csinv
Xbb fb hi hi hi hi lo lo lo lo lo hi vdd 0 mdll_capbank cap=3
* mux copies: ref injected, fb passed; each loaded by cell 1 and bank A at 16
Xm1 fb ref hi lo x1 vdd 0 mdll_injmux
Xl1 x1 y1 vbp vbn vdd 0 mdll_csinv
Xb1 y1 lo lo lo lo hi hi hi hi hi lo vdd 0 mdll_capbank
Xm2 fb ref lo hi x2 vdd 0 mdll_injmux
Xl2 x2 y2 vbp vbn vdd 0 mdll_csinv
Xb2 y2 lo lo lo lo hi hi hi hi hi lo vdd 0 mdll_capbank
* operating point at -40 C needs these nodes held
.ic v(fb)={vdd} v(x1)={vdd} v(x2)=0 v(y1)=0 v(y2)={vdd}
* the flip-flops' outputs are dynamic while their clocks are low: start them
* reset, and give every node 10 Gohm to ground for the operating point
.ic v(xp.su)={vdd} v(xp.sd)={vdd}
.options rshunt=1e10
* detector, sel and en high
Xp ref fb hi hi up upb dn dnb vdd 0 mdll_pfd
Cw1 rm 0 {cwire}
Cw2 fm 0 {cwire}
Cw3 fi 0 {cwire}
.control
set noaskquit
tran 0.2p 4n
let vh = @vdd[dc]/2
meas tran tx1 when v(x1)=vh fall=2
meas tran trg when v(xp.rg)=vh rise=2
meas tran tx2 when v(x2)=vh fall=2
meas tran tfg when v(xp.fg)=vh rise=2
meas tran tref when v(ref)=vh rise=2
meas tran tfb when v(fb)=vh rise=2
meas tran sr1 when v(ref)=0.2*vh*2 rise=2
meas tran sr2 when v(ref)=0.8*vh*2 rise=2
meas tran sf1 when v(fb)=0.2*vh*2 rise=2
meas tran sf2 when v(fb)=0.8*vh*2 rise=2
meas tran txr when v(xp.xr)=vh fall=2
meas tran txf when v(xp.xf)=vh fall=2
let rx = (txr - tx1)*1e12
let fx = (txf - tx2)*1e12
echo "pfd_replica_ref_after_x_ps = $&rx"
echo "pfd_replica_fb_after_x_ps = $&fx"
let dref = (trg - tx1)*1e12
let dfb = (tfg - tx2)*1e12
let skew = dref - dfb
let rr = (sr2-sr1)*1e12
let rf = (sf2-sf1)*1e12
let mr = (tx1 - tref)*1e12
let mf = (tx2 - tfb)*1e12
echo "pfd_ref_edge_ps = $&rr"
echo "pfd_fb_edge_ps = $&rf"
echo "pfd_mux_ref_ps = $&mr"
echo "pfd_mux_fb_ps = $&mf"
echo "pfd_gate_after_x_ref_ps = $&dref"
echo "pfd_gate_after_x_fb_ps = $&dfb"
echo "pfd_path_skew_ps = $&skew"
.endc
.end
