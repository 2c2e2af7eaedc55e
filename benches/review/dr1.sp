DR-1 deck: one calibration trial from hold, a fast and a slow core
.include header.spice
.include cells.spice
.include drivers.spice
.include levels.spice
Vdd vdd 0 {vdd}

* ref rises through vdd/2 every 4 ns from 2 ns; hold released at 28.5 ns, after
* the converter has started from zero (about 25 ns), so ref launches the ring at
* 30 ns and early is read at 34 ns (source corners 1.3 ps off the step grid)
Vref ref_src 0 pulse(0 {vdd} 1.9913n 20p 20p 1.98n 4n)
Xbref ref_src ref vdd 0 linedrv n1=4 n2=16
Vhold hold_src 0 pwl(0 {vdd} 28.5013n {vdd} 28.5213n 0)
Xbhold hold_src hold vdd 0 linedrv n1=4 n2=16

* preset vm (pre1 pre0 = 01) throughout the trial, pump disabled
Vpre0 pre0_src 0 {vdd}
Xbpre0 pre0_src pre0 vdd 0 linedrv n1=4 n2=16
Vpre1 pre1_src 0 0
Xbpre1 pre1_src pre1 vdd 0 linedrv n1=4 n2=16
Vpden pd_en_src 0 0
Xbpden pd_en_src pd_en vdd 0 linedrv n1=4 n2=16
Vhi hi_src 0 {vdd}
Xbhi hi_src hi vdd 0 linedrv n1=4 n2=16
Vlo lo_src 0 0
Xblo lo_src lo vdd 0 linedrv n1=4 n2=16

* fast core: k = 0
Xf ref lo lo lo lo lo lo lo lo lo lo pd_en pre0 pre1 hold
+ ckf vcf lof hif earlyf errf tcf vdd 0 mdll_core
* slow core: k = 62 (A = B = 31)
Xs ref hi hi hi hi hi hi hi hi hi hi pd_en pre0 pre1 hold
+ cks vcs los his earlys errs tcs vdd 0 mdll_core
Clf ckf 0 20f
Cls cks 0 20f
.ic v(vcf)={0.475*vdd} v(vcs)={0.475*vdd}
* Hold vc for the first nanosecond. Under uic the MOS capacitor's PMOS half starts
* as if vdd were at 0 V, and the supply's step would lift vc by about 0.25 V.
Vvcs1 vc_start1 0 {0.475*vdd}
Svcs1 vcs vc_start1 vcs_on 0 vc_start_sw
Vvcs0 vc_start0 0 {0.475*vdd}
Svcs0 vcf vc_start0 vcs_on 0 vc_start_sw
Vvcson vcs_on 0 pwl(0 1 1n 1 1.02n 0)
.model vc_start_sw sw vt=0.5 vh=0.1 ron=1 roff=1e15
.control
option method=trap rshunt=1e10
* a 4 ps step reads the launch 0.18 ps later than a 2 ps one, in a 0 to 20 ps band
tran 4p 34.6n uic
let vsup = @vdd[dc]
let thr = vsup/2
meas tran tlaunch when v(ref)=$&thr rise=8
meas tran txf when v(xf.x)=$&thr fall=1 td=28.5n
meas tran txs when v(xs.x)=$&thr fall=1 td=28.5n
meas tran ef find v(earlyf) at=34.4n
meas tran es find v(earlys) at=34.4n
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
