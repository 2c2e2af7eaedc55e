mdll_lockdet unit bench: lock_err trip and false trips with ideal up/dn pulses, k = 0, 31, 62
.include header.spice
.include cells.spice
.include drivers.spice
.option method=trap
.param k=0 tq=62.5p vbpl=0.3 vbnl=0.3

Vdd vdd 0 {vdd}
Vss vss 0 0
* converter: bias for ring and replica
Vvc vc 0 {0.475*vdd}
Vib ib 0 0.3
Xv2i vc vbp vbn ib vdd vss mdll_v2i
* drive code k through the latches' own inverter pairs
Xcode a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss codeword k={k}
* free-running ring: sel low
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref ref 0 0
Xmux fb ref sel selb x vdd vss mdll_injmux
Xc1 x n1 vbp vbn vdd vss mdll_csinv
Xba n1 a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b vdd vss mdll_capbank
Xc2 n1 fb vbp vbn vdd vss mdll_csinv
Xbb fb b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b vdd vss mdll_capbank cap=3
* up and dn as the detector makes them, 52 comparisons one every 0.4 ns from
* 0.6 ns: dn first (ring early) by 0.05 .. 1.30 of T/4 in steps of 0.05, then up
* first by the same; both fall 50 ps after the second rose, as at the detector's reset
Vfbi fbi 0 0
Vup up 0 pwl(
+ 0 0 {0.6n+0.05*tq} 0 {0.6n+0.05*tq+10p} {vdd} {0.6n+0.05*tq+50p} {vdd}
+ {0.6n+0.05*tq+50p+10p} 0 {1.0n+0.10*tq} 0 {1.0n+0.10*tq+10p} {vdd}
+ {1.0n+0.10*tq+50p} {vdd} {1.0n+0.10*tq+50p+10p} 0 {1.4n+0.15*tq} 0
+ {1.4n+0.15*tq+10p} {vdd} {1.4n+0.15*tq+50p} {vdd} {1.4n+0.15*tq+50p+10p} 0
+ {1.8n+0.20*tq} 0 {1.8n+0.20*tq+10p} {vdd} {1.8n+0.20*tq+50p} {vdd}
+ {1.8n+0.20*tq+50p+10p} 0 {2.2n+0.25*tq} 0 {2.2n+0.25*tq+10p} {vdd}
+ {2.2n+0.25*tq+50p} {vdd} {2.2n+0.25*tq+50p+10p} 0 {2.6n+0.30*tq} 0
+ {2.6n+0.30*tq+10p} {vdd} {2.6n+0.30*tq+50p} {vdd} {2.6n+0.30*tq+50p+10p} 0
+ {3.0n+0.35*tq} 0 {3.0n+0.35*tq+10p} {vdd} {3.0n+0.35*tq+50p} {vdd}
+ {3.0n+0.35*tq+50p+10p} 0 {3.4n+0.40*tq} 0 {3.4n+0.40*tq+10p} {vdd}
+ {3.4n+0.40*tq+50p} {vdd} {3.4n+0.40*tq+50p+10p} 0 {3.8n+0.45*tq} 0
+ {3.8n+0.45*tq+10p} {vdd} {3.8n+0.45*tq+50p} {vdd} {3.8n+0.45*tq+50p+10p} 0
+ {4.2n+0.50*tq} 0 {4.2n+0.50*tq+10p} {vdd} {4.2n+0.50*tq+50p} {vdd}
+ {4.2n+0.50*tq+50p+10p} 0 {4.6n+0.55*tq} 0 {4.6n+0.55*tq+10p} {vdd}
+ {4.6n+0.55*tq+50p} {vdd} {4.6n+0.55*tq+50p+10p} 0 {5.0n+0.60*tq} 0
+ {5.0n+0.60*tq+10p} {vdd} {5.0n+0.60*tq+50p} {vdd} {5.0n+0.60*tq+50p+10p} 0
+ {5.4n+0.65*tq} 0 {5.4n+0.65*tq+10p} {vdd} {5.4n+0.65*tq+50p} {vdd}
+ {5.4n+0.65*tq+50p+10p} 0 {5.8n+0.70*tq} 0 {5.8n+0.70*tq+10p} {vdd}
+ {5.8n+0.70*tq+50p} {vdd} {5.8n+0.70*tq+50p+10p} 0 {6.2n+0.75*tq} 0
+ {6.2n+0.75*tq+10p} {vdd} {6.2n+0.75*tq+50p} {vdd} {6.2n+0.75*tq+50p+10p} 0
+ {6.6n+0.80*tq} 0 {6.6n+0.80*tq+10p} {vdd} {6.6n+0.80*tq+50p} {vdd}
+ {6.6n+0.80*tq+50p+10p} 0 {7.0n+0.85*tq} 0 {7.0n+0.85*tq+10p} {vdd}
+ {7.0n+0.85*tq+50p} {vdd} {7.0n+0.85*tq+50p+10p} 0 {7.4n+0.90*tq} 0
+ {7.4n+0.90*tq+10p} {vdd} {7.4n+0.90*tq+50p} {vdd} {7.4n+0.90*tq+50p+10p} 0
+ {7.8n+0.95*tq} 0 {7.8n+0.95*tq+10p} {vdd} {7.8n+0.95*tq+50p} {vdd}
+ {7.8n+0.95*tq+50p+10p} 0 {8.2n+1.00*tq} 0 {8.2n+1.00*tq+10p} {vdd}
+ {8.2n+1.00*tq+50p} {vdd} {8.2n+1.00*tq+50p+10p} 0 {8.6n+1.05*tq} 0
+ {8.6n+1.05*tq+10p} {vdd} {8.6n+1.05*tq+50p} {vdd} {8.6n+1.05*tq+50p+10p} 0
+ {9.0n+1.10*tq} 0 {9.0n+1.10*tq+10p} {vdd} {9.0n+1.10*tq+50p} {vdd}
+ {9.0n+1.10*tq+50p+10p} 0 {9.4n+1.15*tq} 0 {9.4n+1.15*tq+10p} {vdd}
+ {9.4n+1.15*tq+50p} {vdd} {9.4n+1.15*tq+50p+10p} 0 {9.8n+1.20*tq} 0
+ {9.8n+1.20*tq+10p} {vdd} {9.8n+1.20*tq+50p} {vdd} {9.8n+1.20*tq+50p+10p} 0
+ {10.2n+1.25*tq} 0 {10.2n+1.25*tq+10p} {vdd} {10.2n+1.25*tq+50p} {vdd}
+ {10.2n+1.25*tq+50p+10p} 0 {10.6n+1.30*tq} 0 {10.6n+1.30*tq+10p} {vdd}
+ {10.6n+1.30*tq+50p} {vdd} {10.6n+1.30*tq+50p+10p} 0 {11.0n} 0 {11.0n+10p} {vdd}
+ {11.0n+0.05*tq+50p} {vdd} {11.0n+0.05*tq+50p+10p} 0 {11.4n} 0 {11.4n+10p} {vdd}
+ {11.4n+0.10*tq+50p} {vdd} {11.4n+0.10*tq+50p+10p} 0 {11.8n} 0 {11.8n+10p} {vdd}
+ {11.8n+0.15*tq+50p} {vdd} {11.8n+0.15*tq+50p+10p} 0 {12.2n} 0 {12.2n+10p} {vdd}
+ {12.2n+0.20*tq+50p} {vdd} {12.2n+0.20*tq+50p+10p} 0 {12.6n} 0 {12.6n+10p} {vdd}
+ {12.6n+0.25*tq+50p} {vdd} {12.6n+0.25*tq+50p+10p} 0 {13.0n} 0 {13.0n+10p} {vdd}
+ {13.0n+0.30*tq+50p} {vdd} {13.0n+0.30*tq+50p+10p} 0 {13.4n} 0 {13.4n+10p} {vdd}
+ {13.4n+0.35*tq+50p} {vdd} {13.4n+0.35*tq+50p+10p} 0 {13.8n} 0 {13.8n+10p} {vdd}
+ {13.8n+0.40*tq+50p} {vdd} {13.8n+0.40*tq+50p+10p} 0 {14.2n} 0 {14.2n+10p} {vdd}
+ {14.2n+0.45*tq+50p} {vdd} {14.2n+0.45*tq+50p+10p} 0 {14.6n} 0 {14.6n+10p} {vdd}
+ {14.6n+0.50*tq+50p} {vdd} {14.6n+0.50*tq+50p+10p} 0 {15.0n} 0 {15.0n+10p} {vdd}
+ {15.0n+0.55*tq+50p} {vdd} {15.0n+0.55*tq+50p+10p} 0 {15.4n} 0 {15.4n+10p} {vdd}
+ {15.4n+0.60*tq+50p} {vdd} {15.4n+0.60*tq+50p+10p} 0 {15.8n} 0 {15.8n+10p} {vdd}
+ {15.8n+0.65*tq+50p} {vdd} {15.8n+0.65*tq+50p+10p} 0 {16.2n} 0 {16.2n+10p} {vdd}
+ {16.2n+0.70*tq+50p} {vdd} {16.2n+0.70*tq+50p+10p} 0 {16.6n} 0 {16.6n+10p} {vdd}
+ {16.6n+0.75*tq+50p} {vdd} {16.6n+0.75*tq+50p+10p} 0 {17.0n} 0 {17.0n+10p} {vdd}
+ {17.0n+0.80*tq+50p} {vdd} {17.0n+0.80*tq+50p+10p} 0 {17.4n} 0 {17.4n+10p} {vdd}
+ {17.4n+0.85*tq+50p} {vdd} {17.4n+0.85*tq+50p+10p} 0 {17.8n} 0 {17.8n+10p} {vdd}
+ {17.8n+0.90*tq+50p} {vdd} {17.8n+0.90*tq+50p+10p} 0 {18.2n} 0 {18.2n+10p} {vdd}
+ {18.2n+0.95*tq+50p} {vdd} {18.2n+0.95*tq+50p+10p} 0 {18.6n} 0 {18.6n+10p} {vdd}
+ {18.6n+1.00*tq+50p} {vdd} {18.6n+1.00*tq+50p+10p} 0 {19.0n} 0 {19.0n+10p} {vdd}
+ {19.0n+1.05*tq+50p} {vdd} {19.0n+1.05*tq+50p+10p} 0 {19.4n} 0 {19.4n+10p} {vdd}
+ {19.4n+1.10*tq+50p} {vdd} {19.4n+1.10*tq+50p+10p} 0 {19.8n} 0 {19.8n+10p} {vdd}
+ {19.8n+1.15*tq+50p} {vdd} {19.8n+1.15*tq+50p+10p} 0 {20.2n} 0 {20.2n+10p} {vdd}
+ {20.2n+1.20*tq+50p} {vdd} {20.2n+1.20*tq+50p+10p} 0 {20.6n} 0 {20.6n+10p} {vdd}
+ {20.6n+1.25*tq+50p} {vdd} {20.6n+1.25*tq+50p+10p} 0 {21.0n} 0 {21.0n+10p} {vdd}
+ {21.0n+1.30*tq+50p} {vdd} {21.0n+1.30*tq+50p+10p} 0)
Vdn dn 0 pwl(
+ 0 0 {0.6n} 0 {0.6n+10p} {vdd} {0.6n+0.05*tq+50p} {vdd} {0.6n+0.05*tq+50p+10p} 0
+ {1.0n} 0 {1.0n+10p} {vdd} {1.0n+0.10*tq+50p} {vdd} {1.0n+0.10*tq+50p+10p} 0 {1.4n} 0
+ {1.4n+10p} {vdd} {1.4n+0.15*tq+50p} {vdd} {1.4n+0.15*tq+50p+10p} 0 {1.8n} 0
+ {1.8n+10p} {vdd} {1.8n+0.20*tq+50p} {vdd} {1.8n+0.20*tq+50p+10p} 0 {2.2n} 0
+ {2.2n+10p} {vdd} {2.2n+0.25*tq+50p} {vdd} {2.2n+0.25*tq+50p+10p} 0 {2.6n} 0
+ {2.6n+10p} {vdd} {2.6n+0.30*tq+50p} {vdd} {2.6n+0.30*tq+50p+10p} 0 {3.0n} 0
+ {3.0n+10p} {vdd} {3.0n+0.35*tq+50p} {vdd} {3.0n+0.35*tq+50p+10p} 0 {3.4n} 0
+ {3.4n+10p} {vdd} {3.4n+0.40*tq+50p} {vdd} {3.4n+0.40*tq+50p+10p} 0 {3.8n} 0
+ {3.8n+10p} {vdd} {3.8n+0.45*tq+50p} {vdd} {3.8n+0.45*tq+50p+10p} 0 {4.2n} 0
+ {4.2n+10p} {vdd} {4.2n+0.50*tq+50p} {vdd} {4.2n+0.50*tq+50p+10p} 0 {4.6n} 0
+ {4.6n+10p} {vdd} {4.6n+0.55*tq+50p} {vdd} {4.6n+0.55*tq+50p+10p} 0 {5.0n} 0
+ {5.0n+10p} {vdd} {5.0n+0.60*tq+50p} {vdd} {5.0n+0.60*tq+50p+10p} 0 {5.4n} 0
+ {5.4n+10p} {vdd} {5.4n+0.65*tq+50p} {vdd} {5.4n+0.65*tq+50p+10p} 0 {5.8n} 0
+ {5.8n+10p} {vdd} {5.8n+0.70*tq+50p} {vdd} {5.8n+0.70*tq+50p+10p} 0 {6.2n} 0
+ {6.2n+10p} {vdd} {6.2n+0.75*tq+50p} {vdd} {6.2n+0.75*tq+50p+10p} 0 {6.6n} 0
+ {6.6n+10p} {vdd} {6.6n+0.80*tq+50p} {vdd} {6.6n+0.80*tq+50p+10p} 0 {7.0n} 0
+ {7.0n+10p} {vdd} {7.0n+0.85*tq+50p} {vdd} {7.0n+0.85*tq+50p+10p} 0 {7.4n} 0
+ {7.4n+10p} {vdd} {7.4n+0.90*tq+50p} {vdd} {7.4n+0.90*tq+50p+10p} 0 {7.8n} 0
+ {7.8n+10p} {vdd} {7.8n+0.95*tq+50p} {vdd} {7.8n+0.95*tq+50p+10p} 0 {8.2n} 0
+ {8.2n+10p} {vdd} {8.2n+1.00*tq+50p} {vdd} {8.2n+1.00*tq+50p+10p} 0 {8.6n} 0
+ {8.6n+10p} {vdd} {8.6n+1.05*tq+50p} {vdd} {8.6n+1.05*tq+50p+10p} 0 {9.0n} 0
+ {9.0n+10p} {vdd} {9.0n+1.10*tq+50p} {vdd} {9.0n+1.10*tq+50p+10p} 0 {9.4n} 0
+ {9.4n+10p} {vdd} {9.4n+1.15*tq+50p} {vdd} {9.4n+1.15*tq+50p+10p} 0 {9.8n} 0
+ {9.8n+10p} {vdd} {9.8n+1.20*tq+50p} {vdd} {9.8n+1.20*tq+50p+10p} 0 {10.2n} 0
+ {10.2n+10p} {vdd} {10.2n+1.25*tq+50p} {vdd} {10.2n+1.25*tq+50p+10p} 0 {10.6n} 0
+ {10.6n+10p} {vdd} {10.6n+1.30*tq+50p} {vdd} {10.6n+1.30*tq+50p+10p} 0 {11.0n+0.05*tq} 0
+ {11.0n+0.05*tq+10p} {vdd} {11.0n+0.05*tq+50p} {vdd} {11.0n+0.05*tq+50p+10p} 0
+ {11.4n+0.10*tq} 0 {11.4n+0.10*tq+10p} {vdd} {11.4n+0.10*tq+50p} {vdd}
+ {11.4n+0.10*tq+50p+10p} 0 {11.8n+0.15*tq} 0 {11.8n+0.15*tq+10p} {vdd}
+ {11.8n+0.15*tq+50p} {vdd} {11.8n+0.15*tq+50p+10p} 0 {12.2n+0.20*tq} 0
+ {12.2n+0.20*tq+10p} {vdd} {12.2n+0.20*tq+50p} {vdd} {12.2n+0.20*tq+50p+10p} 0
+ {12.6n+0.25*tq} 0 {12.6n+0.25*tq+10p} {vdd} {12.6n+0.25*tq+50p} {vdd}
+ {12.6n+0.25*tq+50p+10p} 0 {13.0n+0.30*tq} 0 {13.0n+0.30*tq+10p} {vdd}
+ {13.0n+0.30*tq+50p} {vdd} {13.0n+0.30*tq+50p+10p} 0 {13.4n+0.35*tq} 0
+ {13.4n+0.35*tq+10p} {vdd} {13.4n+0.35*tq+50p} {vdd} {13.4n+0.35*tq+50p+10p} 0
+ {13.8n+0.40*tq} 0 {13.8n+0.40*tq+10p} {vdd} {13.8n+0.40*tq+50p} {vdd}
+ {13.8n+0.40*tq+50p+10p} 0 {14.2n+0.45*tq} 0 {14.2n+0.45*tq+10p} {vdd}
+ {14.2n+0.45*tq+50p} {vdd} {14.2n+0.45*tq+50p+10p} 0 {14.6n+0.50*tq} 0
+ {14.6n+0.50*tq+10p} {vdd} {14.6n+0.50*tq+50p} {vdd} {14.6n+0.50*tq+50p+10p} 0
+ {15.0n+0.55*tq} 0 {15.0n+0.55*tq+10p} {vdd} {15.0n+0.55*tq+50p} {vdd}
+ {15.0n+0.55*tq+50p+10p} 0 {15.4n+0.60*tq} 0 {15.4n+0.60*tq+10p} {vdd}
+ {15.4n+0.60*tq+50p} {vdd} {15.4n+0.60*tq+50p+10p} 0 {15.8n+0.65*tq} 0
+ {15.8n+0.65*tq+10p} {vdd} {15.8n+0.65*tq+50p} {vdd} {15.8n+0.65*tq+50p+10p} 0
+ {16.2n+0.70*tq} 0 {16.2n+0.70*tq+10p} {vdd} {16.2n+0.70*tq+50p} {vdd}
+ {16.2n+0.70*tq+50p+10p} 0 {16.6n+0.75*tq} 0 {16.6n+0.75*tq+10p} {vdd}
+ {16.6n+0.75*tq+50p} {vdd} {16.6n+0.75*tq+50p+10p} 0 {17.0n+0.80*tq} 0
+ {17.0n+0.80*tq+10p} {vdd} {17.0n+0.80*tq+50p} {vdd} {17.0n+0.80*tq+50p+10p} 0
+ {17.4n+0.85*tq} 0 {17.4n+0.85*tq+10p} {vdd} {17.4n+0.85*tq+50p} {vdd}
+ {17.4n+0.85*tq+50p+10p} 0 {17.8n+0.90*tq} 0 {17.8n+0.90*tq+10p} {vdd}
+ {17.8n+0.90*tq+50p} {vdd} {17.8n+0.90*tq+50p+10p} 0 {18.2n+0.95*tq} 0
+ {18.2n+0.95*tq+10p} {vdd} {18.2n+0.95*tq+50p} {vdd} {18.2n+0.95*tq+50p+10p} 0
+ {18.6n+1.00*tq} 0 {18.6n+1.00*tq+10p} {vdd} {18.6n+1.00*tq+50p} {vdd}
+ {18.6n+1.00*tq+50p+10p} 0 {19.0n+1.05*tq} 0 {19.0n+1.05*tq+10p} {vdd}
+ {19.0n+1.05*tq+50p} {vdd} {19.0n+1.05*tq+50p+10p} 0 {19.4n+1.10*tq} 0
+ {19.4n+1.10*tq+10p} {vdd} {19.4n+1.10*tq+50p} {vdd} {19.4n+1.10*tq+50p+10p} 0
+ {19.8n+1.15*tq} 0 {19.8n+1.15*tq+10p} {vdd} {19.8n+1.15*tq+50p} {vdd}
+ {19.8n+1.15*tq+50p+10p} 0 {20.2n+1.20*tq} 0 {20.2n+1.20*tq+10p} {vdd}
+ {20.2n+1.20*tq+50p} {vdd} {20.2n+1.20*tq+50p+10p} 0 {20.6n+1.25*tq} 0
+ {20.6n+1.25*tq+10p} {vdd} {20.6n+1.25*tq+50p} {vdd} {20.6n+1.25*tq+50p+10p} 0
+ {21.0n+1.30*tq} 0 {21.0n+1.30*tq+10p} {vdd} {21.0n+1.30*tq+50p} {vdd}
+ {21.0n+1.30*tq+50p+10p} 0)
Xld ref up dn sel fbi vbp vbn a0 a1 a2 a3 a4 a0b a1b a2b a3b a4b early lock_err vdd vss mdll_lockdet
* the operating point of the ring and latches is found with these nodes held;
* the replica's filter starts at the ring's loaded average bias
.ic v(x)={vdd} v(n1)=0 v(fb)={vdd}
.ic v(xld.sb)={vdd} v(xld.q)=0 v(xld.qr)={vdd} v(xld.rb)={vdd} v(xld.r)={vdd} v(xld.c)=0
.ic v(xld.vbpr)={vbpl} v(xld.vbnr)={vbnl}
.tran 1p 21.403n 0 1p
.option rshunt=1e10 itl1=500

.control
set noaskquit
foreach kv 0 31 62
  alterparam k = $kv
  reset
  * T_out over 8 ring periods, and the ring's average bias
  echo "k $kv: free-running ring"
  tran 1p 3.603n 0 1p
  let tmp = v(vdd)[0]/2
  set vh = "$&tmp"
  meas tran tr1 when v(fb)=$vh rise=3
  meas tran tr2 when v(fb)=$vh rise=11
  meas tran vbpa avg v(vbp) from=tr1 to=tr2
  meas tran vbna avg v(vbn) from=tr1 to=tr2
  let tper = (tr2-tr1)/8
  let tmp = tper*1e12
  echo "ld_tout_ps_k$kv = $&tmp"
  let tmp = tper/4
  set tqs = "$&tmp"
  set vbps = "$&vbpa"
  set vbns = "$&vbna"
  destroy all

  * one run with the 52 comparisons; lock_err read 0.35 ns after each
  echo "k $kv: comparisons"
  alterparam tq = $tqs
  alterparam vbpl = $vbps
  alterparam vbnl = $vbns
  reset
  run
  let le = vector(52)
  let i = 0
  repeat 52
    let tmp = 0.95n + 0.4n*i
    set ts = "$&tmp"
    meas tran lei find v(lock_err) at=$ts
    let le[i] = lei gt $vh
    let i = i + 1
  end
  let lee = le[0,25]
  let lel = le[26,51]
  echo "  ring early, 0.05 .. 1.30 of T/4: $&lee"
  echo "  ring late,  0.05 .. 1.30 of T/4: $&lel"

  * trip: midway below the top run of errors; false: errors below it
  foreach side 0 1
    if $side gt 0
      let seg = lel
    else
      let seg = lee
    end
    let top = 26
    let j = 25
    let inrun = 1
    repeat 26
      if inrun
        if seg[j] gt 0
          let top = j
        else
          let inrun = 0
        end
      end
      let j = j - 1
    end
    let nfalse = mean(seg[0,25])*26 - (26 - top)
    if top eq 26
      let trip = 9
    else
      let trip = 0.05*top + 0.025
    end
    if $side gt 0
      echo "ld_trip_pos_k$kv = $&trip"
      echo "ld_false_pos_k$kv = $&nfalse"
    else
      echo "ld_trip_neg_k$kv = $&trip"
      echo "ld_false_neg_k$kv = $&nfalse"
    end
  end
  destroy all
end
echo "ld_trip_res = 0.025"
.endc
.end
