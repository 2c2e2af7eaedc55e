* Behavioural MDLL loop: the first closing of the loop, kept as the reference
.include header.spice
.include cells.spice
.include levels.spice
.param code=45
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)
Vdd vdd 0 {vdd}
* reference 250 MHz, rising at 4 ns + n*4 ns, edges about 20 ps: a smooth source,
* with no breakpoints, because an XSPICE event landing on a pulse source's
* breakpoint aborted the run ("timestep too small", see doc/notes); gate delays
* are kept off round values for the same reason
Bref ref 0 V = {vdd}*0.5*(1 + tanh(60*sin(2*pi*250e6*(time - 4n))))
* logic stand-in: hold and preset to vm until 6 ns (ref low), pd_en from 5 ns after the launch
Vhold hold 0 pwl(0 {vdd} 6.0013n {vdd} 6.0213n 0)
Vpre0 pre0 0 pwl(0 {vdd} 6.0013n {vdd} 6.0213n 0)
Vpre1 pre1 0 0
Vpden pd_en 0 pwl(0 0 10.0013n 0 10.0213n {vdd})
Va0 ca0 0 {a0*vdd}
Va1 ca1 0 {a1*vdd}
Va2 ca2 0 {a2*vdd}
Va3 ca3 0 {a3*vdd}
Va4 ca4 0 {a4*vdd}
Vb0 cb0 0 {b0*vdd}
Vb1 cb1 0 {b1*vdd}
Vb2 cb2 0 {b2*vdd}
Vb3 cb3 0 {b3*vdd}
Vb4 cb4 0 {b4*vdd}
* transistor blocks
Xring ref sel selb ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd 0 mdll_ring
Xv2i vc vbp vbn ib vdd 0 mdll_v2i
Xref pre0 pre1 vc vlc vl vm vh vhc vdd 0 mdll_vref
Cf vc 0 {1.5p*cspread}
.ic v(vc)={0.60*vdd}
* ---- shared XSPICE parts
.model ad adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1.1p fall_delay=1.1p)
.model da dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model tf d_tff(clk_delay=4.7p set_delay=4.7p reset_delay=4.7p rise_delay=4.7p fall_delay=4.7p)
.model ff d_dff(clk_delay=4.7p set_delay=4.7p reset_delay=4.7p rise_delay=4.7p fall_delay=4.7p)
.model and2 d_and(rise_delay=5.3p fall_delay=5.3p)
.model and3 d_and(rise_delay=10.3p fall_delay=10.3p)
.model and4 d_and(rise_delay=10.3p fall_delay=10.3p)
.model and5 d_and(rise_delay=5.3p fall_delay=5.3p)
.model inv d_inverter(rise_delay=5.3p fall_delay=5.3p)
.model or2 d_or(rise_delay=5.3p fall_delay=5.3p)
.model onemod d_pullup
.model zeromod d_pulldown
Aad [fb ref x hold pd_en] [dfb dref dx dhold den] ad
Aone one onemod
Azero zero zeromod
* Each block below is a behavioural section (*>B NAME ... *<B NAME) and its
* transistor block on lines starting "*T NAME "; benches/behav/swap.py writes
* the deck with a chosen set of blocks swapped.
*>B div16  divider, select and tc
Afbb dfb dfbb inv
Axb dx dxb inv
Ahb dhold dholdb inv
Aq0 one dfb zero dhold q0 q0b tf
Aq1 one q0b zero dhold q1 q1b tf
Aq2 one q1b zero dhold q2 q2b tf
Aq3 one q2b zero dhold q3 q3b tf
Adec [q0 q1 q2 q3 dfbb] dset0 and5
Aset [dset0 dhold] dset or2
Arst [dsel dfb dxb dholdb] drst and4
Asel zero zero dset drst dsel dselb ff
Atcc [dfb dsel] dtcc and2
Atc one dtcc zero dhold dtc dtcb tf
Adiv [dsel dselb dtc] [sel selb tc] da
*<B div16
*T div16 Xdiv fb x ref hold sel selb tc fbi vdd 0 mdll_div16
*T div16 Adiv [sel tc] [dsel dtc] ad
*>B pfd  detector: flops on the gated edges, reset 20 ps after both
Agr [dref dsel] dgr and2
Agf [dfb dsel] dgf and2
Aup one dgr zero drs dup dupb ff
Adn one dgf zero drs ddn ddnb ff
Aboth [dup ddn] dboth and3
Aenb den denb inv
Ars [dboth denb] drs or2
Apfd [dup dupb ddn ddnb] [up upb dn dnb] da
*<B pfd
*T pfd Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd
*>B cp  pump: icp = i(ib)/2 each way, as the transistor pump is to be
Vib ib 0 0.3
Bcp 0 vc I = 0.5*i(Vib)*(v(up) - v(dn))/{vdd}
*<B cp
*T cp Xcp up upb dn dnb vc ib vdd 0 mdll_cp
*>B lockdet  early sampler: sel.fb at ref's rise
Aed [dsel dfb] ded and2
Aearly ded dref zero zero dearly dearlyb ff
Ald [dearly] [early] da
*<B lockdet
*T lockdet Xld ref up dn sel fb vbp vbn qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b early lock_err vdd 0 mdll_lockdet
.control
option method=trap rshunt=1e10
tran 2p 400.0013n uic
let vsup = @vdd[dc]
let thr = vsup/2
meas tran vc_end find v(vc) at=400n
* timing error at the detector over the last 64 reference cycles
let nref = 64
let k = 0
let emax = 0
while k lt nref
  let tr = 400n - (nref - k)*4n - 0.5n
  meas tran tref when v(ref)=$&thr rise=1 td=$&tr
  let tw = tref - 0.125n
  meas tran tfb when v(fb)=$&thr rise=1 td=$&tw
  let e = abs(tfb - tref)
  if e gt emax
    let emax = e
  end
  let k = k + 1
end
let emax_ps = emax*1e12
echo "vc_settled = $&vc_end"
echo "err_max_ps = $&emax_ps"
wrdata loop_behav.txt v(vc) v(ref) v(fb) v(up) v(dn)
.endc
.end
