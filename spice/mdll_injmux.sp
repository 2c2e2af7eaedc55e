* mdll_injmux: injection multiplexer, x = !(fb.!sel + ref.sel)
.subckt mdll_injmux fb ref sel selb x vdd vss
* fb branch, enabled while sel is low
Nfpe x sel pf vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ slvt: the mux is the one stage that no current controls, so its delay is most of T_fix; enable devices next to x in both branches, so a disabled data device never reaches x
Nfpd pf fb vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nfne x selb nf vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ 8 fins: drives cell 1 (24+24 fins and bank A) in a few ps
Nfnd nf fb vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u

* ref branch, enabled while sel is high; the same stacks, so ref->x matches fb->x
Nrpe x selb pr vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nrpd pr ref vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nrne x sel nr vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Nrnd nr ref vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u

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
