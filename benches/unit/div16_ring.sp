div16 unit check: the ring closed by mdll_div16, from hold, then injected every reference cycle
* defaults, before the header so that --set overrides them
.param kb=0 vcv=0.34 tg=210p ncyc=4
.include header.spice
.include cells.spice
.include drivers.spice
.include levels.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvc vc 0 {vcv}

Vk kk_src 0 {kb*vdd}
Xbk kk_src kk vdd vss linedrv n1=4 n2=16
Vref ref_src 0 pulse(0 {vdd} 0.2n 20p 20p 1.6n 3.3n)
Xbref ref_src ref vdd vss linedrv n1=4 n2=16
Vhold hold_src 0 pulse({vdd} 0 2.7n 20p 20p 1u 2u)
Xbhold hold_src hold vdd vss linedrv n1=4 n2=16
Vpar par 0 {tg}
Vpnc pnc 0 {ncyc}
XV vc vbp vbn ib vdd vss mdll_v2i
Vib ib 0 0.3
XR ref sel selb kk kk kk kk kk kk kk kk kk kk vbp vbn x fb
+ qa0 qa1 qa2 qa3 qa4 qa0b qa1b qa2b qa3b qa4b vdd vss mdll_ring
XD fb x ref hold sel selb tc fbi vdd vss mdll_div16
* loads on fb and sel: the detector (disabled) and the output buffer into 20 fF
Vpden pden_src 0 0
Xbpden pden_src pd_en vdd vss linedrv n1=4 n2=16
Xpfd ref fb sel pd_en up upb dn dnb vdd vss mdll_pfd
Xob fb ck_out vdd vss mdll_outbuf
Cload ck_out 0 20f
* the ASAP7 BSIM-CMG cards (OSDI) add no gmin: stack nodes between two off
* devices float at DC and the operating point fails; 10 Gohm from every node
* to ground (70 pA at most) gives it one. hold is high at t = 0, so that
* operating point is the parked state (ring stopped, x = !ref).
* Gear integration: with trap the check run stopped at a reference fall
* (timestep too small on the reference source).
.options rshunt=1e10 method=gear
.control
op
let tp0 = v(par)
let nc0 = v(pnc)
let vd0 = v(vdd)
set tpv = "$&tp0"
set ncv = "$&nc0"
set vdv = "$&vd0"
setplot const
let tp = $tpv
let ncyc = $ncv
let vd = $vdv
let th = vd/2
let pass = 0
while pass < 2
  let nref = 3
  if pass = 1
    let nref = ncyc
  end
  let per = 16*tp
  if pass = 0
    * calibration: a reference period 30 % long, so that the ring finishes its
    * 16 cycles before the next reference edge whatever the guess
    let per = 16*tp*1.3
  end
  let pw = per/2 - 20e-12
  let td = 0.2e-9
  let trel = td + 0.75*per
  let tstop = td + nref*per + per/2
  alter @Vref[pulse] = [ 0 $&vd $&td 20p 20p $&pw $&per ]
  alter @Vhold[pulse] = [ $&vd 0 $&trel 20p 20p 1u 2u ]
  tran 0.5p $&tstop 0 1p
  * reference edges at the mux: the source's midpoint plus the buffer's delay
  meas tran tref0 when v(ref)=$&th rise=1
  let tbuf = tref0 - td - 10e-12
  * ---- edges from the samples, linear interpolation at vdd/2
  let n = length(time)
  let tv = time
  let vx = v(x)
  let vf = v(fb)
  let vs = v(sel)
  let vt = v(tc)
  let hx = vx gt th
  let hf = vf gt th
  let hs = vs gt th
  let ht = vt gt th
  let exf = hx[0,n-2] and not hx[1,n-1]
  let efr = hf[1,n-1] and not hf[0,n-2]
  let eff = hf[0,n-2] and not hf[1,n-1]
  let esr = hs[1,n-1] and not hs[0,n-2]
  let esf = hs[0,n-2] and not hs[1,n-1]
  let etc = (ht[0,n-2] and not ht[1,n-1]) or (ht[1,n-1] and not ht[0,n-2])
  let eany = exf or efr or eff or esr or esf or etc
  let nxf = mean(exf)*(n-1)
  let nfr = mean(efr)*(n-1)
  let nff = mean(eff)*(n-1)
  let nsr = mean(esr)*(n-1) + 1
  let nsf = mean(esf)*(n-1) + 1
  let ntc = mean(etc)*(n-1) + 1
  let xft = vector(nxf+1)
  let frt = vector(nfr+1)
  let fft = vector(nff+1)
  let srt = vector(nsr)
  let sft = vector(nsf)
  let tct = vector(ntc)
  let a = 0
  let b = 0
  let c = 0
  let d = 0
  let e = 0
  let g = 0
  let i = 0
  while i < n-1
    if eany[i]
      let dt = tv[i+1]-tv[i]
      if exf[i]
        let xft[a] = tv[i] + (vx[i]-th)/(vx[i]-vx[i+1])*dt
        let a = a + 1
      end
      if efr[i]
        let frt[b] = tv[i] + (th-vf[i])/(vf[i+1]-vf[i])*dt
        let b = b + 1
      end
      if eff[i]
        let fft[c] = tv[i] + (vf[i]-th)/(vf[i]-vf[i+1])*dt
        let c = c + 1
      end
      if esr[i]
        let srt[d] = tv[i] + (th-vs[i])/(vs[i+1]-vs[i])*dt
        let d = d + 1
      end
      if esf[i]
        let sft[e] = tv[i] + (vs[i]-th)/(vs[i]-vs[i+1])*dt
        let e = e + 1
      end
      if etc[i]
        let tct[g] = tv[i] + (th-vt[i])/(vt[i+1]-vt[i])*dt
        let g = g + 1
      end
    end
    let i = i + 1
  end
  let nsr = d
  let nsf = e
  let ntc = g
  * ---- injected x falls: one within 25 ps after each reference edge 1..nref
  let inj = vector(nxf+1)*0
  let injt = vector(nref+2)*0
  let missed = 0
  let dxmax = 0
  let r = 1
  while r <= nref
    let tr = td + 10e-12 + tbuf + r*per
    let j = 0
    let found = 0
    while j < nxf
      let dx = xft[j] - tr
      if dx > -2e-12
        if dx < 25e-12
          if found = 0
            let found = 1
            let inj[j] = r
            let injt[r] = xft[j]
            let dxmax = dx + (dxmax - dx)*(dxmax gt dx)
          end
        end
      end
      let j = j + 1
    end
    if found = 0
      let missed = missed + 1
      echo UNIT ref edge $&r: no injected x fall
    end
    let r = r + 1
  end
  * ---- median of the cycles no injection launched, after the launch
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
    let dd = abs(lo - hi)
    if dd < best
      let best = dd
      let med = oth[a]
    end
    let a = a + 1
  end
  let devmax = 0
  let devl = 0
  let j = first
  while j < nxf - 1
    if inj[j] > 1
      let dev = abs(xft[j+1] - xft[j] - med)
      let devmax = dev + (devmax - dev)*(devmax gt dev)
    end
    if inj[j] = 1
      let devl = xft[j+1] - xft[j] - med
    end
    let j = j + 1
  end
  let medps = med*1e12
  let fghz = 1/med/1e9
  if pass = 0
    echo UNIT calibration: ring median cycle $&medps ps ($&fghz GHz) over $&no cycles
    * the ring's own 16 cycles after the launch set the reference period (the
    * free cycles differ with the level of ref, which the mux's ref devices
    * see, so 16 x the median would misalign the ring)
    let t16 = (xft[first+15] - xft[first] + xft[first+15] - xft[first+14])/16
    let t16ps = t16*16e12
    echo UNIT calibration: 16 ring cycles after the launch take $&t16ps ps
    set tpv = "$&t16"
  end
  if pass = 1
    echo UNIT check: ring median cycle $&medps ps ($&fghz GHz), reference period 16 x the calibration
    * ---- hold
    let inh = time lt trel
    let unit_hold_sel_min_v = vecmin(v(sel) + vd*(1 - inh))
    let unit_hold_tc_max_v = vecmax(v(tc)*inh)
    * count 0 is every stage's qb high
    let unit_hold_count_max_v = vecmax((4*vd - v(xd.qb0) - v(xd.qb1) - v(xd.qb2) - v(xd.qb3))*inh)
    * ---- per reference cycle: edge r launches, edge r+1 ends it
    let fpr_min = 100
    let fpr_max = 0
    let tpr_min = 100
    let tpr_max = 0
    let tcd_max = 0
    let sra_min = 1
    let srb_min = 1
    let sfd_max = 0
    let sfm_min = 1
    let r = 1
    while r <= nref
      let t0 = injt[r]
      if t0 > 0
        * sel fall after this injection; the 16th fb rise is the last one before it
        let tsf = 1
        let k = nsf - 1
        while k >= 0
          if sft[k] > t0
            let tsf = sft[k]
          end
          let k = k - 1
        end
        let t16 = 0
        let k = 0
        while k < nfr
          if frt[k] < tsf
            let t16 = frt[k]
          end
          let k = k + 1
        end
        let tnf = 1
        let k = nff - 1
        while k >= 0
          if fft[k] > tsf
            let tnf = fft[k]
          end
          let k = k - 1
        end
        let late = t0 + (t16 - t0)*(t16 gt t0)
        let sfd = tsf - late
        let sfm = tnf - tsf
        let sfd_max = sfd + (sfd_max - sfd)*(sfd_max gt sfd)
        let sfm_min = sfm + (sfm_min - sfm)*(sfm_min lt sfm)
        let sfdp = sfd*1e12
        let sfmp = sfm*1e12
        echo UNIT edge $&r: sel falls $&sfdp ps after the later of x fall and 16th fb rise, $&sfmp ps before fb falls
      end
      if r < nref
        let t1 = injt[r+1]
        if t0 > 0
          if t1 > 0
            * fb rises and tc edges from this injection to the next one
            let fpr = 0
            let k = 0
            let t16 = 0
            while k < nfr
              if frt[k] > t0
                if frt[k] <= t1
                  let fpr = fpr + 1
                  let t16 = frt[k]
                end
              end
              let k = k + 1
            end
            * tc edges from two ring periods after this injection to two periods
            * after the next one (the toggle ripples through five stages)
            let tpr = 0
            let ttc = 0
            let k = 0
            while k < ntc
              if tct[k] > t0 + per/8
                if tct[k] <= t1 + per/8
                  let tpr = tpr + 1
                  let ttc = tct[k]
                end
              end
              let k = k + 1
            end
            let fpr_min = fpr + (fpr_min - fpr)*(fpr_min lt fpr)
            let fpr_max = fpr + (fpr_max - fpr)*(fpr_max gt fpr)
            let tpr_min = tpr + (tpr_min - tpr)*(tpr_min lt tpr)
            let tpr_max = tpr + (tpr_max - tpr)*(tpr_max gt tpr)
            let tcd = ttc - t16
            let tcd_max = tcd + (tcd_max - tcd)*(tcd_max gt tcd)
            * sel rise before edge r+1: after the fb fall that precedes the 16th rise
            let tsr = 0
            let k = 0
            while k < nsr
              if srt[k] > t0
                if srt[k] < t1
                  let tsr = srt[k]
                end
              end
              let k = k + 1
            end
            let tpf = 0
            let k = 0
            while k < nff
              if fft[k] < tsr
                let tpf = fft[k]
              end
              let k = k + 1
            end
            let tre = td + 10e-12 + tbuf + (r+1)*per
            let sra = tsr - tpf
            let srb = tre - tsr
            let sra_min = sra + (sra_min - sra)*(sra_min lt sra)
            let srb_min = srb + (srb_min - srb)*(srb_min lt srb)
            let tcdp = tcd*1e12
            let srap = sra*1e12
            let srbp = srb*1e12
            echo UNIT cycle $&r: $&fpr fb rises, $&tpr tc edges ($&tcdp ps after the 16th rise), sel rises $&srap ps after fb falls and $&srbp ps before ref
          end
        end
      end
      let r = r + 1
    end
    let unit_missed = missed
    let unit_dx_ps_max = dxmax*1e12
    let unit_fb_per_ref_min = fpr_min
    let unit_fb_per_ref_max = fpr_max
    let unit_tc_per_ref_min = tpr_min
    let unit_tc_per_ref_max = tpr_max
    let unit_tc_delay_ps_max = tcd_max*1e12
    let unit_selrise_after_fbfall_ps_min = sra_min*1e12
    let unit_selrise_before_ref_ps_min = srb_min*1e12
    let unit_selfall_delay_ps_max = sfd_max*1e12
    let unit_selfall_margin_ps_min = sfm_min*1e12
    let unit_dev_ps = devmax*1e12
    let unit_dev_launch_ps = devl*1e12
    print unit_hold_sel_min_v unit_hold_tc_max_v unit_hold_count_max_v
    print unit_missed unit_dx_ps_max unit_fb_per_ref_min unit_fb_per_ref_max
    print unit_tc_per_ref_min unit_tc_per_ref_max unit_tc_delay_ps_max
    print unit_selrise_after_fbfall_ps_min unit_selrise_before_ref_ps_min
    print unit_selfall_delay_ps_max unit_selfall_margin_ps_min unit_dev_ps unit_dev_launch_ps
    wrdata div16_ring.txt v(ref) v(x) v(fb) v(sel) v(selb) v(tc) v(hold) v(xd.qb0) v(xd.qb1) v(xd.qb2) v(xd.qb3) v(xd.pb) v(xd.q0) v(xr.y)
  end
  setplot const
  let tp = $tpv
  let pass = pass + 1
  destroy all
end
.endc
.end
