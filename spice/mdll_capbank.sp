* mdll_capbank: 5-bit switched capacitor bank
.subckt mdll_capbank n d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdd vss cap=2 sw=1
* no fixed load: the cells' starving drains are the base load (doc/notes/63)

* bit 0, one unit
Ns0n n d0 m0 vss nmos_rvt l=20n nfin={sw} asej={sw*729e-18} adej={sw*729e-18} psej={(sw+1)*54n} pdej={(sw+1)*54n} $ switch: sw fins a unit
Ns0p n d0b m0 vdd pmos_rvt l=20n nfin={sw} asej={sw*729e-18} adej={sw*729e-18} psej={(sw+1)*54n} pdej={(sw+1)*54n}
Nc0n vss m0 vss vss nmos_rvt l=20n nfin={cap} asej={cap*729e-18} adej={cap*729e-18} psej={(cap+1)*54n} pdej={(cap+1)*54n} $ unit: NMOS and PMOS gate caps of cap fins, flat over the swing
Nc0p vdd m0 vdd vdd pmos_rvt l=20n nfin={cap} asej={cap*729e-18} adej={cap*729e-18} psej={(cap+1)*54n} pdej={(cap+1)*54n}
Cw0 m0 0 {cwire}

* bit 1, two units
Ns1n n d1 m1 vss nmos_rvt l=20n nfin={2*sw} asej={2*sw*729e-18} adej={2*sw*729e-18} psej={(2*sw+1)*54n} pdej={(2*sw+1)*54n}
Ns1p n d1b m1 vdd pmos_rvt l=20n nfin={2*sw} asej={2*sw*729e-18} adej={2*sw*729e-18} psej={(2*sw+1)*54n} pdej={(2*sw+1)*54n}
Nc1n vss m1 vss vss nmos_rvt l=20n nfin={2*cap} asej={2*cap*729e-18} adej={2*cap*729e-18} psej={(2*cap+1)*54n} pdej={(2*cap+1)*54n}
Nc1p vdd m1 vdd vdd pmos_rvt l=20n nfin={2*cap} asej={2*cap*729e-18} adej={2*cap*729e-18} psej={(2*cap+1)*54n} pdej={(2*cap+1)*54n}
Cw1 m1 0 {2*cwire}

* bit 2, four units
Ns2n n d2 m2 vss nmos_rvt l=20n nfin={4*sw} asej={4*sw*729e-18} adej={4*sw*729e-18} psej={(4*sw+1)*54n} pdej={(4*sw+1)*54n}
Ns2p n d2b m2 vdd pmos_rvt l=20n nfin={4*sw} asej={4*sw*729e-18} adej={4*sw*729e-18} psej={(4*sw+1)*54n} pdej={(4*sw+1)*54n}
Nc2n vss m2 vss vss nmos_rvt l=20n nfin={4*cap} asej={4*cap*729e-18} adej={4*cap*729e-18} psej={(4*cap+1)*54n} pdej={(4*cap+1)*54n}
Nc2p vdd m2 vdd vdd pmos_rvt l=20n nfin={4*cap} asej={4*cap*729e-18} adej={4*cap*729e-18} psej={(4*cap+1)*54n} pdej={(4*cap+1)*54n}
Cw2 m2 0 {4*cwire}

* bit 3, eight units
Ns3n n d3 m3 vss nmos_rvt l=20n nfin={8*sw} asej={8*sw*729e-18} adej={8*sw*729e-18} psej={(8*sw+1)*54n} pdej={(8*sw+1)*54n}
Ns3p n d3b m3 vdd pmos_rvt l=20n nfin={8*sw} asej={8*sw*729e-18} adej={8*sw*729e-18} psej={(8*sw+1)*54n} pdej={(8*sw+1)*54n}
Nc3n vss m3 vss vss nmos_rvt l=20n nfin={8*cap} asej={8*cap*729e-18} adej={8*cap*729e-18} psej={(8*cap+1)*54n} pdej={(8*cap+1)*54n}
Nc3p vdd m3 vdd vdd pmos_rvt l=20n nfin={8*cap} asej={8*cap*729e-18} adej={8*cap*729e-18} psej={(8*cap+1)*54n} pdej={(8*cap+1)*54n}
Cw3 m3 0 {8*cwire}

* bit 4, sixteen units
Ns4n n d4 m4 vss nmos_rvt l=20n nfin={16*sw} asej={16*sw*729e-18} adej={16*sw*729e-18} psej={(16*sw+1)*54n} pdej={(16*sw+1)*54n}
Ns4p n d4b m4 vdd pmos_rvt l=20n nfin={16*sw} asej={16*sw*729e-18} adej={16*sw*729e-18} psej={(16*sw+1)*54n} pdej={(16*sw+1)*54n}
Nc4n vss m4 vss vss nmos_rvt l=20n nfin={16*cap} asej={16*cap*729e-18} adej={16*cap*729e-18} psej={(16*cap+1)*54n} pdej={(16*cap+1)*54n}
Nc4p vdd m4 vdd vdd pmos_rvt l=20n nfin={16*cap} asej={16*cap*729e-18} adej={16*cap*729e-18} psej={(16*cap+1)*54n} pdej={(16*cap+1)*54n}
Cw4 m4 0 {16*cwire}

Cwn n 0 {cwire}
Cwd0 d0 0 {cwire}
Cwd1 d1 0 {cwire}
Cwd2 d2 0 {cwire}
Cwd3 d3 0 {cwire}
Cwd4 d4 0 {cwire}
Cwb0 d0b 0 {cwire}
Cwb1 d1b 0 {cwire}
Cwb2 d2b 0 {cwire}
Cwb3 d3b 0 {cwire}
Cwb4 d4b 0 {cwire}
.ends mdll_capbank
