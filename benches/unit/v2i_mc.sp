mdll_v2i mismatch bench: spread of the cells' current over 20 seeds
.param tap=0.35 group=0
.include header.spice
.include cells.spice
.option method=gear
Vdd vdd 0 {vdd}
Vtap ptap 0 {tap}
Vgroup pgroup 0 {group}
Vvc vc 0 {tap*vdd}
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib ibd 0
Nib ibd ibd 0 0 nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06

* two cells' starving devices and rail switches, drains held where a cell crosses
.subckt starve dp dn vbp vbn vdd vss
Npw sp vss vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u
Nps dp vbp sp vdd pmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u
Nns dn vbn sn vss nmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u
Nnw sn vdd vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u
.ends starve
X1 dp1 dn1 vbp vbn vdd 0 starve
X2 dp2 dn2 vbp vbn vdd 0 starve
Vp1 dp1 0 {vdd/2}
Vp2 dp2 0 {vdd/2}
Vn1 vdd dn1 {vdd/2}
Vn2 vdd dn2 {vdd/2}

.control
set noaskquit
save i(vp1) i(vp2) i(vn1) i(vn2) v(xv.s) v(vc)
let grp = @vgroup[dc]
let tapf = @vtap[dc]
* group 0: every device, 1: the converter's, 2: the cells'
let wconv = grp ne 2
let wcell = grp ne 1

* check the sample sigma on a known answer (0.016330; 0.014142 without n - 1)
define sdev(x) sqrt(mean((x - mean(x))^2)*length(x)/(length(x) - 1))
let known = vector(4)
let known[0] = 0.98
let known[1] = 1.00
let known[2] = 1.02
let known[3] = 1.00
let kerr = abs(sdev(known) - 0.0163299)
if kerr gt 1e-6
  echo "v2i_mc error: sample sigma of the known vector is wrong"
  quit
end

* nominal devices first; every run starts from zero, because at ff -40 C the
* operating point fails with some seeds
echo "v2i_mc: tap $&tapf vdd, group $&grp"
tran 20p 90n uic
meas tran p1 find i(vp1) at=90n
meas tran p2 find i(vp2) at=90n
meas tran n1 find i(vn1) at=90n
meas tran n2 find i(vn2) at=90n
meas tran ds find v(xv.s) at=90n
meas tran d0 find i(vp1) at=75n
let nom = 4/(1/p1 + 1/p2 + 1/n1 + 1/n2)
let drift = abs(d0/p1 - 1)*100
set nomstr = "$&nom"
echo "  nominal: cell current $&nom A, s $&ds V, drift over the last 15 ns $&drift %"
if drift gt 0.05
  echo "v2i_mc error: the nominal run has not settled in 90 ns"
  quit
end
setplot const
let rel = vector(20)
let offs = vector(20)

* draw each seed, read the cells' current
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  let g = sgauss(vector(21))
  alter @n.xv.nta[delvtrand] = g[0]*0.02/sqrt(@n.xv.nta[nfin])*wconv
  alter @n.xv.nia[delvtrand] = g[1]*0.02/sqrt(@n.xv.nia[nfin])*wconv
  alter @n.xv.nib[delvtrand] = g[2]*0.02/sqrt(@n.xv.nib[nfin])*wconv
  alter @n.xv.nla[delvtrand] = g[3]*0.02/sqrt(@n.xv.nla[nfin])*wconv
  alter @n.xv.nlo[delvtrand] = g[4]*0.02/sqrt(@n.xv.nlo[nfin])*wconv
  alter @n.xv.ncs[delvtrand] = g[5]*0.02/sqrt(@n.xv.ncs[nfin])*wconv
  alter @n.xv.npd[delvtrand] = g[6]*0.02/sqrt(@n.xv.npd[nfin])*wconv
  alter @n.xv.nps[delvtrand] = g[7]*0.02/sqrt(@n.xv.nps[nfin])*wconv
  alter @n.xv.npt[delvtrand] = g[8]*0.02/sqrt(@n.xv.npt[nfin])*wconv
  alter @n.xv.ntd[delvtrand] = g[9]*0.02/sqrt(@n.xv.ntd[nfin])*wconv
  alter @n.xv.npn[delvtrand] = g[10]*0.02/sqrt(@n.xv.npn[nfin])*wconv
  alter @n.xv.nnd[delvtrand] = g[11]*0.02/sqrt(@n.xv.nnd[nfin])*wconv
  alter @n.xv.npib[delvtrand] = g[12]*0.02/sqrt(@n.xv.npib[nfin])*wconv
  alter @n.x1.npw[delvtrand] = g[13]*0.02/sqrt(@n.x1.npw[nfin])*wcell
  alter @n.x1.nps[delvtrand] = g[14]*0.02/sqrt(@n.x1.nps[nfin])*wcell
  alter @n.x1.nns[delvtrand] = g[15]*0.02/sqrt(@n.x1.nns[nfin])*wcell
  alter @n.x1.nnw[delvtrand] = g[16]*0.02/sqrt(@n.x1.nnw[nfin])*wcell
  alter @n.x2.npw[delvtrand] = g[17]*0.02/sqrt(@n.x2.npw[nfin])*wcell
  alter @n.x2.nps[delvtrand] = g[18]*0.02/sqrt(@n.x2.nps[nfin])*wcell
  alter @n.x2.nns[delvtrand] = g[19]*0.02/sqrt(@n.x2.nns[nfin])*wcell
  alter @n.x2.nnw[delvtrand] = g[20]*0.02/sqrt(@n.x2.nnw[nfin])*wcell
  tran 20p 90n uic
  meas tran p1 find i(vp1) at=90n
  meas tran p2 find i(vp2) at=90n
  meas tran n1 find i(vn1) at=90n
  meas tran n2 find i(vn2) at=90n
  meas tran ds find v(xv.s) at=90n
  let tmp = 4/(1/p1 + 1/p2 + 1/n1 + 1/n2)/$nomstr
  set r = "$&tmp"
  let tmp = (ds - v(vc)[0])*1000
  set o = "$&tmp"
  destroy all
  setplot const
  let k = $seed - 1
  let rel[k] = $r
  let offs[k] = $o
  echo "  seed $seed: cell current $r of nominal, s - vc $o mV"
end

* mean, sample sigma and the worse side
let m = mean(rel)
let sd = sdev(rel)
let sigma_pct = sd/m*100
let lo = (m - 3*sd - 1)*100
let hi = (m + 3*sd - 1)*100
let wlo = (vecmin(rel) - 1)*100
let whi = (vecmax(rel) - 1)*100
let so = sdev(offs)
echo "v2i_mc_sigma_pct = $&sigma_pct"
echo "v2i_mc_low_pct = $&lo"
echo "v2i_mc_high_pct = $&hi"
echo "v2i_mc_worst_low_pct = $&wlo"
echo "v2i_mc_worst_high_pct = $&whi"
echo "v2i_mc_offset_sigma_mv = $&so"
.endc
.end
