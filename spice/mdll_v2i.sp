* mdll_v2i: regulated voltage-to-current converter
.subckt mdll_v2i vc vbp vbn ib vdd vss
* amplifier: holds s at vc
Nta tail nt vss vss nmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ tail: the nt diode's current, i/24
Nia da vc tail vss nmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ input pair: slvt so the tail keeps room at the window's bottom
Nib o1 s tail vss nmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nla da da vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ mirror load
Nlo o1 da vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Cc o1 vss {150f*cspread} $ dominant pole of the regulation loop
Ncs vbp o1 vss vss nmos_lvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ second stage into the bias diode: vbp stays low-impedance for the ring's kicks
* bias diode and pass device
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ diode: i/6 (the pass device is 48 fins at 40n equivalent); a cell's 88-fin starving PMOS is 11 of it, 11/6 of i
Nps s vbp vdd vdd pmos_lvt l=80n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06 $ pass device: 2x Lmin of the cells' starving PMOS, so its drain voltage moves its current less
Rs s vss {1053*rspread} $ slope: di/dvc = 1/Rs + 1/Rup = 1.08 mS; with the cells of doc/notes/63 the ring reaches 4 GHz near mid-window at k = 28 to 30 (tt)
Rup vdd s {7.5k*rspread} $ offset v0 = 0.123 vdd: sets the window's current ratio
Rfl vbp vss {33k*rspread} $ floor: the diode keeps about 12 uA when the amplifier is off, so the cells (14 diodes each) still run at vc = 0 (DR-6); below the window's bottom at every corner
* tail bias from the diode
Npt nt vbp vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ i/24 into the tail's diode
Ntd nt nt vss vss nmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
* outputs
Npn vbn vbp vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ 1:1 leg into the NMOS diode
Nnd vbn vbn vss vss nmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ diode, 6:11 to the cells' 88-fin starving NMOS
Npib ib vbp vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ i/12 into the pump's bias
Cw1 vc 0 {cwire}
Cw2 vbp 0 {cwire}
Cw3 vbn 0 {cwire}
Cw4 ib 0 {cwire}
Cw5 s 0 {cwire}
Cw6 tail 0 {cwire}
Cw7 da 0 {cwire}
Cw8 o1 0 {cwire}
Cw9 nt 0 {cwire}
.ends mdll_v2i
