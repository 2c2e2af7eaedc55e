div16 unit check: counting at speed from a ring cell's output
.param tck=250p ncyc=40 tst=27n
.include header.spice
.include cells.spice
.include drivers.spice
.option method=trap
Vdd vdd 0 {vdd}

* ck is a ring cell's output (bank B at code 15, bias at the ladder's mid tap),
* so it has the ring's slow edges; x is the mux output of a free ring, !ck, from
* a buffer of its own; the cell does not invert, so it takes the inverted source
Vp0 pre0 0 0
Vp1 pre1 0 0
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Bvc vc 0 V = v(vm)
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3
Vsrc src 0 PULSE({vdd} 0 0.2n 20p 20p {tck/2-20p} {tck})
Vsrcb srcb 0 PULSE(0 {vdd} 0.2n 20p 20p {tck/2-20p} {tck})
Xbsrc srcb drv vdd 0 linedrv n1=4 n2=16
Xcell drv ck vbp vbn vdd 0 mdll_csinv
Vhi hi_src 0 {vdd}
Xbhi hi_src hi vdd 0 linedrv n1=4 n2=16
Vlo lo_src 0 0
Xblo lo_src lo vdd 0 linedrv n1=4 n2=16
Xbank ck hi hi hi hi lo lo lo lo lo hi vdd 0 mdll_capbank cap=3
Xbx src x vdd 0 linedrv n1=4 n2=16
Xbref lo ref vdd 0 linedrv n1=4 n2=16
* release hold once the converter has started from zero (about 25 ns)
Vhold hold_src 0 PWL(0 {vdd} {tst+3.25*tck} {vdd} {tst+3.25*tck+20p} 0)
Xbhold hold_src hold vdd 0 linedrv n1=4 n2=16
Vptr ptr 0 {tck}
Vpst pst 0 {tst}
Xdiv ck x ref hold sel selb tc fbi vdd 0 mdll_div16

* loads of sel and selb: the mux and the detector; the ten code latches as 2 fF
Xmux ck ref sel selb xm vdd 0 mdll_injmux
Vpden pden_src 0 0
Xbpden pden_src pd_en vdd 0 linedrv n1=4 n2=16
Xpfd ref ck sel pd_en up upb dn dnb vdd 0 mdll_pfd
Csl sel 0 2f
.ic v(sel)={vdd} v(selb)=0 v(ck)=0
.save v(ck) v(x) v(sel) v(selb) v(tc) v(hold) v(vdd) v(ptr) v(pst)
.tran 0.5p {tst+(4+ncyc)*tck} 0 1p uic
.control
run
let vh = v(vdd)[0]/2
let tck = v(ptr)[0]
let trel = v(pst)[0] + 3.25*tck
let n = length(time)
let tt = time[1,n-1]
let gck = v(ck) gt vh
let rck = (gck[1,n-1] - gck[0,n-2]) gt 0.5
let gtc = v(tc) gt vh
let etc = abs(gtc[1,n-1] - gtc[0,n-2]) gt 0.5
let gsl = v(sel) gt vh
let rsl = (gsl[1,n-1] - gsl[0,n-2]) gt 0.5
let gsb = v(selb) gt vh
let rsb = (gsb[1,n-1] - gsb[0,n-2]) gt 0.5
let aft = tt gt trel
let spd_ck_rises = mean(rck * aft) * (n-1)
let spd_tc_edges = mean(etc * aft) * (n-1)
let spd_sel_rises = mean(rsl * aft) * (n-1)
let spd_selb_rises = mean(rsb * aft) * (n-1)
let spd_fck_ghz = 1/tck/1e9
* tc after the 16th ck rise from the launch (the first sel fall after the
* release), sel fall after it (x falls with it here)
meas tran tlch when v(sel)=vh fall=1 td=$&trel
* The launch's own ck rise comes just before sel falls and is the first of the
* sixteen, so count fifteen more after the fall.
let tpre = tlch - tck/2
meas tran tl0 when v(ck)=vh rise=1 td=$&tpre
if tl0 lt tlch
  meas tran t16 when v(ck)=vh rise=15 td=$&tlch
else
  meas tran t16 when v(ck)=vh rise=16 td=$&tlch
end
meas tran ttc when v(tc)=vh rise=1 td=$&trel
meas tran tsf when v(sel)=vh fall=1 td=$&t16
meas tran tsbr when v(selb)=vh rise=1 td=$&t16
let tb = t16 - tck
meas tran tsr when v(sel)=vh rise=1 td=$&tb
meas tran tfl when v(ck)=vh fall=1 td=$&tb
let spd_tc_delay_ps = (ttc - t16)/1p
let spd_selfall_ps = (tsf - t16)/1p
let spd_selb_lead_ps = (tsf - tsbr)/1p
let spd_selrise_ps = (tsr - tfl)/1p
* the last tc level must hold through 16 periods (dynamic nodes, hot)
meas tran t32 when v(ck)=vh rise=32 td=$&trel
let tl1 = ttc + 20p
let tl2 = t32 - 2p
meas tran tcmin min v(tc) from=$&tl1 to=$&tl2
let spd_tc_high_min_v = tcmin
print spd_fck_ghz spd_ck_rises spd_tc_edges spd_sel_rises spd_selb_rises
print spd_tc_delay_ps spd_selfall_ps spd_selb_lead_ps spd_selrise_ps spd_tc_high_min_v
.endc
.end
