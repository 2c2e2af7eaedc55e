mdll_vref unit bench: ladder taps and presets
.include header.spice
.include cells.spice
.param p0=1 p1=0
Vdd vdd 0 {vdd}
Vp0s p0s 0 {p0*vdd}
Vp1s p1s 0 {p1*vdd}
Na1p p0m p0s vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Na1n p0m p0s 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Na2p pre0 p0m vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Na2n pre0 p0m 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nb1p p1m p1s vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nb1n p1m p1s 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nb2p pre1 p1m vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nb2n pre1 p1m 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw1 p0m 0 {cwire}
Cw2 p1m 0 {cwire}
Xr pre0 pre1 vc vlc vl vm vh vhc vdd 0 mdll_vref
Cf vc 0 {1.6p*cspread}
.control
set noaskquit
op
let vd = v(vdd)
let f1 = v(vlc)/vd
let f2 = v(vl)/vd
let f3 = v(vm)/vd
let f4 = v(vh)/vd
let f5 = v(vhc)/vd
echo "vref_vlc_frac = $&f1"
echo "vref_vl_frac = $&f2"
echo "vref_vm_frac = $&f3"
echo "vref_vh_frac = $&f4"
echo "vref_vhc_frac = $&f5"
let idd = -i(vdd)*1e6
echo "vref_idd_ua = $&idd"
* presets: 01 -> vm, 10 -> vl, 11 -> vh, each from the opposite end of the window
foreach st 1 2 3
  if $st = 1
    alterparam p0 = 1
    alterparam p1 = 0
    set nm = vm
  end
  if $st = 2
    alterparam p0 = 0
    alterparam p1 = 1
    set nm = vl
  end
  if $st = 3
    alterparam p0 = 1
    alterparam p1 = 1
    set nm = vh
  end
  reset
  op
  let err = (v(vc) - v($nm))*1e3
  echo "vref_preset_err_mv_$nm = $&err"
  destroy all
end
.endc
.end
