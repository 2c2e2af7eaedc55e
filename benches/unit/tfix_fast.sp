tfix_fast: T_fix of the ring with a faster mux and cell input stage, beside the product ring
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* bench drivers
.include drivers.spice

* ladder: vc in five levels from vl to vh, 6 ns each after 16 ns for the converter to
* start; the 200 ps ramps between levels keep the run from stopping at their corners
Vp0 p0_in 0 0
Xp0 p0_in pre0 vdd 0 linedrv
Vp1 p1_in 0 0
Xp1 p1_in pre1 vdd 0 linedrv
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Vstep step 0 pwl(0 0 22.0013n 0 22.2013n 0.25 28.0013n 0.25 28.2013n 0.5 34.0013n 0.5 34.2013n 0.75 40.0013n 0.75 40.2013n 1)
Bvc vc 0 V = v(vl) + (v(vh) - v(vl))*v(step)

* converter (its supply current sensed) and ring, free-running through the mux (sel low)
Vsense vdd vdd_v2i 0
Xv vc vbp vbn ib vdd_v2i 0 mdll_v2i
Vib ib 0 0.3
Vref ref_in 0 0
Xref ref_in ref vdd 0 linedrv n1=4 n2=16
Vsel sel_in 0 0
Xsel sel_in sel vdd 0 linedrv
Vselb selb_in 0 {vdd}
Xselb selb_in selb vdd 0 linedrv
Xm fb ref sel selb x vdd 0 mdll_injmux
X1 x y vbp vbn vdd 0 mdll_csinv
X2 y fb vbp vbn vdd 0 mdll_csinv
Xba y a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd 0 mdll_capbank
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 mdll_capbank cap=3

* loads of the core: divider parked, detector disabled, output buffer into 20 fF
Vhold hold_in 0 {vdd}
Xhold hold_in hold vdd 0 linedrv
Vpden pden_in 0 0
Xpden pden_in pd_en vdd 0 linedrv
Xdiv fb x ref hold dsel dselb tc fbi vdd 0 mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f

* code bits: A = ceil(k/2) on cell 1, B = floor(k/2) on cell 2
Va0 a0_in 0 0
Xa0 a0_in a0 a0b vdd 0 linebit
Va1 a1_in 0 0
Xa1 a1_in a1 a1b vdd 0 linebit
Va2 a2_in 0 0
Xa2 a2_in a2 a2b vdd 0 linebit
Va3 a3_in 0 0
Xa3 a3_in a3 a3b vdd 0 linebit
Va4 a4_in 0 0
Xa4 a4_in a4 a4b vdd 0 linebit
Vb0 b0_in 0 0
Xb0 b0_in b0 b0b vdd 0 linebit
Vb1 b1_in 0 0
Xb1 b1_in b1 b1b vdd 0 linebit
Vb2 b2_in 0 0
Xb2 b2_in b2 b2b vdd 0 linebit
Vb3 b3_in 0 0
Xb3 b3_in b3 b3b vdd 0 linebit
Vb4 b4_in 0 0
Xb4 b4_in b4 b4b vdd 0 linebit

* The fit T = T_fix + A/i takes i as the converter's supply current, which is
* proportional to the cell current; T_fix/T is printed at vh.

* the same ring on copies of the mux and cells with faster input stages
Vsensef vdd vdd_v2i_f 0
Xvf vc vbp_f vbn_f ib_f vdd_v2i_f 0 mdll_v2i
Vibf ib_f 0 0.3
Xmf fb_f ref sel selb x_f vdd 0 fast_injmux
X1f x_f y_f vbp_f vbn_f vdd 0 fast_csinv
X2f y_f fb_f vbp_f vbn_f vdd 0 fast_csinv
Xbaf y_f a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd 0 mdll_capbank
Xbbf fb_f b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 mdll_capbank cap=3
Xdivf fb_f x_f ref hold dsel_f dselb_f tc_f fbi_f vdd 0 mdll_div16
Xpfdf ref fb_f sel pd_en up_f upb_f dn_f dnb_f vdd 0 mdll_pfd
Xobf fb_f ck_out_f vdd 0 mdll_outbuf
Cloadf ck_out_f 0 20f

* injection mux, stacks at 16 fins in place of 12
.subckt fast_injmux fb ref sel selb x vdd vss
Nfpe x sel pf vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nfpd pf fb vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nfne x selb nf vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nfnd nf fb vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nrpe x selb pr vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nrpd pr ref vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nrne x sel nr vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nrnd nr ref vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Cw1 fb 0 {cwire}
Cw2 ref 0 {cwire}
Cw3 sel 0 {cwire}
Cw4 selb 0 {cwire}
Cw5 x 0 {cwire}
Cw6 pf 0 {cwire}
Cw7 nf 0 {cwire}
Cw8 pr 0 {cwire}
Cw9 nr 0 {cwire}
.ends fast_injmux

* cell, input inverter slvt at 12 + 12 fins in place of lvt at 8 + 8
.subckt fast_csinv in out vbp vbn vdd vss
Nip ni in vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nin ni in vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Npw sp ni vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u
Nps out vbp sp vdd pmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u
Nns out vbn sn vss nmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u
Nnw sn ni vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 vbp 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 sp 0 {cwire}
Cw6 sn 0 {cwire}
Cw7 ni 0 {cwire}
.ends fast_csinv

.ic v(x)={vdd} v(y)=0 v(fb)={vdd} v(x_f)={vdd} v(y_f)=0 v(fb_f)={vdd}
.control
option method=trap rshunt=1e10
let vsup = @vdd[dc]
let thr = vsup/2
foreach k 0 62
  let kk = $k
  let a = ceil(kk/2)
  let b = floor(kk/2)
  let abit = floor(a/1) - 2*floor(a/2)
  let bbit = floor(b/1) - 2*floor(b/2)
  alter @va0[dc] = abit*vsup
  alter @vb0[dc] = bbit*vsup
  let abit = floor(a/2) - 2*floor(a/4)
  let bbit = floor(b/2) - 2*floor(b/4)
  alter @va1[dc] = abit*vsup
  alter @vb1[dc] = bbit*vsup
  let abit = floor(a/4) - 2*floor(a/8)
  let bbit = floor(b/4) - 2*floor(b/8)
  alter @va2[dc] = abit*vsup
  alter @vb2[dc] = bbit*vsup
  let abit = floor(a/8) - 2*floor(a/16)
  let bbit = floor(b/8) - 2*floor(b/16)
  alter @va3[dc] = abit*vsup
  alter @vb3[dc] = bbit*vsup
  let abit = floor(a/16) - 2*floor(a/32)
  let bbit = floor(b/16) - 2*floor(b/32)
  alter @va4[dc] = abit*vsup
  alter @vb4[dc] = bbit*vsup
  tran 4p 46n uic

  * period and converter current at each level, then the least-squares fit
  let tper = vector(5)
  let ival = vector(5)
  let n = 0
  while n lt 5
    let td = n*6n + 20n
    let tm = n*6n + 22n
    meas tran t1 when v(fb)=$&thr rise=1 td=$&td
    meas tran t2 when v(fb)=$&thr rise=5 td=$&td
    meas tran isup avg i(vsense) from=$&td to=$&tm
    let tper[n] = (t2-t1)/4*1e12
    let ival[n] = abs(isup)*1e6
    let tp = tper[n]
    let iv = ival[n]
    let idx = kk*10 + n
    echo "t_ps_$&idx = $&tp"
    echo "i_ua_$&idx = $&iv"
    let n = n + 1
  end
  let xv = 1/ival
  let xm = mean(xv)
  let ym = mean(tper)
  let slope = mean((xv - xm)*(tper - ym))/mean((xv - xm)*(xv - xm))
  let tfix = ym - slope*xm
  let ratio = tfix/tper[4]
  echo "tfix_ps_k$&kk = $&tfix"
  echo "tfix_over_t_vh_k$&kk = $&ratio"
  foreach lev 0 4
    let td = $lev*6n + 20n
    meas tran r1 when v(fb)=$&thr rise=2 td=$&td
    meas tran f1 when v(fb)=$&thr fall=1 td=$&r1
    meas tran r2 when v(fb)=$&thr rise=3 td=$&td
    let duty = (f1 - r1)/(r2 - r1)*100
    let idx = kk*10 + $lev
    echo "duty_fb_pct_$&idx = $&duty"
  end
  * period and converter current at each level, then the least-squares fit
  let tper = vector(5)
  let ival = vector(5)
  let n = 0
  while n lt 5
    let td = n*6n + 20n
    let tm = n*6n + 22n
    meas tran t1 when v(fb_f)=$&thr rise=1 td=$&td
    meas tran t2 when v(fb_f)=$&thr rise=5 td=$&td
    meas tran isup avg i(vsensef) from=$&td to=$&tm
    let tper[n] = (t2-t1)/4*1e12
    let ival[n] = abs(isup)*1e6
    let tp = tper[n]
    let iv = ival[n]
    let idx = kk*10 + n
    echo "fast_t_ps_$&idx = $&tp"
    echo "fast_i_ua_$&idx = $&iv"
    let n = n + 1
  end
  let xv = 1/ival
  let xm = mean(xv)
  let ym = mean(tper)
  let slope = mean((xv - xm)*(tper - ym))/mean((xv - xm)*(xv - xm))
  let tfix = ym - slope*xm
  let ratio = tfix/tper[4]
  echo "fast_tfix_ps_k$&kk = $&tfix"
  echo "fast_tfix_over_t_vh_k$&kk = $&ratio"
  foreach lev 0 4
    let td = $lev*6n + 20n
    meas tran r1 when v(fb_f)=$&thr rise=2 td=$&td
    meas tran f1 when v(fb_f)=$&thr fall=1 td=$&r1
    meas tran r2 when v(fb_f)=$&thr rise=3 td=$&td
    let duty = (f1 - r1)/(r2 - r1)*100
    let idx = kk*10 + $lev
    echo "fast_duty_fb_pct_$&idx = $&duty"
  end
  destroy all
end
.endc
.end
