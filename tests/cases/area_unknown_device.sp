* area test netlist: a diode, which the estimate has no rule for
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
Nn out in vss vss nmos_rvt l=20n nfin=2
D1 out vss dmod
.ends inv
