mdll_cmp unit bench: trip points, hysteresis, offset, delay, current, gate leakage
.include header.spice
.include cells.spice
.option method=trap
Vdd vdd 0 {vdd}
Vinn inn 0 0.45
Vinp inp 0 pwl(0 0.41 1 0.41)
Xc inp inn out vdd 0 mdll_cmp
Cl out 0 2f
.control
set noaskquit
let tmp = @vdd[dc]
set vd = "$&tmp"
let tmp = @vdd[dc]/2
set vh = "$&tmp"
foreach vcm 0.20 0.33 0.48
  alter vinn dc = $vcm
  let tmp = $vcm - 0.04
  set lo = "$&tmp"
  let tmp = $vcm + 0.04
  set hi = "$&tmp"
  alter @vinp[pwl] = [ 0 $lo 50n $lo 850n $hi 900n $hi 1700n $lo ]
  tran 0.1n 1700.3n 0 20p
  meas tran t_up when v(out)=$vh rise=1
  meas tran t_dn when v(out)=$vh fall=1
  meas tran v_up find v(inp) at=t_up
  meas tran v_dn find v(inp) at=t_dn
  let tmp = v_up
  set tup = "$&tmp"
  let tmp = v_dn
  set tdn = "$&tmp"
  destroy all
  let vtag = $vcm*100
  set tag = "$&vtag"
  let hys = ($tup - $tdn)*1000
  let off = (($tup + $tdn)/2 - $vcm)*1000
  echo "cmp_trip_up_v_cm$tag = $tup"
  echo "cmp_trip_dn_v_cm$tag = $tdn"
  echo "cmp_hyst_mv_cm$tag = $&hys"
  echo "cmp_offset_mv_cm$tag = $&off"
  * supply current and gate current of the inputs, at the common mode, out low
  alter @vinp[pwl] = [ 0 $lo 1 $lo ]
  op
  let idd = -i(vdd)*1e6
  let pw = -i(vdd)*$vd*1e6
  let ig = (abs(i(vinp)) + abs(i(vinn)))*1e12
  echo "cmp_idd_ua_cm$tag = $&idd"
  echo "cmp_power_uw_cm$tag = $&pw"
  echo "cmp_gate_pa_cm$tag = $&ig"
  destroy all
  * delay for 10 mV overdrive, rising and falling
  let tmp = $tup + 0.01
  set vpu = "$&tmp"
  let tmp = $tdn - 0.01
  set vpd = "$&tmp"
  alter @vinp[pwl] = [ 0 $lo 10n $lo 10.02n $vpu 60n $vpu 60.02n $vpd ]
  tran 20p 110n 0 20p
  meas tran td_r trig v(inp) val=$vcm rise=1 targ v(out) val=$vh rise=1
  meas tran td_f trig v(inp) val=$vcm fall=1 targ v(out) val=$vh fall=1
  let tr = td_r*1e9
  let tf = td_f*1e9
  echo "cmp_delay_rise_ns_cm$tag = $&tr"
  echo "cmp_delay_fall_ns_cm$tag = $&tf"
  destroy all
end
.endc
.end
