cf: loop filter C_f against vc, and its gate current on vc
.include header.spice
.include cells.spice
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
