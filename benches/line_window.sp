* line bench, window part: the ladder and the two window comparators, with vc
* ramped slowly up and down through both edges. The window edges are the
* comparators' trip points: vc_hi rising on the way up, vc_lo rising on the
* way down (their releases give the hysteresis).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vp0 pre0 0 0
Vp1 pre1 0 0
* ramp 0.1 mV/ns, so a 20 ns comparator delay moves a trip point by 2 mV at most;
* the step is held to 20 ps: with larger ones ngspice lost its step at a
* comparator decision (timestep too small). The run skips the operating point
* (uic), which did not converge at -40 C; ladder and comparators settle in the
* first 200 ns, where vc is held below the window, and nothing is measured then
Vvc vc 0 pwl(0 {0.36*vdd} 0.2u {0.36*vdd} 3.6u {0.84*vdd} 7u {0.36*vdd})
Xr pre0 pre1 vcr vlc vl vm vh vhc vdd 0 mdll_vref
Rvcr vcr 0 1e9
Xlo vlc vc vc_lo vdd 0 mdll_cmp
Xhi vc vhc vc_hi vdd 0 mdll_cmp
.control
option method=trap rshunt=1e10
tran 20p 7.0013u uic
meas tran vsup avg v(vdd) from=0 to=10n
let thr = vsup/2
meas tran v_l find v(vl) at=100n
meas tran v_m find v(vm) at=100n
meas tran v_h find v(vh) at=100n
meas tran t_hi_up when v(vc_hi)=$&thr rise=1 td=0.2u
meas tran t_hi_dn when v(vc_hi)=$&thr fall=1 td=0.2u
meas tran t_lo_up when v(vc_lo)=$&thr fall=1 td=0.2u
meas tran t_lo_dn when v(vc_lo)=$&thr rise=1 td=3.6u
meas tran v_hi_trip find v(vc) at=t_hi_up
meas tran v_hi_release find v(vc) at=t_hi_dn
meas tran v_lo_release find v(vc) at=t_lo_up
meas tran v_lo_trip find v(vc) at=t_lo_dn
let hyst_hi_mv = (v_hi_trip - v_hi_release)*1000
let hyst_lo_mv = (v_lo_release - v_lo_trip)*1000
echo "ladder_vl = $&v_l"
echo "ladder_vm = $&v_m"
echo "ladder_vh = $&v_h"
echo "window_lo_v = $&v_lo_trip"
echo "window_hi_v = $&v_hi_trip"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
.endc
.end
