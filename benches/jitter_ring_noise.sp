Lamtic jitter bench ring noise deck: the ring held at one bias point of its cycle
.include header.spice
.include cells.spice
.include drivers.spice
Vdd vdd 0 {vdd}

* Bias held by noiseless sources at the cycle's values: the converter's own noise is
* counted in its own deck, not twice.
Vbp vbp 0 {vdd/2}
Vbn vbn 0 {vdd/2}

* stage outputs held through 0 V sense sources, each current read as a voltage
Vhx hx 0 dc {vdd/2} ac 1
Vsx x hx 0
Hx ox 0 Vsx 1
Vhy hy 0 dc {vdd/2} ac 1
Vsy y hy 0
Hy oy 0 Vsy 1
Vhfb hfb 0 dc {vdd/2} ac 1
Vsfb fb hfb 0
Hfb ofb 0 Vsfb 1

* ring (mux passing fb), banks and code as in the ISF deck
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
Xcode a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd 0 codeword k={code}

* core loads
Vhold hold_in 0 {vdd}
Xhold hold_in hold vdd 0 linedrv
Vpden pden_in 0 0
Xpden pden_in pd_en vdd 0 linedrv
Xdiv fb x ref hold dsel dselb tc fbi vdd 0 mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd 0 mdll_pfd
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f

* one noise analysis a node at each bias point, written by the bench
.include jitter_ring_points.spice
.end
