* mdll_vref: window ladder and presets
.subckt mdll_vref pre0 pre1 vc vlc vl vm vh vhc vdd vss
R1 vdd vhc {1760*rspread} $ ladder 8 kohm in all: about 90 uA, and a 2 kohm source so C_f presets in a few ns
R2 vhc vh {400*rspread} $ vhc = 0.78 vdd: cmp_hi's tap, 0.05 vdd (33 mV at 0.665 V) above vh for 3 sigma of offset plus hysteresis
R3 vh vm {1040*rspread} $ vh = 0.73 vdd: window top preset
R4 vm vl {1040*rspread} $ vm = 0.60 vdd: mid-window, where calibration presets vc
R5 vl vlc {400*rspread} $ vl = 0.47 vdd: window bottom preset
R6 vlc vss {3360*rspread} $ vlc = 0.42 vdd: cmp_lo's tap, 0.05 vdd below vl
* decode: sm = !pre1 & pre0, sl = pre1 & !pre0, sh = pre1 & pre0 (and their complements)
Ni0p p0b pre0 vdd vdd pmos_rvt l=20n nfin=1 $ input inverters, minimum size
Ni0n p0b pre0 vss vss nmos_rvt l=20n nfin=1
Ni1p p1b pre1 vdd vdd pmos_rvt l=20n nfin=1
Ni1n p1b pre1 vss vss nmos_rvt l=20n nfin=1
* smb = nand(p1b, pre0)
Nam1 smb p1b vdd vdd pmos_rvt l=20n nfin=1
Nam2 smb pre0 vdd vdd pmos_rvt l=20n nfin=1
Nam3 smb p1b xm vss nmos_rvt l=20n nfin=1
Nam4 xm pre0 vss vss nmos_rvt l=20n nfin=1
Nim1 sm smb vdd vdd pmos_rvt l=20n nfin=1
Nim2 sm smb vss vss nmos_rvt l=20n nfin=1
* slb = nand(pre1, p0b)
Nal1 slb pre1 vdd vdd pmos_rvt l=20n nfin=1
Nal2 slb p0b vdd vdd pmos_rvt l=20n nfin=1
Nal3 slb pre1 xl vss nmos_rvt l=20n nfin=1
Nal4 xl p0b vss vss nmos_rvt l=20n nfin=1
Nil1 sl slb vdd vdd pmos_rvt l=20n nfin=1
Nil2 sl slb vss vss nmos_rvt l=20n nfin=1
* shb = nand(pre1, pre0)
Nah1 shb pre1 vdd vdd pmos_rvt l=20n nfin=1
Nah2 shb pre0 vdd vdd pmos_rvt l=20n nfin=1
Nah3 shb pre1 xh vss nmos_rvt l=20n nfin=1
Nah4 xh pre0 vss vss nmos_rvt l=20n nfin=1
Nih1 sh shb vdd vdd pmos_rvt l=20n nfin=1
Nih2 sh shb vss vss nmos_rvt l=20n nfin=1
* preset transmission gates: 8 fins, about 0.3 kohm, small beside the ladder
Ntmn vm sm vc vss nmos_rvt l=20n nfin=8 $ vc to vm
Ntmp vm smb vc vdd pmos_rvt l=20n nfin=8
Ntln vl sl vc vss nmos_rvt l=20n nfin=8 $ vc to vl
Ntlp vl slb vc vdd pmos_rvt l=20n nfin=8
Nthn vh sh vc vss nmos_rvt l=20n nfin=8 $ vc to vh
Nthp vh shb vc vdd pmos_rvt l=20n nfin=8
Cw1 pre0 0 {cwire}
Cw2 pre1 0 {cwire}
Cw3 vc 0 {cwire}
Cw4 vl 0 {cwire}
Cw5 vm 0 {cwire}
Cw6 vh 0 {cwire}
Cw18 vlc 0 {cwire}
Cw19 vhc 0 {cwire}
Cw7 p0b 0 {cwire}
Cw8 p1b 0 {cwire}
Cw9 smb 0 {cwire}
Cw10 sm 0 {cwire}
Cw11 slb 0 {cwire}
Cw12 sl 0 {cwire}
Cw13 shb 0 {cwire}
Cw14 sh 0 {cwire}
Cw15 xm 0 {cwire}
Cw16 xl 0 {cwire}
Cw17 xh 0 {cwire}
.ends mdll_vref
