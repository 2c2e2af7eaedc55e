line bench window deck: comparator trip points around their own taps
.include header.spice
.include cells.spice
.include drivers.spice
Vdd vdd 0 {vdd}

Vp0 p0_src 0 0
Xbp0 p0_src pre0 vdd 0 linedrv n1=4 n2=16
Vp1 p1_src 0 0
Xbp1 p1_src pre1 vdd 0 linedrv n1=4 n2=16
Xr pre0 pre1 vcr vlc vl vm vh vhc vdd 0 mdll_vref
Rvcr vcr 0 1e9

* Each comparator sees its own tap plus a ramp of 0.1 mV/ns, up and down through
* +-25 mV, so a 20 ns decision moves a trip point by 2 mV at most. The ramps start
* after 0.2 us, once ladder and comparators have settled.
Vramp ramp 0 pwl(0 -25m 0.2u -25m 0.7u 25m 1.2u -25m)
Bvlo vinlo 0 V = v(vlc) + v(ramp)
Bvhi vinhi 0 V = v(vhc) + v(ramp)
Xlo vlc vinlo vc_lo vdd 0 mdll_cmp
Xhi vinhi vhc vc_hi vdd 0 mdll_cmp
.control
option method=trap rshunt=1e10
tran 20p 1.2u uic
meas tran vsup avg v(vdd) from=0 to=10n
let thr = vsup/2
meas tran v_l find v(vl) at=100n
meas tran v_h find v(vh) at=100n
meas tran v_lc find v(vlc) at=100n
meas tran v_hc find v(vhc) at=100n
meas tran t_hi_up when v(vc_hi)=$&thr rise=1 td=0.2u
meas tran t_hi_dn when v(vc_hi)=$&thr fall=1 td=0.7u
meas tran t_lo_dn when v(vc_lo)=$&thr fall=1 td=0.2u
meas tran t_lo_up when v(vc_lo)=$&thr rise=1 td=0.7u
meas tran v_hi_trip find v(vinhi) at=t_hi_up
meas tran v_hi_release find v(vinhi) at=t_hi_dn
meas tran v_lo_release find v(vinlo) at=t_lo_dn
meas tran v_lo_trip find v(vinlo) at=t_lo_up
let hyst_hi_mv = (v_hi_trip - v_hi_release)*1000
let hyst_lo_mv = (v_lo_release - v_lo_trip)*1000
echo "ladder_vl = $&v_l"
echo "ladder_vh = $&v_h"
echo "ladder_vlc = $&v_lc"
echo "ladder_vhc = $&v_hc"
echo "trip_lo_v = $&v_lo_trip"
echo "trip_hi_v = $&v_hi_trip"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
.endc
.end
