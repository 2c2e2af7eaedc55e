Lamtic jitter bench ISF deck: the free ring at 4 GHz with charge kicks on its stage outputs
.include header.spice
.include cells.spice
.include drivers.spice
Vdd vdd 0 {vdd}

* vc on the loop filter, set through 1 Mohm from the bench, pump parked as the converter's load
Vset vset 0 {vc}
Rset vset vc 1meg
Cf vc 0 {cf}
Xv vc vbp vbn ib vdd 0 mdll_v2i
Xcp 0 vdd 0 vdd vc ib vdd 0 mdll_cp

* ring free-running through the mux (sel low)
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

* static line code through real drivers
Xcode a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 codeword k={code}

* core loads: divider parked, detector disabled, output buffer into 20 fF
Vhold hold_in 0 {vdd}
Xhold hold_in hold vdd 0 linedrv
Vpden pden_in 0 0
Xpden pden_in pd_en vdd 0 linedrv
Xdiv fb x ref hold dsel dselb tc fbi vdd 0 mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f

* charge kicks, written by the bench (all zero in the reference run, so both runs share
* their breakpoints)
.include jitter_kicks.spice

.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
.include jitter_isf_run.spice
.end
