mdll_cp unit bench: up and down source currents over the window
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vvc vc 0 0.3
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
X1 up upb dn dnb vc ib vdd 0 mdll_cp
.control
set noaskquit
let vd = @vdd[dc]
let v1 = 0.25*vd
let v2 = 0.70*vd
dc vvc $&v1 $&v2 1m
let iup = i(vvc)*1e6
setplot const
let vcs = dc1.v(vc)
let ius = dc1.iup
setplot dc1
alter vup dc = 0
alter vupb dc = $&vd
alter vdn dc = $&vd
alter vdnb dc = 0
dc vvc $&v1 $&v2 1m
let idn = -i(vvc)*1e6
let ius = const.ius
let mm = 200*(ius - idn)/(ius + idn)
set fr = ( 0.30 0.35 0.475 0.60 0.65 )
set tg = ( vlc vl vm vh vhc )
let j = 1
while j <= 5
  set f = $fr[$&j]
  set t = $tg[$&j]
  let vt = $f*vd
  meas dc iux find ius at=$&vt
  meas dc idx find idn at=$&vt
  meas dc mmx find mm at=$&vt
  echo "cp_up_ua_$t = $&iux"
  echo "cp_dn_ua_$t = $&idx"
  echo "cp_mismatch_pct_$t = $&mmx"
  let j = j + 1
end
let w1 = (v(vc) ge 0.35*vd-0.5m) & (v(vc) le 0.60*vd+0.5m)
let w2 = (v(vc) ge 0.30*vd-0.5m) & (v(vc) le 0.65*vd+0.5m)
let a1 = vecmax(mm*w1 - 1e3*(1-w1))
let b1 = vecmin(mm*w1 + 1e3*(1-w1))
let a2 = vecmax(mm*w2 - 1e3*(1-w2))
let b2 = vecmin(mm*w2 + 1e3*(1-w2))
echo "cp_mismatch_max_pct_vl_vh = $&a1"
echo "cp_mismatch_min_pct_vl_vh = $&b1"
echo "cp_mismatch_max_pct_vlc_vhc = $&a2"
echo "cp_mismatch_min_pct_vlc_vhc = $&b2"
.endc
.end
