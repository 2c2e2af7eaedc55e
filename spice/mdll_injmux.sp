* mdll_injmux: injection multiplexer, x = !(fb.!sel + ref.sel)
.subckt mdll_injmux fb ref sel selb x vdd vss
* fb branch, enabled while sel is low
Nfpe x sel pf vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ slvt: the mux is the one stage that no current controls, so its delay is most of T_fix; enable devices next to x in both branches, so a disabled data device never reaches x
Nfpd pf fb vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Nfne x selb nf vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ 12 fins: the stacks drive x, cell 1's input inverter and the core's loads on x; 8 fins left range_high short at ss (design note 87)
Nfnd nf fb vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u

* ref branch, enabled while sel is high; the same stacks, so ref->x matches fb->x
Nrpe x selb pr vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Nrpd pr ref vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Nrne x sel nr vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Nrnd nr ref vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u

Cw1 fb 0 {cwire}
Cw2 ref 0 {cwire}
Cw3 sel 0 {cwire}
Cw4 selb 0 {cwire}
Cw5 x 0 {cwire}
Cw6 pf 0 {cwire}
Cw7 nf 0 {cwire}
Cw8 pr 0 {cwire}
Cw9 nr 0 {cwire}
.ends mdll_injmux
