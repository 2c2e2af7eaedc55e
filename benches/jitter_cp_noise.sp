Lamtic jitter bench pump noise deck: both sources steered into vc, as in the reset overlap
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}

* converter at the lock point, feeding the pump's bias
Vvc vcv 0 {vc}
Xv vcv vbp vbn ib vdd 0 mdll_v2i

* detector outputs from noiseless sources, states set by the control below
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Xcp up upb dn dnb vco ib vdd 0 mdll_cp

* output held at the lock point through a 0 V sense source
Vho hvc 0 dc {vc} ac 1
Vso vco hvc 0
Ho oo 0 Vso 1

.control
option rshunt=1e10
let vsup = @vdd[dc]
* net current with both on, then each source alone
op
echo "pump_both = $&i(vso)"
alter vdn dc=0
alter vdnb dc=$&vsup
op
echo "pump_up = $&i(vso)"
alter vup dc=0
alter vupb dc=$&vsup
alter vdn dc=$&vsup
alter vdnb dc=0
op
echo "pump_down = $&i(vso)"
alter vup dc=$&vsup
alter vupb dc=0
destroy all
noise v(oo) vho dec 5 1k 4g 1
setplot noise1
write cp.raw
.endc
.end
