Bias peaking: vc to vbp and vbn through the converter with the core's loads
.param code=28 cdec=0
.include header.spice
.include cells.spice
.include levels.spice
.param a=ceil(code/2) b=floor(code/2)
.param a0=a-2*floor(a/2) a1=floor(a/2)-2*floor(a/4) a2=floor(a/4)-2*floor(a/8) a3=floor(a/8)-2*floor(a/16) a4=floor(a/16)
.param b0=b-2*floor(b/2) b1=floor(b/2)-2*floor(b/4) b2=floor(b/4)-2*floor(b/8) b3=floor(b/8)-2*floor(b/16) b4=floor(b/16)

Vdd vdd 0 {vdd}

* ring parked by hold (x = !ref, ref low), pump off, presets released
Vref ref 0 0
Vhold hold 0 {vdd}
Vpden pd_en 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Va0 a0 0 {a0*vdd}
Va1 a1 0 {a1*vdd}
Va2 a2 0 {a2*vdd}
Va3 a3 0 {a3*vdd}
Va4 a4 0 {a4*vdd}
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vb4 b4 0 {b4*vdd}

* vc held at mid-window with a unit AC drive
Vvc vc 0 dc {0.475*vdd} ac 1

Xcore ref a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 pd_en pre0 pre1 hold
+ ck_out vc vc_lo vc_hi early lock_err tc vdd 0 mdll_core
Cload ck_out 0 20f

* optional undamped decoupling on both lines, to check that the deck sees peaking
Cdp xcore.vbp vdd {cdec+1e-21}
Cdn xcore.vbn 0 {cdec+1e-21}

.control
option rshunt=1e10
ac dec 40 100k 3g
let hp = abs(v(xcore.vbp))
let hn = abs(v(xcore.vbn))
let f = real(frequency)

* gain at 1 MHz, under the regulation loop's bandwidth
meas ac gp_lf find hp at=1e6
meas ac gn_lf find hn at=1e6
let gp_lf_db = 20*log10(gp_lf)
let gn_lf_db = 20*log10(gn_lf)
echo "vbp_gain_lf_db = $&gp_lf_db"
echo "vbn_gain_lf_db = $&gn_lf_db"

* peaking over the low-frequency gain, 150 to 350 MHz and over the whole sweep
let band = (f ge 150e6) & (f le 350e6)
let pp = 20*log10(hp/gp_lf)
let pn = 20*log10(hn/gn_lf)
let pp_band = vecmax(pp*band - 1e3*(1 - band))
let pn_band = vecmax(pn*band - 1e3*(1 - band))
let pp_all = vecmax(pp)
let pn_all = vecmax(pn)
echo "vbp_peak_db = $&pp_band"
echo "vbn_peak_db = $&pn_band"
echo "vbp_peak_all_db = $&pp_all"
echo "vbn_peak_all_db = $&pn_all"
meas ac gp_250 find hp at=250e6
let gp_250_db = 20*log10(gp_250/gp_lf)
echo "vbp_rel_250mhz_db = $&gp_250_db"
.endc
.end
