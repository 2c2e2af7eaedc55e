* mdll_capbank: fixed load plus 5-bit binary switched capacitor bank on one
* cell output n. Bit i is 2^i identical unit cells in parallel, each with its
* own node and so its own wire load: the weights stay binary whatever cwire is
* (a unit is about 0.17 fF of gate plus 0.15 fF of wire, so scaling one cell
* per bit would make bits 0..3 outweigh bit 4 and reverse the major carry).
* A unit is a complementary NMOS/PMOS gate capacitor (flat over the swing, so
* rising and falling edges see the same load) behind a transmission gate that
* is on when its bit is 1.
.subckt mdll_capbank n d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdd vss
.subckt mdll_capunit n d db vdd vss
Nsn n d m vss nmos_rvt l=20n nfin=1 $ TG switch, 1+1 fins: R_on*C_unit about 1 ps at mid-swing
Nsp n db m vdd pmos_rvt l=20n nfin=1 $ TG switch, PMOS half, keeps R_on low near vdd
Ncn vss m vss vss nmos_rvt l=20n nfin=2 $ unit cap, NMOS: large when m is high
Ncp vdd m vdd vdd pmos_rvt l=20n nfin=2 $ unit cap, PMOS: large when m is low; the pair is flat
Cw1 m 0 {cwire}
.ends mdll_capunit
* fixed load: sets the ring's centre frequency with the code at mid range
Ncfn vss n vss vss nmos_rvt l=20n nfin=195 $ fixed NMOS gate cap, about 8 fF (17 fF with the PMOS one): balances the range margins of the slow-hot and fast-hot corners
Ncfp vdd n vdd vdd pmos_rvt l=20n nfin=195 $ fixed PMOS gate cap, paired with the NMOS one for a flat C(V)
Xu0 n d0 d0b vdd vss mdll_capunit $ bit 0: 1 unit
Xu1a n d1 d1b vdd vss mdll_capunit $ bit 1: 2 units
Xu1b n d1 d1b vdd vss mdll_capunit
Xu2a n d2 d2b vdd vss mdll_capunit $ bit 2: 4 units
Xu2b n d2 d2b vdd vss mdll_capunit
Xu2c n d2 d2b vdd vss mdll_capunit
Xu2d n d2 d2b vdd vss mdll_capunit
Xu3a n d3 d3b vdd vss mdll_capunit $ bit 3: 8 units
Xu3b n d3 d3b vdd vss mdll_capunit
Xu3c n d3 d3b vdd vss mdll_capunit
Xu3d n d3 d3b vdd vss mdll_capunit
Xu3e n d3 d3b vdd vss mdll_capunit
Xu3f n d3 d3b vdd vss mdll_capunit
Xu3g n d3 d3b vdd vss mdll_capunit
Xu3h n d3 d3b vdd vss mdll_capunit
Xu4a n d4 d4b vdd vss mdll_capunit $ bit 4: 16 units
Xu4b n d4 d4b vdd vss mdll_capunit
Xu4c n d4 d4b vdd vss mdll_capunit
Xu4d n d4 d4b vdd vss mdll_capunit
Xu4e n d4 d4b vdd vss mdll_capunit
Xu4f n d4 d4b vdd vss mdll_capunit
Xu4g n d4 d4b vdd vss mdll_capunit
Xu4h n d4 d4b vdd vss mdll_capunit
Xu4i n d4 d4b vdd vss mdll_capunit
Xu4j n d4 d4b vdd vss mdll_capunit
Xu4k n d4 d4b vdd vss mdll_capunit
Xu4l n d4 d4b vdd vss mdll_capunit
Xu4m n d4 d4b vdd vss mdll_capunit
Xu4n n d4 d4b vdd vss mdll_capunit
Xu4o n d4 d4b vdd vss mdll_capunit
Xu4p n d4 d4b vdd vss mdll_capunit
Cw0 n 0 {cwire}
Cw1 d0 0 {cwire}
Cw2 d1 0 {cwire}
Cw3 d2 0 {cwire}
Cw4 d3 0 {cwire}
Cw5 d4 0 {cwire}
Cw6 d0b 0 {cwire}
Cw7 d1b 0 {cwire}
Cw8 d2b 0 {cwire}
Cw9 d3b 0 {cwire}
Cw10 d4b 0 {cwire}
.ends mdll_capbank
