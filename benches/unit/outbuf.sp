mdll_outbuf unit bench: duty and delay at 3.2 and 4.8 GHz
.include header.spice
.include cells.spice
.include drivers.spice
.option method=trap
* Keep 10 Gohm from every node to ground: at -40 C the operating point gives NaN without it.
.option rshunt=1e10
.param per=312.5p
Vdd vdd 0 {vdd}

* the buffer's input comes from a ring cell with bank B at code 15, biased at
* the ladder's mid tap, so it has the ring's slow edges
Vp0 pre0 0 0
Vp1 pre1 0 0
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Bvc vc 0 V = v(vm)
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3
Vsrc src 0 pulse(0 {vdd} 50p 20p 20p {per/2-20p} {per})
Xbsrc src drv vdd 0 linedrv n1=4 n2=16
Xcell drv in vbp vbn vdd 0 mdll_csinv
Vhi hi_src 0 {vdd}
Xbhi hi_src hi vdd 0 linedrv n1=4 n2=16
Vlo lo_src 0 0
Xblo lo_src lo vdd 0 linedrv n1=4 n2=16
Xbank in hi hi hi hi lo lo lo lo lo hi vdd 0 mdll_capbank cap=3
* buffer on its own supply, for its power
Vsob vdd vdd_ob 0
Xb in out vdd_ob 0 mdll_outbuf
Cl out 0 20f
* the converter takes about 16 ns to start, so the cycles are read after 17 ns
.tran 0.5p 21.5n 0 0.5p
.control
set noaskquit
let tmp = @vdd[dc]/2
set vh = "$&tmp"
foreach f 32 48
  let p = 1e-8/$f
  set pv = "$&p"
  alterparam per = $pv
  reset
  run
  meas tran tr1 when v(out)=$vh rise=3 td=17n
  meas tran tr9 when v(out)=$vh rise=11 td=17n
  * duty: high time over period, each of the 8 cycles from rise 3 to rise 11
  let dmin = 100
  let dmax = 0
  foreach i 3 4 5 6 7 8 9 10
    meas tran ra when v(out)=$vh rise=$i td=17n
    meas tran fa when v(out)=$vh fall=1 td=$&ra
    meas tran rb when v(out)=$vh rise=1 td=$&fa
    let d = 100*(fa - ra)/(rb - ra)
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
  end
  meas tran ira when v(in)=$vh rise=5 td=17n
  meas tran ifa when v(in)=$vh fall=1 td=$&ira
  meas tran irb when v(in)=$vh rise=1 td=$&ifa
  let din = 100*(ifa - ira)/(irb - ira)
  echo "ob_in_duty_pct_f$f = $&din"
  meas tran tir when v(in)=$vh rise=3 td=17n
  meas tran tor when v(out)=$vh rise=1 td=$&tir
  meas tran tif when v(in)=$vh fall=1 td=$&tir
  meas tran tof when v(out)=$vh fall=1 td=$&tif
  let dr = tor - tir
  let df = tof - tif
  meas tran ion avg i(vsob) from=tr1 to=tr9
  * high time: from a rising to the next falling crossing, over 8 periods
  let tpr = dr*1e12
  let tpf = df*1e12
  let pw = ion*@vdd[dc]*1e6
  echo "ob_duty_min_pct_f$f = $&dmin"
  echo "ob_duty_max_pct_f$f = $&dmax"
  echo "ob_tpd_rise_ps_f$f = $&tpr"
  echo "ob_tpd_fall_ps_f$f = $&tpf"
  echo "ob_power_uw_f$f = $&pw"
  destroy all
end
.endc
.end
