* mdll_cp: cascoded single-ended charge pump
.subckt mdll_cp up upb dn dnb vc ib vdd vss
* bias: ib into a source and its slvt cascode, both gates on ib, so the source keeps about 0.09 V of drain voltage
Nbc ib ib nbx vss nmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ cascode: slvt, its lower gate voltage is the source's drain room
Nbd nbx ib vss vss nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06 $ bias source, 2x Lmin
Cib ib vss {300f*cspread} $ holds ib against the ring's ripple on vbp, so the sources carry the copy's mean (doc/notes/163)
* down source
Ndcs ndx ib vss vss nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06 $ 1:1 with the bias source: icp = ib
Ndcc nd ib ndx vss nmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
* up source: ib copied into a PMOS bias pair, then mirrored 1:1
Nmns nmx ib vss vss nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Nmnc pa ib nmx vss nmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Nmpc pa pa pmx vdd pmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
Nmps pmx pa vdd vdd pmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Nucs pux pa vdd vdd pmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Nucc pu pa pux vdd pmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06
* steering: each source runs all the time, into vc or into the dump node r, through transmission gates
* alike in both halves, so each switch conducts at both ends of the window and the halves' edges inject alike
Nuvp vc upb pu vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ up into vc while up; lvt for low leakage onto vc
Nuvn vc up pu vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nudp r up pu vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ up into r otherwise
Nudn r upb pu vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndvp vc dnb nd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ down from vc while dn
Ndvn vc dn nd vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nddp r dn nd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ down from r otherwise
Nddn r dnb nd vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* follower: r tracks vc, so a source's drain does not jump when it is steered
Nat at ib vss vss nmos_lvt l=40n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ tail ib/2
Nar da r at vss nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ input pair: slvt keeps the tail in saturation at the window's bottom
Nav rb vc at vss nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ the follower's only gate on vc
Nald da da vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nalo rb da vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nro r rb vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ output stage: sources into r; slvt and wide so rb stays above the tail at the window's top
Nrs r ib vss vss nmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ output sink 2 ib: absorbs the up source when the down source is steered to vc
Nrk rb vdd vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, off-state current only: with ib off it holds rb high, so the output stage cannot pull r to vdd
Cc rb r {50f*cspread} $ compensation
Cr r vss {60f*cspread} $ holds r while one source is steered to vc
Nlk r vss vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ leaker, off-state only: holds r below vc when ib is off, so an idle switch only pulls vc down
Cw1 up 0 {cwire}
Cw2 upb 0 {cwire}
Cw3 dn 0 {cwire}
Cw4 dnb 0 {cwire}
Cw5 vc 0 {cwire}
Cw6 ib 0 {cwire}
Cw7 nbx 0 {cwire}
Cw8 ndx 0 {cwire}
Cw9 nd 0 {cwire}
Cw10 nmx 0 {cwire}
Cw11 pa 0 {cwire}
Cw12 pmx 0 {cwire}
Cw13 pux 0 {cwire}
Cw14 pu 0 {cwire}
Cw15 r 0 {cwire}
Cw16 at 0 {cwire}
Cw17 da 0 {cwire}
Cw18 rb 0 {cwire}
.ends mdll_cp
