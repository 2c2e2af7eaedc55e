* mdll_ring: three-stage ring with banks and code latches
.subckt mdll_ring ref sel selb a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss
Xmux fb ref sel selb x vdd vss mdll_injmux
Xc1 x y vbp vbn vdd vss mdll_csinv
Xc2 y fb vbp vbn vdd vss mdll_csinv
Xba y qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_capbank
Xbb fb qb0 qb1 qb2 qb3 qb4 qb0b qb1b qb2b qb3b qb4b vdd vss mdll_capbank cap=3
Xla0 a0 qa0 qa0b sel selb vdd vss mdll_latch
Xla1 a1 qa1 qa1b sel selb vdd vss mdll_latch
Xla2 a2 qa2 qa2b sel selb vdd vss mdll_latch
Xla3 a3 qa3 qa3b sel selb vdd vss mdll_latch
Xla4 a4 qa4 qa4b sel selb vdd vss mdll_latch
Xlb0 b0 qb0 qb0b sel selb vdd vss mdll_latch
Xlb1 b1 qb1 qb1b sel selb vdd vss mdll_latch
Xlb2 b2 qb2 qb2b sel selb vdd vss mdll_latch
Xlb3 b3 qb3 qb3b sel selb vdd vss mdll_latch
Xlb4 b4 qb4 qb4b sel selb vdd vss mdll_latch
Cw1 y 0 {cwire}
Cw2 qb0 0 {cwire}
Cw3 qb1 0 {cwire}
Cw4 qb2 0 {cwire}
Cw5 qb3 0 {cwire}
Cw6 qb4 0 {cwire}
Cw7 qb0b 0 {cwire}
Cw8 qb1b 0 {cwire}
Cw9 qb2b 0 {cwire}
Cw10 qb3b 0 {cwire}
Cw11 qb4b 0 {cwire}
.ends mdll_ring
