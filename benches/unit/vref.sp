mdll_vref unit bench: ladder taps and presets
.include header.spice
.include cells.spice
.param p0=1 p1=0 vcs=0.3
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

* Start every state from zero under uic, with vc at the far end of the window, and read
* it after 150 ns. At -40 C the operating point ends in NaN under gmin and source stepping.
.ic v(vc)={vcs*vdd}
.option method=trap
.control
set noaskquit

* step the presets: 01 -> vm, 10 -> vl, 11 -> vh
foreach st 1 2 3
  if $st = 1
    alterparam p0 = 1
    alterparam p1 = 0
    alterparam vcs = 0.3
    set nm = vm
  end
  if $st = 2
    alterparam p0 = 0
    alterparam p1 = 1
    alterparam vcs = 0.65
    set nm = vl
  end
  if $st = 3
    alterparam p0 = 1
    alterparam p1 = 1
    alterparam vcs = 0.3
    set nm = vh
  end
  reset
  echo "vref: preset to $nm"
  tran 20p 150n 0 50p uic

  * read the taps once, at the end of the first preset
  if $st = 1
    let vd = v(vdd)[length(v(vdd))-1]
    let f1 = v(vlc)[length(v(vlc))-1]/vd
    let f2 = v(vl)[length(v(vl))-1]/vd
    let f3 = v(vm)[length(v(vm))-1]/vd
    let f4 = v(vh)[length(v(vh))-1]/vd
    let f5 = v(vhc)[length(v(vhc))-1]/vd
    echo "vref_vlc_frac = $&f1"
    echo "vref_vl_frac = $&f2"
    echo "vref_vm_frac = $&f3"
    echo "vref_vh_frac = $&f4"
    echo "vref_vhc_frac = $&f5"
    let idd = -i(vdd)[length(i(vdd))-1]*1e6
    echo "vref_idd_ua = $&idd"
  end

  * read the error at the end and the time to within 1 mV
  let dv = v(vc) - v($nm)
  let err = dv[length(dv)-1]*1e3
  echo "vref_preset_err_mv_$nm = $&err"
  let adv = abs(dv)
  meas tran tset when adv=1m fall=last
  let tns = tset*1e9
  echo "vref_preset_ns_$nm = $&tns"
  destroy all
end
.endc
.end
