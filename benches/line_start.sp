line bench converter start: ladder and converter alone, every seed at both taps
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* vt mismatch sigma of one fin (V), as in the mismatch deck
Vsigma psigma 0 0.02

* bench drivers
.include drivers.spice

* ladder: vc at vl (lev 0) or vh (lev 1)
Vp0 p0_in 0 0
Xp0 p0_in pre0 vdd 0 linedrv
Vp1 p1_in 0 0
Xp1 p1_in pre1 vdd 0 linedrv
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Vlev lev 0 0
Bvc vc 0 V = v(vl) + (v(vh) - v(vl))*v(lev)

* The ring is left out: its starving devices' gates draw no DC current from
* vbp and vbn, so the converter's operating point is the one it settles to.
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3

* draws and operating points, written per run
.include line_start_control.spice
.end
