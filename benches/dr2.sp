* DR-2 (design-review.md): ring, mux and divider with the reference shifted
* +-0.4 T_out at about 3.2 and 4.8 GHz. Plain ngspice, run with
*   python3 scripts/spice.py benches/dr2.sp --corner tt
*
* Circuit: mdll_injmux -> mdll_csinv (+ bank A) -> mdll_csinv (+ bank B) -> fb,
* mdll_v2i at a fixed vc (the ring of levels.spice, mdll_ring, with its ten
* code latches open while sel), and mdll_div16 closing the select. The pfd's
* select inputs are stood in for by 0.4 fF on sel.
*
* Cases (the ring's point of view, as the lock detector's `early` means it):
*   fNN_early  the reference edge comes 0.4 T_out late: the ring's 16th rising
*              edge comes first and the ring waits with x high;
*   fNN_late   the reference edge comes 0.4 T_out early: ref pulls x low before
*              the ring's 16th fb rise (the ring's x pulse is cut to 0.1 T_out).
*   f32: k = 62 (A = B = 31), vc = 0.38 V;  f48: k = 0, vc = 0.41 V (tt).
* Each frequency: one calibration run (reference period 30 % long, so that
* the ring finishes first whatever the guess; the reference period is set to the
* ring's own 16 cycles: launch x fall to the 15th x fall after it, plus the
* 15th cycle once more; the free cycles differ with the level of ref, which
* the mux's ref devices see, so 16 x the median would misalign the ring),
* then one run per case:
* hold high, released in a low phase of ref; reference edge 1 launches the
* ring; edge 2 injects in phase; from edge 3 on the reference is shifted
* by +-0.4 T (a phase step: edge 3 is the one that arrives off the ring's
* phase); edges 4, 5 follow.
* Figures, per case:
*   dr2_missed_<case>  reference edges (1 to 5) with no x fall within 25 ps
*                      after the reference's 50 % crossing (the mux delay is
*                      about 5 ps at tt; its figure is printed as "dx")
*   dr2_dev_ps_<case>  largest |length of the cycle launched by an injected
*                      x fall (to the next x fall) - median of the ring's
*                      other cycles| over the injected edges 2 to 5 (edge 1,
*                      the launch from hold, follows half a reference period
*                      of standstill and is printed, not counted), in ps
* The review's pass: 0 missed, deviation within 1 ps.
.include header.spice
.include cells.spice
.include levels.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vvc vc 0 0.45
* reference: pa before the step, pb after it (pb = pa shifted), sw picks one
Vpa pa 0 pulse(0 {vdd} 0.2n 15p 15p 1.6n 3.3n)
Vpb pb 0 pulse(0 {vdd} 0.2n 15p 15p 1.6n 3.3n)
Vsw sw 0 pulse(0 1 100n 1p 1p 1u 2u)
Bref ref 0 V = v(pa)*(1-v(sw)) + v(pb)*v(sw)
Vhold hold 0 pulse({vdd} 0 2.7n 10p 10p 1u 2u)
* the pfd's two sel-enabled NANDs (8 fins of gate) besides the mux and the latches
Cpfs sel 0 0.4f

XV vc vbp vbn ib vdd vss mdll_v2i
Vib ib 0 0.3
* the ring (levels.spice): mux, two cells, two banks, ten code latches open while sel
XR ref sel selb kk kk kk kk kk kk kk kk kk kk vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_ring
XD fb x ref hold sel selb tc vdd vss mdll_div16
* code: both banks take the same five bits here (k = 62: all ones; k = 0: all zeros)
Vcode kk 0 0
* the ASAP7 BSIM-CMG cards (OSDI) add no gmin: stack nodes between two off
* devices float at DC and the operating point fails; 10 Gohm from every node
* to ground (70 pA at most) gives it one. hold is high at t = 0, so that
* operating point is the parked state.
.options rshunt=1e10
.control
* case table: 0 cal32, 1 f32_early, 2 f32_late, 3 cal48, 4 f48_early, 5 f48_late
let c_kbit = vector(6)*0
let c_kbit[0] = 1
let c_kbit[1] = 1
let c_kbit[2] = 1
let c_vc = vector(6)*0
let c_vc[0] = 0.38
let c_vc[1] = 0.38
let c_vc[2] = 0.38
let c_vc[3] = 0.41
let c_vc[4] = 0.41
let c_vc[5] = 0.41
let c_shift = vector(6)*0
let c_shift[1] = 0.4
let c_shift[2] = -0.4
let c_shift[4] = 0.4
let c_shift[5] = -0.4
set tper32 = 5.0e-9
set tper48 = 3.333e-9
let ci = 0
foreach cname cal32 f32_early f32_late cal48 f48_early f48_late
  let kb = c_kbit[ci]
  let vcv = c_vc[ci]
  let sh = c_shift[ci]
  if ci < 3
    let tp = $tper32/16
  else
    let tp = $tper48/16
  end
  let vk = kb*0.7
  alter Vcode dc = $&vk
  alter Vvc dc = $&vcv
  let per = 16*tp
  if ci = 0
    let per = 16*tp*1.3
  end
  if ci = 3
    let per = 16*tp*1.3
  end
  let pw = per/2 - 15e-12
  let td = 0.2e-9
  let tshift = sh*tp
  let tdb = td + tshift
  let trel = td + 0.75*per
  let tsw = td + 2.75*per
  let nref = 5
  if ci = 0
    let nref = 2
  end
  if ci = 3
    let nref = 2
  end
  let tstop = td + nref*per + per/2
  let tmax = 1e-12
  alter @Vpa[pulse] = [ 0 0.7 $&td 15p 15p $&pw $&per ]
  alter @Vpb[pulse] = [ 0 0.7 $&tdb 15p 15p $&pw $&per ]
  alter @Vsw[pulse] = [ 0 1 $&tsw 1p 1p 1u 2u ]
  alter @Vhold[pulse] = [ 0.7 0 $&trel 10p 10p 1u 2u ]
  tran 0.5p $&tstop 0 $&tmax
  * ---- edges: x falls (all), from samples, linear interpolation at vdd/2
  let th = 0.35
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
    let tr = td + 7.5e-12 + r*per
    if r >= 3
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
      let dxp = (xft[j] - td - 7.5e-12 - rr*per)*1e12
      if rr >= 3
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
  let ci = ci + 1
  destroy all
end
.endc
.end
