DR-6 dead control voltage: ring and pump at vc = 0
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* vc held at 0 V; its source takes the pump's current
Vvc vc 0 0
Xv2i vc vbp vbn ib vdd 0 mdll_v2i
* pump with up on and down off
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb vc ib vdd 0 mdll_cp
* free-running ring (sel low) at k = 31
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref ref 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Xmux fb ref sel selb x vdd 0 mdll_injmux
Xc1 x y vbp vbn vdd 0 mdll_csinv
Xc2 y fb vbp vbn vdd 0 mdll_csinv
Xba y lo lo lo lo hi hi hi hi hi lo vdd 0 mdll_capbank
Xbb fb hi hi hi hi lo lo lo lo lo hi vdd 0 mdll_capbank cap=3
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
.control
option method=trap rshunt=1e10
tran 4p 60n uic
let vsup = @vdd[dc]
let thr = vsup/2
meas tran t1 when v(fb)=$&thr rise=2 td=20n
meas tran t2 when v(fb)=$&thr rise=4 td=20n
meas tran fbmax max v(fb) from=20n to=60n
meas tran fbmin min v(fb) from=20n to=60n
meas tran xmax max v(x) from=20n to=60n
meas tran xmin min v(x) from=20n to=60n
meas tran vbpv avg v(vbp) from=20n to=60n
meas tran iup avg i(vvc) from=20n to=60n
meas tran ib_ua avg i(vdd) from=20n to=60n
let f = 2/(t2-t1)/1e9
let icp = iup*1e6
echo "dr6_ring_ghz = $&f"
let sw = fbmax - fbmin
echo "dr6_icp_ua = $&icp"
echo "dr6_fb_swing_v = $&sw"
.endc
.end
