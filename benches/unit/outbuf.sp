mdll_outbuf unit bench: duty cycle and delay at 3.2 and 4.8 GHz
* The input is a 50 % square wave with slow edges like the ring's fb (0-100 %
* in 60 ps, 20-80 % in 36 ps); the output drives 20 fF. Duty = high time over
* period at vdd/2, averaged over 8 settled cycles; delay = input to output at
* vdd/2, rising and falling. Prints ob_duty_min_pct_fF, ob_duty_max_pct_fF, ob_tpd_rise_ps_fF,
* ob_tpd_fall_ps_fF, ob_power_uw_fF for F = 3.2 and 4.8 (GHz times 10).
* Run at tt, ss, ff: python3 scripts/spice.py benches/unit/outbuf.sp --corner C
.include header.spice
.include cells.spice
.option method=trap
.param per=312.5p
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 60p 60p {per/2-60p} {per})
Xb in out vdd 0 mdll_outbuf
Cl out 0 20f
.tran 0.25p 4.2n 0 0.5p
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
  meas tran tr1 when v(out)=$vh rise=3
  meas tran tr9 when v(out)=$vh rise=11
  * duty: high time over period, each of the 8 cycles from rise 3 to rise 11
  let dmin = 100
  let dmax = 0
  foreach i 3 4 5 6 7 8 9 10
    let tmp = $i + 1
    set j = "$&tmp"
    meas tran ra when v(out)=$vh rise=$i
    meas tran fa when v(out)=$vh fall=$i
    meas tran rb when v(out)=$vh rise=$j
    let d = 100*(fa - ra)/(rb - ra)
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
  end
  meas tran dr trig v(in) val=$vh rise=3 targ v(out) val=$vh rise=3
  meas tran df trig v(in) val=$vh fall=3 targ v(out) val=$vh fall=3
  meas tran ion avg i(vdd) from=tr1 to=tr9
  * high time: from a rising to the next falling crossing, over 8 periods
  let tpr = dr*1e12
  let tpf = df*1e12
  let pw = -ion*@vdd[dc]*1e6
  echo "ob_duty_min_pct_f$f = $&dmin"
  echo "ob_duty_max_pct_f$f = $&dmax"
  echo "ob_tpd_rise_ps_f$f = $&tpr"
  echo "ob_tpd_fall_ps_f$f = $&tpf"
  echo "ob_power_uw_f$f = $&pw"
  destroy all
end
.endc
.end
