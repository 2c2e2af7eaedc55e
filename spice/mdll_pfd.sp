* mdll_pfd: phase-frequency detector with pulse reshaper
.subckt mdll_pfd ref fb sel en up upb dn dnb vdd vss
* input buffers: sel and en each see one small inverter
Nsip sb sel vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ sb = !sel drives both enable gates
Nsin sb sel vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Neip enb en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nein enb en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nejp eni enb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nejn eni enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* ---- reference half
* replica of the injection mux in the sel state: xr falls as x does when ref is injected
Nqfpe xr vdd qpf vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ fb branch, disabled as with sel high
Nqfpd qpf vss vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqfne xr vss qnf vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqfnd qnf vss vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqrpe xr vss qpr vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ ref branch, enabled
Nqrpd qpr ref vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqrne xr vdd qnr vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqrnd qnr ref vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nqlp vdd xr vdd vdd pmos_slvt l=20n nfin=19 asej=1.385e-14 adej=1.385e-14 psej=1.08e-06 pdej=1.08e-06 $ load as on x: cell 1's switches (24+24 slvt fins); the gate below stands for the divider's x sense
Nqln vss xr vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
* gate: rg = xr low AND sel
Nrgs rs1 sb vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ enable next to the supply
Nrgd rg xr rs1 vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ data next to the output
Nrgh rs1 sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ holds the stack node while sel is low
Nrgn1 rg xr vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrgn2 rg sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrd1p rd1 rg vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pulse delay, 3 minimum inverters: the set pulse lasts three gate delays, shorter than the reset loop (five)
Nrd1n rd1 rg vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrd2p rd2 rd1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrd2n rd2 rd1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrd3p rdb rd2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrd3n rdb rd2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrsa su rg rs vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ set stack: rg AND rdb pulls the latch node low; 4 fins beat the weak keeper within the pulse at ss
Nrsb rs rdb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nrrp su rstb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ reset pull-up: a fast rise of su keeps the output edges alike
Nrkp qu su vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ keeper forward inverter and buffer: qu = up state; the latch node itself carries no output load
Nrkn qu su vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nrfp su qu vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper feedback, weak (1 fin, 2x Lmin) so set and reset overpower it
Nrfn su qu vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtn qu vdd ut vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ always-on transmission gate: 2+2 fins give the delay of the 3-fin inverter, so up and upb cross together
Nrtp qu vss ut vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrbp upb ut vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07 $ upb = !qu: gate plus inverter, drives the pump's vc switch; pull-up 10 fins, pull-down 4: the switches' turn-off (rising) edge as fast as the turn-on one, so their channel charge cancels (under 1 ps of offset left at tt)
Nrbn upb ut vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nrmp um qu vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ first of two inversions for up
Nrmn um qu vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nrop up um vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07 $ up = qu, same output inverter as upb; drives the pump's dump switch
Nron up um vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* ---- feedback half (mirror image)
* replica of the injection mux in the selb state: xf falls as x does when fb is passed
Nwfpe xf vss wpf vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ fb branch, enabled as with sel low
Nwfpd wpf fb vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwfne xf vdd wnf vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwfnd wnf fb vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwrpe xf vdd wpr vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ ref branch, disabled
Nwrpd wpr vss vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwrne xf vss wnr vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwrnd wnr vss vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nwlp vdd xf vdd vdd pmos_slvt l=20n nfin=19 asej=1.385e-14 adej=1.385e-14 psej=1.08e-06 pdej=1.08e-06
Nwln vss xf vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
* gate: fg = xf low AND sel
Nfgs fs1 sb vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nfgd fg xf fs1 vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nfgh fs1 sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfgn1 fg xf vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfgn2 fg sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd1p fd1 fg vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd1n fd1 fg vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd2p fd2 fd1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd2n fd2 fd1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd3p fdb fd2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfd3n fdb fd2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfsa sd fg fs vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nfsb fs fdb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nfrp sd rstb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nfkp qd sd vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nfkn qd sd vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nffp sd qd vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nffn sd qd vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nftn qd vdd dt vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nftp qd vss dt vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nfbp dnb dt vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07 $ dnb = !qd: same path as upb, so the two vc switches of the pump move together
Nfbn dnb dt vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nfmp dm qd vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nfmn dm qd vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nfop dn dm vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Nfon dn dm vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* ---- reset: rstb low while (qu & qd, delayed) or while en is low: rstb = AND(delayed NAND(qu, qd), en)
Nxn1 xb qu xs vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ both set -> xb low; qu and qd see the same gate
Nxn2 xs qd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxp1 xb qu vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nxp2 xb qd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nen1 ra xb rz vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ NAND(delayed xb, en)
Nen2 rz eni vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nep1 ra xb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nep2 ra eni vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nrsp rstb ra vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ rstb drives both reset pull-ups (4+4 fins) quickly: the reset loop sets the overlap
Nrsn rstb ra vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Cw1 ref 0 {cwire}
Cw2 fb 0 {cwire}
Cw3 sel 0 {cwire}
Cw4 en 0 {cwire}
Cw5 up 0 {cwire}
Cw6 upb 0 {cwire}
Cw7 dn 0 {cwire}
Cw8 dnb 0 {cwire}
Cw11 rg 0 {cwire}
Cw12 rd1 0 {cwire}
Cw13 rd2 0 {cwire}
Cw14 rdb 0 {cwire}
Cw15 rs 0 {cwire}
Cw16 su 0 {cwire}
Cw17 qu 0 {cwire}
Cw18 ut 0 {cwire}
Cw19 um 0 {cwire}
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
Cw50 sb 0 {cwire}
Cw51 enb 0 {cwire}
Cw52 eni 0 {cwire}
Cw53 xr 0 {cwire}
Cw57 rs1 0 {cwire}
Cw58 xf 0 {cwire}
Cw62 fs1 0 {cwire}
Cw70 qpf 0 {cwire}
Cw71 qnf 0 {cwire}
Cw72 qpr 0 {cwire}
Cw73 qnr 0 {cwire}
Cw74 wpf 0 {cwire}
Cw75 wnf 0 {cwire}
Cw76 wpr 0 {cwire}
Cw77 wnr 0 {cwire}
.ends mdll_pfd
