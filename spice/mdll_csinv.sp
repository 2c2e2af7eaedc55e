* mdll_csinv: current-starved inverter, one delay cell of the ring.
* Delay is set by the starving current (mirrored from the converter's vbp/vbn)
* charging the cell load; the switching pair is made strong so that it adds
* little uncontrolled delay (T_fix) and little mismatch.
.subckt mdll_csinv in out vbp vbn vdd vss
Nps sp vbp vdd vdd pmos_lvt l=40n nfin=48 $ starving PMOS: 48 fins at 2x Lmin (DR-7: >= 32, mismatch and flicker); 1.5x the v2i diode, same type
Npw out in sp vdd pmos_lvt l=20n nfin=24 $ switch: 24 fins, about 3x the starved current at the window top, so the source, not the switch, sets the slope (low T_fix)
Nnw out in sn vss nmos_lvt l=20n nfin=24 $ switch: 24 fins, matched to the PMOS switch for a balanced duty
Nns sn vbn vss vss nmos_lvt l=40n nfin=48 $ starving NMOS: 48 fins at 2x Lmin, 1.5x the v2i diode on vbn
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 vbp 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 sp 0 {cwire}
Cw6 sn 0 {cwire}
.ends mdll_csinv
