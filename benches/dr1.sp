* DR-1 (design review of the plan): one calibration trial from hold, at tt.
* Two whole cores side by side, one at a code known to be fast at vm (k = 0,
* about 5 GHz: 16 periods take 3.2 ns of the 4 ns reference period) and one
* known to be slow (k = 62, about 3.7 GHz: 4.3 ns). Both start in reset (hold
* high, vc preset to vm, pd_en low); hold is released in a low phase of ref.
* The ring must launch on the next ref rise (x falls within 20 ps of it, and
* not before), and `early` at the following ref rise must be 1 for the fast
* code and 0 for the slow one.
.include header.spice
.include cells.spice
.include levels.spice
Vdd vdd 0 {vdd}
* ref rises through vdd/2 at 2, 6, 10 ns; hold released at 4.5 ns
* (source corners 1.3 ps off the step grid, doc/notes)
Vref ref 0 pulse(0 {vdd} 1.9913n 20p 20p 1.98n 4n)
* the logic's outputs are ideal sources behind 1 kohm, as a gate's output is;
* straight onto the gates they made ngspice lose its step at some
* breakpoints (doc/notes)
Vhold hold_drv 0 pwl(0 {vdd} 4.5013n {vdd} 4.5213n 0)
Rhold hold_drv hold 1k
* preset vm (pre1 pre0 = 01) throughout the trial
Vpre0 pre0_drv 0 {vdd}
Rpre0 pre0_drv pre0 1k
Vpre1 pre1_drv 0 0
Rpre1 pre1_drv pre1 1k
Vpden pd_en_drv 0 0
Rpden pd_en_drv pd_en 1k
Vhi hi_drv 0 {vdd}
Rhi hi_drv hi 1k
Vlo lo_drv 0 0
Rlo lo_drv lo 1k
* fast core: k = 0
Xf ref lo lo lo lo lo lo lo lo lo lo pd_en pre0 pre1 hold
+ ckf vcf lof hif earlyf errf tcf vdd 0 mdll_core
* slow core: k = 62 (A = B = 31)
Xs ref hi hi hi hi hi hi hi hi hi hi pd_en pre0 pre1 hold
+ cks vcs los his earlys errs tcs vdd 0 mdll_core
Clf ckf 0 20f
Cls cks 0 20f
.ic v(vcf)={0.60*vdd} v(vcs)={0.60*vdd}
.control
option method=trap rshunt=1e10
tran 2p 10.6013n uic
let vsup = @vdd[dc]
let thr = vsup/2
meas tran tlaunch when v(ref)=$&thr rise=2
meas tran txf when v(xf.x)=$&thr fall=1 td=4.5n
meas tran txs when v(xs.x)=$&thr fall=1 td=4.5n
meas tran ef find v(earlyf) at=10.4n
meas tran es find v(earlys) at=10.4n
let dlf = (txf - tlaunch)*1e12
let dls = (txs - tlaunch)*1e12
let okf = (dlf gt 0) & (dlf lt 20)
let oks = (dls gt 0) & (dls lt 20)
let launch = okf & oks
let early_fast = ef gt thr
let early_slow = es gt thr
echo "dr1_launch_fast_ps = $&dlf"
echo "dr1_launch_slow_ps = $&dls"
echo "dr1_launch_ok = $&launch"
echo "dr1_early_fast = $&early_fast"
echo "dr1_early_slow = $&early_slow"
.endc
.end
