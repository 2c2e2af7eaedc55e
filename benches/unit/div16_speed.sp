div16 unit check: counting at speed with an ideal ring output
* mdll_div16 alone. ck is a square wave of period tck with slow edges
* (0-100 % in tedge, as the ring's cells give); x stands for a free ring's
* mux output, !ck 10 ps late (no injection: the select is seen, not used).
* hold is released in a high phase of ck (x low), as in the ring, where the
* launch is x falling while fb is high; the next ck rise is count 1. Every 16 ck rises must give one tc
* edge, one sel pulse (set after the ck fall before the 16th rise, reset
* once x is low and ck high), at ck rates from 3.2 to beyond 4.8 GHz.
* Parameters: tck, tedge, ncyc (number of ck periods after hold).
.include header.spice
.include cells.spice
.option method=trap
Vdd vdd 0 {vdd}
Vck ck 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {tck/2-tedge} {tck})
Vx x 0 PULSE({vdd} 0 {0.2n+10p} {tedge/3} {tedge/3} {tck/2-tedge/3} {tck})
Vref ref 0 0
Vhold hold 0 PWL(0 {vdd} {0.2n+3.25*tck} {vdd} {0.2n+3.25*tck+20p} 0)
Vptr ptr 0 {tck}
Xdiv ck x ref hold sel selb tc vdd 0 mdll_div16
Csl sel 0 3.5f
Cslb selb 0 3.5f
.ic v(sel)={vdd} v(selb)=0
.save v(ck) v(x) v(sel) v(selb) v(tc) v(hold) v(vdd) v(ptr)
.tran 0.5p {0.2n+(4+ncyc)*tck} 0 1p uic
.control
run
let vh = v(vdd)[0]/2
let tck = v(ptr)[0]
let trel = 0.2n + 3.25*tck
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
* tc after the 16th ck rise, sel fall after it (x falls with it here)
meas tran t16 when v(ck)=vh rise=16 td=$&trel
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
