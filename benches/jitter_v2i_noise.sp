Lamtic jitter bench converter noise deck: the current the cells' starving devices copy
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* vc from a noiseless source: the noise on vc itself is the pump's, counted in its own deck
Vvc vc 0 dc {vc} ac 1
Xv vc vbp vbn ib vdd 0 mdll_v2i
Xcp 0 vdd 0 vdd vc ib vdd 0 mdll_cp

* two cells as the ring's load on vbp and vbn, one pulling up and one pulling down,
* their outputs held at mid-rail through 0 V sense sources
Vin1 in1 0 {vdd}
Vin2 in2 0 0
X1 in1 o1 vbp vbn vdd 0 mdll_csinv
X2 in2 o2 vbp vbn vdd 0 mdll_csinv
Vmid mid 0 {vdd/2}
Vsp o1 mid 0
Vsn o2 mid 0

* sum of the two starving currents, read as a voltage
Hp op 0 Vsp 1
Hn osum op Vsn -1

.control
option rshunt=1e10
op
let ip = i(vsp)
let in = -i(vsn)
echo "cell_up = $&ip"
echo "cell_down = $&in"
destroy all
noise v(osum) vvc dec 5 1k 4g 1
setplot noise1
write v2i.raw
.endc
.end
