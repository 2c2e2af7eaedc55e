* mdll_pfd: phase-frequency detector with replica inputs and TSPC flip-flops
.subckt mdll_pfd ref fb sel en up upb dn dnb vdd vss
* buffer sel and en
Nsip sb sel vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ sb = !sel drives both enable gates
Nsin sb sel vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Neip enb en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ the logic sees one minimum gate
Nein enb en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* copy the mux for ref: in the sel state xr falls as x does when ref is injected
Nqfpe xr vdd qpf vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ fb branch, disabled as with sel high
Nqfpd qpf vss vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqfne xr vss qnf vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqfnd qnf vss vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqrpe xr vss qpr vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ ref branch, enabled
Nqrpd qpr ref vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqrne xr vdd qnr vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqrnd qnr ref vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nqlp vdd xr vdd vdd pmos_slvt l=20n nfin=19 asej=1.385e-14 adej=1.385e-14 psej=1.08u pdej=1.08u $ load as on x: cell 1's switches (24+24 slvt fins); the gate below stands for the divider's x sense
Nqln vss xr vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u

* copy the mux for fb: in the selb state xf falls as x does when fb is passed
Nwfpe xf vss wpf vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ fb branch, enabled as with sel low
Nwfpd wpf fb vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwfne xf vdd wnf vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwfnd wnf fb vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwrpe xf vdd wpr vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ ref branch, disabled
Nwrpd wpr vss vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwrne xf vss wnr vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwrnd wnr vss vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nwlp vdd xf vdd vdd pmos_slvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=0.756u pdej=0.756u $ 13+16 fins, not x's 19+24: the full load made the fb path 1.8 ps late (pfd_paths.sp, tt)
Nwln vss xf vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u

* gate both edges with sel: rg = !xr.sel, fg = !xf.sel
Nrgs rs1 sb vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ enable next to the supply, data next to the output
Nrgd rg xr rs1 vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nrgn1 rg xr vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Nrgn2 rg sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Nfgs fs1 sb vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nfgd fg xf fs1 vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nfgn1 fg xf vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Nfgn2 fg sb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* set up on the rise of rg (su falls), clear it on reset
Nup1 ua rst vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ precharge of au, cut while reset is high
Nup2 au rg ua vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nun1 au rst vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ reset: au low, so su high
Nup3 su au vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ su carries up's 14 fins and qu's 4: 4 fins a device
Nun2 su rg uk vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ clock next to su: the set edge
Nun3 uk au vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nqup qu su vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ qu = up, for the reset gate and upb
Nqun qu su vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u

* set dn on the rise of fg, the same
Ndp1 da rst vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Ndp2 ad fg da vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Ndn1 ad rst vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Ndp3 sd ad vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Ndn2 sd fg dk vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Ndn3 dk ad vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nqdp qd sd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nqdn qd sd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u

* drive the pump: pull-up 10 fins, pull-down 4, so a switch's turn-off edge is as fast as its turn-on
Nuop up su vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=0.594u pdej=0.594u $ up, the dump switch
Nuon up su vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nubp upb qu vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=0.594u pdej=0.594u $ upb, the vc switch
Nubn upb qu vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Ndop dn sd vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=0.594u pdej=0.594u
Ndon dn sd vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Ndbp dnb qd vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=0.594u pdej=0.594u
Ndbn dnb qd vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u

* reset both: rst = qu.qd + !en
Nap1 am qu vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ rstb = !(qu.qd + enb); its delay with the flip-flops' clears the dead zone
Nap2 am qd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nap3 rstb enb am vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nan1 rstb qu ak vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nan2 ak qd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
Nan3 rstb enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Nrsp rst rstb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u $ rst drives both flip-flops' resets (8 fins)
Nrsn rst rstb vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u

* add wire load
Cw1 ad 0 {cwire}
Cw2 ak 0 {cwire}
Cw3 am 0 {cwire}
Cw4 au 0 {cwire}
Cw5 da 0 {cwire}
Cw6 dk 0 {cwire}
Cw7 dn 0 {cwire}
Cw8 dnb 0 {cwire}
Cw9 en 0 {cwire}
Cw10 enb 0 {cwire}
Cw11 fb 0 {cwire}
Cw12 fg 0 {cwire}
Cw13 fs1 0 {cwire}
Cw14 qd 0 {cwire}
Cw15 qnf 0 {cwire}
Cw16 qnr 0 {cwire}
Cw17 qpf 0 {cwire}
Cw18 qpr 0 {cwire}
Cw19 qu 0 {cwire}
Cw20 ref 0 {cwire}
Cw21 rg 0 {cwire}
Cw22 rs1 0 {cwire}
Cw23 rst 0 {cwire}
Cw24 rstb 0 {cwire}
Cw25 sb 0 {cwire}
Cw26 sd 0 {cwire}
Cw27 sel 0 {cwire}
Cw28 su 0 {cwire}
Cw29 ua 0 {cwire}
Cw30 uk 0 {cwire}
Cw31 up 0 {cwire}
Cw32 upb 0 {cwire}
Cw33 wnf 0 {cwire}
Cw34 wnr 0 {cwire}
Cw35 wpf 0 {cwire}
Cw36 wpr 0 {cwire}
Cw37 xf 0 {cwire}
Cw38 xr 0 {cwire}
.ends mdll_pfd
