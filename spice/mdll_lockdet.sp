* mdll_lockdet: lock detector and early sampler
.subckt mdll_lockdet ref up dn tc vbp vbn a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b early lock_err vdd vss
* start: sb = NOR(up, dn) falls at the first rise
Nsp1 sm up vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-up, series pair: 2 fins each, only the slow return edge
Nsp2 sb dn sm vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nsn1 sb up vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR pull-down: the timed edge, 4 fins so the start path adds little fixed delay
Nsn2 sb dn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* NAND latch: q = NAND(sb, qr), qr = NAND(rb, q); q drives the replica cell input
Nqp1 q sb vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ q rises at the start: 6 fins drive the replica's 24+24-fin switch gates about as fast as the mux drives cell 1
Nqp2 q qr vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nqn1 q sb qm vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ q pull-down, series pair (return edge)
Nqn2 qm qr vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nrp1 qr rb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ second NAND of the latch, minimum size
Nrp2 qr q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrn1 qr rb rm vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrn2 rm q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* replica delay: one ring cell with its bank on code A and its next-stage load
Nqip qi q vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ qi = !q: the ring cell does not invert, so the replica takes a falling edge and r falls as before
Nqin qi q vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Xrep qi r vbp vbn vdd vss mdll_csinv $ replica of ring cell 1, same bias
Xrbk r a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd vss mdll_capbank $ replica of bank A, same code bits
Ndln vss r vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ dummy gate load, small: the fixed gates of the start and clock path take longer than half a mux delay, so the replica runs light
Ndlp vdd r vdd vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* sense and clock: c rises tau after the start; rb = !c resets the latch
Ncp c r vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ sense inverter: 12+1 fins put its threshold well above vdd/2, so c rises early in r's fall and takes out part of the fixed gates' delay
Ncn c r vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nbp cb c vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ clock complement for the flop's gates
Nbn cb c vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrbp rb c vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ reset of the latch, rb = !c (active low), its own inverter so the flop's cb is not loaded
Nrbn rb c vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* data: x = up XOR dn = NOR(up AND dn, upb AND dnb) as an AOI22 of 1-fin
* lvt devices, into the flop; rvt ones were too slow at ss, 125 C, and x reached
* the flop after its clock
Niup upb up vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ input inverters, minimum size: light load on up, dn
Niun upb up vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nidp dnb dn vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nidn dnb dn vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxp1 xp1 up vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ AOI22 pull-up: (up or dn) and (upb or dnb); 1 fin: light load on up, dn
Nxp2 xp1 dn vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxp3 x upb xp1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxp4 x dnb xp1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxn1 x up xn1 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ AOI22 pull-down: up and dn
Nxn2 xn1 dn vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxn3 x upb xn2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pull-down: upb and dnb
Nxn4 xn2 dnb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* lock_err flop, lvt: master open while c is low, slave while c is high
Nm1n x cb m vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master input gate
Nm1p x c m vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nm2p mb m vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master inverter
Nm2n mb m vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nm3p m2 mb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper
Nm3n m2 mb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nm4n m2 c m vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper gate, closed while c is high
Nm4p m2 cb m vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl1n mb c s vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave input gate
Nl1p mb cb s vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl2p sbb s vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave inverter
Nl2n sbb s vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl3p s2 sbb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper
Nl3n s2 sbb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl4n s2 cb s vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper gate, closed while c is low
Nl4p s2 c s vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nlop lock_err s vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ output: lock_err = x at the sample; 2 fins for the synchroniser wire
Nlon lock_err s vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* early flop, clocked by ref: local clock inverters so ref sees 1+1 fins
Nk1p rfb ref vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ ref load: one minimum inverter
Nk1n rfb ref vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nk2p rf rfb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nk2n rf rfb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne1n tc rfb em vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master input gate, open while ref is low
Ne1p tc rf em vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne2p emb em vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne2n emb em vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne3p em2 emb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne3n em2 emb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne4n em2 rf em vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne4p em2 rfb em vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf1n emb rf es vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave input gate, open while ref is high
Nf1p emb rfb es vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2p esb es vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2n esb es vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf3p es2 esb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf3n es2 esb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf4n es2 rfb es vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf4p es2 rf es vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Neop early es vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ output: early = tc at the ref edge
Neon early es vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw1 ref 0 {cwire}
Cwqi qi 0 {cwire}
Cw2 up 0 {cwire}
Cw3 dn 0 {cwire}
Cw4 tc 0 {cwire}
Cw5 vbp 0 {cwire}
Cw6 vbn 0 {cwire}
Cw7 a0 0 {cwire}
Cw8 a1 0 {cwire}
Cw9 a2 0 {cwire}
Cw10 a3 0 {cwire}
Cw11 a4 0 {cwire}
Cw12 a0b 0 {cwire}
Cw13 a1b 0 {cwire}
Cw14 a2b 0 {cwire}
Cw15 a3b 0 {cwire}
Cw16 a4b 0 {cwire}
Cw17 early 0 {cwire}
Cw18 lock_err 0 {cwire}
Cw19 sm 0 {cwire}
Cw20 sb 0 {cwire}
Cw21 q 0 {cwire}
Cw22 qm 0 {cwire}
Cw23 qr 0 {cwire}
Cw24 rm 0 {cwire}
Cw25 rb 0 {cwire}
Cw26 r 0 {cwire}
Cw27 c 0 {cwire}
Cw28 cb 0 {cwire}
Cw29 upb 0 {cwire}
Cw30 dnb 0 {cwire}
Cw31 xp1 0 {cwire}
Cw32 x 0 {cwire}
Cw33 xn1 0 {cwire}
Cw34 xn2 0 {cwire}
Cw37 m 0 {cwire}
Cw38 mb 0 {cwire}
Cw39 m2 0 {cwire}
Cw40 s 0 {cwire}
Cw41 sbb 0 {cwire}
Cw42 s2 0 {cwire}
Cw43 rfb 0 {cwire}
Cw44 rf 0 {cwire}
Cw45 em 0 {cwire}
Cw46 emb 0 {cwire}
Cw47 em2 0 {cwire}
Cw48 es 0 {cwire}
Cw49 esb 0 {cwire}
Cw50 es2 0 {cwire}
.ends mdll_lockdet
