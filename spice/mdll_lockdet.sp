* mdll_lockdet: lock detector and early sampler
.subckt mdll_lockdet ref up dn sel fbi vbp vbn a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b early lock_err vdd vss

* start: sb = NOR(up, dn) falls at the first rise
Nsp1 sm up vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR pull-up, series pair: 4 fins each, so sb rises soon after the detector's reset
Nsp2 sb dn sm vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nsn1 sb up vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR pull-down: the timed edge
Nsn2 sb dn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* NAND latch: q = NAND(sb, qr), qr = NAND(rb, q); the replica returns only once q falls
Nqp1 q sb vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ q rises at the start: 6 fins drive the replica's input inverter about as fast as the mux drives cell 1
Nqp2 q qr vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nqn1 q sb qm vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ q pull-down, series pair (return edge)
Nqn2 qm qr vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nrp1 qr rb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ second NAND of the latch, minimum size
Nrp2 qr q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrn1 qr rb rm vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrn2 rm q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* replica input: qi = !q falls at the start, as x does in the ring
Nqip qi q vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nqin qi q vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07

* replica bias: the ring's lines filtered, so the replica's kicks stay on the local capacitors
Rfp vbp vbpr {100k*rspread} $ 100 kohm into 150 fF: corner 10.6 MHz, far under the reference
Cfp vbpr vdd {150f*cspread} $ about 20 times the replica's starving gates (7.5 fF on vbp, 6.3 fF on vbn at tt)
Rfn vbn vbnr {100k*rspread}
Cfn vbnr vss {150f*cspread}

* replica delay: one ring cell with its bank on code A
Xrep qi r vbpr vbnr vdd vss mdll_csinv $ replica of ring cell 1 on the ring's average bias
Xrbk r a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd vss mdll_capbank cap=3 $ replica of bank A on the same code bits, with bank B's 6-fin units: one cell then follows the code as the ring's T/4 does
Cdl r vss {2.5f*cspread} $ dummy load, ideal so it costs no device: puts tau at T_out/4 (DR-3 at tt and ff)

* sense and reset: c rises tau after the start, rb = !c clears the start latch
Ncp c r vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ sense inverter, 3+2 fins: threshold near vdd/2, so c follows r's fall over most of its swing, as the next cell does
Ncn c r vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrbp rb c vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrbn rb c vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* data: x = up XOR dn = NOR(sb, up AND dn), an AOI21
Nxp1 xp sb vdd vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pull-up at 2x Lmin: x rises before c, too slowly to glitch after the detector's reset
Nxp2 x up xp vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxp3 x dn xp vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxn1 x sb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pull-down lvt: x falls soon after the second edge
Nxn2 x up xn vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nxn3 xn dn vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* lock_err flop: TSPC on the rise of c, z = !x held by a weak keeper
Nt1p t1 x vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt2p xl c t1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt3n xl x vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt4p y c vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt5n y xl t2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt6n t2 c vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt7p z y vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nt8n z c t3 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nt9n t3 y vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nlop lock_err z vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ output: 2 fins for the synchroniser wire
Nlon lock_err z vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nlkp z lock_err vdd vdd pmos_rvt l=160n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, 1 fin at 8x Lmin: z floats while c is low, and the last stage must overpower it
Nlkn z lock_err vss vss nmos_rvt l=160n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* early flop: TSPC on the fall of rfb = !ref, data sel.fb, g = !(sel.fb) held by a weak keeper
Nk1p rfb ref vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ ref buffer: the only load on ref
Nk1n rfb ref vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ne3p el sel vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ el = !(sel.fbi) while ref is low: with sel high, fb high means the 16th rise has come
Ne3q el fbi vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne2n el rfb e1 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ stack of three at 2 fins: el's fall after fbi's rise is part of the sampler's offset
Ne1n e1 fbi e0 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ne0n e0 sel vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ne4n f rfb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne5p f el e2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne6p e2 rfb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ne7n g f vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ne8p g rfb e3 vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ne9p e3 f vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Neop early g vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ output: early = sel.fb at the ref edge
Neon early g vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nekp g early vdd vdd pmos_rvt l=160n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, as for z: g floats while ref is low
Nekn g early vss vss nmos_rvt l=160n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* wire loads
Cw1 ref 0 {cwire}
Cw2 up 0 {cwire}
Cw3 dn 0 {cwire}
Cw4 sel 0 {cwire}
Cw47 fbi 0 {cwire}
Cw48 e0 0 {cwire}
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
Cw25 qi 0 {cwire}
Cw26 vbpr 0 {cwire}
Cw27 vbnr 0 {cwire}
Cw28 r 0 {cwire}
Cw29 c 0 {cwire}
Cw30 rb 0 {cwire}
Cw31 xp 0 {cwire}
Cw32 x 0 {cwire}
Cw33 xn 0 {cwire}
Cw34 t1 0 {cwire}
Cw35 xl 0 {cwire}
Cw36 y 0 {cwire}
Cw37 t2 0 {cwire}
Cw38 z 0 {cwire}
Cw39 t3 0 {cwire}
Cw40 rfb 0 {cwire}
Cw41 e1 0 {cwire}
Cw42 el 0 {cwire}
Cw43 f 0 {cwire}
Cw44 e2 0 {cwire}
Cw45 g 0 {cwire}
Cw46 e3 0 {cwire}
.ends mdll_lockdet
