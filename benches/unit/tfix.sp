* T_fix deck (design aid, not a row): the open-loop ring of the line bench at codes
* k = 0 and 62, vc stepped over six levels; prints each level's period and the
* converter's current, so that T = T_fix + A/i can be fitted (review DR-8: the
* part of the period that no current controls).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* source corners kept off the 4 ps grid (doc/notes)
Vvc vc 0 pwl(0 0.30 4.4013n 0.30 4.4113n 0.35 8.8013n 0.35 8.8113n 0.40 13.2013n 0.40 13.2113n 0.45 17.6013n 0.45 17.6113n 0.50 22.0013n 0.50 22.0113n 0.546)
Vref ref 0 0
* rspread read back through a source, for the converter's current
Vrs rs 0 {rspread}
Vsel sel 0 0
Vselb selb 0 {vdd}
* the ring free-runs through the mux (sel low); its load on fb is the divider's
* and the pfd's inputs in the loop, left out here
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3
Xm fb ref sel selb x vdd 0 mdll_injmux
X1 x y vbp vbn vdd 0 mdll_csinv
X2 y fb vbp vbn vdd 0 mdll_csinv
Xba y a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd 0 mdll_capbank
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 mdll_capbank
* line code k over the banks: A = ceil(k/2) on cell 1, B = floor(k/2) on cell 2,
* set bit by bit in the control block below
.param a=0 b=0
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)
* the code bits are ideal sources behind 1 kohm, as a gate's output is;
* straight onto the gates they made ngspice lose its step at some
* breakpoints (doc/notes)
Va0 a0_drv 0 {a0*vdd}
Ra0 a0_drv a0 1k
Va1 a1_drv 0 {a1*vdd}
Ra1 a1_drv a1 1k
Va2 a2_drv 0 {a2*vdd}
Ra2 a2_drv a2 1k
Va3 a3_drv 0 {a3*vdd}
Ra3 a3_drv a3 1k
Va4 a4_drv 0 {a4*vdd}
Ra4 a4_drv a4 1k
Va0b a0b_drv 0 {(1-a0)*vdd}
Ra0b a0b_drv a0b 1k
Va1b a1b_drv 0 {(1-a1)*vdd}
Ra1b a1b_drv a1b 1k
Va2b a2b_drv 0 {(1-a2)*vdd}
Ra2b a2b_drv a2b 1k
Va3b a3b_drv 0 {(1-a3)*vdd}
Ra3b a3b_drv a3b 1k
Va4b a4b_drv 0 {(1-a4)*vdd}
Ra4b a4b_drv a4b 1k
Vb0 b0_drv 0 {b0*vdd}
Rb0 b0_drv b0 1k
Vb1 b1_drv 0 {b1*vdd}
Rb1 b1_drv b1 1k
Vb2 b2_drv 0 {b2*vdd}
Rb2 b2_drv b2 1k
Vb3 b3_drv 0 {b3*vdd}
Rb3 b3_drv b3 1k
Vb4 b4_drv 0 {b4*vdd}
Rb4 b4_drv b4 1k
Vb0b b0b_drv 0 {(1-b0)*vdd}
Rb0b b0b_drv b0b 1k
Vb1b b1b_drv 0 {(1-b1)*vdd}
Rb1b b1b_drv b1b 1k
Vb2b b2b_drv 0 {(1-b2)*vdd}
Rb2b b2b_drv b2b 1k
Vb3b b3b_drv 0 {(1-b3)*vdd}
Rb3b b3b_drv b3b 1k
Vb4b b4b_drv 0 {(1-b4)*vdd}
Rb4b b4b_drv b4b 1k
* start the ring from a defined state; the DC point of a ring does not always
* converge on the ASAP7 cards (seen at -40 C), so the transient skips it (uic)
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
.control
option method=trap rshunt=1e10
let vsup = @vdd[dc]
foreach k 0 62
  let kk = $k
  let a = ceil(kk/2)
  let b = floor(kk/2)
  let abit = floor(a/1) - 2*floor(a/2)
  let bbit = floor(b/1) - 2*floor(b/2)
  alter @va0[dc] = abit*vsup
  alter @va0b[dc] = (1-abit)*vsup
  alter @vb0[dc] = bbit*vsup
  alter @vb0b[dc] = (1-bbit)*vsup
  let abit = floor(a/2) - 2*floor(a/4)
  let bbit = floor(b/2) - 2*floor(b/4)
  alter @va1[dc] = abit*vsup
  alter @va1b[dc] = (1-abit)*vsup
  alter @vb1[dc] = bbit*vsup
  alter @vb1b[dc] = (1-bbit)*vsup
  let abit = floor(a/4) - 2*floor(a/8)
  let bbit = floor(b/4) - 2*floor(b/8)
  alter @va2[dc] = abit*vsup
  alter @va2b[dc] = (1-abit)*vsup
  alter @vb2[dc] = bbit*vsup
  alter @vb2b[dc] = (1-bbit)*vsup
  let abit = floor(a/8) - 2*floor(a/16)
  let bbit = floor(b/8) - 2*floor(b/16)
  alter @va3[dc] = abit*vsup
  alter @va3b[dc] = (1-abit)*vsup
  alter @vb3[dc] = bbit*vsup
  alter @vb3b[dc] = (1-bbit)*vsup
  let abit = floor(a/16) - 2*floor(a/32)
  let bbit = floor(b/16) - 2*floor(b/32)
  alter @va4[dc] = abit*vsup
  alter @va4b[dc] = (1-abit)*vsup
  alter @vb4[dc] = bbit*vsup
  alter @vb4b[dc] = (1-bbit)*vsup
  tran 4p 26.3937n uic
  let thr = vsup/2
  let n = 0
  while n lt 6
    let td = n*4.4n + 0.8n
    let tm = n*4.4n + 3.9n
    meas tran t1 when v(fb)=$&thr rise=1 td=$&td
    meas tran t2 when v(fb)=$&thr rise=6 td=$&td
    meas tran vsr find v(xv.sr) at=$&tm
    meas tran vbpv find v(vbp) at=$&tm
    let tper = (t2-t1)/5*1e12
    let icell = 1.5*(vsr/(800*@vrs[dc]) + vbpv/(22e3*@vrs[dc]))*1e6
    let idx = kk*10 + n
    echo "t_ps_$&idx = $&tper"
    echo "i_ua_$&idx = $&icell"
    let n = n + 1
  end
  destroy all
end
.endc
.end
