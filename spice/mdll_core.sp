* mdll_core: the analog MDLL below the logic
.subckt mdll_core ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd vss
Xring ref sel selb a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_ring
Xdiv fb x ref hold sel selb tc fbi vdd vss mdll_div16
Xpfd ref fb sel pd_en up upb dn dnb vdd vss mdll_pfd
Xcp up upb dn dnb vc ib vdd vss mdll_cp
Xv2i vc vbp vbn ib vdd vss mdll_v2i
Xref pre0 pre1 vc vlc vl vm vh vhc vdd vss mdll_vref
Xclo vlc vc vc_lo vdd vss mdll_cmp $ vc_lo: vc below its own tap, under the preset vl
Xchi vc vhc vc_hi vdd vss mdll_cmp $ vc_hi: vc above its own tap, over the preset vh
Xld ref up dn sel fbi vbp vbn qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b early lock_err vdd vss mdll_lockdet
Xob fb ck_out vdd vss mdll_outbuf
Cf vc vss {1.65p*cspread} $ loop filter C_f: with icp = i/11.7 it sets the loop bandwidth, judged over corners, supplies, references and lock points by the model bench
Cw1 sel 0 {cwire}
Cw2 selb 0 {cwire}
Cw3 vbp 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 x 0 {cwire}
Cw6 fb 0 {cwire}
Cw27 fbi 0 {cwire}
Cw7 up 0 {cwire}
Cw8 upb 0 {cwire}
Cw9 dn 0 {cwire}
Cw10 dnb 0 {cwire}
Cw11 ib 0 {cwire}
Cw12 vl 0 {cwire}
Cw13 vm 0 {cwire}
Cw14 vh 0 {cwire}
Cw25 vlc 0 {cwire}
Cw26 vhc 0 {cwire}
Cw15 qa0 0 {cwire}
Cw16 qa1 0 {cwire}
Cw17 qa2 0 {cwire}
Cw18 qa3 0 {cwire}
Cw19 qa4 0 {cwire}
Cw20 qa0b 0 {cwire}
Cw21 qa1b 0 {cwire}
Cw22 qa2b 0 {cwire}
Cw23 qa3b 0 {cwire}
Cw24 qa4b 0 {cwire}
.ends mdll_core
