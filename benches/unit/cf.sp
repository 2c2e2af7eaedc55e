cf: candidate loop filter C_f as a complementary MOS capacitor, against vc, and its gate current
.include header.spice

* candidate C_f, not in the netlist: its gate current misses the 1 nA on vc
.subckt mdll_cf vc vdd vss fin=16
* The NMOS devices' capacitance rises with vc over the window and the PMOS devices' falls,
* so 1.5 PMOS fins to each NMOS fin keep the sum within 6 % from vl to vh at every corner
* and temperature end. Each device is 118 (NMOS) or 177 (PMOS) units of fin fins.

* NMOS units, gate on vc, the rest on vss
Nn0 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n} $ 0.10 pF at vm, tt
Nn1 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn2 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn3 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn4 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}
Nn5 vss vc vss vss nmos_slvt l=20n nfin={118*fin} asej={118*fin*729e-18} adej={118*fin*729e-18} psej={(118*fin+1)*54n} pdej={(118*fin+1)*54n}

* PMOS units, gate on vc, the rest on vdd
Np0 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n} $ 0.17 pF at vm, tt
Np1 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np2 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np3 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np4 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}
Np5 vdd vc vdd vdd pmos_slvt l=20n nfin={177*fin} asej={177*fin*729e-18} adej={177*fin*729e-18} psej={(177*fin+1)*54n} pdej={(177*fin+1)*54n}

Cwvc vc 0 {cwire}
.ends mdll_cf
Vdd vdd 0 {vdd}

* capacitor under test, its vc driven alone
Vvc vc 0 dc {0.475*vdd} ac 1
Xcf vc vdd 0 mdll_cf

.control
set noaskquit
let f = 1e6
let j = 1
let k = 0
let vv = 0
let vmax = 0
let cx = 0
let ig = 0
let flat = 0
let vlast = 0

* Take the taps from the ladder's ratios, not from an operating point of mdll_vref,
* whose logic ends in NaN at -40 C (vref unit deck).
let tl = 0.35*@vdd[dc]
let tm = 0.475*@vdd[dc]
let th = 0.60*@vdd[dc]
set svl = "$&tl"
set svm = "$&tm"
set svh = "$&th"
echo "cf_vl_v = $svl"
echo "cf_vm_v = $svm"
echo "cf_vh_v = $svh"

* gate current at the taps: positive out of vc
set names = ( vl vm vh )
set levels = ( $svl $svm $svh )
let j = 1
while j <= 3
  set name = $names[$&j]
  set lev = $levels[$&j]
  alter vvc dc = $lev
  op
  let ig = -i(vvc)*1e9
  echo "cf_gate_na_$name = $&ig"
  let j = j + 1
end

* C at the taps from the reactive current at 1 MHz
let j = 1
while j <= 3
  set name = $names[$&j]
  set lev = $levels[$&j]
  alter vvc dc = $lev
  ac lin 1 $&f $&f
  let cx = abs(imag(i(vvc)))/(2*pi*f)*1e12
  echo "cf_c_pf_$name = $&cx"
  if j = 1
    set cmin = "$&cx"
    set cmax = "$&cx"
  end
  if cx < $cmin
    set cmin = "$&cx"
  end
  if cx > $cmax
    set cmax = "$&cx"
  end
  let j = j + 1
end

* sweep vc from 0 to vdd in 25 mV steps, the extremes over vl..vh
let k = 0
let vmax = @vdd[dc] + 1e-6
let vv = 0
while vv <= vmax
  alter vvc dc = $&vv
  ac lin 1 $&f $&f
  let cx = abs(imag(i(vvc)))/(2*pi*f)*1e12
  echo "cf_sweep_vc_v = $&vv"
  echo "cf_sweep_c_pf = $&cx"
  if vv >= $svl
    if vv <= $svh
      if cx < $cmin
        set cmin = "$&cx"
      end
      if cx > $cmax
        set cmax = "$&cx"
      end
    end
  end
  let k = k + 1
  let vv = k*0.025
end

* end the sweep at vdd itself
let vlast = (k - 1)*0.025
if vlast < @vdd[dc] - 1e-6
  let vv = @vdd[dc]
  alter vvc dc = $&vv
  ac lin 1 $&f $&f
  let cx = abs(imag(i(vvc)))/(2*pi*f)*1e12
  echo "cf_sweep_vc_v = $&vv"
  echo "cf_sweep_c_pf = $&cx"
end
echo "cf_c_min_pf = $cmin"
echo "cf_c_max_pf = $cmax"
let flat = $cmax/$cmin
echo "cf_flatness = $&flat"
.endc
.end
