pfd_ring: detector input paths with fb from a free ring
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* set vc with --set vcf=FRACTION for a ring cycle near 250 ps
Vvc vc 0 {vcf*vdd}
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
* mux copies: ref injected, fb passed; each loaded by cell 1 and bank A at 16
Xm1 fb ref hi lo x1 vdd 0 mdll_injmux
Xl1 x1 y1 vbp vbn vdd 0 mdll_csinv
Xb1 y1 lo lo lo lo hi hi hi hi hi lo vdd 0 mdll_capbank
Xm2 fb ref lo hi x2 vdd 0 mdll_injmux
Xl2 x2 y2 vbp vbn vdd 0 mdll_csinv
Xb2 y2 lo lo lo lo hi hi hi hi hi lo vdd 0 mdll_capbank
* fb from a free ring at code 40 (A = B = 20) through its own mux, sel low
Xmr fb lo lo hi xring vdd 0 mdll_injmux
X1r xring yring vbp vbn vdd 0 mdll_csinv
X2r yring fb vbp vbn vdd 0 mdll_csinv
Xbar yring lo lo hi lo hi hi hi lo hi lo vdd 0 mdll_capbank
Xbbr fb lo lo hi lo hi hi hi lo hi lo vdd 0 mdll_capbank cap=3
.ic v(xring)={vdd} v(yring)=0
* hold these nodes for the operating point at -40 C
.ic v(fb)={vdd} v(x1)={vdd} v(x2)=0 v(y1)=0 v(y2)={vdd}
* the flip-flops' outputs are dynamic while their clocks are low: start them
* reset, and give every node 10 Gohm to ground for the operating point
.ic v(xp.su)={vdd} v(xp.sd)={vdd}
.options rshunt=1e10
* detector, sel and en high
Xp ref fb hi hi up upb dn dnb vdd 0 mdll_pfd
Cw1 rm 0 {cwire}
.control
set noaskquit
tran 0.2p 6n

* read one edge of each path after the ring has run 3 ns
let vh = @vdd[dc]/2
meas tran tx1 when v(x1)=vh fall=1 td=3n
meas tran trg when v(xp.rg)=vh rise=1 td=$&tx1
meas tran tx2 when v(x2)=vh fall=1 td=3n
meas tran tfg when v(xp.fg)=vh rise=1 td=$&tx2
meas tran tf1 when v(fb)=vh rise=1 td=3n
meas tran tf2 when v(fb)=vh rise=5 td=3n
meas tran sf1 when v(fb)=0.2*vh*2 rise=1 td=3n
meas tran sf2 when v(fb)=0.8*vh*2 rise=1 td=$&sf1

* print the ring cycle, fb edge and the skew
let dref = (trg - tx1)*1e12
let dfb = (tfg - tx2)*1e12
let skew = dref - dfb
let rf = (sf2-sf1)*1e12
let per = (tf2-tf1)/4*1e12
echo "ring_cycle_ps = $&per"
echo "pfd_fb_edge_ps = $&rf"
echo "pfd_gate_after_x_ref_ps = $&dref"
echo "pfd_gate_after_x_fb_ps = $&dfb"
echo "pfd_path_skew_ps = $&skew"
.endc
.end
