* mdll_csinv: current-starved cell, one ring stage
.subckt mdll_csinv in out vbp vbn vdd vss
Nip ni in vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ input inverter, 8+8 fins, mid-rail threshold: the previous node settles first (note 63)
Nin ni in vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
Npw sp ni vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u $ switch next to the rail: sp settles through it in a few ps, so no stored charge reaches the output
Nps out vbp sp vdd pmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u $ starving PMOS at the output: 88 fins, 2x Lmin, 11/6 of the converter's current (note 87)
Nns out vbn sn vss nmos_lvt l=40n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.806u pdej=4.806u $ starving NMOS: 88 fins at 2x Lmin, 11:6 to the converter's 48-fin vbn diode
Nnw sn ni vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u $ switch: matched to the PMOS switch for a balanced duty
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 vbp 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 sp 0 {cwire}
Cw6 sn 0 {cwire}
Cw7 ni 0 {cwire}
.ends mdll_csinv
