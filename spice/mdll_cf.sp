* mdll_cf: loop filter C_f, complementary slvt MOS capacitor
.subckt mdll_cf vc vdd vss fin=16
* The NMOS devices' capacitance rises with vc over the window and the PMOS devices' falls,
* so 1.5 PMOS fins to each NMOS fin keep the sum within 6 % from vl to vh at every corner
* and temperature end. Each device is 118 (NMOS) or 177 (PMOS) units of fin fins.

* NMOS units, gate on vc, the rest on vss
Nn0 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n} $ 0.10 pF at vm, tt
Nn1 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn2 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn3 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn4 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn5 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}

* PMOS units, gate on vc, the rest on vdd
Np0 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n} $ 0.17 pF at vm, tt
Np1 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np2 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np3 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np4 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np5 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}

Cwvc vc 0 {cwire}
.ends mdll_cf
