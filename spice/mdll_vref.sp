* mdll_vref: window ladder and presets
.subckt mdll_vref pre0 pre1 vc vlc vl vm vh vhc vdd vss
* ladder
R1 vdd vhc {2800*rspread} $ 8 kohm in all: about 90 uA, and a 2 kohm source, so C_f presets in a few ns
R2 vhc vh {400*rspread} $ vhc = 0.65 vdd, 0.05 vdd above vh for 3 sigma of comparator offset plus hysteresis
R3 vh vm {1000*rspread} $ vh = 0.60 vdd
R4 vm vl {1000*rspread} $ vm = 0.475 vdd
R5 vl vlc {400*rspread} $ vl = 0.35 vdd
R6 vlc vss {2400*rspread} $ vlc = 0.30 vdd
* input buffers: pre0 and pre1 each see one minimum inverter
Ni0p p0b pre0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ni0n p0b pre0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ni1p p1b pre1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ni1n p1b pre1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nj0p p0 p0b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nj0n p0 p0b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nj1p p1 p1b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nj1n p1 p1b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* decode: sm = !p1 & p0, sl = p1 & !p0, sh = p1 & p0, and their complements
* smb = nand(p1b, p0)
Nam1 smb p1b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nam2 smb p0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nam3 smb p1b xm vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nam4 xm p0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nim1 sm smb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nim2 sm smb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* slb = nand(p1, p0b)
Nal1 slb p1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nal2 slb p0b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nal3 slb p1 xl vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nal4 xl p0b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nil1 sl slb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nil2 sl slb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* shb = nand(p1, p0)
Nah1 shb p1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nah2 shb p0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nah3 shb p1 xh vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nah4 xh p0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nih1 sh shb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nih2 sh shb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* preset transmission gates: 8 fins, about 0.3 kohm, small beside the ladder
Ntmn vm sm vc vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ vc to vm
Ntmp vm smb vc vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ntln vl sl vc vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ vc to vl
Ntlp vl slb vc vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nthn vh sh vc vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ vc to vh
Nthp vh shb vc vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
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
Cw20 p0 0 {cwire}
Cw21 p1 0 {cwire}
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
