mdll_cmp mismatch bench: input offset and hysteresis over 20 seeds
.include header.spice
.include cells.spice
.option method=trap
Vdd vdd 0 {vdd}
Vinn inn 0 0.45
Vinp inp 0 pwl(0 0.42 1 0.42)
Xc inp inn out vdd 0 mdll_cmp
Cl out 0 2f
.control
set noaskquit
let tmp = @vdd[dc]/2
set vh = "$&tmp"
foreach vcm 0.20 0.33 0.48
  alter vinn dc = $vcm
  let tmp = $vcm - 0.04
  set lo = "$&tmp"
  let tmp = $vcm + 0.04
  set hi = "$&tmp"
  * results live in the const plot, which destroy all keeps
  setplot const
  let offs = vector(20)
  let hyss = vector(20)
  foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    setseed $seed
    let g = sgauss(vector(17))
    alter @n.xc.nbd[delvtrand] = g[0]*0.02/sqrt(8)
    alter @n.xc.ncb[delvtrand] = g[1]*0.02/sqrt(16)
    alter @n.xc.nt[delvtrand] = g[2]*0.02/sqrt(36)
    alter @n.xc.nn1[delvtrand] = g[3]*0.02/sqrt(48)
    alter @n.xc.nn2[delvtrand] = g[4]*0.02/sqrt(48)
    alter @n.xc.np3[delvtrand] = g[5]*0.02/sqrt(40)
    alter @n.xc.np4[delvtrand] = g[6]*0.02/sqrt(40)
    alter @n.xc.nk1[delvtrand] = g[7]*0.02/sqrt(8)
    alter @n.xc.nk2[delvtrand] = g[8]*0.02/sqrt(8)
    alter @n.xc.nh1[delvtrand] = g[9]*0.02/sqrt(2)
    alter @n.xc.nh2[delvtrand] = g[10]*0.02/sqrt(2)
    alter @n.xc.np5[delvtrand] = g[11]*0.02/sqrt(20)
    alter @n.xc.nn6[delvtrand] = g[12]*0.02/sqrt(9)
    alter @n.xc.ni1p[delvtrand] = g[13]*0.02/sqrt(2)
    alter @n.xc.ni1n[delvtrand] = g[14]*0.02/sqrt(2)
    alter @n.xc.ni2p[delvtrand] = g[15]*0.02/sqrt(1)
    alter @n.xc.ni2n[delvtrand] = g[16]*0.02/sqrt(1)
    alter @vinp[pwl] = [ 0 $lo 30n $lo 830n $hi 860n $hi 1660n $lo ]
    tran 0.1n 1660.3n 0 20p
    meas tran t_up when v(out)=$vh rise=1
    meas tran t_dn when v(out)=$vh fall=1
    meas tran v_up find v(inp) at=t_up
    meas tran v_dn find v(inp) at=t_dn
    let tmp = ((v_up + v_dn)/2 - $vcm)*1000
    set off = "$&tmp"
    let tmp = (v_up - v_dn)*1000
    set hys = "$&tmp"
    destroy all
    setplot const
    let tmp = $seed - 1
    set ix = "$&tmp"
    let offs[$ix] = $off
    let hyss[$ix] = $hys
    echo "  cm $vcm seed $seed: offset $off mV, hysteresis $hys mV"
  end
  let m = mean(offs)
  let s = sqrt(mean((offs - m)^2)*20/19)
  let w = vecmax(abs(offs))
  let fig = w
  if abs(m) + 3*s gt w
    let fig = abs(m) + 3*s
  end
  let hmin = vecmin(hyss)
  let tag = $vcm*100
  set tag = "$&tag"
  echo "cmp_mc_offset_mean_mv_cm$tag = $&m"
  echo "cmp_mc_offset_sigma_mv_cm$tag = $&s"
  echo "cmp_mc_offset_worst_mv_cm$tag = $&w"
  echo "cmp_mc_offset_fig_mv_cm$tag = $&fig"
  echo "cmp_mc_hyst_min_mv_cm$tag = $&hmin"
end
.endc
.end
