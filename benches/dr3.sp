DR-3 lock detector trip versus code
.include header.spice
.include cells.spice
.option method=trap
.param k=0
.param ka={floor((k+1)/2)}
.param kb={floor(k/2)}

Vdd vdd 0 {vdd}
Vss vss 0 0
* converter: bias for ring and replica
Vvc vc 0 {0.475*vdd}
Vib ib 0 0.3
Xv2i vc vbp vbn ib vdd vss mdll_v2i
* code bits: bank A = ceil(k/2), bank B = floor(k/2)
Va0 a0 0 {vdd*(ka-2*floor(ka/2))}
Va1 a1 0 {vdd*(floor(ka/2)-2*floor(ka/4))}
Va2 a2 0 {vdd*(floor(ka/4)-2*floor(ka/8))}
Va3 a3 0 {vdd*(floor(ka/8)-2*floor(ka/16))}
Va4 a4 0 {vdd*(floor(ka/16)-2*floor(ka/32))}
Va0b a0b 0 {vdd*(1-(ka-2*floor(ka/2)))}
Va1b a1b 0 {vdd*(1-(floor(ka/2)-2*floor(ka/4)))}
Va2b a2b 0 {vdd*(1-(floor(ka/4)-2*floor(ka/8)))}
Va3b a3b 0 {vdd*(1-(floor(ka/8)-2*floor(ka/16)))}
Va4b a4b 0 {vdd*(1-(floor(ka/16)-2*floor(ka/32)))}
Vb0 b0 0 {vdd*(kb-2*floor(kb/2))}
Vb1 b1 0 {vdd*(floor(kb/2)-2*floor(kb/4))}
Vb2 b2 0 {vdd*(floor(kb/4)-2*floor(kb/8))}
Vb3 b3 0 {vdd*(floor(kb/8)-2*floor(kb/16))}
Vb4 b4 0 {vdd*(floor(kb/16)-2*floor(kb/32))}
Vb0b b0b 0 {vdd*(1-(kb-2*floor(kb/2)))}
Vb1b b1b 0 {vdd*(1-(floor(kb/2)-2*floor(kb/4)))}
Vb2b b2b 0 {vdd*(1-(floor(kb/4)-2*floor(kb/8)))}
Vb3b b3b 0 {vdd*(1-(floor(kb/8)-2*floor(kb/16)))}
Vb4b b4b 0 {vdd*(1-(floor(kb/16)-2*floor(kb/32)))}
* free-running ring: sel low
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref ref 0 0
Xmux fb ref sel selb x vdd vss mdll_injmux
Xc1 x n1 vbp vbn vdd vss mdll_csinv
Xba n1 a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd vss mdll_capbank
Xc2 n1 fb vbp vbn vdd vss mdll_csinv
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss mdll_capbank cap=3
* pfd inputs: each is a clearing edge (e = 0 at 0.15 ns) plus a test edge, in
* series; only rising edges count, so sel and en stay high
Vpsel psel 0 {vdd}
Ven en 0 {vdd}
Vprc pref1 0 pulse(0 {vdd} 0.15n 20p 20p 0.1n 10n)
Vprt pref pref1 pulse(0 {vdd} 0.9n 20p 20p 0.2n 10n)
Vpfc pfb1 0 pulse(0 {vdd} 0.15n 20p 20p 0.1n 10n)
Vpft pfb pfb1 pulse(0 {vdd} 0.92n 20p 20p 0.2n 10n)
Xpfd pref pfb psel en up upb dn dnb vdd vss mdll_pfd
* detector under test, its early sampler clocked by the same ref
Vtc tc 0 0
Xld pref up dn tc vbp vbn a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b early lock_err vdd vss mdll_lockdet
* the operating point of the ring and latches is found with these nodes held
* (the converter settles in its own operating point, which uic would skip)
.ic v(x)={vdd} v(n1)=0 v(fb)={vdd}
.ic v(xpfd.su)={vdd} v(xpfd.sd)={vdd}
.ic v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd} v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0 v(xld.cb)={vdd}
.tran 0.5p 1.363n 0 1p

.control
set noaskquit
foreach kv 0 31 62
  alterparam k = $kv
  reset
  * T_out over 8 ring periods after start-up
  tran 0.5p 3.603n 0 1p
  let tmp = v(vdd)[0]
  set vd = "$&tmp"
  let tmp = v(vdd)[0]/2
  set vh = "$&tmp"
  meas tran tr1 when v(fb)=$vh rise=3
  meas tran tr2 when v(fb)=$vh rise=11
  let tmp = (tr2-tr1)/8
  set tper = "$&tmp"
  let tmp = $tper*1e12
  echo "dr3_tout_ps_k$kv = $&tmp"
  destroy all
  foreach side -1 1
    * sweep |e| = 0 .. 0.4 T in steps of 0.05 T
    set found = 0
    set flast = 0
    foreach f 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
      let tmp = $f*$tper
      set ae = "$&tmp"
      let tmp = $ae + 10p
      set pw1 = "$&tmp"
      let tmp = 0.9n + $side*$ae
      set t2 = "$&tmp"
      alter @vpft[pulse] = [ 0 $vd $t2 20p 20p 0.2n 10n ]
      run
      * lock_err just before the test pair and at the end (vector reads, quiet)
      let le0 = vecmax(v(lock_err)*(time gt 0.80n)*(time lt 0.85n))
      let le1 = v(lock_err)[length(time)-1]
      let tmp = le0 gt $vh
      set b0 = "$&tmp"
      let tmp = le1 gt $vh
      set b1 = "$&tmp"
      destroy all
      echo "  k $kv side $side e/T $f: lock_err before $b0 after $b1"
      if $b0 gt 0
        echo "  clearing pair failed"
      end
      if $found = 0
        if $b1 gt 0
          set found = 1
          set fhi = $f
          set flo = $flast
        end
      end
      set flast = $f
    end
    if $found = 0
      echo "  no trip on side $side"
      set flo = 9
      set fhi = 9
    else
      * bisection: 6 halvings of 0.05 T, under 0.1 % of T
      foreach it 1 2 3 4 5 6
        let tmp = ($flo+$fhi)/2
        set f = "$&tmp"
        let tmp = $f*$tper
        set ae = "$&tmp"
        let tmp = $ae + 10p
        set pw1 = "$&tmp"
        let tmp = 0.9n + $side*$ae
        set t2 = "$&tmp"
        alter @vpft[pulse] = [ 0 $vd $t2 20p 20p 0.2n 10n ]
        run
        * lock_err just before the test pair and at the end (vector reads, quiet)
        let le0 = vecmax(v(lock_err)*(time gt 0.80n)*(time lt 0.85n))
        let le1 = v(lock_err)[length(time)-1]
        let tmp = le0 gt $vh
        set b0 = "$&tmp"
        let tmp = le1 gt $vh
        set b1 = "$&tmp"
        destroy all
        if $b0 gt 0
          echo "  clearing pair failed"
        end
        if $b1 gt 0
          set fhi = $f
        else
          set flo = $f
        end
      end
    end
    * trip over T/4
    let tmp = 2*($flo+$fhi)
    set trip = "$&tmp"
    if $side gt 0
      echo "dr3_trip_pos_k$kv = $trip"
    else
      echo "dr3_trip_neg_k$kv = $trip"
    end
  end
end
.endc
.end
