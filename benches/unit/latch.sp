mdll_latch unit bench: write, hold, output levels and clock to q
.include header.spice
.include cells.spice
.include drivers.spice
.option method=trap rshunt=1e10
Vdd vdd 0 {vdd}

* code bit from the logic, sel and selb from the divider
Vd d_in 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0 8n 0 8.02n {vdd})
Xd d_in d vdd 0 linedrv
Vsel sel_in 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 6n 0 6.02n {vdd} 7n {vdd} 7.02n 0 9n 0 9.02n {vdd})
Xsel sel_in sel vdd 0 linedrv
Vselb selb_in 0 pwl(0 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n 0 7n 0 7.02n {vdd} 9n {vdd} 9.02n 0)
Xselb selb_in selb vdd 0 linedrv

* latch into the MSB switches of a bank, the ring node held mid-supply
Xl d q qb sel selb vdd 0 mdll_latch
Vn n 0 {vdd/2}
Xbank n 0 0 0 0 q vdd vdd vdd vdd qb vdd 0 mdll_capbank

.control
set noaskquit
tran 1p 10n 0 2p
let vsup = @vdd[dc]
let thr = vsup/2

* write while sel is high: d to q
meas tran dr when v(d)=thr rise=1
meas tran qr when v(q)=thr rise=1
meas tran df when v(d)=thr fall=1
meas tran qf when v(q)=thr fall=1
let dq_rise = (qr - dr)*1e12
let dq_fall = (qf - df)*1e12
echo "latch_dq_rise_ps = $&dq_rise"
echo "latch_dq_fall_ps = $&dq_fall"

* hold while sel is low: d falls at 5 ns and rises at 8 ns, q must not follow
meas tran qhmin min v(q) from=4.5n to=6n
meas tran qbhmax max v(qb) from=4.5n to=6n
meas tran qlmax max v(q) from=7.5n to=9n
meas tran qblmin min v(qb) from=7.5n to=9n
let q_high = qhmin/vsup
let q_low = qlmax/vsup
let qb_high = qblmin/vsup
let qb_low = qbhmax/vsup
echo "latch_q_high_frac = $&q_high"
echo "latch_q_low_frac = $&q_low"
echo "latch_qb_high_frac = $&qb_high"
echo "latch_qb_low_frac = $&qb_low"
let hold_ok = (q_high gt 0.9) & (q_low lt 0.1) & (qb_high gt 0.9) & (qb_low lt 0.1)
echo "latch_hold_ok = $&hold_ok"

* clock to q: sel opens at 6 ns (q falls) and at 9 ns (q rises)
meas tran s1 when v(sel)=thr rise=1 td=5.5n
meas tran q1 when v(q)=thr fall=1 td=5.5n
meas tran s2 when v(sel)=thr rise=1 td=8.5n
meas tran q2 when v(q)=thr rise=1 td=8.5n
let ckq_fall = (q1 - s1)*1e12
let ckq_rise = (q2 - s2)*1e12
echo "latch_ckq_fall_ps = $&ckq_fall"
echo "latch_ckq_rise_ps = $&ckq_rise"
.endc
.end
