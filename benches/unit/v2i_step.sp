mdll_v2i step bench: settling after a step of vc from vl to vh and back
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vvc vc 0 pwl(0 {0.35*vdd} 2n {0.35*vdd} 2.02n {0.6*vdd} 12n {0.6*vdd} 12.02n {0.35*vdd})
Xv vc vbp vbn ib vdd 0 mdll_v2i
Nibd ib ib 0 0 nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Np cp vbp vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Vcp cp 0 {vdd/2}
Np2 cp2 vbp vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Np3 cp2 vbp vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Vcp2 cp2 0 {vdd/2}
.control
option method=trap
tran 5p 22n
let ip = i(vcp)*1e6
meas tran ifin1 find ip at=11.9n
meas tran ifin2 find ip at=21.9n
let e1 = abs(ip - ifin1)
let e2 = abs(ip - ifin2)
meas tran ts1 when e1=2 fall=last from=2n to=11.9n
meas tran ts2 when e2=2 fall=last from=12n to=21.9n
let t1 = (ts1-2.01n)*1e9
let t2 = (ts2-12.01n)*1e9
echo "settle_up_ns = $&t1"
echo "settle_dn_ns = $&t2"
.endc
.end
