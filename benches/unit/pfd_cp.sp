pfd_cp: detector and pump into a held vc, charge per reference cycle against phase offset
.include header.spice
.include cells.spice
.option method=trap
.param eps=0 vcf=0.475 enon=1
.param tr0=2n tref=4n tedge=20p
vs vdd 0 {vdd}
* sources through inverter pairs: real edges and source impedance
vrefs refs 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fbs 0 pulse(0 {vdd} {tr0+eps*1p} {tedge} {tedge} {125p-tedge} 250p)
vsels sels 0 pulse(0 {vdd} {tr0+eps*1p-100p} {tedge} {tedge} {max(0,eps)*1p-eps*1p+160p-tedge} {tref})
vens ens 0 pwl(0 0 1n 0 1.02n {vdd*enon})
Nr1p refm refs vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nr1n refm refs 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nr2p ref refm vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nr2n ref refm 0 0 nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nf1p fbm fbs vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nf1n fbm fbs 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nf2p fb fbm vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nf2n fb fbm 0 0 nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ns1p selm sels vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns1n selm sels 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns2p sel selm vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ns2n sel selm 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ne1p enm ens vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne1n enm ens 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne2p en enm vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne2n en enm 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw1 refm 0 {cwire}
Cw2 fbm 0 {cwire}
Cw3 selm 0 {cwire}
Cw4 enm 0 {cwire}
* the converter at the same vc sets ib
Xv vc vbp vbn ib vdd 0 mdll_v2i
X1 ref fb sel en up upb dn dnb vdd 0 mdll_pfd
X2 up upb dn dnb vc ib vdd 0 mdll_cp
Cf vc 0 {1.6p*cspread}
vvc vc 0 {vcf*vdd}
.control
* ---- leakage with en low, at the window's taps
set flist = ( 0.30 0.35 0.475 0.60 0.65 )
set ftags = ( vlc vl vm vh vhc )
alterparam enon = 0
let j = 1
while j <= 5
  set vv = $flist[$&j]
  set vt = $ftags[$&j]
  alterparam vcf = $vv
  reset
  op
  let lk = i(vvc)*1e9
  echo leak_na_$vt = $&lk
  destroy all
  let j = j + 1
end
alterparam enon = 1
* ---- charge against phase offset at vl, vm, vh
set elist = ( -20 -5 5 20 0 )
let j = 2
while j <= 4
  set vv = $flist[$&j]
  set vt = $ftags[$&j]
  alterparam vcf = $vv
  compose q4 values 0 0 0 0 0
  let k = 1
  while k <= 5
    set ee = $elist[$&k]
    alterparam eps = $ee
    reset
    tran 1p 13.6n 0 1p
    unlet qq
    meas tran qq integ i(vvc) from=9.6n to=13.6n
    let qf = qq*1e15
    set qtmp = $&qf
    destroy all
    let q4[k-1] = $qtmp
    let k = k + 1
  end
  let iu = (q4[3]-q4[2])/15*1e3
  let id = (q4[1]-q4[0])/15*1e3
  let mm = 200*(iu-id)/(iu+id)
  let q0 = q4[4]
  let sk = -q0/(iu+id)*2e3
  echo icp_up_ua_$vt = $&iu
  echo icp_dn_ua_$vt = $&id
  echo icp_mismatch_pct_$vt = $&mm
  echo q_fc_0_$vt = $&q0
  echo pfd_skew_ps_$vt = $&sk
  let j = j + 1
end
.endc
.end
