* mdll_div16: ripple divide-by-16 and injection select
.subckt mdll_div16 ck x ref hold sel selb tc fbi vdd vss
* buffer fb and hold
NIfb1p fbb ck vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ 4 fins on fb beside the ring's bank B: fbb clocks stage 0's buffer and both select stacks
NIfb1n fbb ck vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
NIfb2p fbi fbb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ stage 0 clock and the early sampler's fb, 4 fins: the TSPC race wants a sharp edge
NIfb2n fbi fbb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
NIhp holdb hold vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ the logic sees one minimum gate
NIhn holdb hold vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NIh2p holdi holdb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ drives the resets of stages 1 to 4 (4 is tc) and the select stacks
NIh2n holdi holdb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NIh3p hold0 holdb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ stage 0's hold, high while held
NIh3n hold0 holdb h0 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ released only once fb is high: the fb rise that follows ref's fall at the release is the park's, not a count
NIh4n h0 fbi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* toggle stage 0 on every rise of fb
NF0a a0 qb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ stage 1, minimum: it has the whole low phase of the clock
NF0b n1_0 fbi a0 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF0c n1_0 qb0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF0r r0 hold0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ hold cuts the precharge, since fb keeps running with ref while held
NF0d n2_0 fbi r0 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF0e n2_0 n1_0 b0 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF0f b0 fbi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF0g n2_0 hold0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ hold: n2 low, so qb high (count 0)
NF0h qb0 n2_0 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u $ qb0 clocks stage 1 (6 fins) and drives q0
NF0i qb0 fbi c0 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ qb0 falls one gate after fbi at the 15th rise, the set's last count bit
NF0j c0 n2_0 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u

* toggle stage 1 when qb0 rises
NF1a a1 qb1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF1b n1_1 qb0 a1 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF1c n1_1 qb1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF1d n2_1 qb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ no hold cut: the clock qb0 is held high while held
NF1e n2_1 n1_1 b1 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF1f b1 qb0 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF1g n2_1 holdi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF1h qb1 n2_1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u $ 3+2 fins: the rise of qb is the ripple's edge
NF1i qb1 qb0 c1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF1j c1 n2_1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* toggle stage 2 when qb1 rises
NF2a a2 qb2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2b n1_2 qb1 a2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2c n1_2 qb2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2d n2_2 qb1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2e n2_2 n1_2 b2 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF2f b2 qb1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF2g n2_2 holdi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2h qb2 n2_2 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u
NF2i qb2 qb1 c2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF2j c2 n2_2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* toggle stage 3 when qb2 rises
NF3a a3 qb3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3b n1_3 qb2 a3 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3c n1_3 qb3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3d n2_3 qb2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3e n2_3 n1_3 b3 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF3f b3 qb2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF3g n2_3 holdi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3h qb3 n2_3 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u
NF3i qb3 qb2 c3 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF3j c3 n2_3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* toggle tc when qb3 rises, at the 16th rise of fb
NF4a a4 qb4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF4b n1_4 qb3 a4 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF4c n1_4 qb4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF4d n2_4 qb3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF4e n2_4 n1_4 b4 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF4f b4 qb3 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u
NF4g n2_4 holdi vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ hold: tc low
NF4h qb4 n2_4 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=0.216u pdej=0.216u
NF4i qb4 qb3 c4 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NF4j c4 n2_4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NQ4p tc qb4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ static tc for the early sampler: qb4 floats for eight cycles
NQ4n tc qb4 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u

* set sel: count 15 (every qb low) with fb low pulls pb low; n1 of stages 1-3 is !qb while their clocks are low
NIqp q0 qb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ q0 = !qb0, the only bit that changes at the 15th rise
NIqn q0 qb0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u
NSn0 pb fbb s0 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ fb's fall, last to arrive, next to pb; 4 fins a device, a stack of five
NSn1 s0 q0 s1 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
NSn2 s1 n1_1 s2 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ count bits, settled with q0 at the 15th rise, next to the supply
NSn3 s2 n1_2 s3 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
NSn4 s3 n1_3 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u
* reset sel: x low and fb high, not held, pulls pb high
NRp1 m1 holdi vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u $ 8 fins: a late ring must see sel fall before fb falls again (note 100)
NRp2 m2 fbb m1 vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=0.486u pdej=0.486u
NRp3 pb x m2 vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ x next to pb: sel falls only once the injected edge has passed the mux; 4 fins, as more would load the ring
NHn pb holdi vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=0.162u pdej=0.162u $ hold forces pb low, so sel high
NKp pb sel vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u $ keeper, 1 fin at 2x Lmin, so the set and reset stacks overpower it
NKn pb sel vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=0.108u pdej=0.108u

* drive sel and selb
NDsp sel pb vdd vdd pmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ sel = !pb, 12 fins: about 60 fins of gates and 13 blocks' wire loads (note 100)
NDsn sel pb vss vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
NDbp selb sel vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u $ selb = !sel, 4 fins: the mux (24 fins) and ten latches (20)
NDbn selb sel vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=0.27u pdej=0.27u

* add wire load
Cw1 a0 0 {cwire}
Cw2 a1 0 {cwire}
Cw3 a2 0 {cwire}
Cw4 a3 0 {cwire}
Cw5 a4 0 {cwire}
Cw6 b0 0 {cwire}
Cw7 b1 0 {cwire}
Cw8 b2 0 {cwire}
Cw9 b3 0 {cwire}
Cw10 b4 0 {cwire}
Cw11 c0 0 {cwire}
Cw12 c1 0 {cwire}
Cw13 c2 0 {cwire}
Cw14 c3 0 {cwire}
Cw15 c4 0 {cwire}
Cw16 ck 0 {cwire}
Cw17 fbb 0 {cwire}
Cw18 fbi 0 {cwire}
Cw19 hold 0 {cwire}
Cw20 holdb 0 {cwire}
Cw21 holdi 0 {cwire}
Cw22 m1 0 {cwire}
Cw23 m2 0 {cwire}
Cw24 n1_0 0 {cwire}
Cw25 n1_1 0 {cwire}
Cw26 n1_2 0 {cwire}
Cw27 n1_3 0 {cwire}
Cw28 n1_4 0 {cwire}
Cw29 n2_0 0 {cwire}
Cw30 n2_1 0 {cwire}
Cw31 n2_2 0 {cwire}
Cw32 n2_3 0 {cwire}
Cw33 n2_4 0 {cwire}
Cw34 pb 0 {cwire}
Cw35 q0 0 {cwire}
Cw36 qb0 0 {cwire}
Cw37 qb1 0 {cwire}
Cw38 qb2 0 {cwire}
Cw39 qb3 0 {cwire}
Cw40 qb4 0 {cwire}
Cw41 r0 0 {cwire}
Cw42 s0 0 {cwire}
Cw43 s1 0 {cwire}
Cw44 s2 0 {cwire}
Cw45 s3 0 {cwire}
Cw46 sel 0 {cwire}
Cw47 selb 0 {cwire}
Cw48 tc 0 {cwire}
Cw49 x 0 {cwire}
Cw50 ref 0 {cwire}
Cw51 hold0 0 {cwire}
Cw52 h0 0 {cwire}
.ends mdll_div16
