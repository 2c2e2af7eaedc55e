* mdll_csinv: current-starved inverter, one ring cell
.subckt mdll_csinv in out vbp vbn vdd vss
Nps sp vbp vdd vdd pmos_lvt l=40n nfin=56 asej=4.082e-14 adej=4.082e-14 psej=3.078u pdej=3.078u $ starving PMOS: 56 fins at 2x Lmin (DR-7: >= 32), 7x the converter's bias diode; the size sets the line's centre with the fixed load
Npw out in sp vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u $ switch: slvt, 24 fins, so the starving source, not the switch, sets the slope at 125 C and 0.665 V (low T_fix)
Nnw out in sn vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35u pdej=1.35u $ switch: matched to the PMOS switch for a balanced duty
Nns sn vbn vss vss nmos_lvt l=40n nfin=56 asej=4.082e-14 adej=4.082e-14 psej=3.078u pdej=3.078u $ starving NMOS: 56 fins at 2x Lmin, 7:6 to the converter's vbn diode
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 vbp 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 sp 0 {cwire}
Cw6 sn 0 {cwire}
.ends mdll_csinv
