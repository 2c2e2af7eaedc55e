line bench mismatch deck: selected line codes at one preset tap, one seed
.param level=0
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* vt mismatch sigma of one fin (V); each device gets sigma_vt/sqrt(nfin)
Vsigma psigma 0 0.02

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

* code bits, one code a slot, and the converter's start state, written per run
.include line_mc_codes.spice

* The ring's DC point fails at -40 C with some seeds, so every run starts from
* zero (uic) with the ring set and the converter in its nominal settled state,
* which the include above sets.
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}

* mismatch draw, transient and the slots' measurements, written per run
.include line_mc_control.spice
.end
