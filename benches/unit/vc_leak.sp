vc_leak: net leakage on vc with the loop idle, every block on vc
.include header.spice
.include cells.spice
.param vcf=0.475
Vdd vdd 0 {vdd}
Vvc vc 0 {vcf*vdd}
Vlv2i vc vc_v2i 0
Vlcp vc vc_cp 0
Vlref vc vc_ref 0
Vllo vc vc_lo 0
Vlhi vc vc_hi 0
Vlcf vc vc_cf 0
Xv vc_v2i vbp vbn ib vdd 0 mdll_v2i
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
X1 up upb dn dnb vc_cp ib vdd 0 mdll_cp
Vp0 pre0 0 0
Vp1 pre1 0 0
Xr pre0 pre1 vc_ref vlc vl vm vh vhc vdd 0 mdll_vref
Xclo vlc vc_lo lo vdd 0 mdll_cmp
Xchi vc_hi vhc hi vdd 0 mdll_cmp
Xcf vc_cf vdd 0 mdll_cf
.control
set noaskquit
set fr = ( 0.30 0.35 0.475 0.60 0.65 )
set tg = ( vlc vl vm vh vhc )
let j = 1
while j <= 5
  set f = $fr[$&j]
  set t = $tg[$&j]
  let vset = $f*@vdd[dc]
  alter vvc dc = $&vset
  op
  let lv = i(vlv2i)*1e12
  let lp = i(vlcp)*1e12
  let lr = i(vlref)*1e12
  let lc = (i(vllo) + i(vlhi))*1e12
  let lf = i(vlcf)*1e12
  let net = -i(vvc)*1e9
  echo "leak_pa_v2i_$t = $&lv"
  echo "leak_pa_cp_$t = $&lp"
  echo "leak_pa_vref_$t = $&lr"
  echo "leak_pa_cmp_$t = $&lc"
  echo "leak_pa_cf_$t = $&lf"
  echo "leak_na_net_$t = $&net"
  let j = j + 1
end
.endc
.end
