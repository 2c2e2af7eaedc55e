* area test netlist: an inverter used four times, a level with its own devices
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
Nn out in vss vss nmos_rvt l=20n nfin=2
Cw1 out 0 {cwire}
.ends inv

.subckt pair in out vdd vss k=3
X1 in mid vdd vss inv
X2 mid out vdd vss inv
Nc vss mid vss vss nmos_lvt l=40n
+ nfin={k} $ capacitor of k fins at 2x Lmin
Cl out vss {10f*cspread}
R1 in vss {1k*rspread}
Cw2 mid 0 {2*cwire}
.ends pair

.subckt top in out vdd vss
Xa in m vdd vss pair
Xb m out vdd vss pair k=6
.ends top
