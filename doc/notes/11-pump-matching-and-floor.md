# Pump: up/down timing, leakage against offset, and a floating dump node

- **Failed:** (1) with an NMOS down switch and a PMOS up switch the two vc switches
  were driven through unlike paths: +0.05 fC at zero error; (2) slvt switches leaked
  2-5 nA at ss, lvt ones gave -4.7 ps offset at vc = 0.32 V; (3) with ib = 0 the
  dump node floated to vdd and each pulse put +0.2 to +0.33 fC on vc (48 nA at ss).
- **Cause:** (1) complement against true drive; (2) the switch's threshold sets both
  its leakage and its edge timing; (3) nothing held the dump node without bias.
- **Fix:** (1) all four switches PMOS, driven alike; (2) slvt vc switches, lvt dump
  switches; 16-fin sources so the matching amplifier keeps its range at ss, 0.55 V;
  (3) an off NMOS on the dump node, so vc drifts down towards the converter's
  floor. Figures in `benches/unit/pfd_cp.sp` and `cp_limits.sp` (tt: icp 10.5 and
  10.3 uA, mismatch 1.8 %, skew -0.8 ps at 0.43 V).
- **Still open:** ff at vc = 0.32 V (-9.2 % mismatch, +3.8 ps) and ss at 0.55 V
  (4.2 nA, 5.5 %), outside those corners' ladder windows; at vc = 0 the amplifier
  rails and the up current is about 140 uA (DR-6 deck), which helps recovery but is
  not the designed i/16.
