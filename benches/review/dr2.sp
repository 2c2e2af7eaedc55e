DR-2 deck: ring, mux and divider with the reference shifted +-0.4 T_out
.param dr2case=0
.include header.spice
.include cells.spice
.include drivers.spice
.include levels.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vvc vc 0 0.34
Vcase pcase 0 {dr2case}

* reference: pa, cancelled by pc from edge 2 on, where the shifted pb takes over
* (three sources in series)
Vpa pa 0 pulse(0 {vdd} 0.2n 20p 20p 1.6n 3.3n)
Vpc pc pa pulse(0 {-vdd} 10.1n 20p 20p 1.6n 3.3n)
Vpb ref_src pc pulse(0 {vdd} 10.1n 20p 20p 1.6n 3.3n)
Xbref ref_src ref vdd vss linedrv n1=4 n2=16
Vhold hold_src 0 pulse({vdd} 0 2.7n 20p 20p 1u 2u)
Xbhold hold_src hold vdd vss linedrv n1=4 n2=16

XV vc vbp vbn ib vdd vss mdll_v2i
Vib ib 0 0.3
* the ring (levels.spice): mux, two cells, two banks, ten code latches open while sel
XR ref sel selb kk kk kk kk kk kk kk kk kk kk vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_ring
XD fb x ref hold sel selb tc fbi vdd vss mdll_div16
* code: both banks take the same five bits here (k = 62: all ones; k = 0: all zeros)
Vcode kk_src 0 0
Xbcode kk_src kk vdd vss linedrv n1=4 n2=16

* loads on fb and sel: the detector (disabled) and the output buffer into 20 fF
Vpden pden_src 0 0
Xbpden pden_src pd_en vdd vss linedrv n1=4 n2=16
Xpfd ref fb sel pd_en up upb dn dnb vdd vss mdll_pfd
Xob fb ck_out vdd vss mdll_outbuf
Cload ck_out 0 20f
* the ASAP7 BSIM-CMG cards (OSDI) add no gmin: stack nodes between two off
* devices float at DC and the operating point fails; 10 Gohm from every node
* to ground (70 pA at most) gives it one. hold is high at t = 0, so that
* operating point is the parked state. Gear integration: with trap the case
* runs stopped at the first in-phase injection (timestep too small).
.options rshunt=1e10 method=gear
.control
* case table: 0 cal32, 1 f32_early, 2 f32_late, 3 cal48, 4 f48_early, 5 f48_late
let c_kbit = vector(6)*0
let c_kbit[0] = 1
let c_kbit[1] = 1
let c_kbit[2] = 1
let c_vc = vector(6)*0
* set vc for 3.19 GHz at k = 62 and about 4.8 GHz at k = 0, tt (0.334 V gave 4.65 GHz)
let c_vc[0] = 0.314
let c_vc[1] = 0.314
let c_vc[2] = 0.314
let c_vc[3] = 0.355
let c_vc[4] = 0.355
let c_vc[5] = 0.355
let c_shift = vector(6)*0
let c_shift[1] = 0.4
let c_shift[2] = -0.4
let c_shift[4] = 0.4
let c_shift[5] = -0.4
set tper32 = 5.0e-9
set tper48 = 3.333e-9
let vsup = @vdd[dc]
let th = vsup/2

* pick the runs: each case after its own calibration
let pick = @vcase[dc]
let cal = 3*(pick gt 2.5)
let idx = pick + (pick gt 2.5)
let ci = 0
foreach cname cal32 f32_early f32_late cal48 f48_early f48_late
 let runit = (pick lt 0.5) + (ci eq cal) + (ci eq idx)
 if runit gt 0.5
  let kb = c_kbit[ci]
  let vcv = c_vc[ci]
  let sh = c_shift[ci]
  if ci < 3
    let tp = $tper32/16
  else
    let tp = $tper48/16
  end
  let vk = kb*vsup
  alter Vcode dc = $&vk
  alter Vvc dc = $&vcv
  let per = 16*tp
  if ci = 0
    let per = 16*tp*1.3
  end
  if ci = 3
    let per = 16*tp*1.3
  end
  let pw = per/2 - 20e-12
  let td = 0.2013e-9
  let tshift = sh*tp
  let trel = td + 0.75*per
  let tdc = td + 2*per
  let tdb = td + 2*per + tshift
  let nvsup = -vsup
  let nref = 3
  let tstop = td + nref*per + per/2
  * calibration: the launch and the ring's own 16 cycles after it
  if ci = 0
    let nref = 1
    let tstop = td + per + 19*tp
  end
  if ci = 3
    let nref = 1
    let tstop = td + per + 19*tp
  end
  let tmax = 2e-12
  alter @Vpa[pulse] = [ 0 $&vsup $&td 20p 20p $&pw $&per ]
  alter @Vpc[pulse] = [ 0 $&nvsup $&tdc 20p 20p $&pw $&per ]
  alter @Vpb[pulse] = [ 0 $&vsup $&tdb 20p 20p $&pw $&per ]
  alter @Vhold[pulse] = [ $&vsup 0 $&trel 20p 20p 1u 2u ]
  tran 0.5p $&tstop 0 $&tmax
  * reference edges at the mux: the source's midpoint plus the buffer's delay
  meas tran tref0 when v(ref)=$&th rise=1
  let tbuf = tref0 - td - 10e-12
  let n = length(time)
  let tv = time
  let vx = v(x)
  let hx = vx gt th
  let xf = hx[0,n-2] and not hx[1,n-1]
  let nxf = mean(xf)*length(xf)
  let xft = vector(nxf+1)
  let i = 0
  let k = 0
  while i < n-1
    if xf[i]
      let xft[k] = tv[i] + (vx[i]-th)/(vx[i]-vx[i+1])*(tv[i+1]-tv[i])
      let k = k + 1
    end
    let i = i + 1
  end
  * ---- which x falls are injected: one within 25 ps after a reference edge
  let inj = vector(nxf+1)*0
  let missed = 0
  let dxmax = 0
  let r = 1
  while r <= nref
    let tr = td + 10e-12 + tbuf + r*per
    if r >= 2
      let tr = tr + tshift
    end
    let found = 0
    let j = 0
    while j < nxf
      let dx = xft[j] - tr
      if dx > -2e-12
        if dx < 25e-12
          let found = 1
          let inj[j] = r
          if dx > dxmax
            let dxmax = dx
          end
        end
      end
      let j = j + 1
    end
    if found = 0
      let missed = missed + 1
      echo DR2 $cname ref edge $&r no injected x fall
    end
    let r = r + 1
  end
  * ---- cycles after the launch: the ring's own ones and the injected ones
  let first = nxf
  let j = nxf - 1
  while j >= 0
    if inj[j] > 0
      let first = j
    end
    let j = j - 1
  end
  let oth = vector(nxf+1)
  let no = 0
  let j = first
  while j < nxf - 1
    if inj[j] = 0
      let oth[no] = xft[j+1] - xft[j]
      let no = no + 1
    end
    let j = j + 1
  end
  * median of the other cycles (the one with as many below it as above)
  let best = 1e9
  let med = 0
  let a = 0
  while a < no
    let lo = 0
    let hi = 0
    let b = 0
    while b < no
      if oth[b] < oth[a]
        let lo = lo + 1
      end
      if oth[b] > oth[a]
        let hi = hi + 1
      end
      let b = b + 1
    end
    let d = abs(lo - hi)
    if d < best
      let best = d
      let med = oth[a]
    end
    let a = a + 1
  end
  let devmax = 0
  let j = first
  while j < nxf - 2
    if inj[j] > 0
      let cyc = xft[j+1] - xft[j]
      let dev = abs(cyc - med)
      if inj[j] > 1
        if dev > devmax
          let devmax = dev
        end
      end
      let rr = inj[j]
      let cps = cyc*1e12
      let dps = (cyc - med)*1e12
      let dxp = (xft[j] - td - 10e-12 - tbuf - rr*per)*1e12
      if rr >= 2
        let dxp = dxp - tshift*1e12
      end
      let nxt = (xft[j+2] - xft[j+1] - cyc)*1e12
      echo DR2 $cname ref edge $&rr: dx $&dxp ps, injected cycle $&cps ps, minus median $&dps ps, next cycle minus it $&nxt ps
    end
    let j = j + 1
  end
  let medps = med*1e12
  let fghz = 1/med/1e9
  echo DR2 $cname ring median cycle $&medps ps ($&fghz GHz) over $&no cycles
  * ---- the ring's own 16 cycles after the launch (for the reference period)
  let t16 = xft[first+15] - xft[first] + xft[first+15] - xft[first+14]
  let t16ps = t16*1e12
  echo DR2 $cname ring 16 cycles after the launch $&t16ps ps
  if ci = 0
    set tper32 = "$&t16"
  end
  if ci = 3
    set tper48 = "$&t16"
  end
  if ci ne 0
    if ci ne 3
      let devps = devmax*1e12
      echo dr2_missed_$cname = $&missed
      echo dr2_dev_ps_$cname = $&devps
    end
  end
  setplot const
  destroy all
 end
  let ci = ci + 1
end
.endc
.end
