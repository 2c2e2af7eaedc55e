line bench ring deck: the line codes in turn at one preset tap
.param level=0 down=0 ncodes=63 tslot=1.8n tsettle=45n
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* bench drivers
.include drivers.spice

* ladder: vc at vl (level 0) or vh (level 1)
Vp0 p0_in 0 0
Xp0 p0_in pre0 vdd 0 linedrv
Vp1 p1_in 0 0
Xp1 p1_in pre1 vdd 0 linedrv
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Vlev lev 0 {level}
Bvc vc 0 V = v(vl) + (v(vh) - v(vl))*v(lev)

* converter and ring, free-running through the mux (sel low)
Xv vc vbp vbn ib vdd 0 mdll_v2i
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

* Code bits: one code a slot of tslot after tsettle, k = 0, 1, ... (down = 0) or
* k = 62, 61, ... (down = 1). A = ceil(k/2) and B = floor(k/2) count like a
* binary counter, so each bit is a square wave with 20 ps edges.
Va0 a0_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(2-1+down)*tslot-10p} 20p 20p {2*tslot-20p} {4*tslot})
Xa0 a0_in a0 a0b vdd 0 linebit
Vb0 b0_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(2-down)*tslot-10p} 20p 20p {2*tslot-20p} {4*tslot})
Xb0 b0_in b0 b0b vdd 0 linebit
Va1 a1_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(4-1+down)*tslot-10p} 20p 20p {4*tslot-20p} {8*tslot})
Xa1 a1_in a1 a1b vdd 0 linebit
Vb1 b1_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(4-down)*tslot-10p} 20p 20p {4*tslot-20p} {8*tslot})
Xb1 b1_in b1 b1b vdd 0 linebit
Va2 a2_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(8-1+down)*tslot-10p} 20p 20p {8*tslot-20p} {16*tslot})
Xa2 a2_in a2 a2b vdd 0 linebit
Vb2 b2_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(8-down)*tslot-10p} 20p 20p {8*tslot-20p} {16*tslot})
Xb2 b2_in b2 b2b vdd 0 linebit
Va3 a3_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(16-1+down)*tslot-10p} 20p 20p {16*tslot-20p} {32*tslot})
Xa3 a3_in a3 a3b vdd 0 linebit
Vb3 b3_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(16-down)*tslot-10p} 20p 20p {16*tslot-20p} {32*tslot})
Xb3 b3_in b3 b3b vdd 0 linebit
Va4 a4_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(32-1+down)*tslot-10p} 20p 20p {32*tslot-20p} {64*tslot})
Xa4 a4_in a4 a4b vdd 0 linebit
Vb4 b4_in 0 pulse({down*vdd} {(1-down)*vdd} {tsettle+(32-down)*tslot-10p} 20p 20p {32*tslot-20p} {64*tslot})
Xb4 b4_in b4 b4b vdd 0 linebit
Vdown pdown 0 {down}
Vncodes pncodes 0 {ncodes}
Vtslot ptslot 0 {tslot}
Vtsettle ptsettle 0 {tsettle}

* The ring's operating point does not always converge on the ASAP7 cards
* (seen at -40 C), so each run starts from a set state (uic).
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
.control
option method=trap rshunt=1e10
let vsup = @vdd[dc]
let thr = vsup/2
let down = @vdown[dc]
let ncodes = @vncodes[dc]
let tslot = @vtslot[dc]
let tsettle = @vtsettle[dc]
let tstop = tsettle + ncodes*tslot + 13p
tran 4p $&tstop uic

* two periods a slot, from 0.4 ns after the code changed
* (1.8 ns slots hold them down to 2.14 GHz; a longer one is an overrun)
let s = 0
while s lt ncodes
  let k = s + down*(62 - 2*s)
  let t0 = tsettle + s*tslot + 0.4n
  let tend = tsettle + (s + 1)*tslot
  meas tran ta when v(fb)=$&thr rise=1 td=$&t0
  meas tran tb when v(fb)=$&thr rise=3 td=$&t0
  let f = 2/(tb - ta)/1e9
  let ov = tb gt tend
  echo "f_$&k = $&f"
  echo "overrun_$&k = $&ov"
  let s = s + 1
end
meas tran vtap find v(vc) at=$&tsettle
echo "vc_tap = $&vtap"
.endc
.end
