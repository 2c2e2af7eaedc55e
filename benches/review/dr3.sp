DR-3 lock detector trip versus code
.include header.spice
.include cells.spice
.include drivers.spice
.option method=trap
.param k=0 tq=62.5p vbpl=0.3 vbnl=0.3

Vdd vdd 0 {vdd}
Vss vss 0 0
* converter: bias for ring and replica
Vvc vc 0 {0.475*vdd}
Vib ib 0 0.3
Xv2i vc vbp vbn ib vdd vss mdll_v2i
* drive code k through the latches' own inverter pairs
Xcode a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss codeword k={k}
* free-running ring: sel low
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref ref 0 0
Xmux fb ref sel selb x vdd vss mdll_injmux
Xc1 x n1 vbp vbn vdd vss mdll_csinv
Xba n1 a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd vss mdll_capbank
Xc2 n1 fb vbp vbn vdd vss mdll_csinv
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss mdll_capbank cap=3
* pfd inputs: a train of 18 comparisons, one every 0.4 ns from 0.6 ns: the
* ring early (fb first) by 0.80 .. 1.20 of T/4 in steps of 0.05, then late by
* the same; only rising edges count, so sel and en stay high
Vpsel psel 0 {vdd}
Ven en 0 {vdd}
Vpr pref 0 pwl(
+ 0 0 {0.6n} 0 {0.6n+20p} {vdd} {0.6n+170p} {vdd} {0.6n+190p} 0 {1.0n} 0 {1.0n+20p} {vdd}
+ {1.0n+170p} {vdd} {1.0n+190p} 0 {1.4n} 0 {1.4n+20p} {vdd} {1.4n+170p} {vdd}
+ {1.4n+190p} 0 {1.8n} 0 {1.8n+20p} {vdd} {1.8n+170p} {vdd} {1.8n+190p} 0 {2.2n} 0
+ {2.2n+20p} {vdd} {2.2n+170p} {vdd} {2.2n+190p} 0 {2.6n} 0 {2.6n+20p} {vdd}
+ {2.6n+170p} {vdd} {2.6n+190p} 0 {3.0n} 0 {3.0n+20p} {vdd} {3.0n+170p} {vdd}
+ {3.0n+190p} 0 {3.4n} 0 {3.4n+20p} {vdd} {3.4n+170p} {vdd} {3.4n+190p} 0 {3.8n} 0
+ {3.8n+20p} {vdd} {3.8n+170p} {vdd} {3.8n+190p} 0 {4.2n} 0 {4.2n+20p} {vdd}
+ {4.2n+170p} {vdd} {4.2n+190p} 0 {4.6n} 0 {4.6n+20p} {vdd} {4.6n+170p} {vdd}
+ {4.6n+190p} 0 {5.0n} 0 {5.0n+20p} {vdd} {5.0n+170p} {vdd} {5.0n+190p} 0 {5.4n} 0
+ {5.4n+20p} {vdd} {5.4n+170p} {vdd} {5.4n+190p} 0 {5.8n} 0 {5.8n+20p} {vdd}
+ {5.8n+170p} {vdd} {5.8n+190p} 0 {6.2n} 0 {6.2n+20p} {vdd} {6.2n+170p} {vdd}
+ {6.2n+190p} 0 {6.6n} 0 {6.6n+20p} {vdd} {6.6n+170p} {vdd} {6.6n+190p} 0 {7.0n} 0
+ {7.0n+20p} {vdd} {7.0n+170p} {vdd} {7.0n+190p} 0 {7.4n} 0 {7.4n+20p} {vdd}
+ {7.4n+170p} {vdd} {7.4n+190p} 0)
Vpf pfb 0 pwl(
+ 0 0 {0.6n-0.80*tq} 0 {0.6n-0.80*tq+20p} {vdd} {0.6n-0.80*tq+170p} {vdd}
+ {0.6n-0.80*tq+190p} 0 {1.0n-0.85*tq} 0 {1.0n-0.85*tq+20p} {vdd}
+ {1.0n-0.85*tq+170p} {vdd} {1.0n-0.85*tq+190p} 0 {1.4n-0.90*tq} 0
+ {1.4n-0.90*tq+20p} {vdd} {1.4n-0.90*tq+170p} {vdd} {1.4n-0.90*tq+190p} 0
+ {1.8n-0.95*tq} 0 {1.8n-0.95*tq+20p} {vdd} {1.8n-0.95*tq+170p} {vdd}
+ {1.8n-0.95*tq+190p} 0 {2.2n-1.00*tq} 0 {2.2n-1.00*tq+20p} {vdd}
+ {2.2n-1.00*tq+170p} {vdd} {2.2n-1.00*tq+190p} 0 {2.6n-1.05*tq} 0
+ {2.6n-1.05*tq+20p} {vdd} {2.6n-1.05*tq+170p} {vdd} {2.6n-1.05*tq+190p} 0
+ {3.0n-1.10*tq} 0 {3.0n-1.10*tq+20p} {vdd} {3.0n-1.10*tq+170p} {vdd}
+ {3.0n-1.10*tq+190p} 0 {3.4n-1.15*tq} 0 {3.4n-1.15*tq+20p} {vdd}
+ {3.4n-1.15*tq+170p} {vdd} {3.4n-1.15*tq+190p} 0 {3.8n-1.20*tq} 0
+ {3.8n-1.20*tq+20p} {vdd} {3.8n-1.20*tq+170p} {vdd} {3.8n-1.20*tq+190p} 0
+ {4.2n+0.80*tq} 0 {4.2n+0.80*tq+20p} {vdd} {4.2n+0.80*tq+170p} {vdd}
+ {4.2n+0.80*tq+190p} 0 {4.6n+0.85*tq} 0 {4.6n+0.85*tq+20p} {vdd}
+ {4.6n+0.85*tq+170p} {vdd} {4.6n+0.85*tq+190p} 0 {5.0n+0.90*tq} 0
+ {5.0n+0.90*tq+20p} {vdd} {5.0n+0.90*tq+170p} {vdd} {5.0n+0.90*tq+190p} 0
+ {5.4n+0.95*tq} 0 {5.4n+0.95*tq+20p} {vdd} {5.4n+0.95*tq+170p} {vdd}
+ {5.4n+0.95*tq+190p} 0 {5.8n+1.00*tq} 0 {5.8n+1.00*tq+20p} {vdd}
+ {5.8n+1.00*tq+170p} {vdd} {5.8n+1.00*tq+190p} 0 {6.2n+1.05*tq} 0
+ {6.2n+1.05*tq+20p} {vdd} {6.2n+1.05*tq+170p} {vdd} {6.2n+1.05*tq+190p} 0
+ {6.6n+1.10*tq} 0 {6.6n+1.10*tq+20p} {vdd} {6.6n+1.10*tq+170p} {vdd}
+ {6.6n+1.10*tq+190p} 0 {7.0n+1.15*tq} 0 {7.0n+1.15*tq+20p} {vdd}
+ {7.0n+1.15*tq+170p} {vdd} {7.0n+1.15*tq+190p} 0 {7.4n+1.20*tq} 0
+ {7.4n+1.20*tq+20p} {vdd} {7.4n+1.20*tq+170p} {vdd} {7.4n+1.20*tq+190p} 0)
Xpfd pref pfb psel en up upb dn dnb vdd vss mdll_pfd
* detector under test, its early sampler clocked by the same ref
Vfbi fbi 0 0
Xld pref up dn sel fbi vbp vbn a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b early lock_err vdd vss mdll_lockdet
* the operating point of the ring and latches is found with these nodes held
* (the converter settles in its own operating point, which uic would skip);
* the replica's filter starts at the ring's loaded average bias
.ic v(x)={vdd} v(n1)=0 v(fb)={vdd}
.ic v(xpfd.su)={vdd} v(xpfd.sd)={vdd}
.ic v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd} v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0
.ic v(xld.vbpr)={vbpl} v(xld.vbnr)={vbnl}
.tran 1p 7.803n 0 1p
.option rshunt=1e10 itl1=500

.control
set noaskquit
foreach kv 0 31 62
  alterparam k = $kv
  reset
  * T_out over 6 ring periods after start-up, and the ring's average bias
  echo "k $kv: free-running ring"
  tran 1p 2.803n 0 1p
  let tmp = v(vdd)[0]/2
  set vh = "$&tmp"
  meas tran tr1 when v(fb)=$vh rise=3
  meas tran tr2 when v(fb)=$vh rise=9
  meas tran vbpa avg v(vbp) from=tr1 to=tr2
  meas tran vbna avg v(vbn) from=tr1 to=tr2
  let tper = (tr2-tr1)/6
  let tmp = tper*1e12
  echo "dr3_tout_ps_k$kv = $&tmp"
  let tmp = vbpa*1e3
  echo "dr3_vbp_mv_k$kv = $&tmp"
  let tmp = vbna*1e3
  echo "dr3_vbn_mv_k$kv = $&tmp"
  let tmp = tper/4
  set tqs = "$&tmp"
  set vbps = "$&vbpa"
  set vbns = "$&vbna"
  destroy all

  * one run with the 18 comparisons; lock_err read 0.35 ns after each
  echo "k $kv: comparisons"
  alterparam tq = $tqs
  alterparam vbpl = $vbps
  alterparam vbnl = $vbns
  reset
  run
  let le = vector(18)
  let i = 0
  repeat 18
    let tmp = 0.95n + 0.4n*i
    set ts = "$&tmp"
    meas tran lei find v(lock_err) at=$ts
    let le[i] = lei gt $vh
    let i = i + 1
  end
  let vpr0 = v(xld.vbpr)[0]
  echo "  replica bias at the start: $&vpr0 V"
  let lee = le[0,8]
  let lel = le[9,17]
  echo "  ring early, 0.80 .. 1.20 of T/4: $&lee"
  echo "  ring late,  0.80 .. 1.20 of T/4: $&lel"

  * trip: midway between the last clear and the first error; 9 if not monotonic
  foreach side 0 1
    if $side gt 0
      let seg = lel
    else
      let seg = lee
    end
    let nerr = mean(seg)*9
    let mono = 1
    let j = 1
    repeat 8
      if seg[j] lt seg[j-1]
        let mono = 0
      end
      let j = j + 1
    end
    if (nerr lt 1) | (nerr gt 8) | (mono lt 1)
      let trip = 9
    else
      let trip = 0.80 + 0.05*(8 - nerr) + 0.025
    end
    if $side gt 0
      echo "dr3_trip_pos_k$kv = $&trip"
    else
      echo "dr3_trip_neg_k$kv = $&trip"
    end
  end
  destroy all
end
echo "dr3_trip_res = 0.025"
.endc
.end
