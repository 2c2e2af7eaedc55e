* mdll_injmux: injection multiplexer, x = !(fb.!sel + ref.sel)
.subckt mdll_injmux fb ref sel selb x vdd vss
* fb branch, enabled while sel is low
Nfpe x sel pf vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ slvt: no current controls the mux, so it sets most of T_fix; enables next to x
Nfpd pf fb vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Nfne x selb nf vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ 12 fins: drives x, cell 1's input inverter and the core's loads; 8 left range_high short (note 87)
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
