* line bench, ring part: open-loop ring with converter at fixed vc, every line code
* k = 0..62 at the window's low edge, middle and high edge (vlo, vmid, vhi, set
* by the bench script from the comparators' trip points). Prints f_<k>_<edge>.
.include header.spice
.include cells.spice
* vlo, vmid, vhi come from the bench script (header.spice)
Vdd vdd 0 {vdd}
* vc steps through the three edges, 5.6 ns each: 0.8 ns to settle (the converter takes
* well under 0.5 ns), then six periods measured, which fit in the level down to
* 1.46 GHz; a measurement that runs past its level is counted (segments_overrun)
* and the bench script then fails rather than print a mixed figure.
* The stop time and the source's corners are kept off the 4 ps grid: a run with
* a breakpoint exactly on it can abort there ("timestep too small", doc/notes)
Vvc vc 0 pwl(0 {vlo} 5.6013n {vlo} 5.6113n {vmid} 11.2013n {vmid} 11.2113n {vhi})
Vref ref 0 0
Vsel sel 0 0
Vselb selb 0 {vdd}
* the ring free-runs through the mux (sel low), loaded as in the core: the
* divider (parked by hold) on fb and x, the detector (disabled) and the output
* buffer (20 fF) on fb
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3
Xm fb ref sel selb x vdd 0 mdll_injmux
X1 x y vbp vbn vdd 0 mdll_csinv
X2 y fb vbp vbn vdd 0 mdll_csinv
Xba y a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd 0 mdll_capbank
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 mdll_capbank
Vhold hold 0 {vdd}
Vpden pd_en 0 0
Xdiv fb x ref hold dsel dselb tc vdd 0 mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f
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
* the code reaches the banks through the bit sources; `alter` changes them
* between runs without re-reading the netlist
let vsup = @vdd[dc]
let overrun = 0
let k = 0
while k le 62
  let a = ceil(k/2)
  let b = floor(k/2)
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
  tran 4p 16.7937n uic
  let thr = vsup/2
  meas tran t1 when v(fb)=$&thr rise=1 td=0.8n
  meas tran t2 when v(fb)=$&thr rise=7 td=0.8n
  meas tran t3 when v(fb)=$&thr rise=1 td=6.4n
  meas tran t4 when v(fb)=$&thr rise=7 td=6.4n
  meas tran t5 when v(fb)=$&thr rise=1 td=12.0n
  meas tran t6 when v(fb)=$&thr rise=7 td=12.0n
  let flo = 6/(t2-t1)/1e9
  let fmid = 6/(t4-t3)/1e9
  let fhi = 6/(t6-t5)/1e9
  echo "f_lo_$&k = $&flo"
  echo "f_mid_$&k = $&fmid"
  echo "f_hi_$&k = $&fhi"
  if t2 gt 5.6013n
    let overrun = overrun + 1
  end
  if t4 gt 11.2013n
    let overrun = overrun + 1
  end
  destroy all
  let k = k + 1
end
echo "segments_overrun = $&overrun"
.endc
.end
