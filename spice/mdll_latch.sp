* mdll_latch: one code bit, transparent while sel is high
.subckt mdll_latch d q qb sel selb vdd vss
Nidp db d vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ input inverter: the logic sees one gate, never the pass gate
Nidn db d vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* input gate, open while sel is high: s = !d
Ntin db sel s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ntip db selb s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ selb from the divider, shared by the ten latches

* storage: t = !s, fed back through a gate closed while sel is high
Ni1p t s vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ni1n t s vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ni2p s2 t vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ni2n s2 t vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ntfn s2 selb s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
Ntfp s2 sel s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* outputs: q = !s = d, qb = !t
Nqp q s vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ 4 fins drive the MSB switches (16+16 fins) in about 10 ps
Nqn q s vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nqbp qb t vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nqbn qb t vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u

Cw1 d 0 {cwire}
Cw2 q 0 {cwire}
Cw3 qb 0 {cwire}
Cw4 sel 0 {cwire}
Cw5 selb 0 {cwire}
Cw6 s 0 {cwire}
Cw7 t 0 {cwire}
Cw8 s2 0 {cwire}
Cw9 db 0 {cwire}
.ends mdll_latch
