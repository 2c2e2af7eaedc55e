* mdll_v2i: linear voltage-to-current converter, i = (vc - v0)/R + i_floor.
* A source-degenerated input device sets i by R (v0 is its gate-source
* drop); a resistor from vbp to ground adds i_floor, which keeps the ring
* and the pump alive at vc = 0 (DR-6). The current is mirrored 1:1 to the
* cells' starving devices (vbp, vbn) at 1:1.5 and into the pump's bias (ib) at 1:8.
.subckt mdll_v2i vc vbp vbn ib vdd vss
Nin vbp vc sr vss nmos_slvt l=40n nfin=32 $ input: slvt and wide, so v0 (about 0.27 V) is low and moves little with current
Rdeg sr vss {800*rspread} $ R sets the gain: about 80..220 uA over the window (cells get 1.5x), and icp/C_f for the loop bandwidth
Rfl vbp vss {22k*rspread} $ i_floor: about 15 uA at tt whatever vc is
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=32 $ diode, same type as the cells' starving PMOS (48 fins: 1:1.5); lvt leaves the input device 0.1 V of drain headroom
Npn vbn vbp vdd vdd pmos_lvt l=40n nfin=32 $ 1:1 leg that feeds the NMOS diode
Nnd vbn vbn vss vss nmos_lvt l=40n nfin=32 $ diode, same type as the cells' starving NMOS (48 fins: 1:1.5)
Npib ib vbp vdd vdd pmos_lvt l=40n nfin=4 $ 1:8 leg into the pump's bias diode: ib = i/8
Cw1 vc 0 {cwire}
Cw2 vbp 0 {cwire}
Cw3 vbn 0 {cwire}
Cw4 ib 0 {cwire}
Cw5 sr 0 {cwire}
.ends mdll_v2i
