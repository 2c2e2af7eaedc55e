* mdll_injmux: inverting injection multiplexer, x = !(fb*!sel + ref*sel).
* One AOI22 stage. The data devices (fb, ref) sit next to the output in
* both NMOS stacks and are sized alike, so that ref->x and fb->x falling
* delays, the edge that the loop compares, match (spur budget 1.0 ps).
.subckt mdll_injmux fb ref sel selb x vdd vss
Nnf x fb nf vss nmos_rvt l=20n nfin=8 $ fb pull-down, output side: drives cell 1 (24+24 fins, about 2.6 fF) in a few ps
Nnfs nf selb vss vss nmos_rvt l=20n nfin=8 $ fb branch enable (sel low)
Nnr x ref nr vss nmos_rvt l=20n nfin=8 $ ref pull-down, same size and position as the fb one
Nnrs nr sel vss vss nmos_rvt l=20n nfin=8 $ ref branch enable (sel high)
Npf pm fb vdd vdd pmos_rvt l=20n nfin=8 $ pull-up, fb or selb branch (series pair)
Npfs pm selb vdd vdd pmos_rvt l=20n nfin=8
Npr x ref pm vdd pmos_rvt l=20n nfin=8 $ pull-up, ref or sel branch
Nprs x sel pm vdd pmos_rvt l=20n nfin=8
Cw1 fb 0 {cwire}
Cw2 ref 0 {cwire}
Cw3 sel 0 {cwire}
Cw4 selb 0 {cwire}
Cw5 x 0 {cwire}
Cw6 nf 0 {cwire}
Cw7 nr 0 {cwire}
Cw8 pm 0 {cwire}
.ends mdll_injmux
