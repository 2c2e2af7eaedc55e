* area test netlist: a subcircuit cut short
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
