mdll_v2i unit bench: converter currents, slope and floor over the window
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vvc vc 0 0
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib ibd 0
Nib ibd ibd 0 0 nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Np cp vbp vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Vcp cp 0 {vdd/2}
Nn cn vbn 0 0 nmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Vcn vdd cn {vdd/2}
.control
set noaskquit
let vd = @vdd[dc]
let vmax = 0.75*vd
save all @r.xv.rs[i] @r.xv.rup[i]
dc vvc 0 $&vmax 2m
let ip = i(vcp)*1e6
let in = i(vcn)*1e6
let iib = i(vib)*1e6
* pass current: into Rs less what Rup brings, read from the netlist's resistors
let ipass = (@r.xv.rs[i] - @r.xv.rup[i])*1e6
let gpass = deriv(ipass)/1e3
let nv = length(ipass)
let rinv = (ipass[nv-1] - ipass[0])/(v(xv.s)[nv-1] - v(xv.s)[0])/1e3
echo "v2i_inv_r_ms = $&rinv"
let gp = deriv(ip)/1e3
let gn = deriv(in)/1e3
let ds = (v(xv.s) - v(vc))*1e3
let vdsp = vd - v(xv.s)
meas dc ifloor find ip at=0
meas dc ibfloor find iib at=0
echo "v2i_floor_ua = $&ifloor"
echo "v2i_ib_floor_ua = $&ibfloor"
set fr = ( 0.30 0.35 0.475 0.60 0.65 )
set tg = ( vlc vl vm vh vhc )
let j = 1
while j <= 5
  set f = $fr[$&j]
  set t = $tg[$&j]
  let vt = $f*vd
  meas dc ipx find ip at=$&vt
  meas dc inx find in at=$&vt
  meas dc gpx find gp at=$&vt
  meas dc gnx find gn at=$&vt
  meas dc dsx find ds at=$&vt
  meas dc ibx find iib at=$&vt
  meas dc gpsx find gpass at=$&vt
  echo "v2i_ib_ua_$t = $&ibx"
  echo "v2i_pass_slope_ms_$t = $&gpsx"
  echo "v2i_icell_ua_$t = $&ipx"
  echo "v2i_icell_n_ua_$t = $&inx"
  echo "v2i_slope_ms_$t = $&gpx"
  echo "v2i_slope_n_ms_$t = $&gnx"
  echo "v2i_reg_err_mv_$t = $&dsx"
  let j = j + 1
end
let vlo = 0.35*vd
let vhi = 0.60*vd
meas dc il find ip at=$&vlo
meas dc ih find ip at=$&vhi
let ratio = ih/il
echo "v2i_ratio_vh_vl = $&ratio"
let inwin = (v(vc) ge vlo-1m) & (v(vc) le vhi+1m)
let gw = gp*inwin + 1e9*(1-inwin)
let gmin = vecmin(gw)
let gw2 = gp*inwin
let gmax = vecmax(gw2)
let spread = gmax/gmin
echo "v2i_slope_spread_vl_vh = $&spread"
let vlo2 = 0.30*vd
let vhi2 = 0.65*vd
let inw2 = (v(vc) ge vlo2-1m) & (v(vc) le vhi2+1m)
let gw3 = gp*inw2 + 1e9*(1-inw2)
let gw4 = gp*inw2
let spread2 = vecmax(gw4)/vecmin(gw3)
echo "v2i_slope_spread_vlc_vhc = $&spread2"
meas dc vdsx find vdsp at=$&vhi2
echo "v2i_pass_vds_v_vhc = $&vdsx"
.endc
.end
