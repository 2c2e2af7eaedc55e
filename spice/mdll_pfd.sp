* mdll_pfd: phase-frequency detector with pulse reshaper, static CMOS.
* ref and fb pass through identical AND gates enabled by sel, so only the
* replaced edge is compared. Each gated rising edge becomes a short pulse
* (the gate AND its own inverted, delayed copy, built into the pull-down
* stack of the latch node) that sets a static up or dn latch. When both are
* set, the reset (NAND, NAND with en, inverter, latch pull-up) clears them;
* its loop delay holds both on for about 38 ps at tt, well past the pump's
* switching time (about 10 ps), so there is no dead zone.
* Static latches rather than TSPC flops with D = 1: a dynamic node would have
* to hold its state for a whole reference period (up to 5 ns), which leakage
* at 125 C does not allow, and the gated inputs stay high until sel falls, so
* a level-set latch needs the pulse anyway.
* en low holds the reset: up and dn low, state cleared.
* The latch node is buffered once (q = state); upb and dnb, which drive the
* pump's vc switches, come from q through an always-on transmission gate and
* an inverter, up and dn (the dump switches) through two inverters; the two
* paths have the same delay, and the two halves are identical. The pump's
* four switches are alike (PMOS, 4 fins), so the two halves also see the
* same loads: up to dn at e = 0 within 0.1 ps at tt.
.subckt mdll_pfd ref fb sel en up upb dn dnb vdd vss
* ---- reference half
Nrn1 rna ref rx vss nmos_rvt l=20n nfin=2 $ NAND(ref, sel): data input next to the output, as in the fb half
Nrn2 rx sel vss vss nmos_rvt l=20n nfin=2 $ enable device
Nrxu rx sel vdd vdd pmos_rvt l=20n nfin=1 $ holds the stack node high while sel is low: no floating node (the -40 C operating point fails without it)
Nrp1 rna ref vdd vdd pmos_rvt l=20n nfin=2
Nrp2 rna sel vdd vdd pmos_rvt l=20n nfin=2
Nrgp rg rna vdd vdd pmos_rvt l=20n nfin=2 $ gated ref rising edge; drives the set stack and the pulse delay
Nrgn rg rna vss vss nmos_rvt l=20n nfin=2
Nrd1p rd1 rg vdd vdd pmos_rvt l=20n nfin=1 $ pulse delay, 3 minimum inverters: the set pulse lasts three gate delays, shorter than the reset loop (five)
Nrd1n rd1 rg vss vss nmos_rvt l=20n nfin=1
Nrd2p rd2 rd1 vdd vdd pmos_rvt l=20n nfin=1
Nrd2n rd2 rd1 vss vss nmos_rvt l=20n nfin=1
Nrd3p rdb rd2 vdd vdd pmos_rvt l=20n nfin=1
Nrd3n rdb rd2 vss vss nmos_rvt l=20n nfin=1
Nrsa su rg rs vss nmos_rvt l=20n nfin=4 $ set stack: rg AND rdb pulls the latch node low; 4 fins beat the weak keeper within the pulse at ss
Nrsb rs rdb vss vss nmos_rvt l=20n nfin=4
Nrrp su rstb vdd vdd pmos_rvt l=20n nfin=4 $ reset pull-up: a fast rise of su keeps the output edges alike
Nrkp qu su vdd vdd pmos_rvt l=20n nfin=3 $ keeper forward inverter and buffer: qu = up state; the latch node itself carries no output load
Nrkn qu su vss vss nmos_rvt l=20n nfin=3
Nrfp su qu vdd vdd pmos_rvt l=40n nfin=1 $ keeper feedback, weak (1 fin, 2x Lmin) so set and reset overpower it
Nrfn su qu vss vss nmos_rvt l=40n nfin=1
Nrtn qu vdd ut vss nmos_rvt l=20n nfin=2 $ always-on transmission gate: 2+2 fins give the delay of the 3-fin inverter, so up and upb cross together
Nrtp qu vss ut vdd pmos_rvt l=20n nfin=2
Nrbp upb ut vdd vdd pmos_rvt l=20n nfin=10 $ upb = !qu: gate plus inverter, drives the pump's vc switch; pull-up 10 fins, pull-down 4: the switches' turn-off (rising) edge as fast as the turn-on one, so their channel charge cancels (under 1 ps of offset left at tt)
Nrbn upb ut vss vss nmos_rvt l=20n nfin=4
Nrmp um qu vdd vdd pmos_rvt l=20n nfin=3 $ first of two inversions for up
Nrmn um qu vss vss nmos_rvt l=20n nfin=3
Nrop up um vdd vdd pmos_rvt l=20n nfin=10 $ up = qu, same output inverter as upb; drives the pump's dump switch
Nron up um vss vss nmos_rvt l=20n nfin=4
* ---- feedback half (mirror image)
Nfn1 fna fb fx vss nmos_rvt l=20n nfin=2 $ NAND(fb, sel), identical to the ref one
Nfn2 fx sel vss vss nmos_rvt l=20n nfin=2
Nfxu fx sel vdd vdd pmos_rvt l=20n nfin=1
Nfp1 fna fb vdd vdd pmos_rvt l=20n nfin=2
Nfp2 fna sel vdd vdd pmos_rvt l=20n nfin=2
Nfgp fg fna vdd vdd pmos_rvt l=20n nfin=2
Nfgn fg fna vss vss nmos_rvt l=20n nfin=2
Nfd1p fd1 fg vdd vdd pmos_rvt l=20n nfin=1
Nfd1n fd1 fg vss vss nmos_rvt l=20n nfin=1
Nfd2p fd2 fd1 vdd vdd pmos_rvt l=20n nfin=1
Nfd2n fd2 fd1 vss vss nmos_rvt l=20n nfin=1
Nfd3p fdb fd2 vdd vdd pmos_rvt l=20n nfin=1
Nfd3n fdb fd2 vss vss nmos_rvt l=20n nfin=1
Nfsa sd fg fs vss nmos_rvt l=20n nfin=4
Nfsb fs fdb vss vss nmos_rvt l=20n nfin=4
Nfrp sd rstb vdd vdd pmos_rvt l=20n nfin=4
Nfkp qd sd vdd vdd pmos_rvt l=20n nfin=3
Nfkn qd sd vss vss nmos_rvt l=20n nfin=3
Nffp sd qd vdd vdd pmos_rvt l=40n nfin=1
Nffn sd qd vss vss nmos_rvt l=40n nfin=1
Nftn qd vdd dt vss nmos_rvt l=20n nfin=2
Nftp qd vss dt vdd pmos_rvt l=20n nfin=2
Nfbp dnb dt vdd vdd pmos_rvt l=20n nfin=10 $ dnb = !qd: same path as upb, so the two vc switches of the pump move together
Nfbn dnb dt vss vss nmos_rvt l=20n nfin=4
Nfmp dm qd vdd vdd pmos_rvt l=20n nfin=3
Nfmn dm qd vss vss nmos_rvt l=20n nfin=3
Nfop dn dm vdd vdd pmos_rvt l=20n nfin=10
Nfon dn dm vss vss nmos_rvt l=20n nfin=4
* ---- reset: rstb low while (qu & qd, delayed) or while en is low: rstb = AND(delayed NAND(qu, qd), en)
Nxn1 xb qu xs vss nmos_rvt l=20n nfin=2 $ both set -> xb low; qu and qd see the same gate
Nxn2 xs qd vss vss nmos_rvt l=20n nfin=2
Nxp1 xb qu vdd vdd pmos_rvt l=20n nfin=2
Nxp2 xb qd vdd vdd pmos_rvt l=20n nfin=2
Nen1 ra xb rz vss nmos_rvt l=20n nfin=3 $ NAND(delayed xb, en)
Nen2 rz en vss vss nmos_rvt l=20n nfin=3
Nep1 ra xb vdd vdd pmos_rvt l=20n nfin=3
Nep2 ra en vdd vdd pmos_rvt l=20n nfin=3
Nrsp rstb ra vdd vdd pmos_rvt l=20n nfin=6 $ rstb drives both reset pull-ups (4+4 fins) quickly: the reset loop sets the overlap
Nrsn rstb ra vss vss nmos_rvt l=20n nfin=6
Cw1 ref 0 {cwire}
Cw2 fb 0 {cwire}
Cw3 sel 0 {cwire}
Cw4 en 0 {cwire}
Cw5 up 0 {cwire}
Cw6 upb 0 {cwire}
Cw7 dn 0 {cwire}
Cw8 dnb 0 {cwire}
Cw9 rna 0 {cwire}
Cw10 rx 0 {cwire}
Cw11 rg 0 {cwire}
Cw12 rd1 0 {cwire}
Cw13 rd2 0 {cwire}
Cw14 rdb 0 {cwire}
Cw15 rs 0 {cwire}
Cw16 su 0 {cwire}
Cw17 qu 0 {cwire}
Cw18 ut 0 {cwire}
Cw19 um 0 {cwire}
Cw20 fna 0 {cwire}
Cw21 fx 0 {cwire}
Cw22 fg 0 {cwire}
Cw23 fd1 0 {cwire}
Cw24 fd2 0 {cwire}
Cw25 fdb 0 {cwire}
Cw26 fs 0 {cwire}
Cw27 sd 0 {cwire}
Cw28 qd 0 {cwire}
Cw29 dt 0 {cwire}
Cw30 dm 0 {cwire}
Cw31 xb 0 {cwire}
Cw32 xs 0 {cwire}
Cw35 ra 0 {cwire}
Cw36 rz 0 {cwire}
Cw37 rstb 0 {cwire}
.ends mdll_pfd
