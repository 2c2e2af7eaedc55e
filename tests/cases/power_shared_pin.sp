* power test levels: a leaf block whose vdd pin is on another net
.subckt mdll_core in out vdd vss
Xob in out vdda vss mdll_outbuf
.ends mdll_core
