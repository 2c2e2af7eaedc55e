mdll_injmux unit bench: path delays and the fb path against the level of ref
.include header.spice
.include cells.spice
.include drivers.spice
Vdd vdd 0 {vdd}

* bias at the ladder's mid tap
Vp0 pre0 0 0
Vp1 pre1 0 0
Xlad pre0 pre1 vcl vlc vl vm vh vhc vdd 0 mdll_vref
Rvcl vcl 0 1e9
Bvc vc 0 V = v(vm)
Xv vc vbp vbn ib vdd 0 mdll_v2i
Vib ib 0 0.3

* part 1: a lone mux driven from two alike buffers, loaded by cell 1 and bank A at code 20
Vfs fb_in 0 pulse(0 {vdd} 0.3n 20p 20p 0.48n 1n)
Vrs ref_in 0 pulse(0 {vdd} 0.3n 20p 20p 0.48n 1n)
Xbf fb_in fbd vdd 0 linedrv n1=4 n2=16
Xbr ref_in refd vdd 0 linedrv n1=4 n2=16
Vsl sel_in 0 pwl(0 0 22.99n 0 23.01n {vdd})
Xsl sel_in seld vdd 0 linedrv n1=4 n2=16
Vslb selb_in 0 pwl(0 {vdd} 22.99n {vdd} 23.01n 0)
Xslb selb_in selbd vdd 0 linedrv n1=4 n2=16
Xmd fbd refd seld selbd xd vdd 0 mdll_injmux
Xcd xd yd vbp vbn vdd 0 mdll_csinv
Xkd yd hi lo hi lo hi lo hi lo hi lo vdd 0 mdll_capbank
Xcd2 yd yd2 vbp vbn vdd 0 mdll_csinv
Vhi hi_in 0 {vdd}
Xhi hi_in hi vdd 0 linedrv n1=4 n2=16
Vlo lo_in 0 0
Xlo lo_in lo vdd 0 linedrv n1=4 n2=16

* part 2: the ring free-running through the mux at code 40 (A = B = 20), ref held high or low
* Give the ring its own converter. Sharing part 1's, the 1 GHz clocks there beat with the
* ring through vbp and vbn and moved its cycles by up to 35 ps with a 3 ns period.
Xv2 vc vbp2 vbn2 ib2 vdd 0 mdll_v2i
Vib2 ib2 0 0.3
Vref ref_in2 0 pwl(0 0 37.99n 0 38.01n {vdd} 47.99n {vdd} 48.01n 0)
Xref ref_in2 ref vdd 0 linedrv n1=4 n2=16
Xm fb ref lo hi x vdd 0 mdll_injmux
X1 x y vbp2 vbn2 vdd 0 mdll_csinv
X2 y fb vbp2 vbn2 vdd 0 mdll_csinv
Xba y lo lo hi lo hi hi hi lo hi lo vdd 0 mdll_capbank
Xbb fb lo lo hi lo hi hi hi lo hi lo vdd 0 mdll_capbank cap=3
Xob fb ck_out vdd 0 mdll_outbuf
Cload ck_out 0 20f
.ic v(x)={vdd} v(y)=0 v(fb)={vdd}
* The converter takes about 16 ns to start from zero (27 ns at ss, -40 C), so the
* paths are read after 20 ns and the free cycles after 30 ns. Sixteen cycles with
* ref high (38 to 48 ns) are compared with the mean of sixteen with ref low before
* and after, which takes out any drift that is left.
.control
option method=trap rshunt=1e10
let vsup = @vdd[dc]
let thr = vsup/2
tran 2p 58n uic

* falling delays into x, fb path then ref path
meas tran fbi when v(fbd)=$&thr rise=1 td=20n
meas tran fbx when v(xd)=$&thr fall=1 td=20n
meas tran rfi when v(refd)=$&thr rise=1 td=25n
meas tran rfx when v(xd)=$&thr fall=1 td=25n
let fb_fall_ps = (fbx - fbi)*1e12
let ref_fall_ps = (rfx - rfi)*1e12
let mux_path_diff_ps = ref_fall_ps - fb_fall_ps
echo "mux_fb_fall_ps = $&fb_fall_ps"
echo "mux_ref_fall_ps = $&ref_fall_ps"
echo "mux_path_diff_ps = $&mux_path_diff_ps"

* free cycles, sixteen periods each: ref low, high, low again
meas tran c1 when v(x)=$&thr fall=1 td=30n
meas tran c2 when v(x)=$&thr fall=17 td=30n
meas tran c3 when v(x)=$&thr fall=1 td=38.5n
meas tran c4 when v(x)=$&thr fall=17 td=38.5n
meas tran c5 when v(x)=$&thr fall=1 td=48.5n
meas tran c6 when v(x)=$&thr fall=17 td=48.5n
let cyc_lo_ps = (c2 - c1 + c6 - c5)/32*1e12
let cyc_hi_ps = (c4 - c3)/16*1e12
let cyc_diff_ps = cyc_hi_ps - cyc_lo_ps
echo "mux_cycle_ref_low_ps = $&cyc_lo_ps"
echo "mux_cycle_ref_high_ps = $&cyc_hi_ps"
echo "mux_cycle_diff_ps = $&cyc_diff_ps"
.endc
.end
