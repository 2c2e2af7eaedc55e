* mdll_latch: one code bit, static D latch, transparent while sel is high,
* so that a new code reaches the bank only inside the injected cycle.
* q and qb drive up to 16+16 fins of bank switches.
.subckt mdll_latch d q qb sel vdd vss
Nisp sb sel vdd vdd pmos_rvt l=20n nfin=1 $ local sel inverter, minimum size
Nisn sb sel vss vss nmos_rvt l=20n nfin=1
Ntin d sel s vss nmos_rvt l=20n nfin=1 $ input gate, open while sel is high
Ntip d sb s vdd pmos_rvt l=20n nfin=1
Ni1p t s vdd vdd pmos_rvt l=20n nfin=1 $ storage inverter
Ni1n t s vss vss nmos_rvt l=20n nfin=1
Ni2p s2 t vdd vdd pmos_rvt l=20n nfin=1 $ feedback inverter, through a gate closed while sel is high
Ni2n s2 t vss vss nmos_rvt l=20n nfin=1
Ntfn s2 sb s vss nmos_rvt l=20n nfin=1 $ feedback gate, closed while sel is low
Ntfp s2 sel s vdd pmos_rvt l=20n nfin=1
Nqp q t vdd vdd pmos_rvt l=20n nfin=4 $ q = d: 4 fins drive the MSB switches (16 fins) in about 10 ps
Nqn q t vss vss nmos_rvt l=20n nfin=4
Nqbp qb s vdd vdd pmos_rvt l=20n nfin=4 $ qb = !d
Nqbn qb s vss vss nmos_rvt l=20n nfin=4
Cw1 d 0 {cwire}
Cw2 q 0 {cwire}
Cw3 qb 0 {cwire}
Cw4 sel 0 {cwire}
Cw5 sb 0 {cwire}
Cw6 s 0 {cwire}
Cw7 t 0 {cwire}
Cw8 s2 0 {cwire}
.ends mdll_latch
