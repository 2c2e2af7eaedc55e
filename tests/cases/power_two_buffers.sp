* power test levels: one level below the top, a block used twice
.subckt mdll_ring in mid vdd vss
Xa in mid vdd vss mdll_outbuf
.ends mdll_ring
.subckt mdll_core in out vdd vss
Xring in mid vdd vss mdll_ring
Xb mid out vdd vss mdll_outbuf
Cw1 mid 0 {cwire}
.ends mdll_core
