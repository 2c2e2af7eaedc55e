Lamtic duty bench: ring and output buffer at the 4 GHz code and vc, with mismatch seeds
.include header.spice
.include cells.spice
.include drivers.spice
Vdd vdd 0 {vdd}

* vt mismatch sigma of one fin (V); each device gets sigma_vt/sqrt(nfin)
Vsigma psigma 0 0.02

* converter at the 4 GHz vc, pump parked as its load
Vvc vc 0 {vc}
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

* set the line code through real drivers
Xcode a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 codeword k={code}

* park the divider and the detector as loads on fb
Vhold hold_in 0 {vdd}
Xhold hold_in hold vdd 0 linedrv
Vpden pden_in 0 0
Xpden pden_in pd_en vdd 0 linedrv
Xdiv fb x ref hold dsel dselb tc fbi vdd 0 mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd

* output buffer into its 20 fF load
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f

* The converter starts from its operating point with the ring nodes set, which
* settles within a few ns; a start from 0 V would need tens of ns at some corners.
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}

* seed loop, written per run from the netlist's device list
.include duty_mc.spice
.end
