* mdll_cp: single-ended charge pump into vc (C_f sits at the top level).
* icp = (current into ib)/2 = i_v2i/16 for both directions.
* Current steering: each source runs all the time and is steered either to
* vc or to a dump node r; r is held at vc by a small amplifier, so a source's
* drain never moves when it is switched (no charge sharing, no slow current
* start) and an off vc switch sees only the dump switch's drop across it
* (leakage onto vc: pA at tt, 0.2 nA at ss 125 C in the window).
* All four switches are PMOS: the two vc switches then turn at gate levels
* that move with vc alike, which an NMOS/PMOS pair would not (their
* thresholds move apart as vc leaves mid-supply).
* The same amplifier matches up to down: in the idle state both sources dump
* into r, and it trims the up current until r sits at vc, i.e. until the up
* source equals the down source with both drains at vc. This works at any vc
* where the PMOS still conducts (0.15 V of headroom at the top of the window
* leaves no room for a PMOS cascode); a fixed half of the up current comes
* from a plain NMOS->PMOS mirror, so the up source can never vanish when vc is
* below the amplifier's input range (vc near 0 after a fault): the loop can
* always pull vc up. The down source needs no cascode either: the trim makes
* up follow down at every vc, and what is left is a few % of slope of icp
* with vc, which the loop tolerates.
.subckt mdll_cp up upb dn dnb vc ib vdd vss
* bias: ib sinks the converter's i/8
Nbd ib ib vss vss nmos_lvt l=40n nfin=4 $ ib diode; 4 units, 2x Lmin for matching and output resistance
* down source: icp = ib/2
Ndcs nd ib vss vss nmos_lvt l=40n nfin=2 $ 2 of the diode's 4 units: icp = ib/2
Ndsv nd dnb vc vdd pmos_slvt l=20n nfin=4 $ steer to vc while dn (dnb low); PMOS like the up switch, so both vc switches turn at gate levels that track vc alike; slvt: at vc = 0.32 V an lvt switch turns on only in the tail of the gate edge, 4 ps of offset
Ndsd nd dn r vdd pmos_lvt l=20n nfin=4 $ steer to the dump node otherwise; 4 fins: a small drop, which is what the off vc switch sees across it, and nd keeps 0.1 V at vc = 0.32 V (ff)
* up source: fixed half from a passive NMOS->PMOS mirror, trimmed half from the amplifier
Nmn pm ib vss vss nmos_lvt l=40n nfin=1 $ 1 unit: ib/4 into the PMOS diode
Nmp pm pm vdd vdd pmos_lvt l=40n nfin=16 $ PMOS diode; 16 fins keep it in weak inversion, so the source saturates with about 0.1 V (ss, vc = 0.55 V)
Nucs pu pm vdd vdd pmos_lvt l=40n nfin=16 $ fixed half of the up current, ib/4
Nuct pu pb vdd vdd pmos_lvt l=40n nfin=16 $ trimmed half, gate from the amplifier; 16 fins reach the current within the amplifier's output range at ss, vc = 0.55 V
Nusv vc upb pu vdd pmos_slvt l=20n nfin=4 $ steer to vc while up (upb low); same device and drive as the down switch
Nusd r up pu vdd pmos_lvt l=20n nfin=4 $ steer to the dump node otherwise
* amplifier: r (non-inverting) against vc; pb rises when r rises, so more up current pulls r down
Nat at ib vss vss nmos_lvt l=40n nfin=1 $ tail ib/4: scales with icp, off when ib is off
Nar da r at vss nmos_slvt l=40n nfin=4 $ input pair: slvt so that the tail keeps 0.1 V at vc = 0.32 V
Nav pb vc at vss nmos_slvt l=40n nfin=4 $ the only gate on vc (gate current under 1 pA); 4 fins, 2x Lmin: offset sigma about 14 mV, which only adds to the off switches' drain voltage
Nald da da vdd vdd pmos_lvt l=40n nfin=4 $ mirror load
Nalo pb da vdd vdd pmos_lvt l=40n nfin=4 $ mirror load, output side
Nlk r vss vss vss nmos_slvt l=20n nfin=8 $ leaker, off-state current only (nA): with ib = 0 it holds r, pu and nd low, so the off vc switches are reverse-biased and vc can only drift down, towards the converter's floor; in use the amplifier adds the same nA to the up source (under 1 % of icp)
Cc pb r {100f*cspread} $ Miller capacitor: the pb pole dominates the r loop, which settles within a reference period
Cr r vss {60f*cspread} $ holds r while only one source is steered to vc: about 0.25 mV a ps at 15 uA
Cw1 up 0 {cwire}
Cw2 upb 0 {cwire}
Cw3 dn 0 {cwire}
Cw4 dnb 0 {cwire}
Cw5 vc 0 {cwire}
Cw6 ib 0 {cwire}
Cw7 nd 0 {cwire}
Cw8 r 0 {cwire}
Cw9 pm 0 {cwire}
Cw10 pu 0 {cwire}
Cw11 pb 0 {cwire}
Cw12 at 0 {cwire}
Cw13 da 0 {cwire}
.ends mdll_cp
