cp_limits: detector and pump at the edges of their use, charge per reference cycle
* The same stimulus as pfd_cp (ref 250 MHz, fb 4 GHz, sel around the compared
* edges, vc held by a source). Three checks:
*   ib = 0: the pump must move no charge whatever the detector says
*     (q_fc_ib0_p20, q_fc_ib0_m20, leak_na_ib0);
*   vc = 0.1 V, ib = 2 uA (the converter's floor): up must still charge vc, so
*     a loop that fell out of the window can climb back (q_fc_v010_p20 > 0);
*   en low with the detector fed edges: no charge (q_fc_en0).
.include header.spice
.include cells.spice
.option method=trap
.param eps=0 vcv=0.43 enon=1 ibv=19u
.param tr0=2n tref=4n tedge=20p
vs vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fb 0 pulse(0 {vdd} {tr0+eps*1p} {tedge} {tedge} {125p-tedge} 250p)
vsel sel 0 pulse(0 {vdd} {tr0+eps*1p-100p} {tedge} {tedge} {max(0,eps)*1p-eps*1p+160p-tedge} {tref})
ven en 0 pwl(0 0 1n 0 1.02n {vdd*enon})
iib vdd ib {ibv}
X1 ref fb sel en up upb dn dnb vdd 0 mdll_pfd
X2 up upb dn dnb vc ib vdd 0 mdll_cp
Cf vc 0 {1.5p*cspread}
vvc vc 0 {vcv}
.control
* ---- ib = 0
alterparam ibv = 1n
alterparam vcv = 0.43
reset
op
let lk = i(vvc)*1e9
echo leak_na_ib0 = $&lk
destroy all
set elist = ( 20 -20 )
set etags = ( p20 m20 )
let k = 1
while k <= 2
  set ee = $elist[$&k]
  set tg = $etags[$&k]
  alterparam eps = $ee
  reset
  tran 0.5p 13.6n 0 0.5p
  unlet qq
  meas tran qq integ i(vvc) from=9.6n to=13.6n
  let qf = qq*1e15
  echo q_fc_ib0_$tg = $&qf
  destroy all
  let k = k + 1
end
* ---- vc = 0.1 V at the converter's floor current
alterparam ibv = 2u
alterparam vcv = 0.1
alterparam eps = 20
reset
tran 0.5p 13.6n 0 0.5p
unlet qq
meas tran qq integ i(vvc) from=9.6n to=13.6n
let qf = qq*1e15
echo q_fc_v010_p20 = $&qf
destroy all
* ---- en low, edges present
alterparam ibv = 19u
alterparam vcv = 0.43
alterparam enon = 0
reset
tran 0.5p 13.6n 0 0.5p
unlet qq
meas tran qq integ i(vvc) from=9.6n to=13.6n
let qf = qq*1e15
echo q_fc_en0 = $&qf
.endc
.end
