mdll_lockdet unit bench: the early sampler (sel.fb sampled on the rising edge of ref)
.include header.spice
.include cells.spice
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
* ref rises at 1n, 5n, 9n, 13n, 17n (50 % at +10 ps)
* fb as the divider's fbi; sel high until 15 ns, so the edge at 17 ns reads low
Vsel sel 0 pwl(0 {vdd} 15n {vdd} 15.02n 0)
Vfbi fbi 0 pwl(0 0 4.9n 0 4.92n {vdd} 8.97n {vdd} 8.99n 0 13.04n 0 13.06n {vdd})
Vup up 0 0
Vdn dn 0 0
Vbp vbp 0 0.3
Vbn vbn 0 0.3
Xld ref up dn sel fbi vbp vbn 0 0 0 0 0 vdd vdd vdd vdd vdd early lock_err vdd vss mdll_lockdet
* the DC point of the latches does not always converge on these cards: start
* from a defined state (uic)
.ic v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd} v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0 v(early)=0 v(xld.g)={vdd}
.tran 1p 19.003n 0 5p uic
.control
run
let vh = @vdd[dc]/2
meas tran e2 find v(early) at=6n
meas tran e3 find v(early) at=10n
meas tran e4 find v(early) at=14n
meas tran e5h find v(early) at=16.9n
meas tran e6 find v(early) at=18.5n
meas tran tck trig v(ref) val=vh rise=2 targ v(early) val=vh rise=1 td=4.5n
let ok = (e2 gt vh) * (e3 lt vh) * (e4 lt vh) * (e5h lt vh) * (e6 lt vh)
let tckps = tck*1e12
echo "ld_early_ok = $&ok"
echo "ld_early_ck2q_ps = $&tckps"
.endc
.end
