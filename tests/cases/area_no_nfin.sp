* area test netlist: a transistor without its fin count
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n
Nn out in vss vss nmos_rvt l=20n nfin=2
.ends inv
