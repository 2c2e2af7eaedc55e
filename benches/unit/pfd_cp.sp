pfd_cp: detector and pump into a held vc, charge per reference cycle against phase offset
* The pump drives an ideal source vvc that holds vc (the 1.5 pF filter sits
* across it too); the figure is the charge into vc over one reference period,
* after two settling periods. e = t(fb rise) - t(ref rise): e > 0 means the
* ring is late, so up must win (positive charge). ib is an ideal 19 uA,
* mid-window. ref 250 MHz; fb a 4 GHz clock whose edge at ref + e is the one
* that sel selects; sel rises after the fb fall before that edge and falls
* 60 ps after the later of the two edges (injection timing of the architecture).
* icp_up = dq/de for e > 0 (from +5 to +20 ps), icp_dn = -dq/de for e < 0;
* leak: DC current into vc with en low (positive charges vc up);
* pfd_skew_ps: the e at which the net charge is zero (mid-window, from the
* sweep; at the window edges from q(0) and the mean slope).
.include header.spice
.include cells.spice
.option method=trap
.param eps=0 vcv=0.43 enon=1
.param tr0=2n tref=4n tedge=20p
vs vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fb 0 pulse(0 {vdd} {tr0+eps*1p} {tedge} {tedge} {125p-tedge} 250p)
vsel sel 0 pulse(0 {vdd} {tr0+eps*1p-100p} {tedge} {tedge} {max(0,eps)*1p-eps*1p+160p-tedge} {tref})
ven en 0 pwl(0 0 1n 0 1.02n {vdd*enon})
iib vdd ib 19u
X1 ref fb sel en up upb dn dnb vdd 0 mdll_pfd
X2 up upb dn dnb vc ib vdd 0 mdll_cp
Cf vc 0 {1.5p*cspread} $ the loop filter, held by the source below
vvc vc 0 {vcv}
.control
* ---- leakage with en low, three vc
set vlist = ( 0.32 0.43 0.55 )
set vtags = ( v032 v043 v055 )
alterparam enon = 0
let j = 1
while j <= 3
  set vv = $vlist[$&j]
  set vt = $vtags[$&j]
  alterparam vcv = $vv
  reset
  op
  let lk = i(vvc)*1e9
  echo leak_na_$vt = $&lk
  destroy all
  let j = j + 1
end
alterparam enon = 1
* ---- charge against phase offset: full sweep at mid-window
set elist = ( -20 -5 -2 -1 0 1 2 5 20 )
set etags = ( m20 m5 m2 m1 0 p1 p2 p5 p20 )
compose qv values 0 0 0 0 0 0 0 0 0
compose ev values 0 0 0 0 0 0 0 0 0
alterparam vcv = 0.43
let k = 1
while k <= 9
  set ee = $elist[$&k]
  set tg = $etags[$&k]
  alterparam eps = $ee
  reset
  tran 0.5p 13.6n 0 0.5p
  unlet qq
  meas tran qq integ i(vvc) from=9.6n to=13.6n
  let qf = qq*1e15
  echo q_fc_$tg = $&qf
  set qtmp = $&qf
  destroy all
  let qv[k-1] = $qtmp
  let ev[k-1] = $ee
  let k = k + 1
end
* zero crossing
let sk = 1e3
let k = 0
while k < 8
  let k1 = k + 1
  let qa = qv[k]
  let qb = qv[k1]
  let ea = ev[k]
  let eb = ev[k1]
  if qa le 0
    if qb gt 0
      let sk = ea + (eb-ea)*(0-qa)/(qb-qa)
    end
  end
  let k = k + 1
end
echo pfd_skew_ps = $&sk
let iu = (qv[8]-qv[7])/15*1e3
let id = (qv[1]-qv[0])/15*1e3
let mm = 200*(iu-id)/(iu+id)
echo icp_up_ua_v043 = $&iu
echo icp_dn_ua_v043 = $&id
echo icp_mismatch_pct_v043 = $&mm
* ---- currents at the window edges
set vlist = ( 0.32 0.55 )
set vtags = ( v032 v055 )
set elist = ( -20 -5 5 20 0 )
let j = 1
while j <= 2
  set vv = $vlist[$&j]
  set vt = $vtags[$&j]
  alterparam vcv = $vv
  compose q4 values 0 0 0 0 0
  let k = 1
  while k <= 5
    set ee = $elist[$&k]
    alterparam eps = $ee
    reset
    tran 0.5p 13.6n 0 0.5p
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
