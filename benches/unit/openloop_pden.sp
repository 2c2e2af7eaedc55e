Open-loop core with pd_en: the 16 output cycles of a reference cycle
.param code=28 vcl=0.3325 pden=1 vbpi=0.30 vbni=0.36
.include header.spice
.include cells.spice
.include levels.spice
.include drivers.spice
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* reference: rises through vdd/2 every 4 ns from 1.0013 ns, through the loop's clock buffer pair
Vref ref_src 0 pulse(0 {vdd} 0.9913n 20p 20p 1.98n 4n)
Xrb1 ref_src ref_mid vdrv 0 drvinv nf=4
Xrb2 ref_mid ref vdrv 0 drvinv nf=16

* logic levels through the logic's output stages; hold released at 7.5 ns, in
* the low phase before the launching edge at 9 ns; pd_en raised at 19 ns, while
* sel is low and once the converter has settled to the running ring
Vs1 s_a0 0 {a0*vdd}
Xs1 s_a0 m_a0 vdrv 0 drvinv nf=2
Xo1 m_a0 a0 vdrv 0 drvinv nf=4
Vs2 s_a1 0 {a1*vdd}
Xs2 s_a1 m_a1 vdrv 0 drvinv nf=2
Xo2 m_a1 a1 vdrv 0 drvinv nf=4
Vs3 s_a2 0 {a2*vdd}
Xs3 s_a2 m_a2 vdrv 0 drvinv nf=2
Xo3 m_a2 a2 vdrv 0 drvinv nf=4
Vs4 s_a3 0 {a3*vdd}
Xs4 s_a3 m_a3 vdrv 0 drvinv nf=2
Xo4 m_a3 a3 vdrv 0 drvinv nf=4
Vs5 s_a4 0 {a4*vdd}
Xs5 s_a4 m_a4 vdrv 0 drvinv nf=2
Xo5 m_a4 a4 vdrv 0 drvinv nf=4
Vs6 s_b0 0 {b0*vdd}
Xs6 s_b0 m_b0 vdrv 0 drvinv nf=2
Xo6 m_b0 b0 vdrv 0 drvinv nf=4
Vs7 s_b1 0 {b1*vdd}
Xs7 s_b1 m_b1 vdrv 0 drvinv nf=2
Xo7 m_b1 b1 vdrv 0 drvinv nf=4
Vs8 s_b2 0 {b2*vdd}
Xs8 s_b2 m_b2 vdrv 0 drvinv nf=2
Xo8 m_b2 b2 vdrv 0 drvinv nf=4
Vs9 s_b3 0 {b3*vdd}
Xs9 s_b3 m_b3 vdrv 0 drvinv nf=2
Xo9 m_b3 b3 vdrv 0 drvinv nf=4
Vs10 s_b4 0 {b4*vdd}
Xs10 s_b4 m_b4 vdrv 0 drvinv nf=2
Xo10 m_b4 b4 vdrv 0 drvinv nf=4
Vs11 s_pd_en 0 pwl(0 0 19.0013n 0 19.0213n {pden*vdd})
Xs11 s_pd_en m_pd_en vdrv 0 drvinv nf=2
Xo11 m_pd_en pd_en vdrv 0 drvinv nf=4
Vs12 s_pre0 0 0
Xs12 s_pre0 m_pre0 vdrv 0 drvinv nf=2
Xo12 m_pre0 pre0 vdrv 0 drvinv nf=4
Vs13 s_pre1 0 0
Xs13 s_pre1 m_pre1 vdrv 0 drvinv nf=2
Xo13 m_pre1 pre1 vdrv 0 drvinv nf=4
Vs14 s_hold 0 pwl(0 {vdd} 7.5013n {vdd} 7.5213n 0)
Xs14 s_hold m_hold vdrv 0 drvinv nf=2
Xo14 m_hold hold vdrv 0 drvinv nf=4

* loop open: vc held at the lock point, the pump's output into the source
Vvc vc 0 {vcl}

Xcore ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f
Cw1 ref_mid 0 {cwire}
Cw2 ref 0 {cwire}

* start the lock detector's replica filter near the running ring's average
* bias: its 15 ns time constant would still be settling in the judged cycles
.ic v(xcore.xld.vbpr)={vbpi} v(xcore.xld.vbnr)={vbni}

.control
option method=trap klu rshunt=1e10 trtol=10
save v(vdd) v(ref) v(ck_out) v(xcore.vbp) v(xcore.vbn)
tran 5p 41.4n uic
let thr = v(vdd)[0]/2

* find the 17 output edges from each of the last two injected edges
let cyc = vector(32)
let bad = 0
let j = 0
foreach nref 9 10
  meas tran tref when v(ref)=$&thr rise=$nref
  let e = vector(17)
  let tn = tref
  let k = 0
  repeat 17
    let ek = 0
    meas tran ek when v(ck_out)=$&thr rise=1 td=$&tn
    if ek le tn
      let bad = 1
    end
    let e[k] = ek
    let tn = ek + 20p
    let k = k + 1
  end
  let c = e[1,16] - e[0,15]
  if (vecmax(c) gt 1.5*mean(c)) | (vecmin(c) lt 0.5*mean(c))
    let bad = 1
  end
  let k = 0
  repeat 16
    let cyc[16*j+k] = c[k]
    let k = k + 1
  end
  let j = j + 1
end
if bad
  echo "FAILED: a reference cycle without 16 even output cycles (missing or extra edge)"
  quit 1
end

* report the settled cycle and its change from the one before
let last = cyc[16,31]*1e12
let prev = cyc[0,15]*1e12
let k = 0
repeat 16
  let ck = last[k]
  let n = k + 1
  echo "ol_cycle_ps_$&n = $&ck"
  let k = k + 1
end
let spread = vecmax(last) - vecmin(last)
let drift = vecmax(abs(last - prev))
let free = mean(last[2,14])
echo "ol_spread_ps = $&spread"
echo "ol_settle_ps = $&drift"
echo "ol_free_mean_ps = $&free"

* phase against the cycle's own mean period; bin 1 of 16 is the sideband at f_ref
let per = mean(last)
let ph = vector(16)
let acc = 0
let k = 0
repeat 16
  let ph[k] = 2*pi*acc/per
  let acc = acc + last[k] - per
  let k = k + 1
end
let arg = 2*pi*vector(16)/16
let re = mean(ph*cos(arg))
let im = mean(ph*sin(arg))
let spur = 20*log10(sqrt(re*re + im*im) + 1e-15)
echo "ol_spur_dbc = $&spur"

* bias ripple over the settled cycle
meas tran vbp_hi max v(xcore.vbp) from=$&tref to=$&tn
meas tran vbp_lo min v(xcore.vbp) from=$&tref to=$&tn
meas tran vbn_hi max v(xcore.vbn) from=$&tref to=$&tn
meas tran vbn_lo min v(xcore.vbn) from=$&tref to=$&tn
meas tran vbp_avg avg v(xcore.vbp) from=$&tref to=$&tn
meas tran vbn_avg avg v(xcore.vbn) from=$&tref to=$&tn
let vbp_mean = vbp_avg*1e3
let vbn_mean = vbn_avg*1e3
echo "ol_vbp_mean_mv = $&vbp_mean"
echo "ol_vbn_mean_mv = $&vbn_mean"
let vbp_pp = (vbp_hi - vbp_lo)*1e3
let vbn_pp = (vbn_hi - vbn_lo)*1e3
echo "ol_vbp_pp_mv = $&vbp_pp"
echo "ol_vbn_pp_mv = $&vbn_pp"
rusage trantime
.endc
.end
