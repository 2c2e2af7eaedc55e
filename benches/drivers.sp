* Lamtic bench drivers
* Every bench input reaches its block through one of these, so that it sees a
* real source impedance and real edges.

* inverter pair: n1 fins first stage, n2 fins second (4/16 for a clock)
.subckt linedrv in out vdd vss n1=2 n2=4
Np1 mid in vdd vdd pmos_rvt l=20n nfin={n1} asej={n1*729e-18} adej={n1*729e-18} psej={(n1+1)*54n} pdej={(n1+1)*54n}
Nn1 mid in vss vss nmos_rvt l=20n nfin={n1} asej={n1*729e-18} adej={n1*729e-18} psej={(n1+1)*54n} pdej={(n1+1)*54n}
Np2 out mid vdd vdd pmos_rvt l=20n nfin={n2} asej={n2*729e-18} adej={n2*729e-18} psej={(n2+1)*54n} pdej={(n2+1)*54n}
Nn2 out mid vss vss nmos_rvt l=20n nfin={n2} asej={n2*729e-18} adej={n2*729e-18} psej={(n2+1)*54n} pdej={(n2+1)*54n}
Cw1 mid 0 {cwire}
.ends linedrv

* code bit: q and qb from a pair of 4-fin inverters, as the latch drives them
.subckt linebit in q qb vdd vss
Np1 qb in vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nn1 qb in vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Np2 q qb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Nn2 q qb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
Cw1 q 0 {cwire}
Cw2 qb 0 {cwire}
.ends linebit

* static line code k: bank A = ceil(k/2), bank B = floor(k/2), each bit
* through a linebit driver
.subckt codeword a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss k=0
.param ka={floor((k+1)/2)} kb={floor(k/2)}
Va0 a0_in vss {vdd*(ka-2*floor(ka/2))}
Va1 a1_in vss {vdd*(floor(ka/2)-2*floor(ka/4))}
Va2 a2_in vss {vdd*(floor(ka/4)-2*floor(ka/8))}
Va3 a3_in vss {vdd*(floor(ka/8)-2*floor(ka/16))}
Va4 a4_in vss {vdd*(floor(ka/16)-2*floor(ka/32))}
Vb0 b0_in vss {vdd*(kb-2*floor(kb/2))}
Vb1 b1_in vss {vdd*(floor(kb/2)-2*floor(kb/4))}
Vb2 b2_in vss {vdd*(floor(kb/4)-2*floor(kb/8))}
Vb3 b3_in vss {vdd*(floor(kb/8)-2*floor(kb/16))}
Vb4 b4_in vss {vdd*(floor(kb/16)-2*floor(kb/32))}
Xa0 a0_in a0 a0b vdd vss linebit
Xa1 a1_in a1 a1b vdd vss linebit
Xa2 a2_in a2 a2b vdd vss linebit
Xa3 a3_in a3 a3b vdd vss linebit
Xa4 a4_in a4 a4b vdd vss linebit
Xb0 b0_in b0 b0b vdd vss linebit
Xb1 b1_in b1 b1b vdd vss linebit
Xb2 b2_in b2 b2b vdd vss linebit
Xb3 b3_in b3 b3b vdd vss linebit
Xb4 b4_in b4 b4b vdd vss linebit
.ends codeword

* one kit inverter of nf fins a side, as the logic's output stages
.subckt drvinv in out vdd vss nf=4
Np out in vdd vdd pmos_rvt l=20n nfin={nf} asej={nf*729e-18} adej={nf*729e-18} psej={(nf+1)*54n} pdej={(nf+1)*54n}
Nn out in vss vss nmos_rvt l=20n nfin={nf} asej={nf*729e-18} adej={nf*729e-18} psej={(nf+1)*54n} pdej={(nf+1)*54n}
Cw1 out 0 {cwire}
.ends drvinv
