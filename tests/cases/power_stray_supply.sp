* power test levels: a level with a capacitor of its own on vdd
.subckt mdll_core in out vdd vss
Xob in out vdd vss mdll_outbuf
Cd vdd vss 1p
.ends mdll_core
