T_fix deck: ring period against converter current at codes 0 and 62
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
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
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
  destroy all
end
.endc
.end
